# ------------------------------------------------------------------------------
# gain_table.py : gain table of every code from a signoff run
# ------------------------------------------------------------------------------

import csv
import re
import sys


def main(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        sys.exit(f"error: {path}: {error.strerror}")

    table = {}
    for row in rows:
        if row.get("row") not in ("gain_error", "gain_error_ext"):
            continue
        match = re.fullmatch(r"(\w+) code=(-?\d+)", row.get("where", ""))
        if not match:
            continue
        corner, code = match.group(1), int(match.group(2))
        try:
            error = float(row["value"])
        except (KeyError, ValueError):
            sys.exit(f"error: {path}: unreadable value in {row}")
        table[(corner, code)] = (error, row.get("netlist", ""))

    if not table:
        sys.exit(f"error: {path}: no gain rows")

    print(f"{'corner':<8} {'code':>4} {'nominal dB':>10} {'gain dB':>9} {'error dB':>9}  netlist")
    for (corner, code), (error, netlist) in sorted(table.items(), key=lambda item: (item[0][0], -item[0][1])):
        nominal = 2.5 * (code + 1)
        print(f"{corner:<8} {code:>4} {nominal:>10.1f} {nominal + error:>9.3f} {error:>9.3f}  {netlist}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: gain_table.py VALUES_CSV")
    main(sys.argv[1])
