import argparse
import concurrent.futures
import datetime
import json
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from dentx import model  # noqa: E402
from dentx.trim import read_figures  # noqa: E402
from trim import TIMEOUT_S, Session, run_deck, static_deck, static_one  # noqa: E402

WORKERS = 2
SETTLE_TAIL_NS = 1000
STEP_TAIL_NS = 200
AVERAGE_NS = 20
BRIDGE_COMMON_MODE_V = 0.9
SIZING_SAMPLES = 50
DRAWS = 1000
DRAW_SEED = 1

# Trim bench, 8 fixed-seed samples at each corner in run H (2026-12-23, with the temperature
# correction), as the README's Results section lists them: codes found and untrimmed error at code 8
# in percent.
TRIM_RUNS = {
    "tt": ((5, 8), (0.9, 8.4)),
    "ss_cold": ((9, 13), (-11.9, -3.5)),
    "ss_hot": ((10, 12), (-10.8, -5.0)),
    "ff_hot": ((1, 3), (16.6, 23.0)),
    "sf_cold": ((9, 13), (-12.1, -3.7)),
}
TRIM_SAMPLES = 8
RANGE_OF_8_SIGMA = 2.85  # mean range of 8 normal samples in sigma


# DECKS


def tail_deck(header, netlist, voltages_mv, codes, title):
    """Bias cell and tail with TAIL forced by a staircase, one transient a code."""
    stop_ns = SETTLE_TAIL_NS + STEP_TAIL_NS * (len(voltages_mv) - 1)
    points = [(0, voltages_mv[0])]
    for index, millivolts in enumerate(voltages_mv[1:]):
        edge = SETTLE_TAIL_NS + STEP_TAIL_NS * index
        points += [(edge, voltages_mv[index]), (edge + 1, millivolts)]
    points.append((stop_ns, voltages_mv[-1]))
    staircase = " ".join(f"{time}n {millivolts / 1000:.3f}" for time, millivolts in points)
    lines = [
        f"* {title}",
        f".include {header}",
        f".include {netlist}",
        ".param bit0=0 bit1=0 bit2=0 bit3=0",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "Vref VREFSRC 0 {vref}",
        "Rref VREFSRC VREF 1k",
        "Xbias VREF VBN VBC VCMREF VBT BGATE BGATE VDD EN_B VDD VSS VSSREF bias",
        "Xptat VBN VBT VDD EN_B PTATLOOP PTATLOOP VDD VSS ptat",
        "Vstring VSSREF VSS 0",
        "Xtail TAIL VBN VBC TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS tail",
        f"Vtail TAIL 0 PWL({staircase})",
    ]
    lines += [f"Vtrim{bit} TRIM{bit} 0 {{bit{bit}*vdd}}" for bit in range(4)]
    lines += [".control", "set num_threads=1", "save i(vtail) v(vcmref) i(vstring)"]

    # Each transient opens a new plot, so every figure is printed before the next one.
    for code in codes:
        lines += [f"alterparam bit{bit} = {(code >> bit) & 1}" for bit in range(4)]
        lines += ["reset", f"tran 10n {stop_ns}n 0 10n", "let itail = -i(vtail)"]
        names = []
        for index, millivolts in enumerate(voltages_mv):
            end = SETTLE_TAIL_NS + STEP_TAIL_NS * index
            names.append(model.tail_figure(code, millivolts))
            lines.append(f"meas tran avg_{names[-1]} avg itail from={end - AVERAGE_NS}n to={end}n")
        if code == codes[0]:
            # The reference PMOS carries the whole string current, read at the last point where the string returns.
            lines += [
                "let avg_iref = i(vstring)[length(time) - 1]",
                f"meas tran avg_vcmref avg v(vcmref) from={stop_ns - AVERAGE_NS}n to={stop_ns}n",
            ]
            names += ["iref", "vcmref"]
        lines += [f'echo "{name} = $&avg_{name}"' for name in names]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bridge_deck(header, netlist):
    """H-bridge in the static one between ideal top and tail currents, pads forced."""
    lines = [
        "* hbridge switch drop and output conductance in the static one",
        f".include {header}",
        f".include {netlist}",
        f".param itail=4m vcm={BRIDGE_COMMON_MODE_V}",
        "Vdd VDD 0 {vdd}",
        "Vss VSS 0 0",
        "Xbridge PADP PADN TOP TAIL PGATE GPP GPN GNP GNN VDD VSS hbridge",
        "Vgpp GPP 0 0",
        "Vgpn GPN 0 {vdd}",
        "Vgnp GNP 0 0",
        "Vgnn GNN 0 {vdd}",
        "* top source off, so the current source alone feeds TOP",
        "Vpgate PGATE 0 {vdd}",
        "Itop VDD TOP {itail}",
        "Itail TAIL 0 {itail}",
        f"Vpadp PADP 0 DC {{vcm+{model.TERMINATION_OHM / 2}*itail}} AC 0.5",
        f"Vpadn PADN 0 DC {{vcm-{model.TERMINATION_OHM / 2}*itail}} AC -0.5",
        ".control",
        "set num_threads=1",
    ]
    # Every gate is driven, so the bridge has one operating point. Only the PADN source sees the
    # current that reaches the load (tail current less the leakage of the off switches), so its
    # real part per volt of differential excitation is the output conductance.
    for microamps in model.BRIDGE_CURRENTS_UA:
        drop, conductance = model.drop_figure(microamps), model.conductance_figure(microamps)
        lines += [
            f"alterparam itail = {microamps}u",
            "reset",
            "op",
            f"let {drop} = v(padn) - v(tail)",
            f'echo "{drop} = $&{drop}"',
            "ac lin 1 1 1",
            f"let {conductance} = real(i(vpadn))",
            f'echo "{conductance} = $&{conductance}"',
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_header(text, seed):
    """The corner's header with the kit's mismatch switch on and a fixed seed."""
    lines = text.splitlines()
    switch = [index for index, line in enumerate(lines) if re.fullmatch(r"\.param\s+MC_MM_SWITCH\s*=\s*0\s*", line)]
    seeds = [index for index, line in enumerate(lines) if re.fullmatch(r"\.option\s+seed\s*=\s*\d+\s*", line)]
    if len(switch) != 1 or len(seeds) != 1:
        raise ValueError("header needs exactly one '.param MC_MM_SWITCH=0' and one '.option seed=N' line")
    lines[switch[0]] = ".param MC_MM_SWITCH=1"
    lines[seeds[0]] = f".option seed={seed}"
    return "\n".join(lines) + "\n"


def transistor_table(codes, vdd, run_dir):
    """{code: static-one VOD in mV} of the whole transmitter, read in one session."""
    with Session("model_codes", static_deck(vdd), run_dir) as session:
        return {code: static_one(session, code, vdd) for code in codes}


def run_decks(decks, run_dir):
    """Run decks, two ngspice at a time; return {name: stdout}, raising when any run fails."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(run_deck, name, text, run_dir, TIMEOUT_S) for name, text in decks.items()}
    return {name: future.result() for name, future in futures.items()}


# BENCH


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    started = datetime.datetime.now()

    decks = {
        "model_tail": tail_deck(header, netlist, model.TAIL_VOLTAGES_MV, model.TAIL_CODES, "bias and tail, TAIL forced"),
        "model_bridge": bridge_deck(header, netlist),
    }
    # The whole transmitter's static one at every code runs in one session beside the block decks.
    with concurrent.futures.ThreadPoolExecutor(max_workers=WORKERS) as pool:
        codes = pool.submit(transistor_table, model.CODES, vdd, run_dir)
        futures = {name: pool.submit(run_deck, name, text, run_dir, TIMEOUT_S) for name, text in decks.items()}
    outputs = {name: future.result() for name, future in futures.items()}

    blocks = model.read_blocks(outputs["model_tail"], outputs["model_bridge"])
    model_mv = model.vod_table(blocks)
    transistor_mv = codes.result()
    comparison = model.compare(model_mv, transistor_mv)

    print(f"vod_error_mv = {comparison['vod_error_mv']:.3f}")
    print(f"model_code = {comparison['model_code']}")
    print(f"transistor_code = {comparison['transistor_code']}")
    print(f"code_difference = {comparison['code_difference']}")
    for code in model.CODES:
        print(f"# code {code}: model {model_mv[code]:.1f} mV, transistors {transistor_mv[code]:.1f} mV")
    print(f"# worst code {comparison['worst_code']}")
    fixed_gain, segment_gains, sharing = model.unit_gains(blocks, model.operating_point(blocks, model.UNTRIMMED_CODE)[2])
    print(
        f"# blocks: iref {blocks.reference * 1e6:.3f} uA, VCMREF {blocks.common_mode:.4f} V, "
        f"unit gains at code {model.UNTRIMMED_CODE} fixed {fixed_gain:.4f}, "
        f"segments {', '.join(f'{gain:.4f}' for gain in segment_gains)}, "
        f"shared-cascode loss {sharing * blocks.reference * 1e9:.2f} nA a unit pair"
    )
    print(f"# simulated in {(datetime.datetime.now() - started).total_seconds():.0f} s")

    if os.environ.get("MODEL_MISMATCH_DIR"):
        record = mismatch(blocks, run_dir, header, netlist)
        record.update(
            corner=os.environ["SIGNOFF_CORNER"],
            vdd=vdd,
            temp=float(os.environ["SIGNOFF_TEMP"]),
            date=started.date().isoformat(),
            vod_error_mv=comparison["vod_error_mv"],
            model_code=comparison["model_code"],
            transistor_code=comparison["transistor_code"],
        )
        output_dir = pathlib.Path(os.environ["MODEL_MISMATCH_DIR"])
        output_dir.mkdir(parents=True, exist_ok=True)
        (output_dir / f"{record['corner']}.json").write_text(json.dumps(record, indent=1) + "\n")


# MISMATCH


def mismatch(blocks, run_dir, header, netlist):
    """Size the offsets from fixed-seed mismatch samples of the tail bench, then run the trim search on DRAWS draws."""
    tail_voltage_mv = int(round(model.operating_point(blocks, model.UNTRIMMED_CODE)[2] * 1e3))
    header_text = pathlib.Path(header).read_text()
    decks = {}
    for seed in range(1, SIZING_SAMPLES + 1):
        sample = run_dir / f"model_sample{seed}_header.spice"
        sample.write_text(sample_header(header_text, seed))
        title = f"bias and tail, mismatch sample {seed}"
        decks[f"model_sample{seed}"] = tail_deck(sample, netlist, [tail_voltage_mv], model.SIZING_CODES, title)
    outputs = run_decks(decks, run_dir)
    sigmas = model.size_sigmas([model.read_sizing(outputs[name], tail_voltage_mv) for name in decks])

    untrimmed, codes, swings = model.population(blocks, sigmas, DRAWS, DRAW_SEED)
    nominal_code, nominal_mv, nominal_untrimmed_mv = model.trimmed(blocks)
    return {
        "sizing_samples": SIZING_SAMPLES,
        "sizing_tail_mv": tail_voltage_mv,
        "draws": DRAWS,
        "draw_seed": DRAW_SEED,
        "sigma_reference_pct": sigmas.reference * 100,
        "sigma_mirror_pct": sigmas.mirror * 100,
        "sigma_segments_pct": [sigma * 100 for sigma in sigmas.segments],
        "nominal_untrimmed_pct": model.untrimmed_error_pct(nominal_untrimmed_mv),
        "nominal_code": nominal_code,
        "nominal_trimmed_mv": nominal_mv,
        "untrimmed_mean_pct": float(untrimmed.mean()),
        "untrimmed_sigma_pct": float(untrimmed.std(ddof=1)),
        "untrimmed_min_pct": float(untrimmed.min()),
        "untrimmed_max_pct": float(untrimmed.max()),
        "codes": {str(code): int((codes == code).sum()) for code in sorted(set(codes.tolist()))},
        "trimmed_min_mv": float(swings.min()),
        "trimmed_max_mv": float(swings.max()),
        "trimmed_worst_pct": float(np.max(np.abs(swings - model.TARGET_MV)) / model.TARGET_MV * 100),
        "trimmed_outside": int(((swings < 380) | (swings > 420)).sum()),
    }


# REPORT


def config_corners(path):
    """Corner names of a signoff configuration and the files it includes."""
    config = tomllib.loads(path.read_text())
    includes = config.get("include", [])
    corners = [corner["name"] for corner in config.get("corner", [])]
    for include in [includes] if isinstance(includes, str) else includes:
        corners += config_corners(ROOT / include)
    return corners


def report(record_dir, output):
    corners = config_corners(ROOT / "signoff" / "dentx.toml")
    records = {}
    for corner in corners:
        path = record_dir / f"{corner}.json"
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no mismatch record for corner {corner}")
        records[corner] = json.loads(path.read_text())
        if records[corner]["corner"] != corner:
            raise ValueError(f"{path} holds corner {records[corner]['corner']}")
    dates = sorted({record["date"] for record in records.values()})
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True, check=True)
    tree = f"commit {commit.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")
    first = records[corners[0]]

    lines = [
        "# Swing against trim code and mismatch",
        "",
        f"Generated by `make model-mismatch` (benches/model.py with dentx/model.py) in the run of {' and '.join(dates)} "
        f"from {tree}: one `signoff sim signoff/dentx.toml model --corner C` at each corner with MODEL_MISMATCH_DIR "
        "set, with the drawn hbridge, tail and clamps extracted. Do not edit it by hand.",
        "",
        "The model takes the static-one VOD at each trim code as the reference current times the units that the code "
        "turns on, each at its segment's gain at the operating TAIL voltage, less the loss under the shared cascode, "
        "into the termination, the cmfb sense pair and the bridge's output conductance in parallel. Its parameters "
        "come from the bias and tail bench and the H-bridge bench at the same corner.",
        "",
        "## Model against the transistors",
        "",
        "| Corner | Largest VOD error over the 16 codes | Code found on the model | Code found on the transistors |",
        "|---|---|---|---|",
    ]
    for corner, record in records.items():
        lines.append(
            f"| {corner} | {record['vod_error_mv']:.3f} mV | {record['model_code']} | {record['transistor_code']} |"
        )
    lines += [
        "",
        "## Mismatch offsets",
        "",
        f"At each corner the bias and tail bench ran {first['sizing_samples']} times with the kit's mismatch on and "
        f"seeds 1 to {first['sizing_samples']}, with TAIL held at the model's operating voltage for code "
        f"{model.UNTRIMMED_CODE}. The "
        "reference offset is the spread of the reference current, the mirror offset that of the fixed units' current "
        "over the reference, and each segment's that of its current over the fixed units'. The sigmas are relative "
        "and taken about the mean of the samples.",
        "",
        "| Corner | TAIL | Reference | Mirror | TRIM0 segment | TRIM1 segment | TRIM2 segment | TRIM3 segment |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        segments = " | ".join(f"{sigma:.2f}%" for sigma in record["sigma_segments_pct"])
        lines.append(
            f"| {corner} | {record['sizing_tail_mv']} mV | {record['sigma_reference_pct']:.2f}% | "
            f"{record['sigma_mirror_pct']:.2f}% | {segments} |"
        )
    lines += [
        "",
        "## Trim search over the population",
        "",
        f"The offsets were drawn {first['draws']:,} times at each corner from independent normal distributions "
        f"(numpy's default generator, seed {first['draw_seed']}), and the tester's binary search ran on the model "
        f"for each draw. The untrimmed error is the static-one swing at code {model.UNTRIMMED_CODE} against 400 mV. "
        "The last column holds "
        f"the {TRIM_SAMPLES} fixed-seed samples of the trim bench on the transistors in run H (2026-12-23), with the "
        f"sigma that their untrimmed range implies, because the range of {TRIM_SAMPLES} normal samples spans "
        f"{RANGE_OF_8_SIGMA} sigma on average.",
        "",
        "| Corner | Untrimmed error, nominal | Untrimmed error, mean and sigma | Untrimmed error, range | Codes found "
        "| VOD after trim | Largest error after trim | Draws outside 380 to 420 mV "
        "| Trim bench: codes, untrimmed error (sigma) |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for corner, record in records.items():
        codes = sorted(int(code) for code in record["codes"])
        (low_code, high_code), (low_error, high_error) = TRIM_RUNS[corner]
        lines.append(
            f"| {corner} | {record['nominal_untrimmed_pct']:+.2f}% | "
            f"{record['untrimmed_mean_pct']:+.2f}%, {record['untrimmed_sigma_pct']:.2f}% | "
            f"{record['untrimmed_min_pct']:+.2f} to {record['untrimmed_max_pct']:+.2f}% | "
            f"{codes[0]} to {codes[-1]} | {record['trimmed_min_mv']:.1f} to {record['trimmed_max_mv']:.1f} mV | "
            f"{record['trimmed_worst_pct']:.2f}% | {record['trimmed_outside']} of {record['draws']:,} | "
            f"{low_code} to {high_code}, {low_error:+.1f} to {high_error:+.1f}% "
            f"({(high_error - low_error) / RANGE_OF_8_SIGMA:.2f}%) |"
        )
    lines.append("")
    output.write_text("\n".join(lines))


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Model bench; with --report, the mismatch report from its records; with --corners, the corner names.")
    parser.add_argument("--report", type=pathlib.Path, help="folder of the per-corner mismatch records")
    parser.add_argument("--output", type=pathlib.Path, help="report to write")
    parser.add_argument("--corners", action="store_true", help="print the corner names of signoff/dentx.toml and stop")
    arguments = parser.parse_args()
    try:
        if arguments.corners:
            print(" ".join(config_corners(ROOT / "signoff" / "dentx.toml")))
        elif arguments.report:
            if not arguments.output:
                raise ValueError("--report needs --output")
            report(arguments.report, arguments.output)
        else:
            main()
    except Exception as error:  # a failed simulation or an unread figure must fail the bench
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
