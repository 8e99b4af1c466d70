import pytest

from dentx.prbs import prbs7
from helpers import run_module


def test_first_bits_from_all_ones():
    # Register b1..b7 all ones, new bit b7 xor b6 shifted in at b1, worked by hand
    assert "".join(map(str, prbs7(16))) == "0000001000001100"


def test_period_and_balance():
    bits = prbs7(3 * 127)
    assert bits[:127] == bits[127:254] == bits[254:]
    assert all(bits[:127] != bits[shift:shift + 127] for shift in range(1, 127))
    assert sum(bits[:127]) == 64


def test_other_seed_is_a_shift():
    reference = prbs7(254)
    other = prbs7(127, state=0x01)
    assert any(other == reference[shift:shift + 127] for shift in range(127))


@pytest.mark.parametrize("state", [0, 0x80, -1, "7f"])
def test_bad_state(state):
    with pytest.raises(ValueError):
        prbs7(10, state)


def test_command_line(tmp_path):
    completed = run_module("prbs", ["--bits", "127"], tmp_path)
    assert completed.returncode == 0
    assert "ones = 64" in completed.stdout and "period = 127" in completed.stdout
