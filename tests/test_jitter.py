import shutil

import pytest

from dentx.jitter import estimate, poly_noise, read_totals
from helpers import CASES, assert_fails, figures, run_module

TOTALS = (CASES / "noise_totals.txt").read_text()


def test_totals_and_poly_share():
    totals = read_totals(TOTALS)
    assert totals["onoise_total"] == pytest.approx(2e-3)
    assert "inoise_total" not in totals

    # body 0.3 mV and head 0.4 mV add to 0.5 mV; their thermal parts and the plain load are not counted again
    assert poly_noise(totals) == pytest.approx(5e-4, rel=1e-12)


def test_jitter_takes_the_slower_edge():
    totals = {"onoise_total": 2e-3}

    # 2 mV over 4 V/ns is 0.5 ps, whichever edge is the slower one
    assert estimate(totals, -4e9, 8e9)[2] == pytest.approx(0.5e-12)
    assert estimate(totals, -8e9, 4e9)[2] == pytest.approx(0.5e-12)
    assert estimate(totals, -8e9, 8e9)[2] == pytest.approx(0.25e-12)


@pytest.mark.parametrize("fall, rise", [(4e9, 4e9), (-4e9, -4e9), (0.0, 4e9), (-4e9, float("nan"))])
def test_edge_with_the_wrong_sign_fails(fall, rise):
    with pytest.raises(ValueError):
        estimate({"onoise_total": 1e-3}, fall, rise)


@pytest.mark.parametrize(
    "text",
    [
        "",
        "onoise_total_r1 = 1e-4\n",
        "onoise_total = nan\n",
        "onoise_total = -1e-4\n",
        "onoise_total = 1e-4 V\n",
    ],
)
def test_garbled_totals_fail(text):
    with pytest.raises(ValueError):
        read_totals(text)


def test_command_prints_the_estimate(tmp_path):
    shutil.copy(CASES / "noise_totals.txt", tmp_path / "noise_totals.txt")
    (tmp_path / "run.log").write_text("op_vod_mv = 428.8\nslope_fall = -4e9\nslope_rise = 5e9\n")
    completed = run_module("jitter", [], tmp_path)
    assert completed.returncode == 0, completed.stderr
    result = figures(completed.stdout)
    assert result["noise_uv"] == pytest.approx(2000)
    assert result["poly_noise_uv"] == pytest.approx(500)
    assert result["jitter_rms_ps"] == pytest.approx(0.5)


@pytest.mark.parametrize("log", [None, "slope_fall = -4e9\n", "slope_fall = -4e9\nslope_rise = \n"])
def test_command_fails_without_both_slopes(tmp_path, log):
    shutil.copy(CASES / "noise_totals.txt", tmp_path / "noise_totals.txt")
    if log is not None:
        (tmp_path / "run.log").write_text(log)
    assert_fails(run_module("jitter", [], tmp_path))


def test_command_fails_without_noise(tmp_path):
    (tmp_path / "run.log").write_text("slope_fall = -4e9\nslope_rise = 5e9\n")
    assert_fails(run_module("jitter", [], tmp_path))
