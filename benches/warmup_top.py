"""Whole-circuit warm-up: calibrates at one end of the temperature range and reads the offset at the other."""

import argparse
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import top  # noqa: E402
from top import MeasurementError  # noqa: E402

COLD = 0
HOT = 70

# schedule shared by both runs, the quiet window as in top.sp
QUIET = 377e-6
SETTLE = top.QUIET_SETTLE
WINDOW = 45e-6
STOP = QUIET + SETTLE + WINDOW + 1e-6
CODE_DELAY = 1e-6

TRIM = [f"v(trim{bit})" for bit in range(5, -1, -1)]
HELD = ["v(out)", "v(done)", "v(comp_invalid)", "v(zero)", "v(half)", "v(int_rst)", "v(sample)",
        "v(clk_comp)", *TRIM, "v(cap_probe)", "i(vcap_probe)"]
CALIBRATION = [*HELD, "v(rst_n)", "v(clk)"]

# The mismatch draws follow the order in which devices are expanded, so both decks share this block
# and differ only in their sources and XSPICE lines.
DEVICES = """\
Xdut vdd 0 in1 in2 out clk_comp comp zero int_rst sample half trim5 trim4 trim3 trim2 trim1 trim0 wacmul

* photodiode and pilot reference impedances, returned to VIN
Rpd in1 vin 100meg
Cpd in1 vin 1p
Rpilot in2 vin 100meg
Cpilot in2 vin 0.2p

* copy of the integrator capacitor
Xcap_probe cap_probe 0 sky130_fd_pr__cap_mim_m3_1 W={integ_cap_w} L={integ_cap_l} MF=1
"""

SUPPLIES = """\
Vdd_ip vdd 0 pwl(0 0 10u {vdd})
Vin vin 0 {vin_level}
Vcap_probe cap_probe 0 pwl(0 0 1u 1)
"""

BRIDGE = """\
Adac [d_comp_invalid d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_zero d_half d_int_rst d_sample d_comp_clk
+ d_done] [comp_invalid trim5 trim4 trim3 trim2 trim1 trim0 zero half int_rst sample clk_comp done] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)
.model adc_logic adc_bridge(in_low={vdd/3} in_high={2*vdd/3} rise_delay=1n fall_delay=1n)
"""

CALIBRATION_SOURCES = """\
* both inputs carry their signals until the quiet window
Bpd vin in1 I = 40n*sin(2*pi*20k*(time-2u))*(time>2u && time<{quiet} ? 1 : 0)
Bpilot vin in2 I = 100n*sin(2*pi*20k*(time-2u))*(time>2u && time<{quiet} ? 1 : 0)

* 1 MHz clock as in top, reset released half a cycle from an edge
Vclk clk 0 pulse(0 {{vdd}} 975n 50n 50n 450n 1u)
Vrst rst_n 0 pwl(0 0 60.5u 0 60.505u {{vdd}})

* calibration logic
* one threshold for the clock, which a 50 ns edge would otherwise carry through unknown, and the RTL
* takes 0 to unknown to 1 as two rising edges
Aclk_bridge [clk] [d_clk] clock_bridge
.model clock_bridge adc_bridge(in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1n fall_delay=1n)
Aadc [rst_n comp] [d_rst_n d_comp] adc_logic
Acal [d_clk d_rst_n d_comp] [d_comp_invalid d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_zero d_half d_int_rst
+ d_sample d_comp_clk d_done] cal
.model cal d_cosim simulation="ivlng" sim_args=["{logic}"]
"""

HELD_SOURCES = """\
Bpd vin in1 I = 0
Bpilot vin in2 I = 0

* logic outputs held as after DONE, the integrator reset released at the quiet window
Vint_rst int_rst_src 0 pwl(0 {{vdd}} {release} {{vdd}} {fall} 0)
Aint_rst [int_rst_src] [d_int_rst] adc_logic
{levels}
.model level_high d_pullup
.model level_low d_pulldown
"""

DECK = """\
* warmup_top {title}
.include {header}
.include {netlist}
.include {root}/spice/wacmul_integ.spice
.include {root}/spice/wacmul.spice
* the last .temp wins, while .options temp= after the header's .temp is ignored
.temp {temp}
.param vin_level = 0.53

{devices}
{supplies}
{bridge}
{sources}
.save {saves}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20n {stop} 0 200n
wrdata {name}.dat {saves}
.endc

.end
"""


def held_levels(code):
    """XSPICE lines that hold every logic output but INT_RST at its state after DONE."""
    levels = {f"d_trim{bit}": (code >> bit) & 1 for bit in range(6)}
    levels.update(d_zero=0, d_half=1, d_sample=0, d_comp_clk=0, d_done=1, d_comp_invalid=0)
    lines = []
    for node, level in levels.items():
        model = "level_high" if level else "level_low"
        lines.append(f"Ahold_{node[2:]} {node} {model}")
    return "\n".join(lines)


def write_deck(path, setup, name, title, temp, sources, columns):
    saves = " ".join(column for column in columns if column != "time")
    text = DECK.format(title=title, header=setup["header"], netlist=setup["netlist"], root=setup["root"],
                       temp=temp, devices=DEVICES, supplies=SUPPLIES, bridge=BRIDGE, sources=sources,
                       saves=saves, stop=f"{STOP * 1e6:g}u", name=name)
    with open(path, "w") as handle:
        handle.write(text)


def check_temperature(log, temp):
    """Every analysis in the log ran at temp; a log that names none fails."""
    found = re.findall(r"Doing analysis at TEMP = (\S+)", log)
    if not found:
        raise MeasurementError("the log names no analysis temperature")
    for value in found:
        if abs(float(value) - temp) > 1e-6:
            raise MeasurementError(f"analysis ran at {float(value):g} C, not {temp} C")


def collect(folder, name, temp, columns):
    """Data of a finished run, once its log shows the temperature and the data reach the end."""
    log_path = os.path.join(folder, f"{name}.log")
    if not os.path.isfile(log_path):
        raise MeasurementError(f"no log at {log_path}")
    with open(log_path) as log:
        check_temperature(log.read(), temp)
    data = top.read_run(os.path.join(folder, f"{name}.dat"), ["time", *columns])
    if data["time"][-1] < STOP * (1 - 1e-6):
        raise MeasurementError(f"{name} stopped at {data['time'][-1] * 1e6:.2f} us")
    return data


def simulate(setup, name, title, temp, sources, columns):
    folder = setup["folder"]
    write_deck(os.path.join(folder, f"{name}.sp"), setup, name, title, temp, sources, columns)
    with open(os.path.join(folder, f"{name}.log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise MeasurementError(f"ngspice exited {run.returncode}, see {name}.log")
    return collect(folder, name, temp, columns)


def read_offset(data, vdd, start):
    time = data["time"]
    cap = top.capacitance(time, data["v(cap_probe)"], data["i(vcap_probe)"])
    margin = top.SWING_MARGIN
    return top.slope_current(time, data["v(out)"], cap, start, start + WINDOW, margin, vdd - margin)


def calibrated(data, vdd):
    """Trim code at DONE and the offset after calibration, from a run with the logic."""
    time = data["time"]
    release = top.first_after(top.rising_edges(time, data["v(rst_n)"], vdd / 2), 0.0)
    done = top.first_after(top.rising_edges(time, data["v(done)"], vdd / 2), release)
    if done >= QUIET:
        raise MeasurementError("calibration still running when the inputs go quiet")
    if top.value_at(time, data["v(comp_invalid)"], done + CODE_DELAY) > vdd / 2:
        raise MeasurementError("the logic flagged an unknown comparator output")
    code = top.trim_code(data, done + CODE_DELAY, vdd / 2)
    if top.trim_code(data, QUIET + SETTLE + WINDOW, vdd / 2) != code:
        raise MeasurementError("the trim code moved after DONE")
    return code, read_offset(data, vdd, QUIET + SETTLE)


def held(data, vdd, code):
    """Offset from a run with the logic's outputs held; the lines must show the code and the state after DONE."""
    time = data["time"]
    expected = {"v(zero)": 0, "v(half)": 1, "v(int_rst)": 0, "v(sample)": 0, "v(clk_comp)": 0, "v(done)": 1,
                "v(comp_invalid)": 0}
    for when in (QUIET + SETTLE, QUIET + SETTLE + WINDOW):
        if top.trim_code(data, when, vdd / 2) != code:
            raise MeasurementError(f"the held lines read code {top.trim_code(data, when, vdd / 2)}, not {code}")
        for column, level in expected.items():
            if (top.value_at(time, data[column], when) > vdd / 2) != bool(level):
                raise MeasurementError(f"{column[2:-1].upper()} is not held {'high' if level else 'low'}")
    return read_offset(data, vdd, QUIET + SETTLE)


def worse(first, second):
    values = numpy.array([first, second], dtype=float)
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("an offset is not a number")
    return float(numpy.max(numpy.abs(values)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--same-temperature", action="store_true",
                        help="also read each code at its own calibration temperature, to compare the draws")
    options = parser.parse_args()

    setup = {"folder": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
             "netlist": os.environ["SIGNOFF_NETLIST"], "root": os.getcwd()}
    vdd = float(os.environ["SIGNOFF_VDD"])
    logic = os.path.abspath("build/cosim/wacmul_cal")
    if not os.path.isfile(logic):
        raise MeasurementError(f"{logic} is missing, run make cosim")

    release = f"{QUIET * 1e6:g}u"
    fall = f"{QUIET * 1e6 + 0.005:g}u"
    codes, offsets, moved, same = {}, {}, {}, {}
    for label, temp, other in (("cold", COLD, HOT), ("hot", HOT, COLD)):
        sources = CALIBRATION_SOURCES.format(quiet=release, logic=logic)
        data = simulate(setup, f"cal_{label}", f"calibration at {temp} C", temp, sources, CALIBRATION)
        codes[label], offsets[label] = calibrated(data, vdd)

        reads = [other, temp] if options.same_temperature else [other]
        for read_temp in reads:
            held_sources = HELD_SOURCES.format(release=release, fall=fall, levels=held_levels(codes[label]))
            name = f"read_{label}_at_{read_temp}"
            title = f"code {codes[label]} from {temp} C held at {read_temp} C"
            data = simulate(setup, name, title, read_temp, held_sources, HELD)
            offset = held(data, vdd, codes[label])
            if read_temp == other:
                moved[label] = offset
            else:
                same[label] = offset

    print(f"warmup_na = {worse(moved['cold'], moved['hot']) * 1e9:.4g}")
    print(f"warm_na = {moved['cold'] * 1e9:.4g}")
    print(f"cool_na = {moved['hot'] * 1e9:.4g}")
    print(f"code_cold = {codes['cold']}")
    print(f"code_hot = {codes['hot']}")
    print(f"offset_cold_na = {offsets['cold'] * 1e9:.4g}")
    print(f"offset_hot_na = {offsets['hot'] * 1e9:.4g}")
    for label in same:
        print(f"same_{label}_na = {same[label] * 1e9:.4g}")
        print(f"draws_{label}_na = {(same[label] - offsets[label]) * 1e9:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, MeasurementError) as error:
        print(f"warmup_top: {error}", file=sys.stderr)
        sys.exit(1)
