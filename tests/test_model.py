import dentx  # noqa: F401  sets single-thread BLAS before numpy loads
import dataclasses
import importlib.util
import itertools
import json
import math

import numpy as np
import pytest

from dentx import model
from helpers import CASES, ROOT

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

UNIT = 40e-6
LOAD = 1 / (1 / 100 + 1 / 50e3)  # termination and the 50 kohm sense pair across the pads
PAIRS = sum(first * second for first, second in itertools.combinations(model.SEGMENT_UNITS, 2))


def units(code, gains=(1, 1, 1, 1, 1)):
    bits = [(code >> bit) & 1 for bit in range(4)]
    return 76 * gains[0] + sum(bit * count * gain for bit, count, gain in zip(bits, model.SEGMENT_UNITS, gains[1:]))


def tail_text(gains=(1, 1, 1, 1, 1), slope=0.0, loss=0.0, reference=UNIT, common_mode=0.9):
    """Tail bench output of a made-up tail: unit gains, a slope against TAIL and a loss (A) per unit pair at code 15."""
    lines = [f"iref = {reference}", f"vcmref = {common_mode}"]
    for code in model.TAIL_CODES:
        for millivolts in model.TAIL_VOLTAGES_MV:
            current = UNIT * units(code, gains) - (loss * PAIRS if code == 15 else 0)
            current *= 1 + slope * (millivolts / 1000 - 0.6)
            lines.append(f"{model.tail_figure(code, millivolts)} = {current:.12e}")
    return "\n".join(lines) + "\n"


def bridge_text(drop=0.05, conductance=0.0):
    lines = []
    for microamps in model.BRIDGE_CURRENTS_UA:
        lines += [f"{model.drop_figure(microamps)} = {drop}", f"{model.conductance_figure(microamps)} = {conductance}"]
    return "\n".join(lines) + "\n"


def blocks(**tail):
    bridge = {name: tail.pop(name) for name in ("drop", "conductance") if name in tail}
    return model.read_blocks(tail_text(**tail), bridge_text(**bridge))


# MODEL EQUATIONS


def test_ideal_tail_into_the_load():
    ideal = blocks()
    for code in model.CODES:
        assert model.vod_mv(ideal, code) == pytest.approx(UNIT * units(code) * LOAD * 1e3, rel=1e-9)
    assert model.vod_mv(ideal, 8) == pytest.approx(399.2016, abs=1e-4)
    assert model.vod_mv(ideal, 0) == pytest.approx(303.3932, abs=1e-4)


def test_each_segment_follows_its_own_bit():
    # TRIM1 carries 10% more a unit and TRIM2 10% less, so a swap of the two moves codes 2 and 4
    uneven = blocks(gains=(1, 1, 1.1, 0.9, 1))
    assert model.vod_mv(uneven, 2) == pytest.approx(UNIT * (76 + 6 * 1.1) * LOAD * 1e3, rel=1e-9)
    assert model.vod_mv(uneven, 4) == pytest.approx(UNIT * (76 + 12 * 0.9) * LOAD * 1e3, rel=1e-9)
    assert model.code_bits(6) == [0, 1, 1, 0]
    assert [model.unit_count(code) for code in (0, 1, 2, 4, 8, 15)] == [76, 79, 82, 88, 100, 121]


def test_output_conductance_in_parallel_with_the_termination():
    # half the termination's conductance takes a third of the current
    loaded = blocks(conductance=0.005)
    expected = UNIT * 100 / (0.015 + 1 / 50e3) * 1e3
    assert model.vod_mv(loaded, 8) == pytest.approx(expected, rel=1e-9)
    assert model.vod_mv(loaded, 8) == pytest.approx(model.vod_mv(blocks(), 8) * 2 / 3, rel=2e-3)


def test_compression_at_the_operating_tail_voltage():
    # TAIL = 0.9 - VOD/2 - 0.05 and I = I0 (1 + 0.1 (TAIL - 0.6)), so VOD = 1.025 R I0 / (1 + 0.05 R I0)
    compressed = blocks(slope=0.1)
    for code in (0, 8, 15):
        nominal = UNIT * units(code) * LOAD
        assert model.vod_mv(compressed, code) == pytest.approx(1.025 * nominal / (1 + 0.05 * nominal) * 1e3, rel=1e-6)
    swing, current, tail_voltage = model.operating_point(compressed, 15)
    assert tail_voltage == pytest.approx(0.9 - swing / 2 - 0.05, abs=1e-6)
    assert current == pytest.approx(swing / LOAD, rel=1e-9)


def test_shared_cascode_loss_between_segments():
    shared = blocks(loss=20e-9)
    for code in (3, 12, 15):
        switched = [((code >> bit) & 1) * count for bit, count in enumerate(model.SEGMENT_UNITS)]
        pairs = sum(first * second for first, second in itertools.combinations(switched, 2))
        expected = UNIT * units(code) - 20e-9 * pairs
        assert model.tail_current(shared, code, 0.6) == pytest.approx(expected, rel=1e-9)
    assert model.tail_current(shared, 8, 0.6) == pytest.approx(UNIT * 100, rel=1e-9)


def test_offsets_scale_the_reference_the_units_and_one_segment():
    ideal = blocks()
    assert model.tail_current(ideal, 8, 0.6, model.Offsets(reference=0.02)) == pytest.approx(1.02 * UNIT * 100)
    assert model.tail_current(ideal, 8, 0.6, model.Offsets(mirror=-0.03)) == pytest.approx(0.97 * UNIT * 100)
    segment = model.Offsets(segments=(0, 0.1, 0, 0))
    assert model.tail_current(ideal, 2, 0.6, segment) == pytest.approx(UNIT * (76 + 6.6))
    assert model.tail_current(ideal, 4, 0.6, segment) == pytest.approx(UNIT * 88)


def test_operating_point_outside_the_bench_range_fails():
    with pytest.raises(ValueError, match="outside"):
        model.vod_mv(blocks(common_mode=1.45), 0)
    with pytest.raises(ValueError):
        model.vod_mv(blocks(), 16)


def test_real_tt_blocks():
    real = model.read_blocks((CASES / "model_tail_tt.log").read_text(), (CASES / "model_bridge_tt.log").read_text())
    assert real.reference == pytest.approx(41.72e-6, rel=1e-3)
    assert real.common_mode == pytest.approx(0.8995, abs=1e-3)
    # the whole transmitter read 422.649 mV at code 8 and 507.7 mV at code 15 on the same run
    assert model.vod_mv(real, 8) == pytest.approx(422.649, abs=0.05)
    assert model.vod_mv(real, 15) == pytest.approx(507.7, abs=0.1)


# COMPARISON


def test_error_picks_the_largest_difference_in_both_orders():
    model_mv = {code: 380.0 + 5 * code for code in model.CODES}
    for small, large, worst in ((3, 10, 10), (10, 3, 3)):
        transistor_mv = dict(model_mv)
        transistor_mv[small] += 4
        transistor_mv[large] -= 6
        for first, second in ((model_mv, transistor_mv), (transistor_mv, model_mv)):
            result = model.compare(first, second)
            assert result["vod_error_mv"] == pytest.approx(6)
            assert result["worst_code"] == worst


def test_codes_found_on_each_table():
    low = {code: 352.0 + 9 * code for code in model.CODES}  # 397 mV at code 5
    high = {code: 340.0 + 10 * code for code in model.CODES}  # 400 mV at code 6
    result = model.compare(low, high)
    assert (result["model_code"], result["transistor_code"], result["code_difference"]) == (5, 6, 1)
    result = model.compare(high, low)
    assert (result["model_code"], result["transistor_code"], result["code_difference"]) == (6, 5, 1)
    assert model.untrimmed_error_pct(low[8]) == pytest.approx(6.0)
    assert model.untrimmed_error_pct(376.0) == pytest.approx(-6.0)


@pytest.mark.parametrize("bad", [math.nan, -400.0, 0.0, None, "400", True])
def test_garbled_table_fails(bad):
    table = {code: 400.0 for code in model.CODES}
    table[7] = bad
    with pytest.raises(ValueError):
        model.compare(table, {code: 400.0 for code in model.CODES})


def test_missing_code_fails():
    table = {code: 400.0 for code in range(15)}
    with pytest.raises(ValueError, match="0 to 15"):
        model.compare({code: 400.0 for code in model.CODES}, table)


# BLOCK OUTPUT


def drop_line(text, name):
    return "".join(line + "\n" for line in text.splitlines() if not line.startswith(f"{name} "))


def replace_value(text, name, value):
    return "".join((f"{name} = {value}" if line.startswith(f"{name} ") else line) + "\n" for line in text.splitlines())


@pytest.mark.parametrize("name", ["iref", "vcmref", "tail_0_400mv", "tail_15_850mv", "tail_4_600mv"])
def test_missing_tail_figure(name):
    with pytest.raises(ValueError, match=name):
        model.read_blocks(drop_line(tail_text(), name), bridge_text())


@pytest.mark.parametrize("name", ["drop_2000ua", "gout_7000ua"])
def test_missing_bridge_figure(name):
    with pytest.raises(ValueError, match=name):
        model.read_blocks(tail_text(), drop_line(bridge_text(), name))


@pytest.mark.parametrize(
    "name, value",
    [
        ("tail_8_550mv", "nan"),
        ("tail_8_550mv", ""),
        ("tail_8_550mv", "3.2e-03 from= 9.8e-07"),
        ("tail_2_550mv", "3.0e-03"),  # below code 0
        ("tail_0_550mv", "-3.0e-03"),
        ("iref", "0"),
        ("vcmref", "1.8e3"),
    ],
)
def test_garbled_tail_figure(name, value):
    with pytest.raises(ValueError):
        model.read_blocks(replace_value(tail_text(), name, value), bridge_text())


@pytest.mark.parametrize("name, value", [("drop_4000ua", "0"), ("drop_4000ua", "inf"), ("gout_4000ua", "0.5")])
def test_garbled_bridge_figure(name, value):
    with pytest.raises(ValueError):
        model.read_blocks(tail_text(), replace_value(bridge_text(), name, value))


def test_empty_and_repeated_output():
    with pytest.raises(ValueError):
        model.read_blocks("", bridge_text())
    with pytest.raises(ValueError, match="twice"):
        model.read_blocks(tail_text() + "iref = 4e-05\n", bridge_text())


def test_settle_check_of_the_static_one():
    import trim  # benches/trim.py, on the path that the model bench sets

    assert trim.static_one_mv("vod_one = 0.4012\nvod_settle = 0.40125\n", 8) == pytest.approx(401.2)
    with pytest.raises(ValueError, match="still moves"):
        trim.static_one_mv("vod_one = 0.4012\nvod_settle = 0.4008\n", 8)
    with pytest.raises(ValueError):
        trim.static_one_mv("vod_one = 0.4012\n", 8)


# MISMATCH


def test_sample_header():
    header = "* tt\n.param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 \n.temp 27\n"
    sample = bench.sample_header(header, 7)
    assert ".param MC_MM_SWITCH=1\n" in sample and ".option seed=7\n" in sample
    assert ".param MC_PR_SWITCH=0" in sample and "MC_MM_SWITCH=0" not in sample
    with pytest.raises(ValueError):
        bench.sample_header(header.replace(".option seed=1 \n", ""), 7)
    with pytest.raises(ValueError):
        bench.sample_header(header.replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1"), 7)


def test_sigmas_of_known_samples():
    spreads = [0.9, 1.0, 1.1]  # relative sigma 0.1
    samples = []
    for index, spread in enumerate(spreads):
        reference = UNIT * spread
        fixed = 76 * reference * spreads[(index + 1) % 3]
        currents = {0: fixed}
        for bit, count in enumerate(model.SEGMENT_UNITS):
            currents[1 << bit] = fixed * (1 + count / 76 * (spreads[(index + bit) % 3] if bit == 2 else 1))
        samples.append((reference, currents))
    sigmas = model.size_sigmas(samples)
    assert sigmas.reference == pytest.approx(0.1)
    assert sigmas.mirror == pytest.approx(0.1)
    assert sigmas.segments[2] == pytest.approx(0.1)
    assert sigmas.segments[0] == pytest.approx(0, abs=1e-12)
    with pytest.raises(ValueError, match="too few"):
        model.size_sigmas(samples[:2])


def test_population_without_mismatch_is_the_nominal_part():
    compressed = blocks(slope=0.1, gains=(1.05, 1, 1, 1, 1))
    untrimmed, codes, swings = model.population(compressed, model.Sigmas(0, 0, (0, 0, 0, 0)), 20, seed=1)
    code, swing, code8 = model.trimmed(compressed)
    assert np.all(codes == code) and np.allclose(swings, swing) and np.allclose(untrimmed, (code8 - 400) / 4)


def test_population_is_repeatable_and_spreads():
    ideal = blocks()
    sigmas = model.Sigmas(0.003, 0.03, (0.015, 0.01, 0.007, 0.005))
    first = model.population(ideal, sigmas, 200, seed=1)
    again = model.population(ideal, sigmas, 200, seed=1)
    other = model.population(ideal, sigmas, 200, seed=2)
    assert all(np.array_equal(one, two) for one, two in zip(first, again))
    assert not np.array_equal(first[0], other[0])
    assert np.std(first[0]) == pytest.approx(3.0, rel=0.2)
    assert np.all(np.abs(first[2] - 400) < 10)


def test_the_decks_read_what_the_model_parses():
    tail = bench.tail_deck("h.spice", "n.spice", model.TAIL_VOLTAGES_MV, model.TAIL_CODES, "tail")
    bridge = bench.bridge_deck("h.spice", "n.spice")
    for text in (tail, bridge):
        assert "set num_threads=1" in text and ".include h.spice" in text and ".include n.spice" in text
    for name in ["iref", "vcmref"] + [model.tail_figure(c, v) for c in model.TAIL_CODES for v in model.TAIL_VOLTAGES_MV]:
        assert f'echo "{name} = $&avg_{name}"' in tail
    for microamps in model.BRIDGE_CURRENTS_UA:
        assert f'echo "{model.drop_figure(microamps)} = ' in bridge
        assert f'echo "{model.conductance_figure(microamps)} = ' in bridge


def record(corner):
    return {
        "corner": corner, "date": "2026-12-23", "vod_error_mv": 0.123, "model_code": 6, "transistor_code": 7,
        "sizing_samples": 50, "sizing_tail_mv": 624, "draws": 1000, "draw_seed": 1,
        "sigma_reference_pct": 0.3, "sigma_mirror_pct": 2.8, "sigma_segments_pct": [1.5, 1.0, 0.6, 0.6],
        "nominal_untrimmed_pct": 5.7, "untrimmed_mean_pct": 5.5, "untrimmed_sigma_pct": 3.0,
        "untrimmed_min_pct": -4.1, "untrimmed_max_pct": 15.7, "codes": {"3": 2, "9": 998},
        "trimmed_min_mv": 393.6, "trimmed_max_mv": 406.5, "trimmed_worst_pct": 1.6, "trimmed_outside": 0,
    }


def test_report_needs_every_corner(tmp_path):
    corners = ["tt", "ss_cold", "ss_hot", "ff_hot", "sf_cold"]
    for corner in corners:
        (tmp_path / f"{corner}.json").write_text(json.dumps(record(corner)))
    bench.report(tmp_path, tmp_path / "report.md")
    text = (tmp_path / "report.md").read_text()
    assert "Generated by `make model-mismatch`" in text
    assert "| ss_hot | 0.123 mV | 6 | 7 |" in text
    assert "| 3 to 9 | 393.6 to 406.5 mV | 1.60% | 0 of 1,000 | 10 to 12, -10.8 to -5.0% (2.04%) |" in text

    (tmp_path / "ff_hot.json").unlink()
    with pytest.raises(FileNotFoundError, match="ff_hot"):
        bench.report(tmp_path, tmp_path / "report.md")
    (tmp_path / "ff_hot.json").write_text(json.dumps(record("tt")))
    with pytest.raises(ValueError, match="holds corner tt"):
        bench.report(tmp_path, tmp_path / "report.md")


def test_static_session_of_the_trim_bench(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "n.spice")
    deck = bench.static_deck(1.8)
    assert "static_one.nodeset" in deck and "dentx_tx_open" in deck and ".option klu" in deck
    assert "Vlane LANESRC 0 PWL(0.0000n 1.8000 22.7000n 1.8000 22.7500n 0.0000)" in deck
    assert "Vclk CLKSRC 0 PWL(0.0000n 0.0000 21.2500n 0.0000 21.3000n 1.8000" in deck
    assert "Vtrim0 TRIMSRC0 0 0" in deck and "Rtrim3 TRIMSRC3 TRIM3 1k" in deck and "Ren VDD EN 1k" in deck
    assert "\ntran " not in deck

    import trim  # benches/trim.py, on the path that the model bench sets

    both = "\n".join(trim.read_lines(5, 1.8))
    one = "\n".join(trim.read_lines(5, 1.8, zero=False))
    for text in (both, one):
        assert "alter @vtrim0[dc] = 1.8\nalter @vtrim1[dc] = 0\nalter @vtrim2[dc] = 1.8\nalter @vtrim3[dc] = 0\n" in text
        assert text.index("destroy all") < text.index("tran ")
    assert "tran 0.1n 100.0n 0 1.0n\n" in both and "vod_zero" in both and "vod_settle" not in both
    assert "from=90.0n to=100.0n" in both
    assert "tran 0.1n 20.0n 0 1.0n\n" in one and "vod_zero" not in one
    assert 'echo "vod_settle = $&avg_vod_settle"' in one and "from=0.0n to=10.0n" in one and "from=10.0n to=20.0n" in one
