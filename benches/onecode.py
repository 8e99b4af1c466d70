import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dentx.trim import read_figures, search  # noqa: E402
from trim import (  # noqa: E402
    AVERAGE_NS,
    BURST_CYCLES,
    CLOCK_NS,
    MAX_STEP_NS,
    SETTLE_MV,
    Session,
    clock_burst,
    frame,
    pwl,
    static_deck,
    static_one,
    tester_lines,
)

TRIM_TEMP_C = 27.0
TRIM_VDD = 1.8
TARGET_MV = 403.0
END_TEMPS_C = (-40.0, 125.0)
LOW_VDD, HIGH_VDD = 1.7, 1.9

# PHASES OF THE END-TEMPERATURE DECK
# Static one at 1.7 V from its operating point, static zero at 1.7 V, the supply ramp,
# static zero at 1.9 V, then static one at 1.9 V; each state is read over its last 20 ns.
# A flip settles to 0.1 mV in 80 ns; the bias takes about 150 ns to follow the supply ramp.
ONE_LOW_NS = 40.0
ZERO_LOW_NS = ONE_LOW_NS + 80.0
RAMP_NS = 20.0
ZERO_HIGH_NS = ZERO_LOW_NS + RAMP_NS + 150.0
ONE_HIGH_NS = ZERO_HIGH_NS + 80.0
STATES = (
    ("one_low", ONE_LOW_NS),
    ("zero_low", ZERO_LOW_NS),
    ("zero_high", ZERO_HIGH_NS),
    ("one_high", ONE_HIGH_NS),
)


def header_at(header, temp_c, vdd):
    """The corner's header with its temperature and supply replaced; each must appear exactly once."""
    text = pathlib.Path(header).read_text()
    text, temps = re.subn(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp_c:g}", text)
    text, supplies = re.subn(r"(?m)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise ValueError(f"header holds {temps} .temp and {supplies} vdd lines, not one of each")
    return text


def span_deck(code, header):
    """A session's circuit for both states at 1.7 and 1.9 V in one transient; the header sets the supply parameter."""
    ramp_to = ZERO_LOW_NS + RAMP_NS
    supply = [(0.0, LOW_VDD), (ZERO_LOW_NS, LOW_VDD), (ramp_to, HIGH_VDD), (ONE_HIGH_NS, HIGH_VDD)]
    clock = [(0.0, 0.0)] + clock_burst(ONE_LOW_NS, BURST_CYCLES, LOW_VDD)[1:] + clock_burst(ZERO_HIGH_NS, BURST_CYCLES, HIGH_VDD)[1:]
    clock.append((ONE_HIGH_NS, 0.0))
    to_zero = ONE_LOW_NS + CLOCK_NS + 0.2
    to_one = ZERO_HIGH_NS + CLOCK_NS + 0.2
    lanes = [(0.0, LOW_VDD), (to_zero, LOW_VDD), (to_zero + 0.05, 0.0), (to_one, 0.0), (to_one + 0.05, HIGH_VDD)]
    lanes.append((ONE_HIGH_NS, HIGH_VDD))
    lines = frame(f"* one code {code} at 1.7 and 1.9 V", header, f"PWL({pwl(supply)})", clock, lanes)
    lines += tester_lines(code)
    lines += [".control", "set num_threads=1", "save v(padp) v(padn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def span_lines(temp_c):
    """Control lines that run the span at one temperature and print each state's last two windows."""
    lines = [
        f"option temp={temp_c:g}",
        "destroy all",
        f"tran 0.1n {ONE_HIGH_NS}n 0 {MAX_STEP_NS}n",
        "let vdiff = v(padp) - v(padn)",
    ]
    names = []
    for state, end_ns in STATES:
        lines.append(f"meas tran avg_{state} avg vdiff from={end_ns - AVERAGE_NS}n to={end_ns}n")
        lines.append(f"meas tran avg_{state}_settle avg vdiff from={end_ns - 2 * AVERAGE_NS}n to={end_ns - AVERAGE_NS}n")
        names += [state, f"{state}_settle"]
    lines += [f'echo "{name} = $&avg_{name}"' for name in names]
    return lines


def read_span(output, temp_c):
    """{state: |VOD| in mV} of an end-temperature deck, refused when a state still moves or has the wrong sign."""
    names = [name for state, _ in STATES for name in (state, f"{state}_settle")]
    temps = [float(found) for found in re.findall(r"Doing analysis at TEMP = (\S+)", output)]
    if temps != [temp_c]:
        raise ValueError(f"span for {temp_c:g} C ran at {temps or 'no stated temperature'}")
    figures = read_figures(output, names)
    swings = {}
    for state, _ in STATES:
        change = abs(figures[state] - figures[f"{state}_settle"]) * 1e3
        if change > SETTLE_MV:
            raise ValueError(f"{state} at {temp_c:g} C still moves {change:.3f} mV between the last two windows")
        sign = 1 if state.startswith("one") else -1
        if sign * figures[state] <= 0:
            raise ValueError(f"{state} at {temp_c:g} C reads {figures[state] * 1e3:.1f} mV, the wrong state")
        swings[state] = abs(figures[state]) * 1e3
    return swings


def drift_pct(swings, reference_mv):
    """Largest change of |VOD| from its 27 C value, in percent, with its sign."""
    if reference_mv <= 0:
        raise ValueError(f"27 C swing {reference_mv!r} mV is not positive")
    changes = [(value - reference_mv) / reference_mv * 100 for value in swings]
    if not changes:
        raise ValueError("no swing to compare")
    return max(changes, key=abs)


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]

    # SEARCH AT 27 C AND 1.8 V
    trim_header = run_dir / "header_27c.spice"
    trim_header.write_text(header_at(header, TRIM_TEMP_C, TRIM_VDD))
    with Session("onecode_search", static_deck(TRIM_VDD, header=trim_header), run_dir) as session:
        code, table = search(lambda trial: static_one(session, trial, TRIM_VDD), target=TARGET_MV)
    print(f"code = {code}")
    print(f"vod_27c_mv = {table[code]:.2f}")

    # BOTH ENDS OF THE TEMPERATURE RANGE AT THAT CODE
    # One circuit at the low supply's parameter; each span sets its own temperature.
    span_header = run_dir / "header_span.spice"
    span_header.write_text(header_at(header, END_TEMPS_C[0], LOW_VDD))
    readings = []
    with Session("onecode_span", span_deck(code, span_header), run_dir) as session:
        for temp_c in END_TEMPS_C:
            swings = read_span(session.command(span_lines(temp_c)), temp_c)
            for state, value in swings.items():
                print(f"# {temp_c:g} C, {state}")
                print(f"vod_mv = {value:.2f}")
            readings += swings.values()
    print(f"drift_pct = {drift_pct(readings, table[code]):.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # a failed search or read must fail the bench
        print(f"onecode: {error}", file=sys.stderr)
        sys.exit(1)
