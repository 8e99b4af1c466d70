import argparse

from dentx.wave import print_figures, run


def prbs7(n, state=0x7F):
    """Return n bits of the x^7 + x^6 + 1 sequence, each bit being the new feedback bit."""
    if not isinstance(state, int) or not 0 < state <= 0x7F:
        raise ValueError(f"PRBS7 state must be 1 to 127, got {state!r}")
    if not isinstance(n, int) or n < 0:
        raise ValueError(f"bit count must be a non-negative integer, got {n!r}")

    bits = []
    for _ in range(n):
        new = ((state >> 6) ^ (state >> 5)) & 1  # b7 xor b6
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return bits


def main():
    parser = argparse.ArgumentParser(prog="dentx.prbs", description="Print the PRBS7 sequence.")
    parser.add_argument("--bits", type=int, default=127)
    parser.add_argument("--state", type=lambda text: int(text, 0), default=0x7F)
    arguments = parser.parse_args()

    def body():
        bits = prbs7(arguments.bits, arguments.state)
        start = prbs7(7, arguments.state)
        period = next(shift for shift in range(1, 128) if prbs7(shift + 7, arguments.state)[shift:] == start)
        print_figures({"bits": len(bits), "ones": sum(bits), "period": period})

    run("dentx.prbs", body)


if __name__ == "__main__":
    main()
