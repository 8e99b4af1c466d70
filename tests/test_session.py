import sys

import pytest

from helpers import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

DIVIDER = "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nset num_threads=1\n.endc\n.end\n"


def value(output, name):
    """The number that ngspice prints as 'name = number'."""
    lines = [line for line in output.splitlines() if line.startswith(f"{name} = ")]
    assert len(lines) == 1, output
    return float(lines[0].split("=")[1])


def test_a_session_keeps_its_circuit_across_commands(tmp_path):
    with trim.Session("divider", DIVIDER, tmp_path) as session:
        assert value(session.command(["op", "print v(b)"]), "v(b)") == pytest.approx(0.75)
        assert value(session.command(["alter @v1[dc] = 2", "op", "print v(b)"]), "v(b)") == pytest.approx(1.5)
    log = (tmp_path / "divider.log").read_text()
    assert "session mark 3" in log and "alter @v1[dc] = 2" in log


@pytest.mark.parametrize(
    "lines",
    [
        ["print v(nonexistent)"],
        ["nosuchcommand"],
        ["tran 1n 10n", "meas tran x avg v(zz) from=0 to=1n", 'echo "x = $&x"'],
    ],
)
def test_a_failed_command_raises(tmp_path, lines):
    with trim.Session("divider", DIVIDER, tmp_path) as session:
        with pytest.raises(RuntimeError, match="ngspice"):
            session.command(lines)


def test_an_unreadable_circuit_raises(tmp_path):
    with pytest.raises(RuntimeError, match="unknown subckt"):
        trim.Session("bad", "* bad\nX1 a b nosuch\n.end\n", tmp_path)
    assert (tmp_path / "bad.log").exists()


def test_ngspice_ending_in_a_command_raises(tmp_path):
    with trim.Session("divider", DIVIDER, tmp_path) as session:
        with pytest.raises(RuntimeError, match="ended"):
            session.command(["quit"])
        with pytest.raises(RuntimeError, match="ended"):
            session.command(["op"])


def test_a_command_past_its_time_raises(tmp_path):
    with trim.Session("divider", DIVIDER, tmp_path, timeout_s=1) as session:
        with pytest.raises(TimeoutError):
            session.command(["shell sleep 3"])
