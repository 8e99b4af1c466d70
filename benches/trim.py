import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dentx.model import UNTRIMMED_CODE  # noqa: E402
from dentx.trim import search, read_figures  # noqa: E402

UI_NS = 1.25
CLOCK_NS = 2 * UI_NS
ONE_NS = 20.0
SETTLE_ZERO_NS = 80.0
AVERAGE_NS = 10.0
TARGET_MV = 400.0
MAX_STEP_NS = 1.0
SETTLE_MV = 0.2  # largest change of a static VOD between the last two 10 ns windows
TIMEOUT_S = 1800
NODESET = ROOT / "benches" / "static_one.nodeset"


def clock_burst(start_ns, cycles, vdd):
    """PWL points of a clock burst that starts low and ends low."""
    points = [(0.0, 0.0)] if start_ns > 0 else []
    edge = 0.05
    for k in range(cycles):
        rise = start_ns + UI_NS + k * CLOCK_NS
        fall = rise + UI_NS
        points += [(rise, 0.0), (rise + edge, vdd), (fall, vdd), (fall + edge, 0.0)]
    return points


def pwl(points):
    return " ".join(f"{time:.4f}n {value:.4f}" for time, value in points)


def tester_lines(code):
    """Trim pins tied through 1k to VDD or VSS, EN high, so they follow a supply that moves."""
    lines = ["Ren VDD EN 1k"]
    for k in range(4):
        lines.append(f"Rtrim{k} {'VDD' if (code >> k) & 1 else 'VSS'} TRIM{k} 1k")
    return lines


def frame(title, header, supply, clock, lanes, code):
    """Transmitter, load and tester pins of a static deck, from the static-one operating point."""
    lines = [
        title,
        f".include {header}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'dentx_tx.spice'}",
        f".include {ROOT / 'benches' / 'load.inc'}",
        f".include {NODESET}",
        "Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE VDD VSS dentx_tx_open",
        f"Vdd VDD 0 {supply}",
        "Vss VSS 0 0",
        f"Vclk CLKSRC 0 PWL({pwl(clock)})",
        "Rclk CLKSRC CLK 50",
        f"Vlane LANESRC 0 PWL({pwl(lanes)})",
        "Rlanea LANESRC LANE_A 50",
        "Rlaneb LANESRC LANE_B 50",
    ]
    return lines + tester_lines(code)


def deck(code, vdd, zero=True, max_step_ns=None, header=None):
    """Static one from its operating point, then static zero unless zero is False, at one trim code."""
    stop_ns = ONE_NS + SETTLE_ZERO_NS if zero else ONE_NS

    # The operating point starts in the static one, so the clock only runs to load the zero.
    clock = [(0.0, 0.0), (stop_ns, 0.0)]
    if zero:
        clock = [(0.0, 0.0)] + clock_burst(ONE_NS, 4, vdd)[1:]
        lane_change = ONE_NS + CLOCK_NS + 0.2
        lanes = [(0.0, vdd), (lane_change, vdd), (lane_change + 0.05, 0.0)]
    else:
        lanes = [(0.0, vdd), (stop_ns, vdd)]
    lines = frame(f"* trim code {code}", header or os.environ["SIGNOFF_HEADER"], "{vdd}", clock, lanes, code)

    # A static read may take long steps once the lanes are latched and the clock has stopped.
    tran = f"tran 0.1n {stop_ns}n" + (f" 0 {max_step_ns}n" if max_step_ns else "")
    one_from, one_to = ONE_NS - AVERAGE_NS, ONE_NS
    lines += [
        ".control",
        "set num_threads=1",
        "save v(padp) v(padn)",
        tran,
        "let vdiff = v(padp) - v(padn)",
        "let vcm = (v(padp) + v(padn)) / 2",
        f"meas tran avg_vod_one avg vdiff from={one_from}n to={one_to}n",
        f"meas tran avg_vos_one avg vcm from={one_from}n to={one_to}n",
    ]
    if zero:
        zero_from, zero_to = stop_ns - AVERAGE_NS, stop_ns
        lines += [
            f"meas tran avg_vod_zero avg vdiff from={zero_from}n to={zero_to}n",
            f"meas tran avg_vos_zero avg vcm from={zero_from}n to={zero_to}n",
        ]
        figures = ["vod_one", "vos_one", "vod_zero", "vos_zero"]
    else:
        lines.append(f"meas tran avg_vod_settle avg vdiff from={one_from - AVERAGE_NS}n to={one_from}n")
        figures = ["vod_one", "vos_one", "vod_settle"]
    lines += [f'echo "{name} = $&avg_{name}"' for name in figures]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_deck(name, text, run_dir, timeout_s=TIMEOUT_S):
    """Write a deck, run it in batch mode and keep its log; return its output, raising when ngspice fails."""
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run_dir, capture_output=True, text=True, timeout=timeout_s)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout


def static_one_mv(output, code):
    """Static-one VOD in mV of a deck written with zero=False, refused when it still moves."""
    figures = read_figures(output, ["vod_one", "vod_settle"])
    change = abs(figures["vod_one"] - figures["vod_settle"]) * 1e3
    if change > SETTLE_MV:
        raise ValueError(f"static one at code {code} still moves {change:.3f} mV between the last two windows")
    return figures["vod_one"] * 1e3


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    # SEARCH ON THE STATIC ONE
    # The search reads only the static one, so its decks stop at the end of that phase.
    def measure(code):
        output = run_deck(f"trim_code{code}", deck(code, vdd, zero=False, max_step_ns=MAX_STEP_NS), run_dir)
        return static_one_mv(output, code)

    code, table = search(measure, target=TARGET_MV)

    # BOTH STATES AT THE FOUND CODE
    output = run_deck(f"trim_found_code{code}", deck(code, vdd, max_step_ns=MAX_STEP_NS), run_dir)
    found = read_figures(output, ["vod_one", "vos_one", "vod_zero", "vos_zero"])
    untrimmed = table[UNTRIMMED_CODE]
    print(f"code = {code}")
    print(f"vod_one_mv = {abs(found['vod_one']) * 1e3:.2f}")
    print(f"vod_zero_mv = {abs(found['vod_zero']) * 1e3:.2f}")
    print(f"vos_one_v = {found['vos_one']:.4f}")
    print(f"vos_zero_v = {found['vos_zero']:.4f}")
    print(f"untrimmed_error_pct = {(untrimmed - TARGET_MV) / TARGET_MV * 100:.2f}")
    for measured in sorted(table):
        print(f"# code {measured}: static-one VOD {table[measured]:.1f} mV")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a failed search must fail the bench
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
