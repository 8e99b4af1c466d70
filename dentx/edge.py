import argparse
import sys

import numpy as np

from dentx.wave import check_trace, column, data_path, print_figures, read_table, run

GUARD_S = 0.5e-9  # settled windows end this long before the next crossing
GLITCH_S = 2e-9
MIN_SWING_V = 0.1  # a settled |VOD| below this is no output swing, a quarter of the specified 400 mV


def checked_trace(time_s, vp, vn, start_s=None):
    """Return the trace as checked float arrays, from start_s on when it is given."""
    time_s, vp, vn = check_trace(time_s, vp, vn)
    if start_s is None:
        return time_s, vp, vn
    keep = time_s >= start_s
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"no data after {start_s * 1e9:.4g} ns")
    return time_s[keep], vp[keep], vn[keep]


def analyse(time_s, vp, vn, window_s=2e-9):
    """Return (rise_ps, fall_ps, vos_one_v, vos_zero_v, glitch_mv) of a checked trace of long runs."""
    vdiff = vp - vn
    common = (vp + vn) / 2

    # SPLIT INTO RUNS
    positive = vdiff > 0
    steps = np.nonzero(positive[1:] != positive[:-1])[0]
    crossings = time_s[steps] - vdiff[steps] * (time_s[steps + 1] - time_s[steps]) / (vdiff[steps + 1] - vdiff[steps])
    bounds = np.concatenate(([time_s[0]], crossings, [time_s[-1]]))
    runs = len(bounds) - 1

    # SETTLED LEVELS
    # The settled window stops short of the next crossing, because the edge
    # leaves the settled level before it reaches zero.
    settled = []
    for run_index in range(runs):
        stop = bounds[run_index + 1] - (GUARD_S if run_index < runs - 1 else 0.0)
        begin = stop - window_s
        if begin < bounds[run_index]:
            raise ValueError(
                f"run from {bounds[run_index] * 1e9:.4g} to {bounds[run_index + 1] * 1e9:.4g} ns "
                f"is too short for a {window_s * 1e9:.3g} ns settled window"
            )
        level = _mean(time_s, vdiff, begin, stop)
        if abs(level) < MIN_SWING_V:
            raise ValueError(
                f"settled |VOD| of {abs(level) * 1e3:.3g} mV before {stop * 1e9:.4g} ns "
                f"is below {MIN_SWING_V * 1e3:.3g} mV: the output does not swing"
            )
        settled.append((begin, stop, level, _mean(time_s, common, begin, stop)))

    # EDGE TIMES
    rises, falls = [], []
    for edge in range(runs - 1):
        start_level, end_level = settled[edge][2], settled[edge + 1][2]
        if not start_level * end_level < 0:
            raise ValueError(f"settled levels around the crossing at {crossings[edge] * 1e9:.4g} ns do not change sign")
        span = slice(np.searchsorted(time_s, settled[edge][1]), np.searchsorted(time_s, bounds[edge + 2]))
        fraction = (vdiff[span] - start_level) / (end_level - start_level)
        duration = _transition(time_s[span], fraction, crossings[edge])
        (rises if end_level > start_level else falls).append(duration)
    if len(rises) < 2 or len(falls) < 2:
        raise ValueError(f"need two rising and two falling edges, found {len(rises)} and {len(falls)}")

    # OFFSET VOLTAGES
    vos_one = next(level[3] for level in reversed(settled) if level[2] > 0)
    vos_zero = next(level[3] for level in reversed(settled) if level[2] < 0)

    # COMMON-MODE GLITCH
    glitch = 0.0
    for edge in range(runs - 1):
        begin, reference = settled[edge][1], settled[edge][3]
        stop = min(crossings[edge] + GLITCH_S, time_s[-1])
        inside = (time_s >= begin) & (time_s <= stop)
        ends = np.interp([begin, stop], time_s, common)
        deviation = np.abs(np.concatenate((common[inside], ends)) - reference)
        glitch = max(glitch, float(deviation.max()))

    return max(rises) * 1e12, max(falls) * 1e12, float(vos_one), float(vos_zero), glitch * 1e3


def dead_common_mode(time_s, vp, vn):
    """Mean common mode of a checked trace whose |VOD| never reaches MIN_SWING_V, else None.

    A dead output still has an offset voltage, the same in both states, but no edge.
    """
    if np.max(np.abs(vp - vn)) >= MIN_SWING_V:
        return None
    return float(_mean(time_s, (vp + vn) / 2, time_s[0], time_s[-1]))


def _mean(time_s, values, begin, stop):
    inside = (time_s > begin) & (time_s < stop)
    t = np.concatenate(([begin], time_s[inside], [stop]))
    v = np.concatenate((np.interp([begin], time_s, values), values[inside], np.interp([stop], time_s, values)))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - begin))


def _transition(time_s, fraction, crossing_s):
    """Time from 20 to 80 percent of an edge, with fraction running from 0 to 1."""
    middle = np.nonzero((fraction[:-1] < 0.5) & (fraction[1:] >= 0.5))[0]
    if middle.size == 0:
        raise ValueError(f"edge at {crossing_s * 1e9:.4g} ns never passes half its swing")
    middle = middle[0]

    low = np.nonzero((fraction[:middle + 1] < 0.2) & (fraction[1:middle + 2] >= 0.2))[0]
    high = np.nonzero((fraction[middle:-1] < 0.8) & (fraction[middle + 1:] >= 0.8))[0] + middle
    if low.size == 0 or high.size == 0:
        raise ValueError(f"edge at {crossing_s * 1e9:.4g} ns does not span 20 to 80 percent of its swing")
    return _level_time(time_s, fraction, high[0], 0.8) - _level_time(time_s, fraction, low[-1], 0.2)


def _level_time(time_s, fraction, index, level):
    share = (level - fraction[index]) / (fraction[index + 1] - fraction[index])
    return time_s[index] + share * (time_s[index + 1] - time_s[index])


def main():
    parser = argparse.ArgumentParser(prog="dentx.edge", description="Edge times, offset voltages and common-mode glitch.")
    parser.add_argument("--file", default="edge.txt")
    parser.add_argument("--window-ns", type=float, default=2.0)
    parser.add_argument("--start-ns", type=float, help="ignore the trace before this time")
    arguments = parser.parse_args()

    def body():
        path = data_path(arguments.file)
        table = read_table(path)
        start_s = None if arguments.start_ns is None else arguments.start_ns * 1e-9
        columns = column(table, "time", path), column(table, "v(padp)", path), column(table, "v(padn)", path)
        trace = checked_trace(*columns, start_s)

        # A dead output gets its offset voltages and no edge times, so the edge rows fail as unmeasured.
        common = dead_common_mode(*trace)
        if common is not None:
            print(f"dentx.edge: |VOD| stays below {MIN_SWING_V * 1e3:.3g} mV, so no edge times are printed", file=sys.stderr)
            print_figures({"vos_one_v": common, "vos_zero_v": common})
            return

        rise, fall, vos_one, vos_zero, glitch = analyse(*trace, arguments.window_ns * 1e-9)
        print_figures({"rise_ps": rise, "fall_ps": fall, "vos_one_v": vos_one, "vos_zero_v": vos_zero, "glitch_mv": glitch})

    run("dentx.edge", body)


if __name__ == "__main__":
    main()
