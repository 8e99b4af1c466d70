import numpy as np
import pytest

from dentx.wave import column, read_table
from helpers import CASES, assert_fails, run_module, write_table


def test_real_table_from_ngspice():
    table = read_table(CASES / "wrdata_tran.txt")
    assert list(table) == ["time", "v(in)", "v(out)"]
    assert not np.iscomplexobj(table["v(out)"])
    assert table["time"][0] == 0 and table["time"][-1] == pytest.approx(3e-9)

    # 1 V pulse from 1 ns with 0.1 ns edges into 1 kohm and 1 pF
    late = table["time"] >= 2e-9
    expected = 1 - (np.exp(-(table["time"][late] - 1e-9) / 1e-9) * (np.exp(0.1) - 1) / 0.1)
    assert table["v(out)"][late] == pytest.approx(expected, abs=0.01)


def test_complex_table_from_ngspice():
    table = read_table(CASES / "wrdata_ac.txt")
    assert list(table) == ["frequency", "v(out)", "ip"]
    assert not np.iscomplexobj(table["frequency"])

    # v(out) = 1 / (1 + jwRC) and the source branch current is -jwC v(out)
    omega = 2 * np.pi * table["frequency"]
    vout = 1 / (1 + 1j * omega * 1e3 * 1e-12)
    assert table["v(out)"] == pytest.approx(vout, rel=1e-6)
    assert table["ip"] == pytest.approx((vout - 1) / 1e3, rel=1e-6)


def test_round_trip_of_written_table(tmp_path):
    path = tmp_path / "t.txt"
    write_table(path, {"frequency": [1.0, 2.0], "va": np.array([1 + 2j, -3 - 4j]), "m": [5.0, 6.0]})
    table = read_table(path)
    assert table["va"] == pytest.approx([1 + 2j, -3 - 4j])
    assert table["m"] == pytest.approx([5.0, 6.0])


def test_missing_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "absent.txt")


def test_missing_column():
    table = read_table(CASES / "wrdata_tran.txt")
    with pytest.raises(ValueError, match="v\\(padp\\)"):
        column(table, "v(padp)")


@pytest.mark.parametrize(
    "text, message",
    [
        (" time v(a)\n 0 1\n 1e-9\n", "fields"),
        (" time v(a)\n 0 1\n 1e-9 1.2.3\n", "not a number"),
        (" time v(a)\n 0 1\n 1e-9 nan\n", "nan"),
        (" 0 1\n 1e-9 2\n", "header"),
        (" time v(a)\n", "without data"),
        ("", "empty"),
        (" time v(a) time\n 0 1 2\n", "twice"),
    ],
)
def test_garbled_table(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        read_table(path)


def test_command_line(tmp_path):
    completed = run_module("wave", [str(CASES / "wrdata_ac.txt")], tmp_path)
    assert completed.returncode == 0
    assert "rows = 4" in completed.stdout
    (tmp_path / "bad.txt").write_text(" time v(a)\n 0 x\n")
    assert_fails(run_module("wave", ["bad.txt"], tmp_path))
    assert_fails(run_module("wave", ["absent.txt"], tmp_path))
