set -eu

work=${SIGNOFF_DIR:-build/seqbench}
mkdir -p "$work"

# The RTL carries no timescale, so give every file the benches' own.
printf '+timescale+1ns/1ps\n' > "$work/timescale.f"

# run BENCH FIGURE: compile and simulate one bench, print its figure line
run() {
    iverilog -g2012 -Wall -Wno-timescale -f "$work/timescale.f" -o "$work/$1.vvp" \
        rtl/prbs7.sv rtl/dentx_seq.sv "benches/$1.sv"
    if ! vvp -n "$work/$1.vvp" > "$work/$1.log" 2>&1; then
        cat "$work/$1.log" >&2
        echo "$1: simulation failed" >&2
        exit 1
    fi
    grep '^FAIL' "$work/$1.log" >&2 || true
    if [ "$(grep -cE "^$2 = [0-9]+\$" "$work/$1.log")" != 1 ]; then
        echo "$1: no single '$2 = N' line" >&2
        exit 1
    fi
    grep -E "^$2 = [0-9]+\$" "$work/$1.log"
}

run seq_tb failures
run seq_reset_tb unknowns
