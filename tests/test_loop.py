import shutil
import subprocess

import numpy as np
import pytest

from dentx.loop import loop_gain, margins, worst_over_codes
from dentx.wave import read_table
from helpers import CASES, assert_fails, figures, run_module, write_table

FREQUENCY = np.logspace(2, 10, 801)


def parallel(resistance, capacitance, frequency=FREQUENCY):
    return resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)


def two_pole(gain, first_hz, second_hz, frequency=FREQUENCY):
    s = 1j * frequency
    return gain / ((1 + s / first_hz) * (1 + s / second_hz))


def probe_runs(loop, source, load):
    """Both probe runs at a break whose driving side has impedance source and driven side load."""
    y11 = 1 / source
    y12 = loop * (1 + source / load) / source
    y22 = 1 / load
    total = y11 + y12 + y22
    va1 = -(y12 + y22) / total
    vb1 = va1 + 1
    v2 = 1 / total
    voltage_run = {"frequency": FREQUENCY, "va": va1, "vb": vb1, "ip": y11 * va1 + y12 * vb1}
    current_run = {"frequency": FREQUENCY, "va": v2, "vb": v2, "ip": (y11 + y12) * v2}
    return voltage_run, current_run


def test_single_pole_has_ninety_degrees():
    # 1000 over a pole at 1 kHz, read from 100 Hz
    result = margins(FREQUENCY, two_pole(1000, 1e3, 1e15))
    assert result["pm_deg"] == pytest.approx(90.06, abs=0.05)
    assert result["ugf_mhz"] == pytest.approx(1.0, rel=1e-3)
    assert result["dc_gain_db"] == pytest.approx(60 - 10 * np.log10(1.01), abs=0.001)
    assert result["gm_db"] is None


def test_loaded_break_gives_true_loop_gain():
    # 1000 with poles at 10 kHz and 20 MHz: crossover at 9.1018 MHz, 65.593 degrees by hand
    loop = two_pole(1000, 10e3, 20e6)
    runs = probe_runs(loop, parallel(1e6, 5e-12), parallel(1e3, 1e-12))
    frequency, gain = loop_gain(*runs)
    assert gain == pytest.approx(loop, rel=1e-9)

    result = margins(frequency, gain)
    assert result["pm_deg"] == pytest.approx(65.593, abs=0.05)
    assert result["ugf_mhz"] == pytest.approx(9.1018, rel=1e-3)

    # A voltage injection alone reads the loading as gain
    voltage_only = margins(frequency, -runs[0]["va"] / runs[0]["vb"])
    assert voltage_only["dc_gain_db"] > 110
    assert abs(voltage_only["pm_deg"] - 65.593) > 10


def test_gain_margin_of_three_poles():
    # 4 over a triple pole at 1 MHz: |T| = 1 at 1.2328 MHz, 27.142 degrees, 6.021 dB
    s = 1j * FREQUENCY / 1e6
    result = margins(FREQUENCY, 4 / (1 + s) ** 3)
    assert result["pm_deg"] == pytest.approx(27.142, abs=0.05)
    assert result["ugf_mhz"] == pytest.approx(1.2328, rel=1e-3)
    assert result["gm_db"] == pytest.approx(6.021, abs=0.02)


def test_unusable_loops_fail():
    with pytest.raises(ValueError, match="below 0 dB"):
        margins(FREQUENCY, two_pole(0.5, 1e3, 1e6))
    with pytest.raises(ValueError, match="never crosses"):
        margins(FREQUENCY[:100], two_pole(1000, 1e3, 1e6)[:100])
    with pytest.raises(ValueError, match="negative feedback"):
        margins(FREQUENCY, -two_pole(1000, 1e3, 1e6))


def test_leading_phase_at_crossover_fails():
    # 1000 over a right-half-plane pole at 1 kHz leads by nearly 90 degrees at 1 MHz
    s = 1j * FREQUENCY
    with pytest.raises(ValueError, match="leads"):
        margins(FREQUENCY, 1000 / (1 - s / 1e3))


def test_wrong_probe_runs_fail():
    voltage_run, current_run = probe_runs(two_pole(1000, 1e4, 2e7), parallel(1e6, 5e-12), parallel(1e3, 1e-12))
    with pytest.raises(ValueError, match="run 1"):
        loop_gain(current_run, voltage_run)
    with pytest.raises(ValueError, match="run 2"):
        loop_gain(voltage_run, voltage_run)
    with pytest.raises(ValueError, match="frequencies"):
        loop_gain(voltage_run, dict(current_run, frequency=FREQUENCY * 1.01))


def test_ngspice_two_pole(tmp_path):
    # 999.0 with poles at 333.3 krad/s and 500.5 Mrad/s. (1 + w^2/p1^2)(1 + w^2/p2^2) = 999.0^2
    # gives w = 288.50 Mrad/s (45.917 MHz) and 180 - atan(w/p1) - atan(w/p2) = 60.106 degrees.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    simulation = subprocess.run(
        [ngspice, "-b", str(CASES / "twopole.sp")], cwd=tmp_path, capture_output=True, text=True, timeout=60
    )
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr

    completed = run_module("loop", [], tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["pm_deg"] == pytest.approx(60.106, abs=1.0)
    assert result["ugf_mhz"] == pytest.approx(45.917, rel=0.01)
    assert result["dc_gain_db"] == pytest.approx(59.99, abs=0.05)
    assert "gm_db" not in result

    # The driving side is 1000 times the driven side, so a voltage injection alone reads about 120 dB
    voltage_run = read_table(tmp_path / "loop_v.txt")
    assert 20 * np.log10(abs(voltage_run["va"][0] / voltage_run["vb"][0])) > 115


def test_command_line_failures(tmp_path):
    assert_fails(run_module("loop", [], tmp_path))

    voltage_run, current_run = probe_runs(two_pole(1000, 1e4, 2e7), parallel(1e6, 5e-12), parallel(1e3, 1e-12))
    write_table(tmp_path / "loop_v.txt", voltage_run)
    assert_fails(run_module("loop", [], tmp_path))

    write_table(tmp_path / "loop_i.txt", {key: value for key, value in current_run.items() if key != "ip"})
    assert_fails(run_module("loop", [], tmp_path))

    write_table(tmp_path / "loop_i.txt", current_run)
    completed = run_module("loop", [], tmp_path)
    assert completed.returncode == 0, completed.stderr
    assert figures(completed.stdout)["pm_deg"] == pytest.approx(65.593, abs=0.05)

    text = (tmp_path / "loop_i.txt").read_text().splitlines()
    text[5] = text[5][:40]
    (tmp_path / "loop_i.txt").write_text("\n".join(text) + "\n")
    assert_fails(run_module("loop", [], tmp_path))


def code_figures(pm_deg, ugf_mhz, vod_mv, vos_v, gm_db=None):
    return {"pm_deg": pm_deg, "ugf_mhz": ugf_mhz, "vod_mv": vod_mv, "vos_v": vos_v, "gm_db": gm_db}


def test_worst_over_codes_in_both_orders():
    low = code_figures(38.1, 30.4, 282.5, 0.8986, gm_db=10.4)
    high = code_figures(61.8, 22.1, 369.5, 0.9001, gm_db=17.7)
    for per_code, worst in (({0: low, 8: high}, 0), ({0: high, 8: low}, 8)):
        result = worst_over_codes(per_code)
        assert result["pm_min_deg"] == 38.1
        assert result["pm_min_code"] == worst
        assert result["ugf_at_min_mhz"] == 30.4
        assert result["ugf_max_mhz"] == 30.4
        assert result["op_vod_min_mv"] == 282.5
        assert result["op_vos_min_v"] == 0.8986
        assert result["op_vos_max_v"] == 0.9001
        assert result["gm_min_db"] == 10.4
        assert result[f"pm_code{worst}_deg"] == 38.1
        assert result[f"pm_code{8 - worst}_deg"] == 61.8

    # The largest crossover and the extremes of the operating point need not sit at the worst margin
    # and a code whose phase never crosses -180 degrees has no gain margin to compare
    result = worst_over_codes({3: code_figures(50.0, 20.0, 300.0, 0.91), 4: code_figures(60.0, 25.0, 250.0, 0.85, gm_db=12.0)})
    assert (result["pm_min_code"], result["ugf_at_min_mhz"], result["ugf_max_mhz"]) == (3, 20.0, 25.0)
    assert result["gm_min_db"] == 12.0
    assert worst_over_codes({0: code_figures(80.0, 5.0, 300.0, 0.9)})["gm_min_db"] is None
    assert (result["op_vod_min_mv"], result["op_vos_min_v"], result["op_vos_max_v"]) == (250.0, 0.85, 0.91)

    with pytest.raises(ValueError, match="no trim code"):
        worst_over_codes({})


def write_code(directory, code, loop, vod_mv=300.0, vos_v=0.9):
    voltage_run, current_run = probe_runs(loop, parallel(1e6, 5e-12), parallel(1e3, 1e-12))
    write_table(directory / f"loop_v_{code}.txt", voltage_run)
    write_table(directory / f"loop_i_{code}.txt", current_run)
    write_table(directory / f"loop_op_{code}.txt", {"v-sweep": [0.0], "vod_mv": [vod_mv], "vos_v": [vos_v]})


def test_codes_command_line(tmp_path):
    # code 0: 1000 with poles at 10 kHz and 20 MHz, 65.593 degrees at 9.1018 MHz;
    # code 1: 4 over a triple pole at 1 MHz, 27.142 degrees at 1.2328 MHz (both by hand, as above)
    s = 1j * FREQUENCY / 1e6
    loops = [two_pole(1000, 10e3, 20e6), 4 / (1 + s) ** 3]
    for order in ((0, 1), (1, 0)):
        for code, loop in zip(order, loops):
            write_code(tmp_path, code, loop, vod_mv=300.0 + 50 * code, vos_v=0.89 + 0.02 * code)
        completed = run_module("loop", ["--codes", "2"], tmp_path)
        assert completed.returncode == 0, completed.stderr
        result = figures(completed.stdout)
        assert result[f"pm_code{order[0]}_deg"] == pytest.approx(65.593, abs=0.05)
        assert result[f"pm_code{order[1]}_deg"] == pytest.approx(27.142, abs=0.05)
        assert result["pm_min_deg"] == pytest.approx(27.142, abs=0.05)
        assert result["pm_min_code"] == order[1]
        assert result["ugf_at_min_mhz"] == pytest.approx(1.2328, rel=1e-3)
        assert result["ugf_max_mhz"] == pytest.approx(9.1018, rel=1e-3)
        assert result["gm_min_db"] == pytest.approx(6.021, abs=0.02)  # the triple pole's; two poles never reach -180
        assert result["op_vod_min_mv"] == pytest.approx(300.0)
        assert (result["op_vos_min_v"], result["op_vos_max_v"]) == (pytest.approx(0.89), pytest.approx(0.91))


def test_codes_command_line_failures(tmp_path):
    write_code(tmp_path, 0, two_pole(1000, 10e3, 20e6))
    assert run_module("loop", ["--codes", "1"], tmp_path).returncode == 0
    assert_fails(run_module("loop", ["--codes", "0"], tmp_path))
    assert_fails(run_module("loop", ["--codes", "2"], tmp_path))  # code 1 was never run

    # an operating point of two rows, then one without its VOS
    write_table(tmp_path / "loop_op_0.txt", {"v-sweep": [0.0, 1.0], "vod_mv": [300.0, 310.0], "vos_v": [0.9, 0.9]})
    assert_fails(run_module("loop", ["--codes", "1"], tmp_path))
    write_table(tmp_path / "loop_op_0.txt", {"v-sweep": [0.0], "vod_mv": [300.0]})
    assert_fails(run_module("loop", ["--codes", "1"], tmp_path))

    # a loop table cut short in one line
    write_code(tmp_path, 0, two_pole(1000, 10e3, 20e6))
    text = (tmp_path / "loop_v_0.txt").read_text().splitlines()
    text[7] = text[7][:30]
    (tmp_path / "loop_v_0.txt").write_text("\n".join(text) + "\n")
    assert_fails(run_module("loop", ["--codes", "1"], tmp_path))
