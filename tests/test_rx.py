import numpy as np
import pytest

from dentx.prbs import prbs7
from dentx.rx import crossings, delays, follow_time, held_high_time, pulse_widths, toggles, transitions
from helpers import assert_fails, figures, run_module, write_table

VDD = 1.8
UI = 1250e-12
HALF = 1250e-12  # half period of the 400 MHz square
RAMP = 100e-12  # 0 to 100 percent of every synthetic edge


def square_points(edges, first, levels, stop, ramp=RAMP):
    """Piecewise-linear waveform that starts at levels[first] and toggles at each edge centre."""
    low, high = levels
    state = first
    time, value = [0.0], [high if state else low]
    for centre in edges:
        time += [centre - ramp / 2, centre + ramp / 2]
        value += [high if state else low, low if state else high]
        state = 1 - state
    time.append(stop)
    value.append(high if state else low)
    return np.array(time), np.array(value)


def sampled(time, value, grid):
    return np.interp(grid, time, value)


def square_case(rise_delay, fall_delay, count=16, stop=45e-9, out_ramp=RAMP):
    """Input square VID of +-50 mV starting low, and an output that answers with the given delays."""
    grid = np.arange(0, stop, 5e-12)
    in_edges = [2e-9 + k * HALF for k in range(count)]
    vid = sampled(*square_points(in_edges, 0, (-0.05, 0.05), stop), grid)
    out_edges = [edge + (rise_delay if k % 2 == 0 else fall_delay) for k, edge in enumerate(in_edges)]
    out = sampled(*square_points(out_edges, 0, (0.0, VDD), stop, out_ramp), grid)
    return grid, vid, out


def test_crossings_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.0, 0.0])
    times, rising = crossings(time, value, 0.25)
    assert times == pytest.approx([0.25, 2.75])
    assert list(rising) == [True, False]


def test_known_delays():
    grid, vid, out = square_case(300e-12, 500e-12)
    rise, fall = delays(grid, vid, out, VDD / 2, 1e-9, 20e-9)
    assert rise.mean() == pytest.approx(300e-12, abs=1e-12)
    assert fall.mean() == pytest.approx(500e-12, abs=1e-12)


def test_delays_longer_than_half_a_period():
    # The window opens after several edges, so the first output edge inside it answers the input edge before.
    grid, vid, out = square_case(1400e-12, 1450e-12)
    rise, fall = delays(grid, vid, out, VDD / 2, 5e-9, 20e-9)
    assert rise.mean() == pytest.approx(1400e-12, abs=1e-12)
    assert fall.mean() == pytest.approx(1450e-12, abs=1e-12)


def test_inverted_output_is_refused():
    grid, vid, out = square_case(300e-12, 300e-12)
    with pytest.raises(ValueError):
        delays(grid, vid, VDD - out, VDD / 2, 1e-9, 20e-9)


def test_missing_output_edge_is_refused():
    grid, vid, out = square_case(300e-12, 300e-12)
    out = out.copy()
    out[(grid > 7e-9) & (grid < 10e-9)] = VDD  # one low pulse lost
    with pytest.raises(ValueError):
        delays(grid, vid, out, VDD / 2, 1e-9, 20e-9)


def test_output_transitions():
    grid, vid, out = square_case(300e-12, 300e-12)
    rise, fall = transitions(grid, out, 0.2 * VDD, 0.8 * VDD, 1e-9, 20e-9)
    assert rise.max() == pytest.approx(0.6 * RAMP, abs=1e-12)
    assert fall.max() == pytest.approx(0.6 * RAMP, abs=1e-12)


def test_pulse_widths_and_toggles():
    grid, vid, out = square_case(300e-12, 500e-12)
    widths = pulse_widths(grid, out, VDD / 2, 1e-9, 20e-9)
    # high pulses last a half period plus the 200 ps of distortion, low ones less
    assert widths.max() == pytest.approx(HALF + 200e-12, abs=1e-12)
    assert widths.min() == pytest.approx(HALF - 200e-12, abs=1e-12)
    assert toggles(grid, out, VDD / 2, 1e-9, 20e-9) == 15


@pytest.mark.parametrize("held", [0.0, VDD])
def test_follow_time(held):
    grid, vid, out = square_case(300e-12, 300e-12, count=30)
    out = out.copy()
    out[grid < 12e-9] = held  # dead until 12 ns, then following
    start = 1e-9
    # A high output drops at 12 ns, 1.25 ns after its input edge, which is too late to count.
    # The first edge that follows is the rising one at 2 ns + 8 half periods + 300 ps = 12.3 ns.
    assert follow_time(grid, vid, out, VDD / 2, start) == pytest.approx(12.3e-9 - start, abs=2e-12)


def test_follow_time_refuses_a_dead_output():
    grid, vid, out = square_case(300e-12, 300e-12)
    with pytest.raises(ValueError):
        follow_time(grid, vid, np.zeros_like(out), VDD / 2, 1e-9)


def test_held_high_time():
    grid = np.arange(0, 200e-9, 0.1e-9)
    out = np.where(grid < 80e-9, 0.0, VDD)
    assert held_high_time(grid, out, VDD / 2, 50e-9) == pytest.approx(30e-9, abs=0.1e-9)
    with pytest.raises(ValueError):
        held_high_time(grid, out, VDD / 2, 100e-9)  # already high
    with pytest.raises(ValueError):
        held_high_time(grid, VDD - out, VDD / 2, 10e-9)  # low at the end


# COMMAND LINE


def write_square(path, rise_delay, fall_delay, out_ramp=RAMP):
    grid, vid, out = square_case(rise_delay, fall_delay, out_ramp=out_ramp)
    write_table(path, {"time": grid, "v(inp)": 0.9 + vid / 2, "v(inn)": 0.9 - vid / 2, "v(rxout)": out})


def write_prbs(path, flip=None):
    bits = prbs7(140)
    if flip is not None:
        bits[flip] ^= 1
    edges = [k * UI for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    stop = len(bits) * UI
    time, value = square_points(edges, bits[0], (0.0, VDD), stop)
    grid = np.arange(0, stop, 10e-12)
    write_table(path, {"time": grid, "v(rxout)": sampled(time, value, grid)})


def ac_arguments(square, prbs):
    return [
        "ac", "--vdd", str(VDD), "--start-ns", "2",
        "--square", *[f"{tag}={name}" for tag, name in square],
        "--prbs", *[f"{tag}={name}" for tag, name in prbs],
    ]


@pytest.mark.parametrize("order", [0, 1])
def test_ac_figures_take_the_worst_case(tmp_path, order):
    write_square(tmp_path / "a.txt", 300e-12, 400e-12, out_ramp=100e-12)
    write_square(tmp_path / "b.txt", 700e-12, 500e-12, out_ramp=200e-12)
    write_prbs(tmp_path / "p.txt")
    write_prbs(tmp_path / "q.txt", flip=60)
    square = [("a", "a.txt"), ("b", "b.txt")][:: 1 if order == 0 else -1]
    completed = run_module("rx", ac_arguments(square, [("p", "p.txt"), ("q", "q.txt")]), tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["dcd_a_ps"] == pytest.approx(100, abs=1)
    assert result["dcd_b_ps"] == pytest.approx(200, abs=1)
    assert result["delay_ps"] == pytest.approx(700, abs=1)
    assert result["rxout_rise_ps"] == pytest.approx(120, abs=1)
    assert result["rxout_fall_ps"] == pytest.approx(120, abs=1)
    assert result["bit_errors_p"] == 0
    assert result["bit_errors_q"] == 1


def test_ac_figures_without_prbs(tmp_path):
    write_square(tmp_path / "a.txt", 300e-12, 400e-12)
    completed = run_module("rx", ["ac", "--vdd", str(VDD), "--start-ns", "2", "--square", "a=a.txt"], tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["dcd_a_ps"] == pytest.approx(100, abs=1)
    assert not any(name.startswith("bit_errors") for name in result)


def test_idle_figures(tmp_path):
    grid = np.arange(0, 1100e-9, 0.5e-9)
    write_table(
        tmp_path / "failsafe.txt",
        {
            "time": grid,
            "v(rxout_open)": np.full_like(grid, 0.97 * VDD),
            "v(rxout_short)": np.where((grid > 500e-9) & (grid < 600e-9), 0.0, VDD),
            "v(rxout_link)": np.where(grid < 140e-9, 0.0, VDD),
        },
    )
    completed = run_module(
        "rx",
        ["idle", "--vdd", str(VDD), "--start-ns", "50", "--quiet", "open", "short", "--disabled", "link", "--off-ns", "100"],
        tmp_path,
    )
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["open_toggles"] == 0
    assert result["open_min_frac"] == pytest.approx(0.97)
    assert result["short_toggles"] == 2
    assert result["short_min_frac"] == pytest.approx(0.0)
    assert result["link_ns"] == pytest.approx(40, abs=0.5)


def test_vdd_from_the_environment(tmp_path, monkeypatch):
    write_prbs(tmp_path / "p.txt")
    write_square(tmp_path / "a.txt", 300e-12, 400e-12)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    arguments = ac_arguments([("a", "a.txt")], [("p", "p.txt")])
    completed = run_module("rx", [item for item in arguments if item not in ("--vdd", str(VDD))], tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["dcd_a_ps"] == pytest.approx(100, abs=1)
    monkeypatch.delenv("SIGNOFF_VDD")
    assert_fails(run_module("rx", [item for item in arguments if item not in ("--vdd", str(VDD))], tmp_path))


def test_missing_file_fails(tmp_path):
    assert_fails(run_module("rx", ["link", "--vdd", "1.8", "--start-ns", "10", "--file", "none.txt"], tmp_path))


def test_garbled_file_fails(tmp_path):
    write_square(tmp_path / "a.txt", 300e-12, 400e-12)
    text = (tmp_path / "a.txt").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "a.txt").write_text("\n".join(text) + "\n")
    write_prbs(tmp_path / "p.txt")
    assert_fails(run_module("rx", ac_arguments([("a", "a.txt")], [("p", "p.txt")]), tmp_path))


def test_bad_pair_argument_fails(tmp_path):
    write_prbs(tmp_path / "p.txt")
    assert_fails(run_module("rx", ["ac", "--vdd", "1.8", "--start-ns", "2", "--square", "a.txt", "--prbs", "p=p.txt"], tmp_path))
