import dataclasses
import itertools
import math
import numbers

import numpy as np

from dentx.trim import read_figures, search

# DESIGN FACTS
FIXED_UNITS = 76
SEGMENT_UNITS = (3, 6, 12, 24)  # TRIM0 to TRIM3
TERMINATION_OHM = 100.0
SENSE_OHM = 25e3  # each of the two cmfb sense resistors, pad to midpoint
TARGET_MV = 400.0
UNTRIMMED_CODE = 8
CODES = tuple(range(16))

# BLOCK BENCH POINTS
# The tail is read at code 0, at each segment alone and at code 15, on a grid of TAIL voltages
# that covers every operating point from code 0 at ss_hot to code 15 at ff_hot.
TAIL_CODES = (0, 1, 2, 4, 8, 15)
TAIL_VOLTAGES_MV = tuple(range(400, 851, 50))
BRIDGE_CURRENTS_UA = tuple(range(2000, 7001, 1000))
SIZING_CODES = (0, 1, 2, 4, 8)


def tail_figure(code, millivolts):
    return f"tail_{code}_{millivolts}mv"


def drop_figure(microamps):
    return f"drop_{microamps}ua"


def conductance_figure(microamps):
    return f"gout_{microamps}ua"


@dataclasses.dataclass(frozen=True)
class Blocks:
    """Block figures at one corner, in A, V and S."""

    reference: float  # bias cell reference current
    common_mode: float  # VCMREF, which the common-mode loop holds the pads to
    tail_voltage: np.ndarray  # TAIL grid of the tail bench
    tail_current: dict  # {code: tail current on the TAIL grid}
    bridge_current: np.ndarray  # tail currents of the bridge bench
    switch_drop: np.ndarray  # NMOS switch drop from PADN to TAIL at each current
    bridge_conductance: np.ndarray  # differential output conductance of the bridge at each current


@dataclasses.dataclass(frozen=True)
class Offsets:
    """Relative mismatch errors of one part."""

    reference: float = 0.0  # reference current
    mirror: float = 0.0  # every unit against the reference (copy, unit diode and fixed array)
    segments: tuple = (0.0, 0.0, 0.0, 0.0)  # each switched segment against the fixed units


NOMINAL = Offsets()


# READING THE BLOCK BENCHES


def read_blocks(tail_output, bridge_output):
    """Return Blocks from the printed figures of the tail bench and the bridge bench."""
    tail_names = ["iref", "vcmref"] + [tail_figure(code, mv) for code in TAIL_CODES for mv in TAIL_VOLTAGES_MV]
    tail = read_figures(tail_output, tail_names)
    bridge_names = [name(ua) for ua in BRIDGE_CURRENTS_UA for name in (drop_figure, conductance_figure)]
    bridge = read_figures(bridge_output, bridge_names)

    reference, common_mode = tail["iref"], tail["vcmref"]
    if not 1e-6 < reference < 1e-3:
        raise ValueError(f"reference current {reference:.4g} A is out of range")
    if not 0.3 < common_mode < 1.5:
        raise ValueError(f"VCMREF {common_mode:.4g} V is out of range")

    currents = {code: np.array([tail[tail_figure(code, mv)] for mv in TAIL_VOLTAGES_MV]) for code in TAIL_CODES}
    if np.any(currents[0] <= 0):
        raise ValueError("tail current at code 0 is not positive")
    for code in TAIL_CODES[1:]:
        if np.any(currents[code] <= currents[0]):
            raise ValueError(f"tail current at code {code} does not exceed code 0")

    drop = np.array([bridge[drop_figure(ua)] for ua in BRIDGE_CURRENTS_UA])
    conductance = np.array([bridge[conductance_figure(ua)] for ua in BRIDGE_CURRENTS_UA])
    if np.any(drop <= 0) or np.any(drop > 0.5):
        raise ValueError("NMOS switch drop is out of range (0 to 0.5 V)")
    if np.any(np.abs(conductance) >= 1 / TERMINATION_OHM):
        raise ValueError("bridge output conductance is not below the termination's")

    return Blocks(
        reference=reference,
        common_mode=common_mode,
        tail_voltage=np.array(TAIL_VOLTAGES_MV) * 1e-3,
        tail_current=currents,
        bridge_current=np.array(BRIDGE_CURRENTS_UA) * 1e-6,
        switch_drop=drop,
        bridge_conductance=conductance,
    )


def read_sizing(output, tail_voltage_mv):
    """Return (reference, {code: tail current}) from one mismatch sample of the tail bench."""
    names = ["iref"] + [tail_figure(code, tail_voltage_mv) for code in SIZING_CODES]
    figures = read_figures(output, names)
    currents = {code: figures[tail_figure(code, tail_voltage_mv)] for code in SIZING_CODES}
    if figures["iref"] <= 0 or currents[0] <= 0 or any(currents[code] <= currents[0] for code in SIZING_CODES[1:]):
        raise ValueError("sample holds a reference or tail current that is not positive")
    return figures["iref"], currents


# MODEL


def code_bits(code):
    if isinstance(code, bool) or not isinstance(code, numbers.Integral) or not 0 <= code < 16:
        raise ValueError(f"trim code {code!r} is not 0 to 15")
    return [(code >> bit) & 1 for bit in range(len(SEGMENT_UNITS))]


def unit_count(code):
    return FIXED_UNITS + sum(bit * units for bit, units in zip(code_bits(code), SEGMENT_UNITS))


def _interpolate(grid, values, point, what):
    if not grid[0] - 1e-9 <= point <= grid[-1] + 1e-9:
        raise ValueError(f"{what} {point:.4g} lies outside the block bench's range {grid[0]:.4g} to {grid[-1]:.4g}")
    return float(np.interp(point, grid, values))


def unit_gains(blocks, tail_voltage):
    """Return (fixed, [segments], sharing): unit currents over the reference current, and the shared-cascode loss.

    Every unit sits under one shared cascode, whose source falls as the tail carries more units.
    A segment read alone on top of the fixed units misses the fall that the other segments cause,
    so two segments of n and m units that are on together lose sharing * n * m times the
    reference current. Code 15 sets sharing.
    """
    current = {
        code: _interpolate(blocks.tail_voltage, blocks.tail_current[code], tail_voltage, "tail voltage")
        for code in TAIL_CODES
    }
    fixed = current[0]
    segments = [current[1 << bit] - fixed for bit in range(len(SEGMENT_UNITS))]
    pairs = sum(first * second for first, second in itertools.combinations(SEGMENT_UNITS, 2))
    loss = (fixed + sum(segments) - current[15]) / pairs

    reference = blocks.reference
    fixed_gain = fixed / (FIXED_UNITS * reference)
    segment_gains = [segment / (units * reference) for segment, units in zip(segments, SEGMENT_UNITS)]
    return fixed_gain, segment_gains, loss / reference


def tail_current(blocks, code, tail_voltage, offsets=NOMINAL):
    """Reference current times the units that code turns on, each at its segment's gain, at one TAIL voltage."""
    fixed_gain, segment_gains, sharing = unit_gains(blocks, tail_voltage)
    switched = [bit * units for bit, units in zip(code_bits(code), SEGMENT_UNITS)]
    units = FIXED_UNITS * fixed_gain + sum(
        count * gain * (1 + offset) for count, gain, offset in zip(switched, segment_gains, offsets.segments)
    )
    shared = sharing * sum(first * second for first, second in itertools.combinations(switched, 2))
    return blocks.reference * (1 + offsets.reference) * (1 + offsets.mirror) * (units - shared)


def effective_load(blocks, current):
    """Termination, cmfb sense pair and bridge output conductance in parallel across the pads, in ohm."""
    bridge = _interpolate(blocks.bridge_current, blocks.bridge_conductance, current, "tail current")
    return 1 / (1 / TERMINATION_OHM + 1 / (2 * SENSE_OHM) + bridge)


def switch_drop(blocks, current):
    return _interpolate(blocks.bridge_current, blocks.switch_drop, current, "tail current")


def operating_point(blocks, code, offsets=NOMINAL):
    """Return (VOD, tail current, TAIL voltage) of the static one at one code.

    The low pad sits VOD/2 under the common mode and TAIL one switch drop under the low pad,
    and the tail current follows TAIL, so the point is found by iteration.
    """
    tail_voltage = blocks.common_mode - 0.2
    for _ in range(50):
        current = tail_current(blocks, code, tail_voltage, offsets)
        swing = current * effective_load(blocks, current)
        settled = blocks.common_mode - swing / 2 - switch_drop(blocks, current)
        if abs(settled - tail_voltage) < 1e-7:
            return swing, current, settled
        tail_voltage = settled
    raise ValueError(f"TAIL voltage did not converge at code {code}")


def vod_mv(blocks, code, offsets=NOMINAL):
    return operating_point(blocks, code, offsets)[0] * 1e3


def vod_table(blocks, offsets=NOMINAL):
    return {code: vod_mv(blocks, code, offsets) for code in CODES}


# COMPARISON


def check_table(table, what):
    """Refuse a VOD table that lacks a code or holds a value that is not a positive number."""
    if not isinstance(table, dict) or sorted(table) != list(CODES):
        raise ValueError(f"{what} table must hold codes 0 to 15")
    for code in CODES:
        value = table[code]
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ValueError(f"{what} VOD at code {code} is {value!r}, not a positive number")


def compare(model_mv, transistor_mv):
    """Largest |model - transistors| over the 16 codes and the code that the trim search finds in each table."""
    check_table(model_mv, "model")
    check_table(transistor_mv, "transistor")
    errors = {code: model_mv[code] - transistor_mv[code] for code in CODES}
    worst = max(CODES, key=lambda code: abs(errors[code]))
    model_code, _ = search(model_mv.__getitem__, TARGET_MV)
    transistor_code, _ = search(transistor_mv.__getitem__, TARGET_MV)
    return {
        "vod_error_mv": abs(errors[worst]),
        "worst_code": worst,
        "model_code": model_code,
        "transistor_code": transistor_code,
        "code_difference": abs(model_code - transistor_code),
    }


def untrimmed_error_pct(vod_at_code8_mv):
    return (vod_at_code8_mv - TARGET_MV) / TARGET_MV * 100


# MISMATCH


@dataclasses.dataclass(frozen=True)
class Sigmas:
    """Relative sigmas of the offsets."""

    reference: float
    mirror: float
    segments: tuple


def size_sigmas(samples):
    """Sigmas from mismatch samples of the tail bench, each (reference, {code: tail current}) at one TAIL voltage.

    Each offset is taken about the mean of the samples: the reference current, the fixed units'
    current over the reference, and each segment's current over the fixed units'.
    """
    if len(samples) < 3:
        raise ValueError(f"{len(samples)} mismatch samples are too few to size a sigma")
    reference = np.array([sample[0] for sample in samples])
    fixed = np.array([sample[1][0] for sample in samples])
    segments = [np.array([sample[1][1 << bit] for sample in samples]) - fixed for bit in range(len(SEGMENT_UNITS))]

    def spread(values):
        return float(np.std(values, ddof=1) / np.mean(values))

    return Sigmas(
        reference=spread(reference),
        mirror=spread(fixed / reference),
        segments=tuple(spread(segment / fixed) for segment in segments),
    )


def draw_offsets(sigmas, generator):
    return Offsets(
        reference=generator.normal(0, sigmas.reference),
        mirror=generator.normal(0, sigmas.mirror),
        segments=tuple(generator.normal(0, sigma) for sigma in sigmas.segments),
    )


def trimmed(blocks, offsets=NOMINAL):
    """Return (code, VOD at that code, VOD at code 8) of the tester's search on the model, in mV."""
    code, table = search(lambda trial: vod_mv(blocks, trial, offsets), TARGET_MV)
    return code, table[code], table[UNTRIMMED_CODE]


def population(blocks, sigmas, draws, seed):
    """Trim search over draws of the offsets; return arrays of the untrimmed error (%), code and trimmed VOD (mV)."""
    if draws < 1:
        raise ValueError("a population needs at least one draw")
    generator = np.random.default_rng(seed)
    untrimmed, codes, swings = [], [], []
    for _ in range(draws):
        code, swing, untrimmed_mv = trimmed(blocks, draw_offsets(sigmas, generator))
        untrimmed.append(untrimmed_error_pct(untrimmed_mv))
        codes.append(code)
        swings.append(swing)
    return np.array(untrimmed), np.array(codes), np.array(swings)
