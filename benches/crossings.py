import argparse
import concurrent.futures
import datetime
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
# Each part runs its shortest benches at the crossings of its own configuration and has its own
# section of the report, headed by its title.
PARTS = {
    "transmitter": {
        "title": "Crossings",
        "config": "benches/crossings.toml",
        "rows": "signoff/dentx.toml",
        "benches": ["ser2", "predrv", "bias", "tail", "cmloop", "biasloop", "ptatloop", "edge", "startup", "leak"],
        "mismatch": {"cmloop": ["tt", "ss_cold"], "biasloop": ["tt", "ss_cold"], "tail": ["tt", "ss_cold"]},
    },
    "receiver": {
        "title": "Receiver crossings",
        "config": "benches/crossings_rx.toml",
        "rows": "signoff/dentx_rx.toml",
        "benches": ["rxth", "rxgain", "rxac", "rxdcd", "rxloop", "rxterm", "rxleak"],
        "mismatch": {"rxth": ["fs_cold", "fs_hot"], "rxdcd": ["fs_cold", "fs_hot"]},
        # every row of rxdcd has samples, so it has no run without mismatch
        "mismatch_only": ["rxdcd"],
    },
}
SAMPLES = 8
TIMEOUT_S = 3600

FIGURES = re.compile(r"^(\w+) (\w+)( mismatch)?: (.+)$")
ROW = re.compile(
    r"^row (\w+), (met|missed|measured|not measured)(?: on the [\w ]+)?: (.+?)(?: at (\w+)(?: (sample \d+; .+))?)?$"
)


def parse(bench, corner, text):
    """Figures and row verdicts that one `signoff sim` run printed.

    Returns {"figures": {name: text}, "mismatch": {name: text}, "rows": [(row, verdict, detail)]}.
    A run that printed no figure line for its bench and corner raises ValueError.
    """
    result = {"figures": {}, "mismatch": {}, "rows": [], "netlists": ""}
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Not a sign-off."):
            result["netlists"] = line.removeprefix("Not a sign-off.").split(";")[0].strip()
            continue
        if line.startswith("row "):
            row = ROW.match(line)
            # only a row that could not be measured may lack its corner
            if not row or row.group(4) != corner and (row.group(4) or row.group(2) != "not measured"):
                raise ValueError(f"{bench} at {corner}: unreadable row line {line!r}")
            detail = row.group(3) + (f" ({row.group(5)})" if row.group(5) else "")
            result["rows"].append((row.group(1), row.group(2), detail))
            continue
        figures = FIGURES.match(line)
        if figures and figures.group(1) == bench and figures.group(2) == corner:
            target = result["mismatch"] if figures.group(3) else result["figures"]
            for item in re.split(r", (?=\w+=)", figures.group(4)):
                name, equals, value = item.partition("=")
                if not equals or not name.isidentifier() or not value:
                    raise ValueError(f"{bench} at {corner}: unreadable figure {item!r}")
                target[name] = value
    if not result["figures"] and not result["mismatch"]:
        raise ValueError(f"{bench} at {corner}: no figure line in the output")
    return result


def simulate(config, bench, corner, samples=0):
    command = ["signoff", "sim", config, bench, "--corner", corner]
    if samples:
        command += ["--samples", str(samples)]
    try:
        completed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        return {"error": f"timed out after {TIMEOUT_S} s"}
    try:
        result = parse(bench, corner, completed.stdout)
    except ValueError as error:
        tail = " ".join((completed.stdout + completed.stderr).split())[-300:]
        return {"error": f"{error}; output ends: {tail}"}
    # A missed row makes signoff sim exit 1, and the row's own line says why.
    if completed.returncode != 0 and not any(verdict != "met" and verdict != "measured" for _, verdict, _ in result["rows"]):
        result["error"] = f"signoff sim exited {completed.returncode}"
    return result


def run_bench(part, bench, corners):
    config = part["config"]
    nominal = [] if bench in part.get("mismatch_only", []) else corners
    results = {corner: simulate(config, bench, corner) for corner in nominal}
    spread = {corner: simulate(config, bench, corner, SAMPLES) for corner in part["mismatch"].get(bench, [])}
    return bench, results, spread


def row_limits(config="signoff/dentx.toml"):
    """{figure: [(row, min, max)]} of every [[spec]] row with a bound, from a configuration and its includes."""
    limits = {}
    pending = [config]
    while pending:
        data = tomllib.loads((ROOT / pending.pop()).read_text())
        include = data.get("include", [])
        pending += [include] if isinstance(include, str) else include
        for row in data.get("spec", []):
            if "min" in row or "max" in row:
                limits.setdefault(row["figure"], []).append((row["name"], row.get("min"), row.get("max")))
    return limits


def spread_misses(bench, spread, limits):
    """Rows that some mismatch sample misses, from 'low..high(sigma s)' spreads of one bench."""
    misses = []
    for name, text in spread.items():
        low, separator, rest = text.partition("..")
        high, bracket, _ = rest.partition("(sigma ")
        if not separator:
            # a figure that every sample shares is printed as one number
            low = high = text
            bracket = "one value"
        try:
            low, high = float(low), float(high)
        except ValueError:
            raise ValueError(f"{bench}.{name}: unreadable spread {text!r}") from None
        if not bracket or low > high:
            raise ValueError(f"{bench}.{name}: unreadable spread {text!r}")
        for row, least, most in limits.get(f"{bench}.{name}", []):
            if least is not None and low < least:
                misses.append(f"{row} missed by a sample: {name} down to {low:g} (at least {least:g})")
            if most is not None and high > most:
                misses.append(f"{row} missed by a sample: {name} up to {high:g} (at most {most:g})")
    return misses


def verdicts(result):
    if "error" in result:
        return [f"run failed: {result['error']}"]
    return [f"{row} {verdict}: {detail}" for row, verdict, detail in result["rows"] if verdict not in ("met", "measured")]


def report(part, corners, results, spreads, date, limits):
    lines = [
        f"# {part['title']}",
        "",
        "This file is generated by benches/crossings.py (`make crossings`) and is not edited by hand.",
        f"Each bench below ran once at each crossing with `signoff sim {part['config']}` on {date}, without mismatch",
        "unless marked. Blocks with a layout were simulated extracted, the rest on the schematic (SPICE netlists",
        "with junction areas and estimated wire loads between blocks). A row is judged by signoff against the",
        "same limit as at the locked corners. signoff judges no row on the mismatch spreads, so this script",
        f"compares each spread's ends with the limits of the rows of {part['rows']} that take the same figure.",
        "",
        "## Crossings",
        "",
        "| Name | Process | VDD | Temperature | Resistors and capacitors |",
        "|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['temp']} C | {corner.get('res', 'typical')} |")

    misses, netlists = [], set()
    for bench in part["benches"]:
        lines += ["", f"## {bench}"]
        if not results[bench]:
            lines += ["", "Run with mismatch only."]
        else:
            names = sorted({name for result in results[bench].values() for name in result.get("figures", {})})
            lines += ["", "| Crossing | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
            for corner in corners:
                result = results[bench][corner["name"]]
                values = [result.get("figures", {}).get(name, "") for name in names]
                lines.append(f"| {corner['name']} | " + " | ".join(values) + " |")
                netlists.add(result.get("netlists", ""))
                misses += [f"{bench} at {corner['name']}: {text}" for text in verdicts(result)]
        for corner, result in spreads.get(bench, {}).items():
            lines += ["", f"Mismatch, {SAMPLES} fixed-seed samples at {corner}:", ""]
            lines += [f"- {name}: {value}" for name, value in result.get("mismatch", {}).items()]
            misses += [f"{bench} mismatch at {corner}: {text}" for text in verdicts(result)]
            if "error" not in result and not result.get("mismatch"):
                misses.append(f"{bench} mismatch at {corner}: no mismatch spread was printed")
            try:
                misses += [f"{bench} mismatch at {corner}: {text}" for text in spread_misses(bench, result.get("mismatch", {}), limits)]
            except ValueError as error:
                misses.append(f"{bench} mismatch at {corner}: {error}")

    lines += ["", "## Netlists", "", "signoff reported these netlists for the runs above:", ""]
    lines += [f"- {text or 'not reported'}" for text in sorted(netlists)]
    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None: every row that these benches print was met at every crossing."]
    return "\n".join(lines) + "\n", misses


def sections(text):
    """{title: section text} of a report, split at its first-level headings."""
    found, title, lines = {}, None, []
    for line in text.splitlines(keepends=True):
        if line.startswith("# "):
            if title is not None:
                found[title] = "".join(lines)
            title, lines = line[2:].strip(), []
        if title is None:
            raise ValueError("the report does not start with a first-level heading")
        lines.append(line)
    if title is not None:
        found[title] = "".join(lines)
    return found


def merge(existing, fresh):
    """The whole report: each part's fresh section, or its section from the existing text when it was not run."""
    kept = sections(existing) if existing else {}
    texts = []
    for part in PARTS.values():
        title = part["title"]
        if title in fresh:
            texts.append(fresh[title])
        elif title in kept:
            texts.append(kept[title])
        else:
            raise ValueError(f"part '{title}' was not run and has no section in the existing report")
    return "\n".join(text.rstrip("\n") + "\n" for text in texts)


def main():
    parser = argparse.ArgumentParser(description="Run each block's shortest bench at the crossings.")
    parser.add_argument("--output", default="doc/crossings.md")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--part", choices=[*PARTS, "all"], default="all", help="run one part and keep the other's section")
    arguments = parser.parse_args()

    chosen = list(PARTS) if arguments.part == "all" else [arguments.part]
    fresh, count = {}, 0
    for key in chosen:
        part = PARTS[key]
        corners = tomllib.loads((ROOT / part["config"]).read_text())["corner"]
        names = [corner["name"] for corner in corners]
        results, spreads = {}, {}
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            for bench, result, spread in pool.map(lambda bench: run_bench(part, bench, names), part["benches"]):
                results[bench], spreads[bench] = result, spread
                print(f"crossings: {bench} done", flush=True)
        text, misses = report(part, corners, results, spreads, datetime.date.today().isoformat(), row_limits(part["rows"]))
        fresh[part["title"]] = text
        count += len(misses)

    output = ROOT / arguments.output
    existing = output.read_text() if output.exists() else ""
    output.write_text(merge(existing, fresh))
    print(f"crossings: {count} misses, written to {arguments.output}")


if __name__ == "__main__":
    sys.exit(main())
