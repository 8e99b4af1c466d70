import re
import shutil
import subprocess

import pytest

from helpers import ROOT

# A stand-in for the receiver with the hierarchy that the gain bench reads (xdut.xcore.xamp): the
# preamplifier's outputs are a behavioural gain of the pads' VID that may follow the common mode,
# and dout is a fixed expression, so every figure has a known answer.
STAND_IN = """* stand-in receiver for the gain bench's test
.subckt dentx_rx INP INN VREF EN RXOUT VDD VSS
Xcore INP INN VDD VSS core
Rout RXOUT VSS 1k
.ends dentx_rx
.subckt core INP INN VDD VSS
Xamp INP INN VDD VSS amp
.ends core
.subckt amp INP INN VDD VSS
Bp pre_p 0 V = 0.35 + 0.5 * ({gain}) * (v(INP) - v(INN)) + 0.015
Bm pre_m 0 V = 0.35 - 0.5 * ({gain}) * (v(INP) - v(INN))
Bd dout 0 V = {dout}
.ends amp
"""
CM = "(v(INP) + v(INN)) / 2"


def run_bench(tmp_path, gain, dout="v(VDD)", stand_in=STAND_IN):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "cells" / "dentx_rx.spice").write_text(stand_in.format(gain=gain, dout=dout))
    title, body = (ROOT / "benches" / "rxgain.sp").read_text().split("\n", 1)
    (tmp_path / "benches" / "rxgain.sp").write_text(f"{title}\n.param vdd=1.8\n.param vref=1.2\n{body}")
    result = subprocess.run(
        [ngspice, "-b", "rxgain.sp"], cwd=tmp_path / "benches", capture_output=True, text=True, timeout=120
    )
    printed = dict(re.findall(r"^(gain_\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in printed.items()}


def test_known_gain(tmp_path):
    _, gains = run_bench(tmp_path, "5")
    for name in ("gain_0p3", "gain_0p9", "gain_1p5"):
        assert gains[name] == pytest.approx(5, rel=1e-3)
    assert gains["gain_spread"] == pytest.approx(1, rel=1e-3)


def test_inverted_gain_reads_negative(tmp_path):
    _, gains = run_bench(tmp_path, "-5")
    assert gains["gain_0p9"] == pytest.approx(-5, rel=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_gain_follows_common_mode_in_both_orders(tmp_path, rising):
    gain = f"4 + 10 * ({CM} - 0.3)" if rising else f"16 - 10 * ({CM} - 0.3)"
    _, gains = run_bench(tmp_path, gain)
    low, middle, high = (4, 10, 16) if rising else (16, 10, 4)
    assert gains["gain_0p3"] == pytest.approx(low, rel=1e-3)
    assert gains["gain_0p9"] == pytest.approx(middle, rel=1e-3)
    assert gains["gain_1p5"] == pytest.approx(high, rel=1e-3)
    assert gains["gain_spread"] == pytest.approx(4, rel=1e-3)


def test_comparator_leaving_high_state_prints_no_gain(tmp_path):
    # dout falls while VID rests at -2 mV, at every common mode
    _, gains = run_bench(tmp_path, "5", dout="v(INP) - v(INN) > 0 ? v(VDD) : 0")
    assert gains == {}


def test_missing_node_fails(tmp_path):
    result, gains = run_bench(tmp_path, "5", stand_in=STAND_IN.replace("Bm pre_m", "Bm pre_x"))
    assert gains == {}
    assert "pre_m" in result.stdout + result.stderr
