"""THD of the core output current written by benches/core_thd.sp."""

import os
import sys

import numpy

FREQUENCY = 20e3
SETTLE = 50e-6
PERIODS = 5
HARMONICS = 10


def read_wrdata(path):
    """Time and value columns of an ngspice wrdata file with one vector."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected 2 columns, found {len(fields)}")
            rows.append([float(field) for field in fields])
    if not rows:
        raise ValueError(f"{path}: no data")
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path}: value that is not a number")
    return data[:, 0], data[:, 1]


def thd_percent(time, value, frequency=FREQUENCY, start=SETTLE, periods=PERIODS, harmonics=HARMONICS):
    """THD over a whole number of periods from start, uniform samples required."""
    step = numpy.diff(time)
    if len(step) < 2 or numpy.any(step <= 0):
        raise ValueError("time does not increase")
    if numpy.ptp(step) > 1e-3 * numpy.mean(step):
        raise ValueError("samples are not uniform, linearize before wrdata")

    period_samples = 1 / (frequency * numpy.mean(step))
    count = int(round(periods * period_samples))
    first = int(numpy.searchsorted(time, start - 0.5 * step[0]))
    if first + count > len(value):
        raise ValueError(f"record ends before {periods} periods after {start} s")
    if abs(period_samples - round(period_samples)) > 1e-3:
        raise ValueError("the step does not divide the period")
    if harmonics * periods >= count // 2:
        raise ValueError("too few samples for the harmonics")

    window = value[first:first + count]
    spectrum = numpy.abs(numpy.fft.rfft(window - numpy.mean(window)))
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("no fundamental")
    rest = spectrum[[periods * order for order in range(2, harmonics + 1)]]
    return 100 * numpy.sqrt(numpy.sum(rest ** 2)) / fundamental


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("core_thd: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        time, value = read_wrdata(os.path.join(folder, "core_thd.txt"))
        thd = thd_percent(time, value)
    except (OSError, ValueError) as error:
        print(f"core_thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {thd:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
