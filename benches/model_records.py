"""Long records on the real-number model, outside CI: pilot detection in the laser bias loop for
milliseconds, and calibration over many mismatch seeds. The model's parameters come from model_dc
runs at each corner, the read-path offset from comp_offset runs, both made here."""

import argparse
import csv
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/wacmul.toml"
CORNERS = ("typical", "slow", "fast")
LIMIT_NA = 1.5
RTL = ["rtl/wacmul_model.sv", "rtl/wacmul_core_model.sv", "rtl/wacmul_dac_model.sv",
       "rtl/wacmul_integ_model.sv", "rtl/wacmul_comp_model.sv", "rtl/wacmul_cal.sv", "rtl/wacmul_clock_gate.sv"]

# capacitor value at each corner, as the top bench reads it from its probe (cap_pf)
CAP_PF = {"typical": 1.0, "slow": 1.12, "fast": 0.88}
VDD_V = {"typical": 1.8, "slow": 1.62, "fast": 1.98}


def signoff_sim(bench, samples, jobs, out):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", str(samples),
               "-j", str(jobs), "--out", out]
    print(" ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)


def read_parameters(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            name, value = line.split(" = ")
            values[name.strip()] = float(value)
    return values


def runs_of(out, bench, corner):
    """The nominal run folder and the sample folders of one corner."""
    base = os.path.join(out, "spec", bench)
    samples = sorted(name for name in os.listdir(base) if name.startswith(f"{corner}_sample_"))
    return os.path.join(base, corner), [os.path.join(base, name) for name in samples]


def read_samples(out, row_name):
    """Sample values of one row from a run's values.csv, by corner."""
    values = {corner: [] for corner in CORNERS}
    with open(os.path.join(out, "spec", "values.csv")) as handle:
        for row in csv.reader(handle):
            if len(row) < 3 or row[0] != row_name:
                continue
            match = re.match(r"(\w+) sample \d+$", row[1])
            if match and match.group(1) in values:
                values[match.group(1)].append(float(row[2]))
    return values


def model_overrides(top, parameters, corner):
    overrides = [f"-P{top}.{name}={value:.9e}" for name, value in parameters.items()]
    overrides += [f"-P{top}.CAP_PF={CAP_PF[corner]}", f"-P{top}.VDD_V={VDD_V[corner]}"]
    return overrides


def run_icarus(name, overrides, sources, folder):
    binary = os.path.join(folder, name)
    subprocess.run(["iverilog", "-g2012", *overrides, "-o", binary, *sources], cwd=ROOT, check=True)
    result = subprocess.run(["vvp", "-n", binary], cwd=ROOT, check=True, capture_output=True, text=True)
    with open(binary + ".log", "w") as handle:
        handle.write(result.stdout)
    return result.stdout


def pilot_record(corner, nominal, folder):
    parameters = read_parameters(os.path.join(nominal, "model_params.txt"))
    overrides = model_overrides("model_pilot_tb", parameters, corner)
    overrides.append(f'-Pmodel_pilot_tb.DAC_ERROR_FILE="{os.path.join(nominal, "dac_errors.txt")}"')
    output = run_icarus(f"pilot_{corner}", overrides, RTL + ["benches/model_pilot_tb.sv"], folder)
    done = re.search(r"done_us (\S+) code (\d+) residual_na (\S+)", output)
    # t_us, bias_error_ua, pilot_na, out_v
    trace = np.array([[float(value) for value in line.split()[1::2]]
                      for line in output.splitlines() if line.startswith("t_us ")])
    if done is None or len(trace) == 0:
        raise RuntimeError(f"pilot record at {corner} printed no result")
    residual = float(done.group(3))
    last = trace[trace[:, 0] > trace[-1, 0] - 1000.0]
    settled_pilot = float(np.mean(last[:, 2]))
    # the loop settles where the detected product cancels the residual: k A B / 2 = -residual
    predicted = -2.0 * residual / (parameters["K_NORM"] / 400.0 * 100.0)
    reach = trace[np.abs(trace[:, 2] - settled_pilot) > 0.1 * abs(trace[0, 2])]
    settle_us = float(reach[-1, 0]) if len(reach) else 0.0
    return {"corner": corner, "code": int(done.group(2)), "residual_na": residual, "settled_pilot_na": settled_pilot,
            "predicted_pilot_na": predicted, "settle_us": settle_us, "trace": trace}


def calibration_record(corner, samples, read_offsets, seeds, folder):
    offsets = [read_parameters(os.path.join(path, "model_params.txt"))["OFFSET_NA"] for path in samples]
    nominal = read_parameters(os.path.join(os.path.dirname(samples[0]), corner, "model_params.txt"))
    errors = os.path.join(folder, f"dac_errors_{corner}.txt")
    with open(errors, "w") as handle:
        for path in samples:
            handle.write(open(os.path.join(path, "dac_errors.txt")).read())
    # the dac's own zero error is in each set, so the core's offset is drawn without it
    mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
    read_sigma = float(np.std(read_offsets, ddof=1))
    top = "model_calibration_tb"
    overrides = [f"-P{top}.OFFSET_MEAN_NA={mean}", f"-P{top}.OFFSET_SIGMA_NA={sigma}",
                 f"-P{top}.READ_SIGMA_NA={read_sigma}", f"-P{top}.SEEDS={seeds}",
                 f"-P{top}.ILSB_NA={nominal['ILSB_NA']}", f"-P{top}.HALF_LSB={nominal['HALF_LSB']}",
                 f"-P{top}.CAP_PF={CAP_PF[corner]}", f"-P{top}.VDD_V={VDD_V[corner]}",
                 f'-P{top}.DAC_ERRORS="{errors}"', f"-P{top}.DAC_SETS={len(samples)}"]
    output = run_icarus(f"calibration_{corner}", overrides, RTL + ["benches/model_calibration_tb.sv"], folder)
    rows = [line.split() for line in output.splitlines() if line.startswith("seed ")]
    if len(rows) != seeds:
        raise RuntimeError(f"calibration record at {corner} printed {len(rows)} of {seeds} seeds")
    residual = np.array([float(row[11]) for row in rows])
    offset = np.array([float(row[3]) for row in rows])
    cycles = np.array([int(row[9]) for row in rows])
    return {"corner": corner, "offset_mean_na": mean, "offset_sigma_na": sigma, "read_sigma_na": read_sigma,
            "samples": len(samples), "seeds": seeds, "offset": offset, "residual": residual,
            "worst_na": float(np.max(np.abs(residual))), "yield": float(np.mean(np.abs(residual) <= LIMIT_NA)),
            "cycles": int(np.max(cycles)), "ilsb_na": nominal["ILSB_NA"],
            "largest_offset_na": float(np.max(np.abs(offset))),
            "beyond_range": int(np.sum(np.abs(offset) > 31.5 * nominal["ILSB_NA"]))}


def plots(pilots, calibrations, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    edges = np.arange(-1.5, 1.5001, 0.1)
    for record in calibrations:
        axis.hist(record["residual"], bins=edges, histtype="step", label=record["corner"])
    axis.axvline(-LIMIT_NA, color="k", linestyle=":")
    axis.axvline(LIMIT_NA, color="k", linestyle=":")
    axis.set_xlabel("offset after calibration (nA)")
    axis.set_ylabel("seeds")
    axis.set_title(f"model, {calibrations[0]['seeds']} seeds at each corner")
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "residual_histogram.png"))

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for record in pilots:
        axis.plot(record["trace"][:, 0] / 1000.0, record["trace"][:, 2], label=record["corner"])
    axis.set_xlabel("time after calibration (ms)")
    axis.set_ylabel("pilot on IN1 (nA)")
    axis.set_title("model, laser bias loop closed at DONE")
    axis.legend()
    figure.tight_layout()
    figure.savefig(os.path.join(folder, "pilot_loop.png"))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--seeds", type=int, default=200)
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--out", default="build/records")
    parser.add_argument("--reuse", action="store_true", help="keep the transistor runs already in --out")
    arguments = parser.parse_args()

    out = os.path.join(ROOT, arguments.out)
    os.makedirs(out, exist_ok=True)
    fit, read = os.path.join(out, "fit"), os.path.join(out, "read")
    if not arguments.reuse:
        signoff_sim("model_dc", arguments.samples, arguments.jobs, fit)
        signoff_sim("comp_offset", arguments.samples, arguments.jobs, read)
    read_values = read_samples(read, "comp_offset")

    pilots, calibrations = [], []
    for corner in CORNERS:
        nominal, samples = runs_of(fit, "model_dc", corner)
        if len(samples) < 2 or len(read_values[corner]) < 2:
            raise RuntimeError(f"too few transistor samples at {corner}")
        pilots.append(pilot_record(corner, nominal, out))
        calibrations.append(calibration_record(corner, samples, read_values[corner], arguments.seeds, out))

    print("| corner | code | residual (nA) | settled pilot (nA) | predicted (nA) | settling (us) |")
    print("|---|---|---|---|---|---|")
    for record in pilots:
        print(f"| {record['corner']} | {record['code']} | {record['residual_na']:.3f} | "
              f"{record['settled_pilot_na']:.3f} | {record['predicted_pilot_na']:.3f} | {record['settle_us']:.0f} |")
    print()
    print("| corner | transistor samples | offset mean (nA) | offset sigma (nA) | read sigma (nA) | ILSB (nA) | "
          "seeds | largest offset drawn (nA) | beyond the trim range | worst residual (nA) | yield at 1.5 nA | cycles |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|")
    for record in calibrations:
        print(f"| {record['corner']} | {record['samples']} | {record['offset_mean_na']:.2f} | "
              f"{record['offset_sigma_na']:.2f} | {record['read_sigma_na']:.3f} | {record['ilsb_na']:.3f} | "
              f"{record['seeds']} | {record['largest_offset_na']:.1f} | {record['beyond_range']} | {record['worst_na']:.3f} | {100 * record['yield']:.1f} % | {record['cycles']} |")
    plots(pilots, calibrations, out)


if __name__ == "__main__":
    try:
        main()
    except (OSError, RuntimeError, ValueError, subprocess.CalledProcessError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        sys.exit(1)
