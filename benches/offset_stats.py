#!/usr/bin/env python3
"""Mean, sigma, min and max of the core's offset over mismatch samples, and the trim range in sigmas.

Reads the values.csv that `signoff sim` leaves (row,where,value,unit,netlist) for one row.
python3 benches/offset_stats.py VALUES.csv [--row offset_spread] [--lo -32 --hi 31.5] [--min-samples 30]
"""
import argparse
import csv
import math
import sys


def read_values(path, row):
    values = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row and value columns")
        for line in reader:
            if line["row"] != row:
                continue
            value = float(line["value"])
            if not math.isfinite(value):
                raise ValueError(f"{path}: value {line['value']!r} is not finite")
            values.append(value)
    return values


def stats(values, lo, hi):
    n = len(values)
    if n < 2:
        raise ValueError("fewer than two samples")
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    if sigma <= 0:
        raise ValueError("zero spread")
    # the trim covers offsets from -hi to -lo about zero: sigmas on the narrower side of the mean
    return {
        "samples": n,
        "mean_na": mean,
        "sigma_na": sigma,
        "min_na": min(values),
        "max_na": max(values),
        "trim_sigma_lo": (mean - (-hi)) / sigma,
        "trim_sigma_hi": (-lo - mean) / sigma,
        "trim_sigma": min(hi + mean, -lo - mean) / sigma,
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("values")
    parser.add_argument("--row", default="offset_spread")
    parser.add_argument("--lo", type=float, default=-32.0, help="trim range low end, nA")
    parser.add_argument("--hi", type=float, default=31.5, help="trim range high end, nA")
    parser.add_argument("--min-samples", type=int, default=30)
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values, args.row)
        if len(values) < args.min_samples:
            raise ValueError(f"{len(values)} samples of {args.row}, fewer than {args.min_samples}")
        result = stats(values, args.lo, args.hi)
    except (OSError, ValueError, KeyError) as error:
        print(f"offset_stats: {error}", file=sys.stderr)
        return 1
    for key, value in result.items():
        print(f"{key} = {value:.4g}" if isinstance(value, float) else f"{key} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
