"""Prints the demodulated bits of a whole-circuit record after ready, one character a cycle."""

import sys
from pathlib import Path

from . import measure, post


def demodulated_text(folder, vdd, width=64):
    record = post.read_record(Path(folder) / "bits.txt", ["clk", "bitstream", "chop", "ready"])
    bitstream, chop, ready = post.bits(record, vdd)
    start = post.first_ready(ready)
    demodulated = measure.demodulate(bitstream[start:], chop[start:])
    line = "".join("+" if value > 0 else "-" for value in demodulated)
    return "\n".join(line[index:index + width] for index in range(0, len(line), width))


def main(argv):
    if len(argv) not in (1, 2):
        print("usage: python3 -m hpdsm.bits FOLDER [VDD]", file=sys.stderr)
        return 2
    try:
        print(demodulated_text(argv[0], float(argv[1]) if len(argv) == 2 else 1.2))
    except measure.BadRecord as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
