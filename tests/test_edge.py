import numpy as np
import pytest

from dentx.edge import analyse, checked_trace, dead_common_mode
from helpers import assert_fails, figures, run_module, write_table

UI = 1.25e-9
STEP = 2e-12
SWING = 0.4
LN4 = np.log(4)
RUNS = [20, 16, 20, 18, 24, 16]  # bits, starting with a zero; three rising and two falling edges


def waveform(rise_tau, fall_tau, common=(0.9,), bumps=()):
    """Exponential edges from settled levels; rise_tau and fall_tau give one time constant an edge."""
    ends = np.cumsum(RUNS) * UI
    time = np.arange(0, ends[-1] + STEP / 2, STEP)
    vdiff = np.full_like(time, -SWING)
    cm = np.full_like(time, common[0])
    rise_tau, fall_tau = list(rise_tau), list(fall_tau)
    for index, start in enumerate(ends[:-1]):
        after = time >= start
        target = SWING if index % 2 == 0 else -SWING
        tau = rise_tau.pop(0) if target > 0 else fall_tau.pop(0)
        settle = 1 - np.exp(-(time[after] - start) / tau)
        vdiff[after] = -target + 2 * target * settle
        level = common[(index + 1) % len(common)]
        cm[after] = cm[after][0] + (level - cm[after][0]) * settle

    # Triangular common-mode bumps, each (edge index, delay from the zero crossing, height)
    for edge, delay, height in bumps:
        centre = ends[edge] + delay
        cm += height * np.clip(1 - np.abs(time - centre) / 150e-12, 0, None)
    return time, cm + vdiff / 2, cm - vdiff / 2


def test_known_exponential_edges():
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2)
    rise, fall, vos_one, vos_zero, glitch = analyse(time, vp, vn)
    assert rise == pytest.approx(100 * LN4, abs=0.5)
    assert fall == pytest.approx(100 * LN4, abs=0.5)
    assert vos_one == pytest.approx(0.9, abs=1e-6)
    assert vos_zero == pytest.approx(0.9, abs=1e-6)
    assert glitch == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("rise_tau, fall_tau", [(100e-12, 160e-12), (160e-12, 100e-12)])
def test_unequal_rise_and_fall(rise_tau, fall_tau):
    time, vp, vn = waveform([rise_tau] * 3, [fall_tau] * 2)
    rise, fall, *_ = analyse(time, vp, vn)
    assert rise == pytest.approx(rise_tau * 1e12 * LN4, abs=0.5)
    assert fall == pytest.approx(fall_tau * 1e12 * LN4, abs=0.5)


@pytest.mark.parametrize(
    "rise_tau, fall_tau",
    [
        ([130e-12, 90e-12, 110e-12], [150e-12, 80e-12]),
        ([90e-12, 110e-12, 130e-12], [80e-12, 150e-12]),
    ],
)
def test_slowest_edge_is_reported(rise_tau, fall_tau):
    time, vp, vn = waveform(rise_tau, fall_tau)
    rise, fall, *_ = analyse(time, vp, vn)
    assert rise == pytest.approx(130 * LN4, abs=0.5)
    assert fall == pytest.approx(150 * LN4, abs=0.5)


def test_offset_of_last_runs():
    # Common mode per run, from the first zero; the last one and zero runs are 0.91 and 0.88 V
    time, vp, vn = waveform([100e-12] * 3, [120e-12] * 2, common=(0.95, 0.85, 0.88, 0.93, 0.88, 0.91))
    rise, fall, vos_one, vos_zero, _ = analyse(time, vp, vn)
    assert vos_one == pytest.approx(0.91, abs=1e-6)
    assert vos_zero == pytest.approx(0.88, abs=1e-6)


def test_swapped_pads_exchange_edges():
    time, vp, vn = waveform([100e-12] * 3, [150e-12] * 2, common=(0.88, 0.91))
    rise, fall, vos_one, vos_zero, _ = analyse(time, vn, vp)
    assert rise == pytest.approx(150 * LN4, abs=0.5)
    assert fall == pytest.approx(100 * LN4, abs=0.5)
    assert vos_one == pytest.approx(0.88, abs=1e-6)
    assert vos_zero == pytest.approx(0.91, abs=1e-6)


@pytest.mark.parametrize(
    "bumps",
    [
        [(0, 0.3e-9, 0.035), (3, 0.5e-9, 0.020)],
        [(0, 0.5e-9, -0.020), (3, 0.3e-9, -0.035)],
        [(2, -0.2e-9, 0.035)],
    ],
)
def test_common_mode_glitch(bumps):
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2, bumps=bumps)
    *_, glitch = analyse(time, vp, vn)
    assert glitch == pytest.approx(35.0, abs=0.05)


def test_too_few_edges():
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2)
    keep = time < sum(RUNS[:3]) * UI - 1e-9
    with pytest.raises(ValueError, match="two rising and two falling"):
        analyse(time[keep], vp[keep], vn[keep])


def test_short_run_fails():
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2)
    dip = (time > 30e-9) & (time < 30.5e-9)
    vp[dip] -= 0.5
    with pytest.raises(ValueError, match="too short"):
        analyse(time, vp, vn)


@pytest.mark.parametrize("scale", [1e-6, 0.2])
def test_dead_output_fails(scale):
    # 0.4 uV and 80 mV of settled swing are both too small to be an output
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2)
    cm = (vp + vn) / 2
    with pytest.raises(ValueError, match="does not swing"):
        analyse(time, cm + scale * (vp - cm), cm + scale * (vn - cm))


def test_small_swing_still_measured():
    # 120 mV of settled swing is above the limit and keeps its edge times
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2)
    cm = (vp + vn) / 2
    rise, fall, *_ = analyse(time, cm + 0.3 * (vp - cm), cm + 0.3 * (vn - cm))
    assert rise == pytest.approx(100 * LN4, abs=0.5)


def test_garbled_traces():
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2)
    with pytest.raises(ValueError, match="length"):
        checked_trace(time, vp[:-1], vn)
    broken = vp.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError, match="nan"):
        checked_trace(time, broken, vn)
    with pytest.raises(ValueError, match="increasing"):
        checked_trace(time[::-1], vp, vn)


def test_command_line(tmp_path):
    time, vp, vn = waveform([100e-12] * 3, [150e-12] * 2, common=(0.88, 0.91))
    write_table(tmp_path / "edge.txt", {"time": time[::3], "v(padp)": vp[::3], "v(padn)": vn[::3]})
    completed = run_module("edge", [], tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["rise_ps"] == pytest.approx(100 * LN4, abs=0.5)
    assert result["fall_ps"] == pytest.approx(150 * LN4, abs=0.5)
    assert result["vos_one_v"] == pytest.approx(0.91, abs=1e-5)
    assert result["vos_zero_v"] == pytest.approx(0.88, abs=1e-5)
    assert set(result) == {"rise_ps", "fall_ps", "vos_one_v", "vos_zero_v", "glitch_mv"}


def test_command_line_failures(tmp_path):
    assert_fails(run_module("edge", [], tmp_path))
    (tmp_path / "edge.txt").write_text(" time v(padp) v(padn)\n 0 0.9 0.9\n 1e-9 0.9 oops\n")
    assert_fails(run_module("edge", [], tmp_path))
    write_table(tmp_path / "edge.txt", {"time": [0.0, 1e-9], "v(padp)": [1.1, 1.1], "v(padn)": [0.7, 0.7]})
    assert_fails(run_module("edge", [], tmp_path))


@pytest.mark.parametrize("common", [0.004, 0.3])
def test_dead_output_keeps_its_offset(tmp_path, common):
    # Both pads near one level with 5 mV of swing: the offset is the common mode, and no edge is printed
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2)
    vdiff = 0.0125 * (vp - vn)
    write_table(tmp_path / "edge.txt", {"time": time[::3], "v(padp)": common + vdiff[::3] / 2, "v(padn)": common - vdiff[::3] / 2})
    completed = run_module("edge", [], tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert set(result) == {"vos_one_v", "vos_zero_v"}
    assert result["vos_one_v"] == pytest.approx(common, abs=1e-9)
    assert result["vos_zero_v"] == pytest.approx(common, abs=1e-9)
    assert "no edge times" in completed.stderr


def test_live_output_is_not_dead():
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2)
    assert dead_common_mode(time, vp, vn) is None
    cm = (vp + vn) / 2
    assert dead_common_mode(time, cm + 0.3 * (vp - cm), cm + 0.3 * (vn - cm)) is None


def test_one_dead_run_still_fails(tmp_path):
    # A trace that swings but holds one run near zero is refused, not read as a dead output
    time, vp, vn = waveform([100e-12] * 3, [100e-12] * 2)
    cm = (vp + vn) / 2
    run = (time > 25e-9) & (time < 45e-9)
    vp[run], vn[run] = cm[run] + 0.01, cm[run] - 0.01
    write_table(tmp_path / "edge.txt", {"time": time[::3], "v(padp)": vp[::3], "v(padn)": vn[::3]})
    assert_fails(run_module("edge", [], tmp_path))
