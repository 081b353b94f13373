#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# show_sweep.py: print the trim bench's sweep as a table
# ---------------------------------------------------------------------------
import csv
import sys
from pathlib import Path


def main(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"no sweep at {path}: the trim bench did not finish")
    with open(path) as stream:
        rows = list(csv.DictReader(stream))
    if not rows:
        sys.exit(f"{path} holds no points")
    print(f"{'T (degC)':>9} {'vdd (V)':>8} {'code':>5} {'vout (V)':>10} {'error (degC)':>13} {'untrimmed (degC)':>17}")
    for row in rows:
        untrimmed = float(row["untrimmed_error_c"])
        shown = f"{untrimmed:+17.3f}" if untrimmed == untrimmed else f"{'':>17}"
        print(f"{float(row['temp_c']):9.1f} {float(row['vdd_v']):8.2f} {int(row['code']):5d} "
              f"{float(row['vout_v']):10.5f} {float(row['error_c']):+13.3f} {shown}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/tsense.sim.trim/spec/trim/tt/trim_sweep.csv")
