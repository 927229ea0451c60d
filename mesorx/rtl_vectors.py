"""Writes the bench's PRBS as 16-bit words for $readmemb (python3 -m mesorx.rtl_vectors ORDER FILE)."""

import sys
from pathlib import Path

from mesorx.prbs import prbs

WORDS = 512


def word_lines(order, count=WORDS, seed=1):
    """One line a word, most significant bit first, so that bit 0 of each word is its oldest bit."""
    bits = prbs(order, 16 * count, seed)
    return ["".join(str(bit) for bit in reversed(bits[16 * index:16 * index + 16])) for index in range(count)]


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in ("7", "31"):
        sys.exit("usage: python3 -m mesorx.rtl_vectors 7|31 FILE")
    target = Path(arguments[1])
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(word_lines(int(arguments[0]))) + "\n")


if __name__ == "__main__":
    main(sys.argv[1:])
