import importlib.util
import sys

import pytest

from helpers import ROOT

sys.path.insert(0, str(ROOT / "benches"))
spec = importlib.util.spec_from_file_location("onecode", ROOT / "benches" / "onecode.py")
onecode = importlib.util.module_from_spec(spec)
spec.loader.exec_module(onecode)

HEADER = "* tt sample 1\n.option seed=1\n.temp 27\n.param vdd=1.8\n.param vref=1.2\n"


def span_output(values, settle=None, temp_c=125.0):
    """Printed lines of an end-temperature run; values and settle in volts by state."""
    settle = settle or values
    lines = [f"Doing analysis at TEMP = {temp_c:f} and TNOM = 27.000000"]
    for state, _ in onecode.STATES:
        lines += [f"{state} = {values[state]}", f"{state}_settle = {settle[state]}"]
    return "\n".join(lines) + "\n"


GOOD = {"one_low": 0.401, "zero_low": -0.399, "zero_high": -0.402, "one_high": 0.404}


# HEADER


def test_header_takes_the_new_temperature_and_supply(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    text = onecode.header_at(path, -40, 1.7)
    assert ".temp -40\n" in text and ".param vdd=1.7\n" in text
    assert ".temp 27" not in text and "vdd=1.8" not in text
    assert ".param vref=1.2" in text


@pytest.mark.parametrize(
    "text",
    [
        HEADER.replace(".temp 27\n", ""),
        HEADER.replace(".param vdd=1.8\n", ""),
        HEADER + ".temp 125\n",
        HEADER + ".param vdd=1.9\n",
    ],
)
def test_header_without_one_temperature_and_supply_fails(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(ValueError):
        onecode.header_at(path, 125, 1.7)


# READING THE END-TEMPERATURE DECK


def test_span_reads_each_state_in_millivolts():
    swings = onecode.read_span(span_output(GOOD), 125)
    assert swings == pytest.approx({"one_low": 401.0, "zero_low": 399.0, "zero_high": 402.0, "one_high": 404.0})


def test_span_that_still_moves_fails():
    settle = dict(GOOD, zero_high=-0.4023)
    with pytest.raises(ValueError, match="zero_high"):
        onecode.read_span(span_output(GOOD, settle, -40.0), -40)


@pytest.mark.parametrize("state", ["one_low", "zero_low", "zero_high", "one_high"])
def test_span_in_the_wrong_state_fails(state):
    values = dict(GOOD, **{state: -GOOD[state]})
    with pytest.raises(ValueError, match="wrong state"):
        onecode.read_span(span_output(values), 125)


@pytest.mark.parametrize("garble", ["missing", "text", "nan"])
def test_span_with_garbled_output_fails(garble):
    text = span_output(GOOD)
    if garble == "missing":
        text = text.replace("one_high = 0.404\n", "")
    elif garble == "text":
        text = text.replace("one_high = 0.404", "one_high = failed")
    else:
        text = text.replace("one_high = 0.404", "one_high = nan")
    with pytest.raises(ValueError):
        onecode.read_span(text, 125)


@pytest.mark.parametrize("temps", [[], [27.0], [125.0, 125.0]])
def test_span_at_another_temperature_fails(temps):
    text = span_output(GOOD).split("\n", 1)[1]
    text = "".join(f"Doing analysis at TEMP = {temp:f} and TNOM = 27.000000\n" for temp in temps) + text
    with pytest.raises(ValueError, match="ran at"):
        onecode.read_span(text, 125)


def test_span_lines_set_the_temperature_before_the_run():
    lines = onecode.span_lines(-40.0)
    assert lines[:3] == ["option temp=-40", "destroy all", f"tran 0.1n {onecode.ONE_HIGH_NS}n 0 1.0n"]
    text = "\n".join(lines)
    for state, end_ns in onecode.STATES:
        assert f"avg_{state} avg vdiff from={end_ns - 10}n to={end_ns}n" in text
        assert f'echo "{state}_settle = $&avg_{state}_settle"' in text


# DRIFT


@pytest.mark.parametrize("swings", [[410.0, 380.0, 399.0], [380.0, 399.0, 410.0]])
def test_drift_picks_the_largest_change_with_its_sign(swings):
    assert onecode.drift_pct(swings, 400.0) == pytest.approx(-5.0)


def test_drift_of_a_rise():
    assert onecode.drift_pct([401.0, 420.0], 400.0) == pytest.approx(5.0)


@pytest.mark.parametrize("reference, swings", [(0.0, [400.0]), (-400.0, [400.0]), (400.0, [])])
def test_drift_without_a_reference_or_swings_fails(reference, swings):
    with pytest.raises(ValueError):
        onecode.drift_pct(swings, reference)


# DECK TIMING


def test_every_state_is_read_after_its_change_has_settled():
    events = [0.0, onecode.ONE_LOW_NS, onecode.ZERO_LOW_NS, onecode.ZERO_HIGH_NS]
    for (state, end_ns), start in zip(onecode.STATES, events):
        assert end_ns - 2 * onecode.AVERAGE_NS >= start + (0 if start == 0 else 40), state
    assert onecode.ZERO_HIGH_NS - 2 * onecode.AVERAGE_NS > onecode.ZERO_LOW_NS + onecode.RAMP_NS + 100
