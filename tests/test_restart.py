import importlib.util
import re
import sys

import pytest

from helpers import ROOT

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("restart", ROOT / "benches" / "restart.py")
restart = importlib.util.module_from_spec(spec)
spec.loader.exec_module(restart)

GOOD = {
    "vod_before": 0.3998,
    "ptat_before": 5.57e-6,
    "vod_disable": 0.3465,
    "ptat_disable": 3.7e-12,
    "vod_held": 0.3991,
    "ptat_held": 5.51e-6,
    "vod_dip": -0.3990,
    "ptat_dip": 5.50e-6,
    "eone_disable": 0.711,
    "eone_held": 0.7001,
    "eone_dip": 0.59,
}


def printed(values):
    return "".join(f"{name} = {value}\n" for name, value in values.items())


# READING A RUN


def test_each_case_in_millivolts_and_microamperes():
    result = restart.read_restart(printed(GOOD))
    assert result["vod_before_mv"] == pytest.approx(399.8)
    assert result["vod_disable_mv"] == pytest.approx(346.5)
    assert result["ptat_before_ua"] == pytest.approx(5.57)
    assert result["ptat_disable_ua"] == pytest.approx(3.7e-6)
    assert result["eone_dip_v"] == pytest.approx(0.59)


def test_a_lost_static_one_after_a_case_keeps_its_sign():
    assert restart.read_restart(printed(GOOD))["vod_dip_mv"] == pytest.approx(-399.0)


def test_cases_are_read_apart():
    swapped = dict(GOOD, vod_disable=GOOD["vod_held"], vod_held=GOOD["vod_disable"])
    result = restart.read_restart(printed(swapped))
    assert result["vod_disable_mv"] == pytest.approx(399.1)
    assert result["vod_held_mv"] == pytest.approx(346.5)


@pytest.mark.parametrize(
    "change",
    [
        {"vod_before": -0.3998},  # no static one before the cases
        {"vod_before": 0.0},
        {"eone_held": 0.75},  # the hold did not take
        {"eone_held": 0.5},
        {"ptat_dip": "nan"},
        {"vod_held": "3.99e-01 from= 5.0e-06"},
    ],
)
def test_a_void_run_fails(change):
    with pytest.raises(ValueError):
        restart.read_restart(printed(dict(GOOD, **change)))


@pytest.mark.parametrize("missing", ["vod_dip", "ptat_held", "eone_held"])
def test_a_missing_figure_fails(missing):
    values = {name: value for name, value in GOOD.items() if name != missing}
    with pytest.raises(ValueError):
        restart.read_restart(printed(values))


def test_empty_output_fails():
    with pytest.raises(ValueError):
        restart.read_restart("")


# THE DECK


def source_points(deck, name):
    """(time in ns, value) of one PWL source of the deck."""
    match = re.search(rf"(?m)^{name} \S+ 0 PWL\(([^)]*)\)", deck)
    fields = match.group(1).split()
    return [(float(fields[k].rstrip("n")), float(fields[k + 1])) for k in range(0, len(fields), 2)]


def level_at(points, time_ns):
    """Value of a PWL at a time between its points."""
    for (t1, v1), (t2, v2) in zip(points, points[1:]):
        if t1 <= time_ns <= t2:
            return v1 if t2 == t1 else v1 + (v2 - v1) * (time_ns - t1) / (t2 - t1)
    raise ValueError(f"{time_ns} ns is outside the source")


@pytest.fixture
def deck(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    return restart.restart_deck(11, 1.7)


@pytest.mark.parametrize("name", ["Vdd", "Ven", "Vholdctl", "Vclk", "Vlane"])
def test_sources_run_forward_to_the_end(deck, name):
    times = [time for time, _ in source_points(deck, name)]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    assert times[-1] == pytest.approx(restart.STOP_NS)


def test_en_is_low_only_in_the_two_disables_and_follows_the_dip(deck):
    enable = source_points(deck, "Ven")
    for start, end in (restart.DISABLE_NS, restart.HELD_NS):
        assert level_at(enable, start - 1) == pytest.approx(1.7)
        assert level_at(enable, (start + end) / 2) == pytest.approx(0.0)
        assert level_at(enable, end + 1) == pytest.approx(1.7)
    middle = sum(restart.DIP_NS) / 2
    assert level_at(enable, middle) == pytest.approx(restart.DIP_V)
    assert level_at(source_points(deck, "Vdd"), middle) == pytest.approx(restart.DIP_V)
    assert level_at(source_points(deck, "Vdd"), restart.HELD_NS[0] + 1) == pytest.approx(1.7)


def test_the_hold_spans_the_second_disable_alone(deck):
    hold = source_points(deck, "Vholdctl")
    assert level_at(hold, sum(restart.HELD_NS) / 2) == pytest.approx(1.0)
    assert level_at(hold, sum(restart.DISABLE_NS) / 2) == pytest.approx(0.0)
    assert level_at(hold, restart.HELD_NS[1] + 1) == pytest.approx(0.0)


def test_the_trim_pins_carry_the_code(deck):
    assert "Rtrim0 VDD TRIM0" in deck and "Rtrim1 VDD TRIM1" in deck
    assert "Rtrim2 VSS TRIM2" in deck and "Rtrim3 VDD TRIM3" in deck
    assert "Ren ENSRC EN 1k" in deck


def test_each_read_ends_two_microseconds_after_its_return(deck):
    for case, back in restart.RETURNS_NS.items():
        end = back + restart.READ_NS
        assert f"meas tran read_vod_{case} avg vdiff from={end - 100:g}n to={end:g}n" in deck
        assert f"meas tran read_eone_{case} find v(xdut.xptat.e_one) at={back:g}n" in deck
    assert restart.RETURNS_NS["dip"] == pytest.approx(restart.DIP_NS[1] + restart.DIP_RAMP_NS)


def test_the_clock_bursts_after_the_supply_returns(deck):
    clock = source_points(deck, "Vclk")
    highs = [time for time, value in clock if value > 1]
    assert any(time < 10 for time in highs)
    assert any(restart.RETURNS_NS["dip"] < time < restart.RETURNS_NS["dip"] + 10 for time in highs)
