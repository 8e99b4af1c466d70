import argparse
import math
import numbers

from dentx.wave import column, data_path, print_figures, read_table, run


def search(measure, target=400.0, bits=4):
    """Binary search of the trim code; return (code, {code: vod_mv}) of every code measured."""
    table = {}

    def vod(code):
        if code not in table:
            value = measure(code)
            if value is None or isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ValueError(f"measurement at code {code} returned {value!r}")
            if not math.isfinite(value) or value <= 0:
                raise ValueError(f"measurement at code {code} returned {value!r}, not a positive VOD")
            table[code] = float(value)
        return table[code]

    # SUCCESSIVE APPROXIMATION
    # Each bit from the top is kept when the VOD with it set does not exceed
    # the target, which leaves the highest code at or below the target.
    code = 0
    for bit in reversed(range(bits)):
        trial = code | (1 << bit)
        if vod(trial) <= target:
            code = trial

    # NEAREST OF CODE AND CODE + 1
    # A code of 0 can be above the target without having been measured.
    below = abs(vod(code) - target)
    if code + 1 < 1 << bits and abs(vod(code + 1) - target) < below:
        code += 1
    return code, dict(sorted(table.items()))


def read_figures(text, names):
    """Return {name: value} from the 'name = number' lines that a deck echoes; every name must appear once."""
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in found:
            raise ValueError(f"figure {name} is printed twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"figure {name} is {value.strip()}")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value printed for {', '.join(missing)}")
    return found


def main():
    parser = argparse.ArgumentParser(prog="dentx.trim", description="Trim search over a table of code and VOD.")
    parser.add_argument("--file", default="trim.txt", help="columns code and vod (mV)")
    parser.add_argument("--target-mv", type=float, default=400.0)
    arguments = parser.parse_args()

    def body():
        path = data_path(arguments.file)
        table = read_table(path)
        codes = [int(round(code)) for code in column(table, "code", path)]
        values = dict(zip(codes, (float(value) for value in column(table, "vod", path))))
        code, measured = search(lambda trial: values.get(trial), arguments.target_mv)
        print_figures({"code": code, "vod_mv": measured[code], "measurements": len(measured)})

    run("dentx.trim", body)


if __name__ == "__main__":
    main()
