import argparse
import os

import numpy as np

from dentx.eye import analyse as eye_analyse
from dentx.wave import check_trace, column, data_path, print_figures, read_table, run

MAX_DELAY_S = 5e-9  # an output edge later than this after its input edge is not its answer
FOLLOW_EDGES = 10  # an enabled receiver must follow at least this many input edges
DELAY_SPREAD = 0.25  # a following edge keeps within this share of the settled delay


def crossings(time_s, value, level):
    """Return (times, rising) of the crossings of level, linearly interpolated."""
    above = value > level
    steps = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[steps]) / (value[steps + 1] - value[steps])
    times = time_s[steps] + fraction * (time_s[steps + 1] - time_s[steps])
    return times, above[steps + 1]


def _window(times, rising, start_s, stop_s):
    keep = (times >= start_s) & (times <= stop_s)
    return times[keep], rising[keep]


def toggles(time_s, value, level, start_s, stop_s):
    """Number of crossings of level between start_s and stop_s."""
    time_s, value = check_trace(time_s, value)
    _check_window(time_s, start_s, stop_s)
    return len(_window(*crossings(time_s, value, level), start_s, stop_s)[0])


def pulse_widths(time_s, value, level, start_s, stop_s):
    """Widths of the whole pulses between start_s and stop_s: the times between successive crossings."""
    time_s, value = check_trace(time_s, value)
    _check_window(time_s, start_s, stop_s)
    times, _ = _window(*crossings(time_s, value, level), start_s, stop_s)
    if times.size < 2:
        raise ValueError(f"fewer than two crossings of {level:.4g} V between {start_s * 1e9:.4g} and {stop_s * 1e9:.4g} ns")
    return np.diff(times)


def delays(time_s, vin, vout, out_level, start_s, stop_s):
    """Return (rise, fall) arrays of propagation delays from the input's zero crossings to the output's.

    Each input crossing between start_s and stop_s is paired with the output crossing of the same
    direction that follows it, in order; a missing, extra or swapped output edge raises ValueError.
    The trace must start settled, with the output in the input's state: in a square wave an
    inverted output is otherwise the same as one that lags by half a period.
    """
    time_s, vin, vout = check_trace(time_s, vin, vout)
    _check_window(time_s, start_s, stop_s)
    if (vout[0] > out_level) != (vin[0] > 0):
        raise ValueError("the output starts in the other state than the input")
    in_times, in_rising = _window(*crossings(time_s, vin, 0.0), start_s, stop_s)
    if in_times.size < 2:
        raise ValueError("fewer than two input crossings in the window")
    out_times, out_rising = crossings(time_s, vout, out_level)

    # PAIR IN ORDER
    # The first input edge answers with the first output edge that goes its way, so a delay
    # of more than half a period does not pair it with the answer to the edge before it.
    after = np.nonzero((out_times > in_times[0]) & (out_rising == in_rising[0]))[0]
    after = np.arange(after[0], out_times.size) if after.size else after
    if after.size < in_times.size:
        raise ValueError(f"{in_times.size} input edges but only {after.size} output edges after the first")
    paired_times = out_times[after[: in_times.size]]
    paired_rising = out_rising[after[: in_times.size]]
    if np.any(paired_rising != in_rising):
        raise ValueError("an output edge goes the other way than its input edge (a missed or extra edge)")
    delay = paired_times - in_times
    if np.any(delay > MAX_DELAY_S):
        raise ValueError(f"an output edge comes {delay.max() * 1e9:.4g} ns after its input edge")
    return delay[in_rising], delay[~in_rising]


def transitions(time_s, value, low, high, start_s, stop_s):
    """Return (rise, fall) arrays of the times from low to high and from high to low, for edges inside the window."""
    time_s, value = check_trace(time_s, value)
    _check_window(time_s, start_s, stop_s)
    low_times, low_rising = crossings(time_s, value, low)
    high_times, high_rising = crossings(time_s, value, high)
    rise, fall = [], []
    for end, rising in zip(*_window(high_times, high_rising, start_s, stop_s)):
        if not rising:
            continue
        before = low_times[(low_times < end) & low_rising]
        if before.size:
            rise.append(end - before[-1])
    for end, rising in zip(*_window(low_times, low_rising, start_s, stop_s)):
        if rising:
            continue
        before = high_times[(high_times < end) & ~high_rising]
        if before.size:
            fall.append(end - before[-1])
    if not rise or not fall:
        raise ValueError("no complete rising or falling edge in the window")
    return np.array(rise), np.array(fall)


def follow_time(time_s, vin, vout, out_level, start_s):
    """Time after start_s of the first output edge from which the output follows every input edge to the end.

    An edge follows when it goes the same way as its input edge, in order, with a delay within
    DELAY_SPREAD of the median of the last FOLLOW_EDGES delays. The pairing runs backwards from
    the last input edge; an output that follows fewer than FOLLOW_EDGES edges raises ValueError.
    """
    time_s, vin, vout = check_trace(time_s, vin, vout)
    _check_window(time_s, start_s, time_s[-1])
    in_times, in_rising = _window(*crossings(time_s, vin, 0.0), start_s, time_s[-1])
    out_times, out_rising = _window(*crossings(time_s, vout, out_level), start_s, time_s[-1])

    # The last input edge may still be on its way through, so the pairing starts at the last
    # input edge that has an output edge after it.
    while in_times.size and (out_times.size == 0 or in_times[-1] >= out_times[-1]):
        in_times, in_rising = in_times[:-1], in_rising[:-1]

    # PAIR BACKWARDS
    paired = []
    j = out_times.size - 1
    for i in range(in_times.size - 1, -1, -1):
        if j < 0 or out_rising[j] != in_rising[i] or not 0 < out_times[j] - in_times[i] <= MAX_DELAY_S:
            break
        paired.append(out_times[j] - in_times[i])
        j -= 1
    if len(paired) < FOLLOW_EDGES:
        raise ValueError(f"the output follows only the last {len(paired)} input edges")

    # SETTLED DELAY
    reference = np.median(paired[:FOLLOW_EDGES])
    count = next((k for k, delay in enumerate(paired) if abs(delay - reference) > DELAY_SPREAD * reference), len(paired))
    if count < FOLLOW_EDGES:
        raise ValueError(f"the delay of the last {FOLLOW_EDGES} edges is not settled")
    return out_times[out_times.size - count] - start_s


def held_high_time(time_s, vout, level, start_s):
    """Time after start_s at which the output last rises above level, given that it stays high to the end.

    The output must be low at start_s; an output that is already high, or low at the end, raises ValueError.
    """
    time_s, vout = check_trace(time_s, vout)
    _check_window(time_s, start_s, time_s[-1])
    if np.interp(start_s, time_s, vout) > level:
        raise ValueError(f"the output is already high at {start_s * 1e9:.4g} ns")
    if vout[-1] <= level:
        raise ValueError("the output is low at the end of the trace")
    times, rising = _window(*crossings(time_s, vout, level), start_s, time_s[-1])
    return times[rising][-1] - start_s


def _check_window(time_s, start_s, stop_s):
    if not start_s < stop_s:
        raise ValueError(f"window start {start_s * 1e9:.4g} ns is not before its stop {stop_s * 1e9:.4g} ns")
    if start_s < time_s[0] or stop_s > time_s[-1] * (1 + 1e-12):
        raise ValueError(
            f"window {start_s * 1e9:.4g} to {stop_s * 1e9:.4g} ns lies outside the trace "
            f"({time_s[0] * 1e9:.4g} to {time_s[-1] * 1e9:.4g} ns)"
        )


def bit_errors(time_s, vout, level, ui_s, start_s, nbits):
    """PRBS7 bit errors of a CMOS output, each bit read at the phase of the widest opening."""
    return eye_analyse(time_s, np.asarray(vout, dtype=float) - level, ui_s, start_s, nbits)[2]


# BENCH FIGURES


def _trace(name, *vectors):
    path = data_path(name)
    table = read_table(path)
    return [column(table, vector, path) for vector in ("time", *vectors)]


def ac_figures(square_files, prbs_files, vdd, ui_s, start_s, nbits):
    """Figures of the rxac bench: delay, duty-cycle distortion, RXOUT edges and PRBS7 errors."""
    figures = {}
    worst_delay, rises, falls = 0.0, [], []
    for tag, name in square_files.items():
        time_s, vp, vn, out = _trace(name, "v(inp)", "v(inn)", "v(rxout)")
        stop_s = time_s[-1] - MAX_DELAY_S
        rise, fall = delays(time_s, vp - vn, out, vdd / 2, start_s, stop_s)
        worst_delay = max(worst_delay, rise.max(), fall.max())
        figures[f"dcd_{tag}_ps"] = abs(fall.mean() - rise.mean()) * 1e12
        edge_rise, edge_fall = transitions(time_s, out, 0.2 * vdd, 0.8 * vdd, start_s, stop_s)
        rises.append(edge_rise.max())
        falls.append(edge_fall.max())
    figures["delay_ps"] = worst_delay * 1e12
    figures["rxout_rise_ps"] = max(rises) * 1e12
    figures["rxout_fall_ps"] = max(falls) * 1e12
    for tag, name in prbs_files.items():
        time_s, out = _trace(name, "v(rxout)")
        figures[f"bit_errors_{tag}"] = bit_errors(time_s, out, vdd / 2, ui_s, start_s, nbits)
    return figures


def main():
    parser = argparse.ArgumentParser(prog="dentx.rx", description="Receiver figures from ngspice wrdata tables.")
    commands = parser.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("ac", help="rxac: delay, duty-cycle distortion, RXOUT edges, PRBS7 errors")
    ac.add_argument("--vdd", type=float, help="supply voltage (default: $SIGNOFF_VDD)")
    ac.add_argument("--square", nargs="+", required=True, metavar="TAG=FILE")
    ac.add_argument("--prbs", nargs="+", default=[], metavar="TAG=FILE")
    ac.add_argument("--ui-ps", type=float, default=1250.0)
    ac.add_argument("--start-ns", type=float, required=True)
    ac.add_argument("--bits", type=int, default=127)

    link = commands.add_parser("link", help="link: PRBS7 errors, shortest RXOUT pulse, received eye")
    link.add_argument("--file", default="link.txt")
    link.add_argument("--vdd", type=float, help="supply voltage (default: $SIGNOFF_VDD)")
    link.add_argument("--ui-ps", type=float, default=1250.0)
    link.add_argument("--start-ns", type=float, required=True)
    link.add_argument("--bits", type=int, default=127)

    idle = commands.add_parser("idle", help="failsafe: RXOUT level and toggles with an idle input")
    idle.add_argument("--file", default="failsafe.txt")
    idle.add_argument("--vdd", type=float, help="supply voltage (default: $SIGNOFF_VDD)")
    idle.add_argument("--quiet", nargs="+", required=True, metavar="TAG", help="cases read from v(rxout_TAG)")
    idle.add_argument("--start-ns", type=float, required=True)
    idle.add_argument("--disabled", metavar="TAG", required=True, help="case whose transmitter is disabled")
    idle.add_argument("--off-ns", type=float, required=True, help="time at which the transmitter's EN falls")

    enable = commands.add_parser("enable", help="enable time: EN rising to RXOUT following the input")
    enable.add_argument("--file", default="rxenable.txt")
    enable.add_argument("--vdd", type=float, help="supply voltage (default: $SIGNOFF_VDD)")
    enable.add_argument("--en-ns", type=float, required=True)

    arguments = parser.parse_args()

    def pairs(items):
        result = {}
        for item in items:
            tag, equals, name = item.partition("=")
            if not equals or not tag or not name:
                raise ValueError(f"expected TAG=FILE, got {item!r}")
            result[tag] = name
        return result

    def body():
        vdd = arguments.vdd
        if vdd is None:
            if "SIGNOFF_VDD" not in os.environ:
                raise ValueError("no --vdd and no SIGNOFF_VDD")
            vdd = float(os.environ["SIGNOFF_VDD"])
        if not vdd > 0:
            raise ValueError(f"vdd must be positive, got {vdd}")
        if arguments.command == "ac":
            figures = ac_figures(
                pairs(arguments.square),
                pairs(arguments.prbs),
                vdd,
                arguments.ui_ps * 1e-12,
                arguments.start_ns * 1e-9,
                arguments.bits,
            )
        elif arguments.command == "link":
            time_s, vp, vn, out = _trace(arguments.file, "v(inp)", "v(inn)", "v(rxout)")
            ui_s, start_s = arguments.ui_ps * 1e-12, arguments.start_ns * 1e-9
            stop_s = start_s + arguments.bits * ui_s
            height, _, _ = eye_analyse(time_s, vp - vn, ui_s, start_s, arguments.bits)
            figures = {
                "bit_errors": bit_errors(time_s, out, vdd / 2, ui_s, start_s, arguments.bits),
                "shortest_pulse_ps": pulse_widths(time_s, out, vdd / 2, start_s, stop_s).min() * 1e12,
                "received_height_mv": height,
            }
        elif arguments.command == "idle":
            figures = {}
            tags = [*arguments.quiet, arguments.disabled]
            time_s, *outputs = _trace(arguments.file, *(f"v(rxout_{tag})" for tag in tags))
            start_s = arguments.start_ns * 1e-9
            for tag, out in zip(arguments.quiet, outputs):
                figures[f"{tag}_toggles"] = toggles(time_s, out, vdd / 2, start_s, time_s[-1])
                figures[f"{tag}_min_frac"] = out[time_s >= start_s].min() / vdd
            off_s = arguments.off_ns * 1e-9
            figures[f"{arguments.disabled}_ns"] = held_high_time(time_s, outputs[-1], vdd / 2, off_s) * 1e9
        else:
            time_s, vp, vn, out = _trace(arguments.file, "v(inp)", "v(inn)", "v(rxout)")
            figures = {"enable_ns": follow_time(time_s, vp - vn, out, vdd / 2, arguments.en_ns * 1e-9) * 1e9}
        print_figures(figures)

    run("dentx.rx", body)


if __name__ == "__main__":
    main()
