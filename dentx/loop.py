import argparse

import numpy as np

from dentx.wave import column, data_path, print_figures, read_table, run

# Loop gain from the two injections at one break (Middlebrook's double
# injection in the form used by Tian et al.). Node a is the driving side and
# node b the driven side, and ip = i(vprobe) flows from b through the probe to a.
#
#   run 1, Vprobe ac 1:  Tv = -v(a) / v(b)
#   run 2, Iprobe ac 1:  the probe carries -ip from a to b and the driven side
#                        takes 1 - ip, so Ti = ip / (1 - ip)
#   T = (Tv Ti - 1) / (Tv + Ti + 2)
#
# With a driving side v(a) = -G v(b) + Zs i and a driven side of impedance Zl,
# Tv = T (1 + Zs/Zl) + Zs/Zl and Ti = T (1 + Zl/Zs) + Zl/Zs, so
# (1 + Tv)(1 + Ti) = (1 + T)(2 + Tv + Ti) and the loading by Zs and Zl drops
# out. T is positive at low frequency for negative feedback.


def loop_gain(voltage_run, current_run):
    """Return (frequency_hz, T) from the tables of the voltage and the current injection."""
    frequency = np.real(voltage_run["frequency"])
    if frequency.size != np.real(current_run["frequency"]).size or not np.allclose(
        frequency, np.real(current_run["frequency"]), rtol=1e-9, atol=0
    ):
        raise ValueError("the two AC runs have different frequencies")
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")

    va1, vb1 = voltage_run["va"], voltage_run["vb"]
    va2, vb2, ip2 = current_run["va"], current_run["vb"], current_run["ip"]

    # PROBE CHECKS
    if np.any(np.abs(vb1 - va1 - 1) > 1e-3 + 1e-6 * np.abs(va1)):
        raise ValueError("run 1 does not hold v(b) - v(a) = 1 (voltage injection must be ac 1)")
    if np.any(np.abs(vb2 - va2) > 1e-6 * (1 + np.abs(va2))):
        raise ValueError("run 2 has a voltage across the probe (voltage injection must be ac 0)")
    if np.any(vb1 == 0) or np.any(ip2 == 1):
        raise ValueError("injection ratio is undefined (v(b) = 0 in run 1 or ip = 1 in run 2)")

    tv = -va1 / vb1
    ti = ip2 / (1 - ip2)
    return frequency, (tv * ti - 1) / (tv + ti + 2)


def margins(frequency, gain):
    """Return {pm_deg, ugf_mhz, dc_gain_db, gm_db} of a loop gain; gm_db is None without a phase crossing."""
    gain = np.asarray(gain, dtype=complex)
    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    logf = np.log10(frequency)

    # LOW-FREQUENCY CHECKS
    if magnitude_db[0] < 0:
        raise ValueError(f"loop gain at {frequency[0]:.4g} Hz is {magnitude_db[0]:.3g} dB, below 0 dB")
    if abs(phase[0]) > 135:
        raise ValueError(
            f"loop gain phase at {frequency[0]:.4g} Hz is {phase[0]:.4g} deg, so the loop is not "
            "negative feedback there (positive feedback or a reversed probe)"
        )

    # UNITY CROSSING
    down = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if down.size == 0:
        raise ValueError(f"|T| never crosses 1 between {frequency[0]:.4g} and {frequency[-1]:.4g} Hz")
    index = down[0]
    share = magnitude_db[index] / (magnitude_db[index] - magnitude_db[index + 1])
    ugf = 10 ** (logf[index] + share * (logf[index + 1] - logf[index]))
    crossover_phase = phase[index] + share * (phase[index + 1] - phase[index])
    # A phase that has risen above zero by crossover comes from a right-half-plane pole in the
    # broken loop (a local positive loop left closed by the break); no margin describes it.
    if crossover_phase > 0:
        raise ValueError(
            f"loop gain phase leads by {crossover_phase:.4g} deg at crossover, so the break leaves "
            "a positive local loop and the margin is undefined"
        )

    # PHASE CROSSING AFTER CROSSOVER
    gain_margin = None
    if crossover_phase > -180:
        below = np.nonzero((phase[index:-1] > -180) & (phase[index + 1:] <= -180))[0] + index
        if below.size:
            j = below[0]
            share = (phase[j] + 180) / (phase[j] - phase[j + 1])
            gain_margin = -(magnitude_db[j] + share * (magnitude_db[j + 1] - magnitude_db[j]))

    return {
        "pm_deg": 180 + crossover_phase,
        "ugf_mhz": ugf / 1e6,
        "dc_gain_db": magnitude_db[0],
        "gm_db": gain_margin,
    }


def worst_over_codes(per_code):
    """Worst figures over the trim codes from {code: {pm_deg, ugf_mhz, vod_mv, vos_v}}.

    Returns each code's margin as pm_codeK_deg, then the smallest margin, its code and its
    crossover, the highest crossover, the smallest gain margin of the codes whose phase crosses
    -180 degrees, and the extremes of the operating point's VOD and VOS."""
    if not per_code:
        raise ValueError("no trim code was read")
    codes = sorted(per_code)
    figures = {f"pm_code{code}_deg": per_code[code]["pm_deg"] for code in codes}
    worst = min(codes, key=lambda code: per_code[code]["pm_deg"])
    figures.update(
        pm_min_deg=per_code[worst]["pm_deg"],
        pm_min_code=int(worst),
        ugf_at_min_mhz=per_code[worst]["ugf_mhz"],
        ugf_max_mhz=max(per_code[code]["ugf_mhz"] for code in codes),
        gm_min_db=min((per_code[code]["gm_db"] for code in codes if per_code[code].get("gm_db") is not None), default=None),
        op_vod_min_mv=min(per_code[code]["vod_mv"] for code in codes),
        op_vos_min_v=min(per_code[code]["vos_v"] for code in codes),
        op_vos_max_v=max(per_code[code]["vos_v"] for code in codes),
    )
    return figures


def read_runs(voltage_file, current_file):
    """Loop gain from the tables of the two injections."""
    runs = []
    for name in (voltage_file, current_file):
        path = data_path(name)
        table = read_table(path)
        runs.append({key: column(table, key, path) for key in ("frequency", "va", "vb", "ip")})
    return loop_gain(*runs)


def read_operating_point(name):
    """VOD in mV and VOS in V of one operating point's table."""
    path = data_path(name)
    table = read_table(path)
    values = {key: np.real(column(table, key, path)) for key in ("vod_mv", "vos_v")}
    if any(value.size != 1 for value in values.values()):
        raise ValueError(f"{path}: an operating point has one row")
    return {key: float(value[0]) for key, value in values.items()}


def main():
    parser = argparse.ArgumentParser(prog="dentx.loop", description="Loop gain margins from a Tian probe.")
    parser.add_argument("--voltage-file", default="loop_v.txt")
    parser.add_argument("--current-file", default="loop_i.txt")
    parser.add_argument(
        "--codes",
        type=int,
        help="read loop_op_K.txt, loop_v_K.txt and loop_i_K.txt for trim codes K = 0 to CODES - 1 and print the worst",
    )
    arguments = parser.parse_args()

    def body():
        if arguments.codes is None:
            print_figures(margins(*read_runs(arguments.voltage_file, arguments.current_file)))
            return
        if arguments.codes < 1:
            raise ValueError(f"--codes {arguments.codes}: at least one code")
        per_code = {}
        for code in range(arguments.codes):
            per_code[code] = margins(*read_runs(f"loop_v_{code}.txt", f"loop_i_{code}.txt"))
            per_code[code].update(read_operating_point(f"loop_op_{code}.txt"))
        print_figures(worst_over_codes(per_code))

    run("dentx.loop", body)


if __name__ == "__main__":
    main()
