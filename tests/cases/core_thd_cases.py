"""Writes the core_thd_*.txt cases beside it: python3 tests/cases/core_thd_cases.py"""

import os

import numpy

HERE = os.path.dirname(os.path.abspath(__file__))


def write(name, time, value, garble=None):
    with open(os.path.join(HERE, name), "w") as handle:
        for index, (when, level) in enumerate(zip(time, value)):
            text = "nan(ind)" if index == garble else f"{level:.10e}"
            handle.write(f" {when:.10e} {text} \n")


time = numpy.arange(301) * 1e-6
omega = 2 * numpy.pi * 20e3
value = -5e-9 + 25e-9 * numpy.sin(omega * time) + 0.5e-9 * numpy.cos(2 * omega * time) \
    + 0.25e-9 * numpy.sin(3 * omega * time)

# 2.236 % thd, one line unreadable, too short for five periods after 50 us, one uneven step
write("core_thd_known.txt", time, value)
write("core_thd_garbled.txt", time, value, garble=120)
write("core_thd_short.txt", time[:200], value[:200])
write("core_thd_uneven.txt", numpy.where(time >= 100e-6, time + 0.3e-6, time), value)
