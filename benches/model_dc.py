"""Fits the real-number model of the core and trim DAC from transistor runs at one corner, then runs
the model on the DC product points that the fit did not use and prints agree_pct."""

import os
import re
import subprocess
import sys

import numpy as np

FULL_SCALE_NA = 25.0
GRID_NA = np.arange(-100.0, 100.1, 25.0)
FIT_LEVELS_NA = (-100.0, -50.0, 0.0, 50.0, 100.0)

# model terms in the normalised inputs x = I / 100 nA, named as the parameters of wacmul_core_model
TERMS = {
    "OFFSET_NA": lambda x1, x2: np.ones_like(x1),
    "FEEDTHROUGH1_NA": lambda x1, x2: x1,
    "FEEDTHROUGH2_NA": lambda x1, x2: x2,
    "PRODUCT_NA": lambda x1, x2: x1 * x2,
    "EVEN1_NA": lambda x1, x2: x1 ** 2,
    "EVEN2_NA": lambda x1, x2: x2 ** 2,
    "ODD1_NA": lambda x1, x2: x1 ** 2 * x2,
    "ODD2_NA": lambda x1, x2: x1 * x2 ** 2,
    "CUBE1_NA": lambda x1, x2: x1 ** 3,
    "CUBE2_NA": lambda x1, x2: x2 ** 3,
    "QUARTIC_NA": lambda x1, x2: x1 ** 2 * x2 ** 2,
}

MODEL_SOURCES = ["rtl/wacmul_core_model.sv", "benches/model_dc_tb.sv"]

DECK = """\
* model_dc core and trim DAC at one corner, for the real-number model
.include {header}
.include {netlist}
.include {integrator}

.param vin_level=0.53

Vdd vdd 0 {{vdd}}

Xbias vdd 0 ib_core ib_ota ib_dac vref wacmul_bias
Cvref_wire vref 0 20f

* input sources, 1 GOhm and 0.2 pF returned to the input level
* The 9 x 9 grid is a staircase in transient, IN1 up and down in turn while IN2 steps, so every step
* is 25 nA. A dc sweep needs gmin stepping at every point here and takes six times as long.
* Each step source gives 1 V for 1 nA.
.param hold=16u edge=0.1u
.csparam hold={{hold}}
.csparam edge={{edge}}
Vin_level vin_ret 0 {{vin_level}}
Vstep1 step1 0 pwl(0 -100 {{1*hold-edge}} -100 {{1*hold}} -75 {{2*hold-edge}} -75 {{2*hold}} -50
+ {{3*hold-edge}} -50 {{3*hold}} -25 {{4*hold-edge}} -25 {{4*hold}} 0 {{5*hold-edge}} 0 {{5*hold}} 25
+ {{6*hold-edge}} 25 {{6*hold}} 50 {{7*hold-edge}} 50 {{7*hold}} 75 {{8*hold-edge}} 75 {{8*hold}} 100
+ {{9*hold-edge}} 100 {{9*hold}} 100 {{10*hold-edge}} 100 {{10*hold}} 75 {{11*hold-edge}} 75 {{11*hold}} 50
+ {{12*hold-edge}} 50 {{12*hold}} 25 {{13*hold-edge}} 25 {{13*hold}} 0 {{14*hold-edge}} 0 {{14*hold}} -25
+ {{15*hold-edge}} -25 {{15*hold}} -50 {{16*hold-edge}} -50 {{16*hold}} -75 {{17*hold-edge}} -75
+ {{17*hold}} -100 {{18*hold-edge}} -100 {{18*hold}} -100) r=0
Gin1 vin_ret in1 step1 0 1n
Rin1 in1 vin_ret 1G
Cin1 in1 vin_ret 0.2p
Vstep2 step2 0 pwl(0 -100 {{9*hold-edge}} -100 {{9*hold}} -75 {{18*hold-edge}} -75 {{18*hold}} -50
+ {{27*hold-edge}} -50 {{27*hold}} -25 {{36*hold-edge}} -25 {{36*hold}} 0 {{45*hold-edge}} 0 {{45*hold}} 25
+ {{54*hold-edge}} 25 {{54*hold}} 50 {{63*hold-edge}} 50 {{63*hold}} 75 {{72*hold-edge}} 75 {{72*hold}} 100
+ {{81*hold-edge}} 100)
Gin2 vin_ret in2 step2 0 1n
Rin2 in2 vin_ret 1G
Cin2 in2 vin_ret 0.2p

* plain sources for the ac and dac runs, with the staircase switched off
Iin1 vin_ret in1 dc 0 ac 1
Iin2 vin_ret in2 dc 0

Vzero zero_src 0 0
Xzero_buf zero_src 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

Xdut vdd 0 in1 in2 zero ib_core out wacmul_core

* integrator held in reset, so SUM is its virtual ground at VREF; core and dac read apart
Vmeas out sum dc 0
Vdac_meas dac_out sum dc 0
Csum_wire sum 0 20f
Vrst rst_src 0 {{vdd}}
Xrst_buf rst_src 0 0 vdd vdd rst sky130_fd_sc_hd__buf_2
Xinteg vdd 0 vref sum integ_out rst rst integ_hold ib_ota wacmul_integ
Cinteg_out integ_out 0 15f

* trim dac, bits through kit buffers
Vb5 d5 0 {{vdd}}
Vb4 d4 0 0
Vb3 d3 0 0
Vb2 d2 0 0
Vb1 d1 0 0
Vb0 d0 0 0
Vhalf dh 0 0
Xbuf5 d5 0 0 vdd vdd b5 sky130_fd_sc_hd__buf_2
Xbuf4 d4 0 0 vdd vdd b4 sky130_fd_sc_hd__buf_2
Xbuf3 d3 0 0 vdd vdd b3 sky130_fd_sc_hd__buf_2
Xbuf2 d2 0 0 vdd vdd b2 sky130_fd_sc_hd__buf_2
Xbuf1 d1 0 0 vdd vdd b1 sky130_fd_sc_hd__buf_2
Xbuf0 d0 0 0 vdd vdd b0 sky130_fd_sc_hd__buf_2
Xbufh dh 0 0 vdd vdd half sky130_fd_sc_hd__buf_2
Xdac vdd 0 b5 b4 b3 b2 b1 b0 half ib_dac dac_out wacmul_dac

.control
set num_threads=1
* results live in the const plot, which the transient's plot can reach
setplot const
let iout = vector(81)
let early = vector(81)
let level1 = vector(81)
let level2 = vector(81)

let stop = 81 * hold
tran 20n $&stop 0 1u
if time[length(time) - 1] < stop - edge
  echo "model_dc: transient stopped before the last grid point"
  quit 1
end
let valid = 0
let current = i(Vmeas)
let valid = length(current)
if valid < 2
  echo "model_dc: no output current"
  quit 1
end

* grid point index = column + 9 * row, sampled at the end of its step and a quarter step earlier
let index = 0
while index < 81
  let column = index - 9 * floor(index / 9)
  let row = floor(index / 9)
  let odd = row - 2 * floor(row / 2)
  let slot = row * 9 + column + odd * (8 - 2 * column)
  let when = (slot + 1) * hold - 2 * edge
  let before = when - hold / 4
  meas tran sample find i(Vmeas) at=$&when
  meas tran sample_before find i(Vmeas) at=$&before
  meas tran sample1 find v(in1) at=$&when
  meas tran sample2 find v(in2) at=$&when
  let iout[index] = sample
  let early[index] = sample_before
  let level1[index] = sample1
  let level2[index] = sample2
  let index = index + 1
end
set wr_singlescale
setplot new
let point = vector(81)
let grid_out = const.iout
setscale point
wrdata core_dc.dat grid_out

alter @Gin1[gain] = 0
alter @Gin2[gain] = 0
alter Iin2 dc = 100n
ac dec 20 1k 20meg
wrdata core_ac.dat mag(i(Vmeas))

* codes 0 to 63 at zero input, then code 32 with half; results live in the const plot, which every op can reach
alter Iin2 dc = 0
setplot const
let high = @Vdd[dc]
let dac_na = vector(65)
let code = 0
while code < 64
  let level5 = (floor(code / 32) % 2) * high
  let level4 = (floor(code / 16) % 2) * high
  let level3 = (floor(code / 8) % 2) * high
  let level2 = (floor(code / 4) % 2) * high
  let level1 = (floor(code / 2) % 2) * high
  let level0 = (code % 2) * high
  alter Vb5 dc = $&level5
  alter Vb4 dc = $&level4
  alter Vb3 dc = $&level3
  alter Vb2 dc = $&level2
  alter Vb1 dc = $&level1
  alter Vb0 dc = $&level0
  op
  let dac_na[code] = i(Vdac_meas) * 1e9
  let code = code + 1
end
alter Vb5 dc = $&high
alter Vb4 dc = 0
alter Vb3 dc = 0
alter Vb2 dc = 0
alter Vb1 dc = 0
alter Vb0 dc = 0
alter Vhalf dc = $&high
op
let dac_na[64] = i(Vdac_meas) * 1e9
setplot new
let code_index = vector(65)
let dac_values = const.dac_na
setscale code_index
wrdata dac.dat dac_values
.endc

.end
"""


def read_columns(path, count):
    """Rows of a wrdata file as floats; a missing file, short rows or text fail."""
    if not os.path.isfile(path):
        raise ValueError(f"{path} is missing")
    rows = []
    with open(path) as handle:
        for line in handle:
            if not line.strip():
                continue
            fields = line.split()
            if len(fields) < count:
                raise ValueError(f"{path}: short line {line.strip()!r}")
            try:
                rows.append([float(field) for field in fields[:count]])
            except ValueError:
                raise ValueError(f"{path}: unreadable line {line.strip()!r}") from None
    return np.array(rows)


def core_grid(rows):
    """The 81 points of the nested sweep as (in1_na, in2_na, out_na); the inner sweep is IN1."""
    if len(rows) != len(GRID_NA) ** 2:
        raise ValueError(f"core sweep has {len(rows)} points, expected {len(GRID_NA) ** 2}")
    in2, in1 = np.meshgrid(GRID_NA, GRID_NA, indexing="ij")
    return in1.ravel(), in2.ravel(), rows[:, 1] * 1e9


def split_points(in1, in2):
    """The fit takes the points on the coarse grid, the check the rest."""
    on_fit = np.isin(in1, FIT_LEVELS_NA) & np.isin(in2, FIT_LEVELS_NA)
    return on_fit, ~on_fit


def fit_core(in1, in2, out):
    """Least-squares fit of every model term; returns the parameters by name."""
    x1, x2 = in1 / 100.0, in2 / 100.0
    basis = np.column_stack([term(x1, x2) for term in TERMS.values()])
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise ValueError("the fit points do not determine every term")
    coefficients, *_ = np.linalg.lstsq(basis, out, rcond=None)
    return dict(zip(TERMS, coefficients))


def evaluate(params, in1, in2):
    x1, x2 = in1 / 100.0, in2 / 100.0
    return sum(params[name] * term(x1, x2) for name, term in TERMS.items())


def bandwidth_khz(rows):
    """-3 dB frequency of the product's AC response against its first point."""
    frequency, magnitude = rows[:, 0], rows[:, 1]
    if len(frequency) < 2 or not np.all(np.diff(frequency) > 0):
        raise ValueError("AC response is not a rising frequency sweep")
    target = magnitude[0] / np.sqrt(2.0)
    below = np.nonzero(magnitude < target)[0]
    if len(below) == 0 or below[0] == 0:
        raise ValueError("AC response never falls 3 dB")
    index = below[0]
    # interpolate on log frequency between the points either side
    fraction = (magnitude[index - 1] - target) / (magnitude[index - 1] - magnitude[index])
    log_f = np.log10(frequency[index - 1]) + fraction * np.log10(frequency[index] / frequency[index - 1])
    return 10 ** log_f / 1e3


def dac_parameters(values_na):
    """ILSB over the 63 steps, each code's error against (code - 32) ILSB, and the HALF step in LSB."""
    if len(values_na) != 65:
        raise ValueError(f"dac sweep has {len(values_na)} values, expected 65")
    codes = values_na[:64]
    ilsb = (codes[63] - codes[0]) / 63.0
    if not ilsb > 0:
        raise ValueError(f"dac steps are not rising ({ilsb} nA)")
    errors = codes - (np.arange(64) - 32) * ilsb
    half_lsb = (values_na[64] - codes[32]) / ilsb
    return ilsb, errors, half_lsb


def agreement_pct(model_out, transistor_out):
    """Largest difference in % of the 25 nA full-scale product."""
    if len(model_out) != len(transistor_out) or len(model_out) == 0:
        raise ValueError("model and transistor points differ in number")
    if not np.all(np.isfinite(model_out)):
        raise ValueError("model output is not finite")
    return float(np.max(np.abs(model_out - transistor_out)) / FULL_SCALE_NA * 100.0)


def core_model_parameters(params, bandwidth):
    """The core model's parameters: K_NORM from the product term, the rest as fitted."""
    values = {name: value for name, value in params.items() if name != "PRODUCT_NA"}
    values["K_NORM"] = params["PRODUCT_NA"] / FULL_SCALE_NA
    values["BANDWIDTH_KHZ"] = bandwidth
    return values


def run_model(values, in1, in2, folder):
    """Runs wacmul_core_model in Icarus on the given points and returns its outputs."""
    points = os.path.join(folder, "model_points.txt")
    with open(points, "w") as handle:
        for a, b in zip(in1, in2):
            handle.write(f"{a:.6e} {b:.6e}\n")
    binary = os.path.join(folder, "model_dc_tb")
    overrides = [f"-Pmodel_dc_tb.{name}={value:.9e}" for name, value in values.items()]
    overrides.append(f'-Pmodel_dc_tb.POINTS="{points}"')
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", binary, *MODEL_SOURCES], check=True)
    result = subprocess.run(["vvp", "-n", binary], check=True, capture_output=True, text=True)
    outputs = {}
    for line in result.stdout.splitlines():
        match = re.match(r"point (\S+) (\S+) (\S+)$", line)
        if match:
            a, b, out = (float(field) for field in match.groups())
            outputs[(round(a, 3), round(b, 3))] = out
    missing = [(a, b) for a, b in zip(in1, in2) if (round(a, 3), round(b, 3)) not in outputs]
    if missing:
        raise ValueError(f"model printed no output for {len(missing)} points")
    return np.array([outputs[(round(a, 3), round(b, 3))] for a, b in zip(in1, in2)])


def main():
    folder = os.environ["SIGNOFF_DIR"]
    deck = os.path.join(folder, "model_dc.sp")
    with open(deck, "w") as handle:
        handle.write(DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                                 integrator=os.path.join(os.getcwd(), "spice", "wacmul_integ.spice")))
    with open(os.path.join(folder, "model_dc.log"), "w") as log:
        run = subprocess.run(["ngspice", "-b", "model_dc.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise RuntimeError(f"ngspice exited {run.returncode}, see model_dc.log")

    in1, in2, out = core_grid(read_columns(os.path.join(folder, "core_dc.dat"), 2))
    on_fit, on_check = split_points(in1, in2)
    params = fit_core(in1[on_fit], in2[on_fit], out[on_fit])
    bandwidth = bandwidth_khz(read_columns(os.path.join(folder, "core_ac.dat"), 2))
    ilsb, errors, half_lsb = dac_parameters(read_columns(os.path.join(folder, "dac.dat"), 2)[:, 1])

    values = core_model_parameters(params, bandwidth)
    model_out = run_model(values, in1[on_check], in2[on_check], folder)
    agree = agreement_pct(model_out, out[on_check])

    # parameters for the model's long records
    with open(os.path.join(folder, "model_params.txt"), "w") as handle:
        for name, value in {**values, "ILSB_NA": ilsb, "HALF_LSB": half_lsb}.items():
            handle.write(f"{name} = {value:.9e}\n")
    np.savetxt(os.path.join(folder, "dac_errors.txt"), errors, fmt="%.6e")

    print(f"agree_pct = {agree:.4f}")
    print(f"fit_residual_pct = {agreement_pct(evaluate(params, in1[on_fit], in2[on_fit]), out[on_fit]):.4f}")
    print(f"model_k_norm = {values['K_NORM']:.5f}")
    print(f"model_offset_na = {values['OFFSET_NA']:.4f}")
    print(f"model_bw_khz = {bandwidth:.2f}")
    print(f"model_ilsb_na = {ilsb:.4f}")
    print(f"model_half_lsb = {half_lsb:.4f}")
    print(f"model_dac_zero_na = {errors[32]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model_dc: {error}", file=sys.stderr)
        sys.exit(1)
