#!/usr/bin/env python3
"""Copy the model bench's period tables into tests/cases for the logic bench."""

import argparse
import datetime
import sys
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
CODES = 16


class TableError(RuntimeError):
    pass


def read_table(path):
    """Comment lines and the 16 data lines of one periods.txt."""
    if not path.is_file():
        raise TableError(f"{path}: no table")
    comments, rows = [], []
    for line in path.read_text().splitlines():
        if line.startswith("#"):
            comments.append(line)
            continue
        words = line.split()
        if len(words) != 2:
            raise TableError(f"{path}: unreadable line {line!r}")
        try:
            code, frequency = int(words[0]), float(words[1])
        except ValueError as error:
            raise TableError(f"{path}: unreadable line {line!r}") from error
        if code != len(rows) or not 1e9 < frequency < 5e9:
            raise TableError(f"{path}: line {line!r} out of order or out of range")
        rows.append(line)
    if len(rows) != CODES:
        raise TableError(f"{path}: {len(rows)} codes, expected {CODES}")
    return comments, rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy the model's period tables into tests/cases")
    parser.add_argument("--runs", type=Path, required=True, help="folder holding one run folder per corner")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--command", required=True, help="the command that made the runs")
    args = parser.parse_args(argv)

    tables = {}
    for corner in CORNERS:
        source = args.runs / corner / "periods.txt"
        comments, rows = read_table(source)
        day = datetime.date.fromtimestamp(source.stat().st_mtime).isoformat()
        tables[corner] = comments + [f"# made by `{args.command}` on {day}"] + rows

    args.out.mkdir(parents=True, exist_ok=True)
    for corner, lines in tables.items():
        target = args.out / f"periods_{corner}.txt"
        target.write_text("\n".join(lines) + "\n")
        print(f"wrote {target}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"tables: {error}", file=sys.stderr)
        sys.exit(1)
