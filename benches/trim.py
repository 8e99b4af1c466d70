import os
import pathlib
import queue
import re
import subprocess
import sys
import threading
import time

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
# Clock cycles that load a new static state: the lanes change 0.2 ns after the first falling
# edge, the next rising edge takes them in and the falling edge after it puts the second half
# out. Two cycles read the same one-code figures to 0.001 mV as four, with fewer steps.
BURST_CYCLES = 2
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


def tester_lines(code, enable="VDD"):
    """Trim pins tied through 1k to VDD or VSS and EN through 1k from its node (VDD: high), so they follow a supply that moves."""
    lines = [f"Ren {enable} EN 1k"]
    for k in range(4):
        lines.append(f"Rtrim{k} {'VDD' if (code >> k) & 1 else 'VSS'} TRIM{k} 1k")
    return lines


def trim_sources():
    """Trim pins through 1k from sources that a session sets to VDD or 0, EN high; for a fixed supply only."""
    lines = ["Ren VDD EN 1k"]
    for k in range(4):
        lines += [f"Vtrim{k} TRIMSRC{k} 0 0", f"Rtrim{k} TRIMSRC{k} TRIM{k} 1k"]
    return lines


def frame(title, header, supply, clock, lanes, correction_probe=False):
    """Transmitter and load of a static deck, from the static-one operating point; the caller adds the trim pins.

    With correction_probe the correction current reaches VBN through the 0 V source Vptat."""
    correction = "PTATOUT" if correction_probe else "VBN"
    lines = [
        title,
        f".include {header}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT / 'cells' / 'dentx_tx.spice'}",
        f".include {ROOT / 'benches' / 'load.inc'}",
        f".include {NODESET}",
        "* KLU gave the same figures as the default solver in less CPU time. The plain Newton",
        "* start of the operating point failed in all 472 trim, one-code and model decks of run K,",
        "* and gmin stepping found it, so noopiter goes straight to gmin stepping, 0.7 to 1.1 s sooner.",
        ".option klu noopiter",
        f"Xdut CLK LANE_A LANE_B TRIM0 TRIM1 TRIM2 TRIM3 EN VREF PADP PADN BIASGATE BIASGATE PGATE PGATE {correction} VBN VDD VDD VSS dentx_tx_open",
        f"Vdd VDD 0 {supply}",
        "Vss VSS 0 0",
        f"Vclk CLKSRC 0 PWL({pwl(clock)})",
        "Rclk CLKSRC CLK 50",
        f"Vlane LANESRC 0 PWL({pwl(lanes)})",
        "Rlanea LANESRC LANE_A 50",
        "Rlaneb LANESRC LANE_B 50",
    ]
    if correction_probe:
        lines.append("Vptat PTATOUT VBN 0")
    return lines


def static_deck(vdd, header=None):
    """A session's circuit: static one from its operating point, static zero loaded after ONE_NS.

    A read of the static one alone stops at ONE_NS, before the clock first rises, so one circuit
    serves both reads."""
    clock = [(0.0, 0.0)] + clock_burst(ONE_NS, BURST_CYCLES, vdd)[1:]
    lane_change = ONE_NS + CLOCK_NS + 0.2
    lanes = [(0.0, vdd), (lane_change, vdd), (lane_change + 0.05, 0.0)]
    lines = frame("* trim: the transmitter at a code that the session sets", header or os.environ["SIGNOFF_HEADER"], "{vdd}", clock, lanes)
    lines += trim_sources()
    lines += [".control", "set num_threads=1", "save v(padp) v(padn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_lines(code, vdd, zero=True):
    """Control lines that set the trim code, run the static one (and the zero unless zero is False) and print the averages."""
    stop_ns = ONE_NS + SETTLE_ZERO_NS if zero else ONE_NS
    one_from, one_to = ONE_NS - AVERAGE_NS, ONE_NS
    lines = [f"alter @vtrim{k}[dc] = {vdd if (code >> k) & 1 else 0:g}" for k in range(4)]
    # No plot of an earlier read survives, so a measure can only read this one.
    lines += [
        "destroy all",
        f"tran 0.1n {stop_ns}n 0 {MAX_STEP_NS}n",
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
    return lines


def run_deck(name, text, run_dir, timeout_s=TIMEOUT_S):
    """Write a deck, run it in batch mode and keep its log; return its output, raising when ngspice fails."""
    path = run_dir / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run_dir, capture_output=True, text=True, timeout=timeout_s)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}.sp, see {name}.log")
    return result.stdout


# A line that ngspice prints when a command or an analysis fails.
FAILURE = re.compile(r"(?i)^\s*error\b|aborted|^\s*doanalyses:|timestep too small|no such command|is not available")
PROMPT = re.compile(r"^ngspice \d+ -> ")


class Session:
    """One ngspice in pipe mode on one circuit, read once.

    The kit's models are parsed once for many analyses, and every analysis sees the same
    mismatch sample. Each command waits for a mark that it echoes; an error line, a time-out
    or an exit of ngspice raises, and the whole exchange is kept in NAME.log."""

    def __init__(self, name, text, run_dir, timeout_s=TIMEOUT_S):
        path = run_dir / f"{name}.sp"
        path.write_text(text)
        self.log_path = run_dir / f"{name}.log"
        self.timeout_s = timeout_s
        self.marks = 0
        self.transcript = []
        self.lines = queue.Queue()
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(path)],
            cwd=run_dir,
            stdin=subprocess.PIPE,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
        )
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command([])
        except BaseException:
            self.close()
            raise

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def command(self, lines):
        """Send control lines and return what they print, raising on a failure line, a time-out or an exit."""
        self.marks += 1
        mark = f"session mark {self.marks}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in lines) + f"echo {mark}\n")
            self.process.stdin.flush()
        except (BrokenPipeError, ValueError):
            raise RuntimeError(f"ngspice has ended, see {self.log_path.name}") from None
        deadline = time.monotonic() + self.timeout_s
        output = []
        while True:
            try:
                line = self.lines.get(timeout=max(0.0, deadline - time.monotonic()))
            except queue.Empty:
                raise TimeoutError(f"ngspice gave no answer within {self.timeout_s} s, see {self.log_path.name}") from None
            if line is None:
                raise RuntimeError(f"ngspice ended in the middle of a command, see {self.log_path.name}")
            self.transcript.append(line)
            if line == mark:
                break
            output.append(line)
        failures = [line for line in output if not PROMPT.match(line) and FAILURE.search(line)]
        if failures:
            raise RuntimeError(f"ngspice: {failures[0].strip()} (see {self.log_path.name})")
        return "\n".join(line for line in output if not PROMPT.match(line)) + "\n"

    def close(self):
        """End ngspice and write the log; safe to call twice."""
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=60)
            except (BrokenPipeError, ValueError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        while True:
            try:
                line = self.lines.get(timeout=5)
            except queue.Empty:
                break
            if line is None:
                break
            self.transcript.append(line)
        self.log_path.write_text("\n".join(self.transcript) + "\n")

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
        return False


def static_one_mv(output, code):
    """Static-one VOD in mV from what read_lines(zero=False) prints, refused when it still moves."""
    figures = read_figures(output, ["vod_one", "vod_settle"])
    change = abs(figures["vod_one"] - figures["vod_settle"]) * 1e3
    if change > SETTLE_MV:
        raise ValueError(f"static one at code {code} still moves {change:.3f} mV between the last two windows")
    return figures["vod_one"] * 1e3


def static_one(session, code, vdd):
    """Static-one VOD in mV at one code, read in a session."""
    return static_one_mv(session.command(read_lines(code, vdd, zero=False)), code)


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])

    with Session("trim", static_deck(vdd), run_dir) as session:
        # SEARCH ON THE STATIC ONE
        # The search reads only the static one, so its runs stop at the end of that phase.
        code, table = search(lambda trial: static_one(session, trial, vdd), target=TARGET_MV)

        # BOTH STATES AT THE FOUND CODE
        found = read_figures(session.command(read_lines(code, vdd)), ["vod_one", "vos_one", "vod_zero", "vos_zero"])
    if found["vod_one"] <= 0 or found["vod_zero"] >= 0:
        raise ValueError(f"static one {found['vod_one']} V and zero {found['vod_zero']} V are not the two states")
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
