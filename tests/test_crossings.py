import importlib.util

import pytest

from helpers import ROOT

spec = importlib.util.spec_from_file_location("crossings", ROOT / "benches" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)

OUTPUT = """\
cmloop sf_cold: op_vod_mv=375.04, pm_deg=50.355, ugf_mhz=29.993
row cm_loop_pm, missed on the schematic: 50.3551 deg (at least 55) at sf_cold
row cmloop_op_vod, met on the schematic: 375.035 mV (at least 300) at sf_cold
Not a sign-off. Schematic of ser2, predrv; runs in build/signoff/crossings.sim.cmloop/spec
"""


def test_figures_rows_and_netlists():
    result = crossings.parse("cmloop", "sf_cold", OUTPUT)
    assert result["figures"] == {"op_vod_mv": "375.04", "pm_deg": "50.355", "ugf_mhz": "29.993"}
    assert result["rows"][0] == ("cm_loop_pm", "missed", "50.3551 deg (at least 55)")
    assert result["rows"][1][:2] == ("cmloop_op_vod", "met")
    assert result["netlists"] == "Schematic of ser2, predrv"
    assert crossings.verdicts(result) == ["cm_loop_pm missed: 50.3551 deg (at least 55)"]


def test_row_over_samples():
    text = "trim sf_cold: code=11\nrow vos_trim_one, met on the schematic: 0.887 V (at least 0.84, at most 0.96) at sf_cold sample 6; 8 values from 0.887 to 0.9099\n"
    result = crossings.parse("trim", "sf_cold", text)
    assert result["rows"] == [("vos_trim_one", "met", "0.887 V (at least 0.84, at most 0.96) (sample 6; 8 values from 0.887 to 0.9099)")]


def test_rows_without_netlist_or_value():
    text = (
        "leak fs_cold: clamp_ua=0.5, switch_ua=0.02\n"
        "row clamp_leakage, met: 0.5 uA (at most 2) at fs_cold\n"
        "row switch_leakage, not measured: switch_ua is 2e-05 against at most 2 uA, so it seems not to be printed in uA\n"
    )
    result = crossings.parse("leak", "fs_cold", text)
    assert result["rows"] == [
        ("clamp_leakage", "met", "0.5 uA (at most 2)"),
        ("switch_leakage", "not measured", "switch_ua is 2e-05 against at most 2 uA, so it seems not to be printed in uA"),
    ]
    assert crossings.verdicts(result) == [
        "switch_leakage not measured: switch_ua is 2e-05 against at most 2 uA, so it seems not to be printed in uA"
    ]


def test_mismatch_spread_is_kept_apart():
    text = "tail tt: i_code8_ma=4.23\ntail tt mismatch: i_code8_ma=4.22..4.33(sigma 0.075), step_err_pct=0.06..0.15(sigma 0.06)\n"
    result = crossings.parse("tail", "tt", text)
    assert result["figures"] == {"i_code8_ma": "4.23"}
    assert result["mismatch"] == {"i_code8_ma": "4.22..4.33(sigma 0.075)", "step_err_pct": "0.06..0.15(sigma 0.06)"}


@pytest.mark.parametrize(
    "text",
    [
        "",
        "cmloop tt: pm_deg=80\n",  # another corner's figures
        "edge sf_cold: pm_deg=80\n",  # another bench's figures
        "cmloop sf_cold: pm_deg80\n",  # garbled figure
        OUTPUT.replace("at sf_cold\nrow cmloop", "at tt\nrow cmloop"),  # a row of another corner
        OUTPUT.replace("row cm_loop_pm, missed", "row cm_loop_pm missed"),  # garbled row line
        OUTPUT.replace(" at sf_cold\nrow cmloop", "\nrow cmloop"),  # a measured row without its corner
        OUTPUT.replace("missed on the", "failed on the"),  # unknown verdict
    ],
)
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(ValueError):
        crossings.parse("cmloop", "sf_cold", text)


def test_failed_run_is_a_miss():
    assert crossings.verdicts({"error": "timed out after 3600 s"}) == ["run failed: timed out after 3600 s"]


LIMITS = {"cmloop.pm_deg": [("cm_loop_pm", 55, None)], "tail.step_err_pct": [("tail_step", None, 0.5)]}


def test_spread_inside_limits():
    spread = {"pm_deg": "72.3..78.9(sigma 2.13)", "ugf_mhz": "11.6..16.0(sigma 1.4)"}
    assert crossings.spread_misses("cmloop", spread, LIMITS) == []


@pytest.mark.parametrize(
    "bench, spread, miss",
    [
        ("cmloop", {"pm_deg": "54.9..78.9(sigma 2.13)"}, "cm_loop_pm missed by a sample: pm_deg down to 54.9 (at least 55)"),
        ("tail", {"step_err_pct": "0.08..0.51(sigma 0.1)"}, "tail_step missed by a sample: step_err_pct up to 0.51 (at most 0.5)"),
    ],
)
def test_sample_beyond_a_limit(bench, spread, miss):
    assert crossings.spread_misses(bench, spread, LIMITS) == [miss]


def test_limit_is_read_per_bench():
    # the same figure name under another bench has no limit
    assert crossings.spread_misses("biasloop", {"pm_deg": "40..50(sigma 1)"}, LIMITS) == []


def test_spread_of_one_value():
    assert crossings.spread_misses("cmloop", {"pm_deg": "72.3"}, LIMITS) == []
    assert crossings.spread_misses("cmloop", {"pm_deg": "54"}, LIMITS) == ["cm_loop_pm missed by a sample: pm_deg down to 54 (at least 55)"]


@pytest.mark.parametrize("text", ["72.3x", "72.3..(sigma 2)", "80..70(sigma 2)", "a..b(sigma 1)", "72.3..78.9"])
def test_garbled_spread_fails(text):
    with pytest.raises(ValueError):
        crossings.spread_misses("cmloop", {"pm_deg": text}, LIMITS)


def test_limits_of_the_configuration():
    limits = crossings.row_limits()
    assert ("cm_loop_pm", 55, None) in limits["cmloop.pm_deg"]
    assert ("tail_step", None, 0.5) in limits["tail.step_err_pct"]


def test_receiver_limits():
    limits = crossings.row_limits(crossings.PARTS["receiver"]["rows"])
    assert ("rx_term_0p9", 90, 132) in limits["rxterm.r_0p9_ohm"]


TRANSMITTER = "# Crossings\n\nold transmitter table\n"
RECEIVER = "# Receiver crossings\n\nold receiver table\n"


def test_merge_keeps_the_part_not_run():
    merged = crossings.merge(TRANSMITTER + "\n" + RECEIVER, {"Receiver crossings": "# Receiver crossings\n\nnew\n"})
    assert merged == TRANSMITTER + "\n# Receiver crossings\n\nnew\n"
    merged = crossings.merge(TRANSMITTER + "\n" + RECEIVER, {"Crossings": "# Crossings\n\nnew\n"})
    assert merged == "# Crossings\n\nnew\n\n" + RECEIVER


def test_merge_refuses_a_missing_part():
    with pytest.raises(ValueError):
        crossings.merge(TRANSMITTER, {"Crossings": "# Crossings\n\nnew\n"})
    with pytest.raises(ValueError):
        crossings.sections("no heading\n# Crossings\n")


def test_missed_row_is_not_a_failed_run(monkeypatch):
    class Completed:
        returncode = 1
        stdout = OUTPUT
        stderr = ""

    monkeypatch.setattr(crossings.subprocess, "run", lambda *arguments, **options: Completed())
    result = crossings.simulate("benches/crossings.toml", "cmloop", "sf_cold")
    assert "error" not in result
    assert crossings.verdicts(result) == ["cm_loop_pm missed: 50.3551 deg (at least 55)"]
    Completed.stdout = OUTPUT.replace("missed on the", "met on the")
    assert crossings.simulate("benches/crossings.toml", "cmloop", "sf_cold")["error"] == "signoff sim exited 1"
