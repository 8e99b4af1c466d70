import os
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dentx.trim import read_figures, search  # noqa: E402
from trim import (  # noqa: E402
    BURST_CYCLES,
    TARGET_MV,
    Session,
    clock_burst,
    frame,
    pwl,
    run_deck,
    static_deck,
    static_one,
    tester_lines,
)

EDGE_NS = 0.05
READ_NS = 2000.0  # from EN or the supply returning to the end of the read
WINDOW_NS = 100.0
HELD_V = 0.7  # near the running emitter voltage at -40 C
DIP_V = 0.6
DIP_RAMP_NS = 10.0

# CASES
# Static one from the operating point, read before the first case. Each case ends READ_NS after
# EN or the supply returns and is read over the last WINDOW_NS: EN low for 0.4 us; EN low for
# 0.4 us with e_one held at HELD_V through 10 ohm until EN returns; the supply, EN and the lanes
# down to DIP_V for 1 us, with a clock burst once the supply is back to latch the static one again.
BEFORE_NS = 300.0
DISABLE_NS = (BEFORE_NS, BEFORE_NS + 400.0)
HELD_NS = (DISABLE_NS[1] + READ_NS, DISABLE_NS[1] + READ_NS + 400.0)
DIP_NS = (HELD_NS[1] + READ_NS, HELD_NS[1] + READ_NS + 1000.0)
RETURNS_NS = {"disable": DISABLE_NS[1], "held": HELD_NS[1], "dip": DIP_NS[1] + DIP_RAMP_NS}
STOP_NS = RETURNS_NS["dip"] + READ_NS
CASES = tuple(RETURNS_NS)
READ_ENDS_NS = {"before": BEFORE_NS, **{case: back + READ_NS for case, back in RETURNS_NS.items()}}
# what a run echoes: VOD and correction current at each read, e_one as each case returns
NAMES = [f"{kind}_{read}" for read in READ_ENDS_NS for kind in ("vod", "ptat")] + [f"eone_{case}" for case in CASES]


def pulse(span, rest, level, edge=EDGE_NS):
    """PWL points of a signal at rest that moves to level over the span."""
    start, end = span
    return [(start, rest), (start + edge, level), (end, level), (end + edge, rest)]


def restart_deck(code, vdd):
    """The transmitter at one code, driven through the cases in one transient."""
    supply = [(0.0, vdd)] + pulse(DIP_NS, vdd, DIP_V, DIP_RAMP_NS) + [(STOP_NS, vdd)]
    enable = [(0.0, vdd)] + pulse(DISABLE_NS, vdd, 0.0) + pulse(HELD_NS, vdd, 0.0) + supply[1:]
    hold = [(0.0, 0.0)] + pulse(HELD_NS, 0.0, 1.0) + [(STOP_NS, 0.0)]
    clock = [(0.0, 0.0)] + clock_burst(0.0, BURST_CYCLES, vdd) + clock_burst(RETURNS_NS["dip"], BURST_CYCLES, vdd)[1:]
    clock.append((STOP_NS, 0.0))
    lines = frame(f"* restart at code {code}", os.environ["SIGNOFF_HEADER"], f"PWL({pwl(supply)})", clock, supply, correction_probe=True)
    lines += tester_lines(code, enable="ENSRC")
    lines += [
        f"Ven ENSRC 0 PWL({pwl(enable)})",
        f"Vholdctl HOLDCTL 0 PWL({pwl(hold)})",
        f"Bhold xdut.xptat.e_one 0 I = v(HOLDCTL) * (v(xdut.xptat.e_one) - {HELD_V}) / 10",
        ".control",
        "set num_threads=1",
        "save v(padp) v(padn) i(vptat) v(xdut.xptat.e_one)",
        f"tran 0.5n {STOP_NS:g}n 0 5n",
        "let vdiff = v(padp) - v(padn)",
    ]
    for read, end in READ_ENDS_NS.items():
        lines += [
            f"meas tran read_vod_{read} avg vdiff from={end - WINDOW_NS:g}n to={end:g}n",
            f"meas tran read_ptat_{read} avg i(vptat) from={end - WINDOW_NS:g}n to={end:g}n",
        ]
    for case, back in RETURNS_NS.items():
        lines.append(f"meas tran read_eone_{case} find v(xdut.xptat.e_one) at={back:g}n")
    lines += [f'echo "{name} = $&read_{name}"' for name in NAMES]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_restart(output):
    """Figures of a restart run: VOD in mV and correction current in uA by read, emitter in V by case.

    A static one read before the cases that is not positive, or an emitter that the hold did
    not bring within 20 mV of HELD_V, voids the run."""
    figures = read_figures(output, NAMES)
    if figures["vod_before"] <= 0:
        raise ValueError(f"static one before the cases reads {figures['vod_before'] * 1e3:.1f} mV")
    if abs(figures["eone_held"] - HELD_V) > 0.02:
        raise ValueError(f"e_one reads {figures['eone_held']:.3f} V as EN returns, not held at {HELD_V} V")
    result = {}
    for read in READ_ENDS_NS:
        result[f"vod_{read}_mv"] = figures[f"vod_{read}"] * 1e3
        result[f"ptat_{read}_ua"] = figures[f"ptat_{read}"] * 1e6
    for case in CASES:
        result[f"eone_{case}_v"] = figures[f"eone_{case}"]
    return result


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    with Session("restart_search", static_deck(vdd), run_dir) as session:
        code, _ = search(lambda trial: static_one(session, trial, vdd), target=TARGET_MV)
    print(f"code = {code}")
    for name, value in read_restart(run_deck("restart", restart_deck(code, vdd), run_dir)).items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a failed search or read must fail the bench
        print(f"restart: {error}", file=sys.stderr)
        sys.exit(1)
