"""Reads the whole-circuit run written by benches/top.sp and prints its figures."""

import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow"))

from logic_flow import ReportError, power  # noqa: E402

FULL_SCALE = 25e-9
PILOT_PRODUCT = 5e-9
SHUNT_OHMS = 100e6
QUIET_SETTLE = 5e-6
RESET_SETTLE = 1e-6
SWING_MARGIN = 0.3

# The logic runs in d_cosim as the routed gate netlist in the kit's cell models and draws nothing in
# ngspice. Its supply current comes from OpenSTA's power on the routed netlist with the activity that
# this run dumped from 1 us after DONE to its end, at the typical Liberty corner.
FLOW_RESULTS = os.path.join("build", "flow", "results", "sky130hd", "wacmul_cal", "base")
LIBERTY = os.path.join("sky130A", "libs.ref", "sky130_fd_sc_hd", "lib", "sky130_fd_sc_hd__tt_025C_1v80.lib")
LOGIC_VCD = "wacmul_cal_done.vcd"
LOGIC_SCOPE = "wacmul_cal_gates_cosim/cal"

COLUMNS = ["time", "v(out)", "v(xdut.vref)", "v(rst_n)", "v(clk)", "v(int_rst)", "v(clk_comp)",
           "v(done)", "v(zero)", "v(half)", "v(trim5)", "v(trim4)", "v(trim3)", "v(trim2)",
           "v(trim1)", "v(trim0)", "v(in1)", "v(in2)", "v(vin)", "v(phase)", "v(cap_probe)",
           "i(vdd_ip)", "i(vcap_probe)"]


class MeasurementError(Exception):
    pass


def read_run(path, columns=COLUMNS):
    if not os.path.isfile(path):
        raise MeasurementError(f"no run data at {path}")
    with open(path) as handle:
        header = handle.readline().split()
        missing = [name for name in columns if name not in header]
        if missing:
            raise MeasurementError(f"run data lacks {', '.join(missing)}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise MeasurementError(f"line {number} is not numbers") from None
            if len(values) != len(header):
                raise MeasurementError(f"line {number} has {len(values)} fields, not {len(header)}")
            rows.append(values)
    if len(rows) < 100:
        raise MeasurementError("run data too short")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasurementError("run data holds nan or inf")
    data = {name: table[:, header.index(name)] for name in columns}
    if numpy.any(numpy.diff(data["time"]) <= 0):
        raise MeasurementError("time does not increase")
    return data


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = numpy.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def first_after(edges, start):
    later = edges[edges > start]
    if later.size == 0:
        raise MeasurementError("an expected edge never came")
    return later[0]


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"no data at {when * 1e6:.2f} us")
    return float(numpy.interp(when, time, signal))


def capacitance(time, voltage, current, start=0.2e-6, stop=0.8e-6):
    window = (time >= start) & (time <= stop)
    if numpy.count_nonzero(window) < 3:
        raise MeasurementError("capacitor ramp not resolved")
    slope = numpy.polyfit(time[window], voltage[window], 1)[0]
    if slope <= 0:
        raise MeasurementError("capacitor ramp does not rise")
    # the source current is negative while it charges the capacitor
    value = -numpy.mean(current[window]) / slope
    if not 0.5e-12 < value < 2e-12:
        raise MeasurementError(f"capacitor reads {value * 1e12:.3f} pF")
    return value


def swing_window(time, out, start, stop, low, high):
    window = (time >= start) & (time <= stop)
    if numpy.count_nonzero(window) < 5:
        raise MeasurementError(f"window from {start * 1e6:.1f} us not resolved")
    if numpy.any(out[window] < low) or numpy.any(out[window] > high):
        raise MeasurementError(f"OUT leaves its swing between {start * 1e6:.1f} and {stop * 1e6:.1f} us")
    return window


def slope_current(time, out, cap, start, stop, low, high):
    """Current into SUM from the integrator slope, with OUT inside its swing."""
    window = swing_window(time, out, start, stop, low, high)
    slope = numpy.polyfit(time[window], out[window], 1)[0]
    # a net current into SUM makes OUT fall
    return -cap * slope


def integrated_current(time, out, cap, start, stop, low, high):
    swing_window(time, out, start, stop, low, high)
    step = value_at(time, out, stop) - value_at(time, out, start)
    return -cap * step / (stop - start)


def linear_part(time, out, start, stop, low, high):
    """End of the stretch from start in which OUT stays inside its swing."""
    window = numpy.nonzero((time >= start) & (time <= stop))[0]
    outside = numpy.nonzero((out[window] < low) | (out[window] > high))[0]
    if outside.size == 0:
        return stop
    if outside[0] == 0:
        raise MeasurementError("OUT is outside its swing when the first bit starts")
    end = time[window[outside[0] - 1]]
    if end - start < 2e-6:
        raise MeasurementError("OUT leaves its swing at once in the first bit")
    return end


def trim_code(data, when, threshold):
    code = 0
    for bit in range(5, -1, -1):
        level = value_at(data["time"], data[f"v(trim{bit})"], when)
        code = 2 * code + (1 if level > threshold else 0)
    return code


def time_average(time, signal, window):
    weights = numpy.gradient(time[window])
    return float(numpy.sum(signal[window] * weights) / numpy.sum(weights))


def annotated_pins(text):
    """Pins that the activity file annotated, from OpenSTA's report_activity_annotation."""
    found = re.findall(r"^vcd\s+(\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasurementError("no count of pins annotated from the activity file")
    return int(found[0])


def logic_power(folder):
    """Total power in W of the routed logic over the run's window after DONE."""
    vcd = os.path.join(folder, LOGIC_VCD)
    if not os.path.isfile(vcd) or os.path.getsize(vcd) == 0:
        raise MeasurementError("the run wrote no logic activity after DONE")
    environment = dict(os.environ, POWER_LIBERTY=os.path.join(os.environ["PDK_ROOT"], LIBERTY),
                       POWER_RESULTS=FLOW_RESULTS, POWER_SDC=os.path.join("flow", "wacmul_cal.sdc"),
                       POWER_SCOPE=LOGIC_SCOPE, POWER_VCD=vcd)
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join("flow", "logic_power.tcl")],
                            capture_output=True, text=True, env=environment)
    text = result.stdout + result.stderr
    with open(os.path.join(folder, "logic_power.log"), "w") as handle:
        handle.write(text)
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        raise MeasurementError("OpenSTA failed on the logic's power, see logic_power.log")
    if annotated_pins(text) == 0:
        raise MeasurementError("the activity file annotated no pin of the routed netlist")
    try:
        return power(text, "logic_power.log")["total"]
    except ReportError as error:
        raise MeasurementError(str(error)) from None


def measure(data, logic_watts):
    time = data["time"]
    vdd = float(numpy.max(data["v(rst_n)"]))
    if vdd < 1.0:
        raise MeasurementError("reset never released")
    low, high = SWING_MARGIN, vdd - SWING_MARGIN
    figures = {}

    cap = capacitance(time, data["v(cap_probe)"], data["i(vcap_probe)"])
    figures["cap_pf"] = cap * 1e12

    # calibration length
    release = first_after(rising_edges(time, data["v(rst_n)"], vdd / 2), 0.0)
    done = first_after(rising_edges(time, data["v(done)"], vdd / 2), release)
    clocks = rising_edges(time, data["v(clk)"], vdd / 2)
    figures["cal_cycles"] = int(numpy.count_nonzero((clocks > release) & (clocks <= done)))
    figures["done_us"] = done * 1e6

    # offset before trim, from the first bit with the trial code
    integrate = first_after(falling_edges(time, data["v(int_rst)"], vdd / 2), release)
    strobe = first_after(rising_edges(time, data["v(clk_comp)"], vdd / 2), integrate)
    start = integrate + RESET_SETTLE
    end = linear_part(time, data["v(out)"], start, strobe, low, high)
    trial = trim_code(data, start + 1e-6, vdd / 2)
    # the trial code adds (code - 32) LSB of 1 nA, nothing for the first trial at 32
    untrimmed = slope_current(time, data["v(out)"], cap, start, end, low, high)
    figures["offset_untrimmed_na"] = untrimmed * 1e9 - (trial - 32)
    figures["trial_code"] = trial

    # measurement schedule from the bench's phase node
    phase = data["v(phase)"]
    quiet = first_after(rising_edges(time, phase, 0.5), 0.0)
    in_phase = first_after(rising_edges(time, phase, 1.5), quiet)
    anti_phase = first_after(rising_edges(time, phase, 2.5), in_phase)
    stop = first_after(rising_edges(time, phase, 3.5), anti_phase)
    if done >= quiet:
        raise MeasurementError("calibration still running when the inputs go quiet")
    figures["trim_code"] = trim_code(data, quiet, vdd / 2)

    # residual offset with both inputs at zero
    offset = slope_current(time, data["v(out)"], cap, quiet + QUIET_SETTLE, in_phase, low, high)
    figures["offset_signed_na"] = offset * 1e9
    figures["offset_na"] = abs(offset) * 1e9

    # pilot detection, one period in phase and one in anti-phase
    product_in = integrated_current(time, data["v(out)"], cap, in_phase, anti_phase, low, high)
    product_anti = integrated_current(time, data["v(out)"], cap, anti_phase, stop, low, high)
    figures["pilot_in_na"] = product_in * 1e9
    figures["pilot_anti_na"] = product_anti * 1e9
    error = max(abs(product_in - PILOT_PRODUCT), abs(product_anti + PILOT_PRODUCT))
    figures["pilot_error_pct"] = 100 * error / FULL_SCALE

    # offset with the pilot reference on, which calibration at zero input does not see
    pilot_offset = (product_in + product_anti) / 2 - offset
    figures["pilot_offset_signed_na"] = pilot_offset * 1e9
    figures["pilot_offset_na"] = abs(pilot_offset) * 1e9

    # supply current in normal operation
    after = (time >= quiet) & (time <= stop)
    analog = -time_average(time, data["i(vdd_ip)"], after)
    figures["idd_analog_ua"] = analog * 1e6
    figures["idd_logic_ua"] = logic_watts / vdd * 1e6
    figures["idd_ua"] = (analog + logic_watts / vdd) * 1e6

    # source shunt currents, during calibration and after it
    during = (time >= release) & (time <= done)
    quiet_window = (time >= quiet) & (time <= in_phase)
    for number in (1, 2):
        drop = data[f"v(in{number})"] - data["v(vin)"]
        figures[f"shunt{number}_cal_na"] = time_average(time, drop, during) / SHUNT_OHMS * 1e9
        figures[f"shunt{number}_na"] = time_average(time, drop, quiet_window) / SHUNT_OHMS * 1e9
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = measure(read_run(os.path.join(folder, "top.dat")), logic_power(folder))
    except MeasurementError as error:
        print(f"top.py: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
