"""Writes the RTL's boost decoder from the CTLE code table (python3 -m mesorx.boost_table CSV SVH)."""

import csv
import sys
from pathlib import Path

CODES = 16
BANKS = {"rs": 4, "cs": 2, "rd": 2, "peak": 2}


class TableError(ValueError):
    pass


def read_table(path):
    """Bank settings of every boost code, as a list indexed by code."""
    path = Path(path)
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        columns = reader.fieldnames or []
        missing = [name for name in ("code", *BANKS) if name not in columns]
        if missing:
            raise TableError(f"{path} has no column {', '.join(missing)}")
        table = [None] * CODES
        for line, row in enumerate(reader, start=2):
            if None in row or any(row[name] is None for name in ("code", *BANKS)):
                raise TableError(f"{path} line {line} does not have one value a column")
            try:
                values = {name: int(row[name]) for name in ("code", *BANKS)}
            except ValueError:
                raise TableError(f"{path} line {line} holds a value that is not an integer") from None
            code = values.pop("code")
            if not 0 <= code < CODES:
                raise TableError(f"{path} line {line}: code {code} is outside 0 to {CODES - 1}")
            if table[code] is not None:
                raise TableError(f"{path} line {line}: code {code} appears twice")
            for name, width in BANKS.items():
                if not 0 <= values[name] < 1 << width:
                    raise TableError(f"{path} line {line}: {name} = {values[name]} does not fit {width} bits")
            table[code] = values
    absent = [code for code, values in enumerate(table) if values is None]
    if absent:
        raise TableError(f"{path} has no row for code {', '.join(map(str, absent))}")
    return table


def decoder(table, source):
    """SystemVerilog function boost_banks, returning {rs, cs, rd, peak} for a code."""
    width = sum(BANKS.values())
    lines = [
        f"// generated from {source} by mesorx.boost_table at build time",
        f"function automatic logic [{width - 1}:0] boost_banks(input logic [3:0] code);",
        "    case (code)",
    ]
    for code, values in enumerate(table):
        fields = ", ".join(f"{BANKS[name]}'d{values[name]}" for name in BANKS)
        lines.append(f"        4'd{code}: boost_banks = {{{fields}}};")
    lines += ["    endcase", "endfunction", ""]
    return "\n".join(lines)


def main(arguments):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m mesorx.boost_table CSV SVH")
    source, target = (Path(argument) for argument in arguments)
    try:
        text = decoder(read_table(source), source.as_posix())
    except (OSError, TableError) as error:
        sys.exit(f"boost table: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
