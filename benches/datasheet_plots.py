"""Draws the datasheet's curves from runs of the sign-off benches made by `make plots`."""

import os
import sys

import matplotlib
import numpy

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import core_thd  # noqa: E402
import top  # noqa: E402

RUNS = "build/plots"
OUT = "doc"
GRID_NA = numpy.arange(-100, 101, 25)


def run_file(bench, corner, name):
    path = os.path.join(RUNS, bench, "spec", bench, corner, name)
    if not os.path.isfile(path):
        raise FileNotFoundError(path)
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name))
    plt.close(figure)


def dc_family():
    data = numpy.loadtxt(run_file("core_dc", "typical", "core_dc.dat"))
    out = data[:, 1].reshape(len(GRID_NA), len(GRID_NA)) * 1e9
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
    for row, in2 in enumerate(GRID_NA):
        axis.plot(GRID_NA, out[row], marker=".", label=f"{in2:+d}")
    axis.set_xlabel("IN1 (nA)")
    axis.set_ylabel("core output (nA)")
    axis.set_title("DC transfer, extracted core, typical (core_dc)")
    axis.legend(title="IN2 (nA)", fontsize=7, ncol=3)
    axis.grid(alpha=0.3)
    save(figure, "dc_family.png")


def thd_spectrum():
    time, value = core_thd.read_wrdata(run_file("core_thd", "typical", "core_thd.txt"))
    step = numpy.mean(numpy.diff(time))
    first = int(numpy.searchsorted(time, core_thd.SETTLE - 0.5 * step))
    count = int(round(core_thd.PERIODS / (core_thd.FREQUENCY * step)))
    window = value[first:first + count]
    spectrum = numpy.abs(numpy.fft.rfft(window - numpy.mean(window))) * 2 / count * 1e9
    frequency = numpy.arange(len(spectrum)) / (count * step) / 1e3
    shown = frequency <= 220
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    axis.semilogy(frequency[shown], numpy.maximum(spectrum[shown], 1e-6), marker=".", linestyle="")
    axis.set_xlabel("frequency (kHz)")
    axis.set_ylabel("output amplitude (nA)")
    axis.set_title("100 nA at 20 kHz on IN1, 100 nA DC on IN2, typical (core_thd)")
    axis.grid(alpha=0.3)
    save(figure, "thd_spectrum.png")


def core_bode():
    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, label in (("typical", "typical"), ("slow_temp_70", "slow at 70 C")):
        data = numpy.loadtxt(run_file("core_ac", corner, "core_ac.dat"))
        axis.semilogx(data[:, 0], data[:, 1] - data[0, 1], label=label)
    axis.axhline(-3, color="k", linestyle=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("product gain (dB, to 1 kHz)")
    axis.set_ylim(-20, 3)
    axis.set_title("core product, AC on IN1, 100 nA on IN2 (core_ac)")
    axis.legend()
    axis.grid(alpha=0.3, which="both")
    save(figure, "core_bode.png")


def integrator_loop():
    data = numpy.loadtxt(run_file("ota_loop", "slow", "ota_loop.dat"))
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    gain.semilogx(data[:, 0], data[:, 1], label="integrate")
    gain.semilogx(data[:, 0], data[:, 3], label="reset, sample closed")
    phase.semilogx(data[:, 0], data[:, 2])
    phase.semilogx(data[:, 0], data[:, 4])
    gain.axhline(0, color="k", linestyle=":")
    gain.set_ylabel("loop gain (dB)")
    gain.set_ylim(-40, 100)
    gain.legend()
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("integrator loop gain, slow corner (ota_loop)")
    for axis in (gain, phase):
        axis.grid(alpha=0.3, which="both")
    save(figure, "integrator_loop.png")


def calibration_trace():
    path = run_file("top", "typical", "top.dat")
    top.read_run(path)
    with open(path) as handle:
        header = handle.readline().split()
    table = numpy.loadtxt(path, skiprows=1)
    data = {name: table[:, index] for index, name in enumerate(header)}
    time = data["time"]
    bits = ["v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)", "v(trim1)", "v(trim0)"]
    high = numpy.max(data["v(clk)"]) / 2
    code = sum((data[name] > high).astype(int) << (5 - index) for index, name in enumerate(bits))
    shown = time <= 400e-6
    figure, (voltage, trim) = plt.subplots(2, 1, figsize=(6, 4.4), dpi=100, sharex=True)
    voltage.plot(time[shown] * 1e6, data["v(out)"][shown], label="OUT")
    voltage.plot(time[shown] * 1e6, data["v(xdut.hold)"][shown], label="HOLD")
    voltage.set_ylabel("V")
    voltage.legend(fontsize=8)
    trim.step(time[shown] * 1e6, code[shown], where="post")
    trim.set_ylabel("trim code")
    trim.set_xlabel("time (us)")
    voltage.set_title("calibration, whole circuit, typical (top)")
    for axis in (voltage, trim):
        axis.grid(alpha=0.3)
    save(figure, "calibration_trace.png")


def main():
    dc_family()
    thd_spectrum()
    core_bode()
    integrator_loop()
    calibration_trace()


if __name__ == "__main__":
    main()
