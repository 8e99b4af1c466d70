import argparse
import math

from dentx.trim import read_figures
from dentx.wave import data_path, print_figures, run

TOTAL = "onoise_total"
POLY_PARTS = (".rbody", ".rhead")  # the two resistors inside each kit poly resistor


def read_totals(text):
    """Return {name: value} of the integrated output noise of the noise2 plot, with its total."""
    totals = {}
    for number, line in enumerate(text.splitlines(), start=1):
        name, equals, value = line.partition(" = ")
        name = name.strip()
        if not equals or not name.startswith(TOTAL):
            continue
        try:
            totals[name] = float(value)
        except ValueError:
            raise ValueError(f"line {number}: {name} is not a number: {value.strip()!r}") from None
        if not math.isfinite(totals[name]) or totals[name] < 0:
            raise ValueError(f"line {number}: {name} is {value.strip()}")
    if TOTAL not in totals:
        raise ValueError(f"no {TOTAL} in the noise totals")
    return totals


def poly_noise(totals):
    """Root-sum-square output noise of the poly resistors' bodies and heads."""
    parts = [
        value
        for name, value in totals.items()
        if name.endswith(POLY_PARTS) and name.startswith(TOTAL + "_")
    ]
    return math.sqrt(sum(value * value for value in parts))


def estimate(totals, slope_fall, slope_rise):
    """Return (rms noise in V, poly noise in V, rms jitter in s) over the slower edge."""
    if not slope_fall < 0:
        raise ValueError(f"falling edge slope is {slope_fall} V/s, not negative")
    if not slope_rise > 0:
        raise ValueError(f"rising edge slope is {slope_rise} V/s, not positive")
    noise = totals[TOTAL]
    slope = min(-slope_fall, slope_rise)
    return noise, poly_noise(totals), noise / slope


def main():
    parser = argparse.ArgumentParser(prog="dentx.jitter", description="Random jitter estimate from .noise.")
    parser.add_argument("--noise", default="noise_totals.txt")
    parser.add_argument("--log", default="run.log")
    arguments = parser.parse_args()

    def body():
        totals = read_totals(data_path(arguments.noise).read_text())
        slopes = read_figures(data_path(arguments.log).read_text(), ["slope_fall", "slope_rise"])
        noise, poly, jitter = estimate(totals, slopes["slope_fall"], slopes["slope_rise"])
        print_figures(
            {
                "noise_uv": noise * 1e6,
                "poly_noise_uv": poly * 1e6,
                "jitter_rms_ps": jitter * 1e12,
            }
        )

    run("dentx.jitter", body)


if __name__ == "__main__":
    main()
