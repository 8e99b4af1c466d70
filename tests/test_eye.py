import numpy as np
import pytest

from dentx.eye import analyse
from dentx.prbs import prbs7
from helpers import assert_fails, figures, run_module, write_table

UI = 1250e-12
RAMP = 400e-12  # 0 to 100 percent, centred on the bit boundary
HIGH, LOW = 0.45, -0.35
BITS = 254
START = 3 * UI + 100e-12  # deliberately off the bit grid

# With unequal levels the rising edge crosses 0 V at 0.0625 RAMP before the
# boundary and the falling edge 0.0625 RAMP after it, so 50 ps of every UI is closed.
WIDTH = 1 - 0.125 * RAMP / UI


def nrz(bits, levels=None, offset=lambda index: 0.0):
    """Piecewise-linear NRZ with one level per bit and edges moved by offset(index)."""
    levels = [HIGH if bit else LOW for bit in bits] if levels is None else levels
    time, value = [0.0], [levels[0]]
    for index in range(1, len(bits)):
        if levels[index] != levels[index - 1]:
            centre = index * UI + offset(index)
            time += [centre - RAMP / 2, centre + RAMP / 2]
            value += [levels[index - 1], levels[index]]
    time.append(len(bits) * UI)
    value.append(levels[-1])
    return np.array(time), np.array(value)


def stream():
    return prbs7(BITS + 8)


def test_known_eye():
    time, vdiff = nrz(stream())
    height, width, errors = analyse(time, vdiff, UI, START, BITS)
    assert height == pytest.approx(800.0, abs=0.5)
    assert width == pytest.approx(WIDTH, abs=0.004)
    assert errors == 0


def test_one_flipped_bit():
    bits = stream()
    bits[100] ^= 1
    time, vdiff = nrz(bits)
    height, width, errors = analyse(time, vdiff, UI, START, BITS)
    assert errors == 1

    # The flipped bit sits at the other level, so the two rails meet
    assert height == pytest.approx(0.0, abs=0.5)
    assert width == 0.0


def test_inverted_stream_is_not_accepted():
    time, vdiff = nrz(stream())
    height, width, errors = analyse(time, -vdiff, UI, START, BITS)
    assert 60 * BITS / 127 <= errors <= 66 * BITS / 127
    assert height < -700
    assert width == 0.0


def test_jitter_narrows_width():
    # Every other edge is 50 ps late and the rest 50 ps early, 100 ps in all
    bits = stream()
    jitter = 100e-12
    offset = lambda index: jitter / 2 if index % 2 else -jitter / 2
    rising = {index % 2 for index in range(1, len(bits)) if bits[index] > bits[index - 1]}
    falling = {index % 2 for index in range(1, len(bits)) if bits[index] < bits[index - 1]}
    assert rising == falling == {0, 1}

    time, vdiff = nrz(bits, offset=offset)
    height, width, errors = analyse(time, vdiff, UI, START, BITS)
    assert width == pytest.approx(WIDTH - jitter / UI, abs=0.004)
    assert height == pytest.approx(800.0, abs=0.5)
    assert errors == 0


@pytest.mark.parametrize("weak", [20, 200])
def test_weakest_one_sets_height(weak):
    bits = stream()
    weak = next(index for index in range(weak, len(bits)) if bits[index])
    levels = [HIGH if bit else LOW for bit in bits]
    levels[weak] = 0.25
    time, vdiff = nrz(bits, levels)
    height, _, errors = analyse(time, vdiff, UI, START, BITS)
    assert height == pytest.approx(600.0, abs=0.5)
    assert errors == 0


@pytest.mark.parametrize("weak", [20, 200])
def test_weakest_zero_sets_height(weak):
    bits = stream()
    weak = next(index for index in range(weak, len(bits)) if not bits[index])
    levels = [HIGH if bit else LOW for bit in bits]
    levels[weak] = -0.15
    time, vdiff = nrz(bits, levels)
    height, _, errors = analyse(time, vdiff, UI, START, BITS)
    assert height == pytest.approx(600.0, abs=0.5)
    assert errors == 0


def test_bad_arguments():
    time, vdiff = nrz(stream())
    with pytest.raises(ValueError, match="period"):
        analyse(time, vdiff, UI, START, 100)
    with pytest.raises(ValueError, match="outside"):
        analyse(time, vdiff, UI, START, BITS + 20)
    with pytest.raises(ValueError, match="transition"):
        analyse(time, np.full_like(time, 0.4), UI, START, BITS)
    broken = vdiff.copy()
    broken[10] = np.nan
    with pytest.raises(ValueError, match="nan"):
        analyse(time, broken, UI, START, BITS)
    with pytest.raises(ValueError, match="length"):
        analyse(time, vdiff[:-1], UI, START, BITS)


def test_command_line(tmp_path):
    time, vdiff = nrz(stream())
    write_table(tmp_path / "eye.txt", {"time": time, "v(padp)": 0.9 + vdiff / 2, "v(padn)": 0.9 - vdiff / 2})
    completed = run_module("eye", ["--start-ns", str(START * 1e9), "--bits", str(BITS)], tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["height_mv"] == pytest.approx(800.0, abs=0.5)
    assert result["width_ui"] == pytest.approx(WIDTH, abs=0.004)
    assert result["bit_errors"] == 0

    # Default window is the last 127 UI of the trace
    completed = run_module("eye", [], tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["bit_errors"] == 0


def test_command_line_failures(tmp_path):
    assert_fails(run_module("eye", [], tmp_path))
    time, vdiff = nrz(stream())
    write_table(tmp_path / "eye.txt", {"time": time, "v(padp)": vdiff})
    assert_fails(run_module("eye", [], tmp_path))
    (tmp_path / "eye.txt").write_text(" time v(padp) v(padn)\n 0 0.9\n")
    assert_fails(run_module("eye", [], tmp_path))
