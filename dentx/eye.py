import argparse

import numpy as np

from dentx.prbs import prbs7
from dentx.wave import check_trace, column, data_path, print_figures, read_table, run

PERIOD = 127
PHASES = 500  # samples per UI after resampling


def analyse(time_s, vdiff_v, ui_s, start_s, nbits):
    """Return (height_mv, width_ui, bit_errors) of a PRBS7 eye."""
    time_s, vdiff_v = check_trace(time_s, vdiff_v)
    if not ui_s > 0:
        raise ValueError(f"unit interval must be positive, got {ui_s}")
    if nbits < PERIOD:
        raise ValueError(f"{nbits} bits is less than one PRBS7 period of {PERIOD}")
    stop_s = start_s + nbits * ui_s
    if start_s < time_s[0] or stop_s > time_s[-1] * (1 + 1e-12):
        raise ValueError(
            f"window {start_s * 1e9:.4g} to {stop_s * 1e9:.4g} ns lies outside the trace "
            f"({time_s[0] * 1e9:.4g} to {time_s[-1] * 1e9:.4g} ns)"
        )

    # FIND THE BIT BOUNDARY
    # The fold is restarted at the mean crossing phase, so the eye sits in the
    # middle of the folded UI. Only bits that lie wholly inside the window count.
    step_s = ui_s / PHASES
    folded = _fold(time_s, vdiff_v, start_s, step_s, nbits)
    flat = folded.ravel() > 0
    crossings = np.nonzero(flat[1:] != flat[:-1])[0] + 1
    if crossings.size == 0:
        raise ValueError("no transition inside the window")
    angle = 2 * np.pi * (crossings % PHASES) / PHASES
    edge = int(round(np.angle(np.exp(1j * angle).sum()) / (2 * np.pi) * PHASES)) % PHASES
    if edge:
        nbits -= 1
        folded = _fold(time_s, vdiff_v, start_s + edge * step_s, step_s, nbits)

    # ALIGN TO PRBS7
    # Every cyclic shift is scored at every phase, and the shift with the
    # fewest errors at its best phase labels the bits. Polarity is not free.
    sequence = np.array(prbs7(PERIOD))
    index = np.arange(nbits)
    labels = np.array([sequence[(index + shift) % PERIOD] for shift in range(PERIOD)])
    decisions = (folded > 0).astype(int).T
    errors = decisions @ (1 - labels).T + (1 - decisions) @ labels.T
    shift = int(np.argmin(errors.min(axis=0)))
    ones = labels[shift] > 0.5

    # HEIGHT AT THE BEST PHASE
    # The best phase has the fewest errors and, among those, the largest height.
    lowest_one = folded[ones].min(axis=0)
    highest_zero = folded[~ones].max(axis=0)
    height = lowest_one - highest_zero
    score = np.where(errors[:, shift] == errors[:, shift].min(), height, -np.inf)
    peak = score.max()
    tied = score >= peak - 1e-9 * max(1.0, abs(peak))
    first, length = _run(tied, int(np.argmax(score)))
    best = first + length // 2

    # WIDTH AROUND THE BEST PHASE
    open_phases = (lowest_one > 0) & (highest_zero < 0)
    width = _run(open_phases, best)[1] / PHASES if open_phases[best] else 0.0

    return float(height[best] * 1e3), float(width), int(errors[best, shift])


def _fold(time_s, vdiff_v, start_s, step_s, nbits):
    grid = start_s + (np.arange(nbits * PHASES) + 0.5) * step_s
    return np.interp(grid, time_s, vdiff_v).reshape(nbits, PHASES)


def _run(mask, index):
    """Return (first, length) of the run of true values in mask that contains index."""
    first = index
    while first > 0 and mask[first - 1]:
        first -= 1
    last = index
    while last + 1 < mask.size and mask[last + 1]:
        last += 1
    return first, last - first + 1


def main():
    parser = argparse.ArgumentParser(prog="dentx.eye", description="PRBS7 eye height, width and bit errors.")
    parser.add_argument("--file", default="eye.txt")
    parser.add_argument("--ui-ps", type=float, default=1250.0)
    parser.add_argument("--start-ns", type=float, help="window start (default: the last BITS UI of the trace)")
    parser.add_argument("--bits", type=int, default=PERIOD + 1, help="window length in UI")
    arguments = parser.parse_args()

    def body():
        path = data_path(arguments.file)
        table = read_table(path)
        time_s = column(table, "time", path)
        vdiff = column(table, "v(padp)", path) - column(table, "v(padn)", path)
        ui_s = arguments.ui_ps * 1e-12
        if arguments.start_ns is None:
            start_s = time_s[-1] - arguments.bits * ui_s
        else:
            start_s = arguments.start_ns * 1e-9
        height, width, errors = analyse(time_s, vdiff, ui_s, start_s, arguments.bits)
        print_figures({"height_mv": height, "width_ui": width, "bit_errors": errors})

    run("dentx.eye", body)


if __name__ == "__main__":
    main()
