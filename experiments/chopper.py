"""Chopping schemes of the core, run in transient on netlist variants of the drawn core.

The chopped variant adds a copy of the opposite sign to each squarer input (the input device's
copy folded through a pmos mirror against its own canceller), steers each squarer input between
the two copies, and swaps the two currents that the output mirror subtracts. The bench drives
the sign controls S1, S2 and SO (high for a negative sign) through kit buffers. Every figure is
read from the integral of the output current, so the switches' short spikes count in full.
"""
import os
import re
import shutil
import subprocess
import sys

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "experiments", "chopper")
CELLS = os.path.join(ROOT, "experiments", "chopper_cells.spice")

CORNERS = ["slow", "fast"]
SAMPLES = 5
JOBS = 3

SEQUENCE = 16e-6
STATE = 4e-6
PILOT = 20e3
PILOT_PERIOD = 1 / PILOT
SETTLE = 48e-6
STEP = 50e-9
FULL_SCALE = 25e-9
UNIT = 100e-9
GAIN_SCALE = 400e-9
INTEGRATOR = 1e-12
HARMONICS = 10

# quiet window, then the pilot from 96 us, read between end points averaged over one sequence period
QUIET = (48e-6, 96e-6)
PILOT_START = 96e-6
PILOT_WINDOW = (120e-6, 220e-6)
OFFSET_STOP = 228e-6
CALIBRATION = 48e-6
CALIBRATION_WINDOWS = 4

THD_RECORD = 400e-6
THD_STOP = SETTLE + THD_RECORD

GRID = [-100e-9, -50e-9, 0.0, 50e-9, 100e-9]
POINT = 20e-6
POINT_SETTLE = 4e-6
RAMP = 100e-9
LINEARITY_STOP = SETTLE + POINT * len(GRID) ** 2

# sign controls: delay, high time and period of each square wave, or None for a low level
DOUBLE = {"s1": (4e-6, 8e-6, 16e-6), "s2": (4e-6, 4e-6, 8e-6), "so": (8e-6, 8e-6, 16e-6)}
F_ALONE = {"s1": (8e-6, 8e-6, 16e-6), "s2": (8e-6, 8e-6, 16e-6), "so": None}
HELD = {"s1": None, "s2": None, "so": None}
SCHEMES = {"static": None, "double": DOUBLE, "f_alone": F_ALONE, "held": HELD, "double_centred": DOUBLE}
BENCHES = ["offset", "thd", "linearity"]

CHOP_EDITS = [
    (r"^(\.subckt wacmul_core VDD VSS IN1 IN2 ZERO IB OUT)$", r"\1 S1 S2 SO"),
    (r"^(\.subckt wacmul_input VDD VSS IN ZERO ZERO_B BIASP VCN OWN SQ3)$", r"\1 vin"),
    (r"^Xin1 VDD VSS IN1 ZERO zero_b bias_p vcn x1 x3 wacmul_input$",
     "Xin1 VDD VSS IN1 ZERO zero_b bias_p vcn n1own n1sq3 vin1 wacmul_input"),
    (r"^Xin2 VDD VSS IN2 ZERO zero_b bias_p vcn x2 x3 wacmul_input$",
     "Xin2 VDD VSS IN2 ZERO zero_b bias_p vcn n2own n2sq3 vin2 wacmul_input"),
    (r"^Xsq1 VDD VSS x1 IB vcn vcp fold wacmul_squarer$", "Xsq1 VDD VSS x1 IB vcn vcp ta wacmul_squarer"),
    (r"^Xsq2 VDD VSS x2 IB vcn vcp fold wacmul_squarer$", "Xsq2 VDD VSS x2 IB vcn vcp ta wacmul_squarer"),
    (r"^Xsq3 VDD VSS x3 IB vcn vcp OUT wacmul_squarer$",
     "Xsq3 VDD VSS x3 IB vcn vcp tb wacmul_squarer\n"
     "Xchop1 VDD VSS vin1 IB bias_p vcn n1own n1sq3 S1 x1 x3 wacmul_chop_input\n"
     "Xchop2 VDD VSS vin2 IB bias_p vcn n2own n2sq3 S2 x2 x3 wacmul_chop_input\n"
     "Xchop_out VDD VSS ta tb fold OUT SO wacmul_chop_output"),
    (r"^XMREF1 OUT bias_p ", "XMREF1 tb bias_p "),
    (r"^XMREF2 OUT bias_p ", "XMREF2 tb bias_p "),
]

# output copies and the IB copy into the output 4% larger, so that k is centred against E's loss
CENTRED_EDITS = [
    (r"^(XMO1 net13 t VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16) W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ",
     r"\1 W=8.32 nf=1 ad=2.413 as=2.413 pd=17.22 ps=17.22 "),
    (r"^(XMO2 net13 t VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16) W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ",
     r"\1 W=8.32 nf=1 ad=2.413 as=2.413 pd=17.22 ps=17.22 "),
    (r"^(XMREF1 tb bias_p VDD VDD sky130_fd_pr__pfet_01v8 L=20) W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ",
     r"\1 W=2.08 nf=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74 "),
    (r"^(XMREF2 tb bias_p VDD VDD sky130_fd_pr__pfet_01v8 L=20) W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ",
     r"\1 W=2.08 nf=1 ad=0.6032 as=0.6032 pd=4.74 ps=4.74 "),
]

DECK = """* chopper {bench} on the {scheme} core

.include spice/wacmul_integ.spice

.param vin_level=0.53

Vdd vdd 0 {{vdd}}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* input sources, 1 GOhm and 0.2 pF returned to the input level
Vin_level vin_ret 0 {{vin_level}}
{sources}
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p

Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

* integrator held in reset, trim DAC at code 32
Vmeas out sum dc 0
Csum_wire sum 0 20f
Vrst rst_src 0 {{vdd}}
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xinteg vdd 0 vref sum integ_out rst rst integ_hold ib_ota wacmul_integ
Cinteg_out integ_out 0 15f
Vb5 d5 0 {{vdd}}
Xbuf5 d5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf_low 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
Xdac vdd 0 b5 low low low low low low ib_dac sum wacmul_dac

* core and sign drivers last, so that every other device keeps its mismatch draw in all variants
Vdd_core vdd vdd_core 0
Vdd_drive vdd_drive 0 {{vdd}}
Xdut vdd_core 0 in1 in2 zero ib_core out{controls} wacmul_core
{drivers}
.save i(Vmeas) i(Vdd_core) i(Vdd_drive)

.control
tran {step} {stop} 0 {step}
let q = integ(i(Vmeas))
let q_core = integ(i(Vdd_core))
let q_drive = integ(i(Vdd_drive))
linearize q q_core q_drive
set wr_singlescale
set wr_vecnames
wrdata chop_{bench}.txt q q_core q_drive
.endc

.end
"""

DRIVER = """V{name} {name}_src 0 {source}
R{name} {name}_src {name}_in 1k
X{name} {name}_in 0 0 vdd_drive vdd_drive {name} sky130_fd_sc_hd__buf_2"""

BENCH = """
[[bench]]
name = "chop_{bench}"
deck = "{deck}"
post = "python3 experiments/chopper.py figures {bench}"
minutes = 20
"""


def edit_netlist(text, edits):
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise ValueError("%d lines match %r" % (count, pattern))
    return text


def control_source(timing):
    if timing is None:
        return "dc 0"
    delay, high, period = timing
    return "pulse(0 {vdd} %gu 5n 5n %gu %gu)" % (delay * 1e6, (high - 5e-9) * 1e6, period * 1e6)


def input_sources(bench):
    if bench == "offset":
        return ("Iin1 vin_ret in1 dc 0\n"
                "Iin2 vin_ret in2 dc 0 sin(0 100n 20k %gu)" % (PILOT_START * 1e6))
    if bench == "thd":
        return "Iin1 vin_ret in1 dc 0 sin(0 100n 20k)\nIin2 vin_ret in2 dc 100n"
    if bench == "linearity":
        first, second = grid_levels()
        return ("Iin1 vin_ret in1 pwl(%s)\nIin2 vin_ret in2 pwl(%s)"
                % (pwl_text(first), pwl_text(second)))
    raise ValueError("no bench %r" % bench)


def grid_levels():
    """IN1 is the inner sweep."""
    first = [GRID[index % len(GRID)] for index in range(len(GRID) ** 2)]
    second = [GRID[index // len(GRID)] for index in range(len(GRID) ** 2)]
    return first, second


def pwl_text(levels):
    points = ["0 %gn" % (levels[0] * 1e9)]
    for index in range(1, len(levels)):
        start = SETTLE + POINT * index
        points.append("%gu %gn" % ((start - RAMP) * 1e6, levels[index - 1] * 1e9))
        points.append("%gu %gn" % (start * 1e6, levels[index] * 1e9))
    return " ".join(points)


def deck_text(bench, scheme):
    controls = SCHEMES[scheme]
    stop = {"offset": OFFSET_STOP, "thd": THD_STOP, "linearity": LINEARITY_STOP}[bench]
    if controls is None:
        control_ports, drivers = "", ""
    else:
        control_ports = " s1 s2 so"
        drivers = "\n".join(DRIVER.format(name=name, source=control_source(controls[name]))
                            for name in ("s1", "s2", "so"))
    return DECK.format(bench=bench, scheme=scheme, sources=input_sources(bench), controls=control_ports,
                       drivers=drivers, step="%gn" % (STEP * 1e9), stop="%gu" % (stop * 1e6))


def write_variant(scheme):
    folder = os.path.join(OUT, scheme)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(os.path.join(folder, "xschem"))
    for name in os.listdir(os.path.join(ROOT, "build", "xschem")):
        if name.endswith(".spice"):
            shutil.copy(os.path.join(ROOT, "build", "xschem", name), os.path.join(folder, "xschem"))
    if SCHEMES[scheme] is not None:
        core = os.path.join(folder, "xschem", "wacmul_core.spice")
        with open(core) as handle:
            text = edit_netlist(handle.read(), CHOP_EDITS)
        if scheme == "double_centred":
            text = edit_netlist(text, CENTRED_EDITS)
        with open(CELLS) as handle:
            text += "\n" + handle.read()
        with open(core, "w") as handle:
            handle.write(text)
    with open(os.path.join(ROOT, "signoff", "wacmul.toml")) as handle:
        config = handle.read()
    config = config.replace("build/xschem/{cell}.spice", os.path.relpath(folder, ROOT) + "/xschem/{cell}.spice")
    for bench in BENCHES:
        deck = os.path.join(folder, "chop_%s.sp" % bench)
        with open(deck, "w") as handle:
            handle.write(deck_text(bench, scheme))
        config += BENCH.format(bench=bench, deck=os.path.relpath(deck, ROOT))
    with open(os.path.join(folder, "wacmul.toml"), "w") as handle:
        handle.write(config)
    return folder


# measurements


def read_record(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise ValueError("%s:%d: %d columns, expected %d" % (path, number, len(fields), len(header)))
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError("%s:%d: unreadable number" % (path, number))
    if len(rows) < 2:
        raise ValueError("%s: no data" % path)
    data = numpy.array(rows)
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError("%s: value that is not a number" % path)
    columns = {}
    for name in ["time"] + list(names):
        if name not in header:
            raise ValueError("%s: no column %s" % (path, name))
        columns[name] = data[:, header.index(name)]
    if numpy.any(numpy.diff(columns["time"]) <= 0):
        raise ValueError("%s: time does not increase" % path)
    return columns


def whole(count, what):
    if count < 0.5 or abs(count - round(count)) > 1e-6:
        raise ValueError("%s is not a whole number of periods (%.6f)" % (what, count))
    return int(round(count))


def covered(time, start, stop):
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise ValueError("window %.3g to %.3g s lies outside the record" % (start, stop))


def window_mean(time, charge, start, stop, period=SEQUENCE):
    """Mean current over a window of whole sequence periods, from the charge at its ends."""
    whole((stop - start) / period, "window")
    covered(time, start, stop)
    ends = numpy.interp([start, stop], time, charge)
    return (ends[1] - ends[0]) / (stop - start)


def smoothed_charge(time, charge, at, period=SEQUENCE, points=2001):
    covered(time, at - period / 2, at + period / 2)
    grid = numpy.linspace(at - period / 2, at + period / 2, points)
    return numpy.trapezoid(numpy.interp(grid, time, charge), grid) / period


def endpoint_mean(time, charge, start, stop, period=SEQUENCE, pilot_period=PILOT_PERIOD):
    """Mean current over whole pilot periods, each end's charge averaged over one sequence period."""
    whole((stop - start) / pilot_period, "window")
    return (smoothed_charge(time, charge, stop, period) - smoothed_charge(time, charge, start, period)) \
        / (stop - start)


def state_currents(time, charge, start, stop, state=STATE, period=SEQUENCE):
    """Mean current in each state of the sequence over whole periods from start."""
    periods = whole((stop - start) / period, "window")
    states = whole(period / state, "sequence")
    covered(time, start, stop)
    currents = []
    for index in range(states):
        total = 0.0
        for cycle in range(periods):
            begin = start + cycle * period + index * state
            ends = numpy.interp([begin, begin + state], time, charge)
            total += ends[1] - ends[0]
        currents.append(total / (periods * state))
    return currents


def ripple_pp(currents, state=STATE, capacitance=INTEGRATOR):
    """Peak-to-peak of the triangle that the state-to-state steps leave on the integrator output."""
    if len(currents) < 2:
        raise ValueError("fewer than two states")
    steps = (numpy.array(currents) - numpy.mean(currents)) * state / capacitance
    corners = numpy.concatenate([[0.0], numpy.cumsum(steps)])
    return numpy.ptp(corners)


def spectrum_lines(time, charge, start, length, frequency=PILOT, harmonics=HARMONICS,
                   ripple=1 / SEQUENCE, step=STEP):
    """THD in %, the signed in-phase fundamental and the ripple line, from the charge record.

    The record must hold whole periods of the signal and of the sequence, so that both fall on
    exact bins, and the ripple's bin must be apart from every harmonic's.
    """
    signal_bin = whole(length * frequency, "record against the signal")
    ripple_bin = whole(length * ripple, "record against the sequence")
    if ripple_bin % signal_bin == 0:
        raise ValueError("the ripple falls on a harmonic's bin")
    count = whole(length / step, "record against the step")
    if harmonics * signal_bin >= count // 2:
        raise ValueError("too few samples for the harmonics")
    covered(time, start, start + length)
    edges = start + step * numpy.arange(count + 1)
    current = numpy.diff(numpy.interp(edges, time, charge)) / step
    centres = edges[:-1] + step / 2
    spectrum = numpy.fft.rfft(current - numpy.mean(current)) * 2 / count
    fundamental = numpy.abs(spectrum[signal_bin])
    if fundamental <= 0:
        raise ValueError("no fundamental")
    rest = numpy.abs(spectrum[[signal_bin * order for order in range(2, harmonics + 1)]])
    in_phase = 2 * numpy.mean(current * numpy.sin(2 * numpy.pi * frequency * centres))
    return 100 * numpy.sqrt(numpy.sum(rest ** 2)) / fundamental, in_phase, numpy.abs(spectrum[ripple_bin])


def fit_product(points, full_scale=FULL_SCALE):
    """Best-fit k of y = k*I1*I2 with y the output less its value at zero input, and the worst error."""
    zero = [value for first, second, value in points if first == 0 and second == 0]
    if len(zero) != 1:
        raise ValueError("the grid needs exactly one point at zero input")
    if len(points) < 4:
        raise ValueError("too few points")
    x = numpy.array([first * second for first, second, _ in points])
    y = numpy.array([value for _, _, value in points]) - zero[0]
    if numpy.sum(x * x) <= 0:
        raise ValueError("no product on the grid")
    k = numpy.sum(x * y) / numpy.sum(x * x)
    return k, 100 * numpy.max(numpy.abs(y - k * x)) / full_scale, zero[0]


def calibration_residual(time, charge, pilot_mean, start=PILOT_WINDOW[0], count=CALIBRATION_WINDOWS,
                         length=CALIBRATION, period=SEQUENCE):
    """Worst difference between the pilot's mean and a calibration window under the pilot.

    The windows are three sequence periods long and start one period apart, so they meet the
    pilot at several phases.
    """
    readings = [window_mean(time, charge, start + index * period, start + index * period + length, period)
                for index in range(count)]
    return max((pilot_mean - reading for reading in readings), key=abs)


def offset_figures(record):
    time, charge = record["time"], record["q"]
    quiet = window_mean(time, charge, *QUIET)
    pilot = endpoint_mean(time, charge, *PILOT_WINDOW)
    currents = state_currents(time, charge, *QUIET)
    return {
        "offset_na": quiet * 1e9,
        "pilot_change_na": (pilot - quiet) * 1e9,
        "cal_residual_na": calibration_residual(time, charge, pilot) * 1e9,
        "ripple_mv": ripple_pp(currents) * 1e3,
        "idd_core_ua": window_mean(time, record["q_core"], *QUIET) * 1e6,
        "idd_drive_ua": -window_mean(time, record["q_drive"], *QUIET) * 1e6,
    }


def thd_figures(record):
    thd, in_phase, ripple = spectrum_lines(record["time"], record["q"], SETTLE, THD_RECORD)
    return {"thd_pct": thd, "k_norm": in_phase / (UNIT * UNIT) * GAIN_SCALE, "ripple_line_na": ripple * 1e9}


def linearity_figures(record):
    first, second = grid_levels()
    points = []
    for index, (level1, level2) in enumerate(zip(first, second)):
        begin = SETTLE + POINT * index + POINT_SETTLE
        points.append((level1, level2, window_mean(record["time"], record["q"], begin, begin + SEQUENCE)))
    k, linearity, zero = fit_product(points)
    return {"linearity_pct": linearity, "k_dc_norm": k * GAIN_SCALE, "offset_dc_na": zero * 1e9}


FIGURES = {"offset": offset_figures, "thd": thd_figures, "linearity": linearity_figures}


def print_figures(bench, folder):
    if bench not in FIGURES:
        raise ValueError("no bench %r" % bench)
    record = read_record(os.path.join(folder, "chop_%s.txt" % bench), ["q", "q_core", "q_drive"])
    for name, value in FIGURES[bench](record).items():
        print("%s = %.6g" % (name, value))


# runs and table


def run(scheme, bench):
    folder = os.path.join(OUT, scheme)
    command = ["signoff", "sim", os.path.join(folder, "wacmul.toml"), "chop_" + bench, "--corner", ",".join(CORNERS),
               "--schematic", "--samples", str(SAMPLES), "-j", str(JOBS), "--out", os.path.join(folder, "runs_" + bench)]
    with open(os.path.join(folder, "run_%s.log" % bench), "w") as log:
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=True)


def read_figures(log):
    figures = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    figures[match.group(1)] = None
    return figures


def sample_figure(folder, bench, corner, sample, name):
    log = os.path.join(folder, "runs_" + bench, "spec", "chop_" + bench, "%s_sample_%d" % (corner, sample), "post.log")
    figures = read_figures(log)
    if figures.get(name) is None:
        raise ValueError("%s: no readable %s" % (log, name))
    return figures[name]


def worst_and_spread(values):
    """The value farthest from zero, and max less min."""
    if not values:
        raise ValueError("no values")
    return max(values, key=abs), max(values) - min(values)


TABLE = [
    ("offset", "pilot_change_na", "pilot offset (nA)"),
    ("offset", "cal_residual_na", "pilot offset, calibrated under the pilot (nA)"),
    ("offset", "offset_na", "offset before trim (nA)"),
    ("thd", "k_norm", "k x 400 nA, 20 kHz"),
    ("linearity", "k_dc_norm", "k x 400 nA, DC grid"),
    ("thd", "thd_pct", "THD (%)"),
    ("linearity", "linearity_pct", "linearity (%FS)"),
    ("offset", "ripple_mv", "ripple on 1 pF (mV p-p)"),
    ("offset", "idd_core_ua", "core supply (uA)"),
    ("offset", "idd_drive_ua", "sign drivers (uA)"),
]


def scheme_values(scheme, corner, bench, name):
    return [sample_figure(os.path.join(OUT, scheme), bench, corner, sample, name) for sample in range(1, SAMPLES + 1)]


def table(schemes):
    """Worst and spread over the samples (the gains as their range) for each scheme and corner, then every sample."""
    lines = ["| scheme | corner | " + " | ".join(label for _, _, label in TABLE) + " |",
             "|---|---|" + "---|" * len(TABLE)]
    samples = []
    missing = []
    for scheme in schemes:
        for corner in CORNERS:
            cells = []
            for bench, name, label in TABLE:
                if bench != "offset" and scheme == "held":
                    cells.append("")
                    continue
                try:
                    values = scheme_values(scheme, corner, bench, name)
                except (OSError, ValueError) as error:
                    cells.append("not run")
                    missing.append(str(error))
                    continue
                worst, spread = worst_and_spread(values)
                if name.startswith("k_"):
                    cells.append("%.3g to %.3g" % (min(values), max(values)))
                else:
                    cells.append("%.3g (%.3g)" % (worst + 0.0, spread))
                samples.append("%s %s %s: %s" % (scheme, corner, name, " ".join("%.4g" % value for value in values)))
            lines.append("| %s | %s | %s |" % (scheme, corner, " | ".join(cells)))
    return "\n".join(lines + ["", "samples 1 to %d" % SAMPLES] + samples + missing), not missing


def main(arguments):
    if arguments[:1] == ["figures"]:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder or len(arguments) != 2:
            print("chopper: figures BENCH with SIGNOFF_DIR set", file=sys.stderr)
            return 2
        try:
            print_figures(arguments[1], folder)
        except (OSError, ValueError) as error:
            print("chopper: %s" % error, file=sys.stderr)
            return 1
        return 0
    schemes = list(SCHEMES)
    if arguments[:1] != ["table"]:
        for scheme in schemes:
            write_variant(scheme)
        for bench in BENCHES:
            for scheme in schemes:
                if bench != "offset" and scheme == "held":
                    continue
                run(scheme, bench)
    text, complete = table(schemes)
    print(text)
    return 0 if complete else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
