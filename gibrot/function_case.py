"""Gibrot function bench table"""

import os
import sys

from gibrot import table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "tests", "cases", "function_table.mem")
HEADER = ("// Written by python3 -m gibrot.function_case; edit the generator, not this file.\n"
          "// Bits in the order they are sent on sdi: one table row a line, then vi and vq.\n")


def loaded():
    """Table that the function bench loads.

    The reset table's rows go in reverse order, so every row differs from the
    reset row of the same state and the states turn the other way. A decoder
    that ignores the load then scores no step. The varactor codes differ from
    each other and from mid code.
    """
    return table.Table(table.uncalibrated(reverse=True).rows, 6, 1)


def text(loaded_table):
    stream = table.pack(loaded_table)
    lines = [" ".join(str(bit) for bit in stream[start:start + table.ROW_BITS])
             for start in range(0, table.STATES * table.ROW_BITS, table.ROW_BITS)]
    lines.append(" ".join(str(bit) for bit in stream[table.STATES * table.ROW_BITS:]))
    return HEADER + "\n".join(lines) + "\n"


def read(path=PATH):
    """Table held by a stream file; a missing, short or garbled file raises ValueError."""
    try:
        with open(path) as source:
            content = source.read()
    except OSError as error:
        raise ValueError(f"cannot read the table stream: {error}")
    words = []
    for line in content.splitlines():
        words += line.split("//")[0].split()
    if any(word not in ("0", "1") for word in words):
        raise ValueError(f"{path} holds a word that is not a bit")
    return table.unpack([int(word) for word in words])


def main():
    with open(PATH, "w") as target:
        target.write(text(loaded()))
    print(f"function case: wrote {PATH}", file=sys.stderr)


if __name__ == "__main__":
    main()
