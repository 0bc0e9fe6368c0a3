"""Core variants under mismatch, run with core_dc at typical on the schematic.

Each variant is the drawn core's netlist with a few lines changed, so the mismatch draws of
every device stay those of the same sample. The rotations exchange the roles of two squarers
and of one input's two copies; the mean over the four states is what a circuit that rotates
them in equal time would leave. The sampled canceller sets each input canceller to its own
copy's current at zero input, a memory without charge injection or droop.
"""
import glob
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "experiments")
SAMPLES = 5

SQ2_TO_SUM = (r"^Xsq2 VDD VSS x2 IB vcn vcp fold ", "Xsq2 VDD VSS x3 IB vcn vcp OUT ")
SQ3_TO_PILOT = (r"^Xsq3 VDD VSS x3 IB vcn vcp OUT ", "Xsq3 VDD VSS x2 IB vcn vcp fold ")
SQ1_TO_SUM = (r"^Xsq1 VDD VSS x1 IB vcn vcp fold ", "Xsq1 VDD VSS x3 IB vcn vcp OUT ")
SQ3_TO_IN1 = (r"^Xsq3 VDD VSS x3 IB vcn vcp OUT ", "Xsq3 VDD VSS x1 IB vcn vcp fold ")
IN1_COPIES = (r"^(Xin1 VDD VSS IN1 ZERO zero_b bias_p vcn) x1 x3 ", r"\1 x3 x1 ")
IN2_COPIES = (r"^(Xin2 VDD VSS IN2 ZERO zero_b bias_p vcn) x2 x3 ", r"\1 x3 x2 ")

# the input canceller pairs become bench sources, set from a 0 V probe on each copy's drain
MEMORY = [
    (r"^XM(RO|R3)[12] .*\n(\+.*\n)*", ""),
    (r"^XMNOC OWN ", "Vprobe_own OWN own_copy 0\nIcancel_own VDD OWN dc 200n\nXMNOC own_copy "),
    (r"^XMN3C SQ3 ", "Vprobe_sq3 SQ3 sq3_copy 0\nIcancel_sq3 VDD SQ3 dc 200n\nXMN3C sq3_copy "),
]

VARIANTS = {
    "static": [],
    "in2_copies": [IN2_COPIES],
    "sq23": [SQ2_TO_SUM, SQ3_TO_PILOT],
    "sq23_in2_copies": [SQ2_TO_SUM, SQ3_TO_PILOT, IN2_COPIES],
    "sq13": [SQ1_TO_SUM, SQ3_TO_IN1],
    "in1_copies": [IN1_COPIES],
    "sq13_in1_copies": [SQ1_TO_SUM, SQ3_TO_IN1, IN1_COPIES],
    "memory": MEMORY,
}

EVEN_FIGURES = """
* even parts: in IN2 at zero IN1 (pilot), and in IN1 at 100 nA on IN2 (second harmonic)
let even2_na = ((y[4] + y[76]) / 2 - y[40]) * 1e9
let even1_na = ((y[80] + y[72]) / 2 - y[76]) * 1e9
let fundamental_na = k * 1e-14 * 1e9
echo "even2_na = $&even2_na"
echo "even1_na = $&even1_na"
echo "fundamental_na = $&fundamental_na"
"""

MEMORY_SETTING = """
* each canceller takes its copy's current at zero input, twice so that the copies settle
.save i(Vmeas) v(in1) v(in2) i(v.xdut.xin1.vprobe_own) i(v.xdut.xin1.vprobe_sq3)
+ i(v.xdut.xin2.vprobe_own) i(v.xdut.xin2.vprobe_sq3)
.control
foreach pass 1 2
  op
  foreach cell xin1 xin2
    foreach copy own sq3
      let copy_current = i(v.xdut.{$cell}.vprobe_{$copy})
      alter @i.xdut.{$cell}.icancel_{$copy}[dc] = copy_current
    end
  end
end
"""


def edit_netlist(text, edits):
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count == 0:
            raise ValueError("no line matches %r" % pattern)
    return text


def deck_text(memory):
    with open(os.path.join(ROOT, "benches", "core_dc.sp")) as handle:
        deck = handle.read()
    deck = deck.replace('echo "vin_v', EVEN_FIGURES.strip() + '\necho "vin_v', 1)
    if memory:
        deck = deck.replace(".save i(Vmeas) v(in1) v(in2)\n", "", 1)
        deck = deck.replace(".control\n", MEMORY_SETTING.lstrip(), 1)
    return deck


def write_variant(name, edits):
    folder = os.path.join(OUT, name)
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(os.path.join(folder, "xschem"))
    for netlist in glob.glob(os.path.join(ROOT, "build", "xschem", "*.spice")):
        shutil.copy(netlist, os.path.join(folder, "xschem"))
    core = os.path.join(folder, "xschem", "wacmul_core.spice")
    with open(core) as handle:
        text = edit_netlist(handle.read(), edits)
    with open(core, "w") as handle:
        handle.write(text)
    deck = os.path.join(folder, "core_dc.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(edits is MEMORY))
    with open(os.path.join(ROOT, "signoff", "wacmul.toml")) as handle:
        config = handle.read()
    config = config.replace("build/xschem/{cell}.spice", os.path.relpath(folder, ROOT) + "/xschem/{cell}.spice")
    config = config.replace('deck = "benches/core_dc.sp"', 'deck = "%s"' % os.path.relpath(deck, ROOT))
    with open(os.path.join(folder, "wacmul.toml"), "w") as handle:
        handle.write(config)
    return folder


def read_figures(log):
    figures = {}
    with open(log) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def sample_figures(folder, sample, names):
    log = os.path.join(folder, "runs", "spec", "core_dc", "typical_sample_%d" % sample, "run.log")
    figures = read_figures(log)
    missing = [name for name in names if name not in figures]
    if missing:
        raise ValueError("%s: no %s" % (log, ", ".join(missing)))
    return [figures[name] for name in names]


def rotated(values):
    """What equal time in each state leaves: the mean of the states."""
    if not values:
        raise ValueError("no states")
    return sum(values) / len(values)


def second_harmonic_pct(even_na, fundamental_na):
    """Second harmonic of a sine on IN1 against the fundamental: a^2 = A^2 (1 - cos 2wt) / 2."""
    return 100 * abs(even_na) / 2 / abs(fundamental_na)


def run(name):
    folder = os.path.join(OUT, name)
    with open(os.path.join(folder, "run.log"), "w") as log:
        command = ["signoff", "sim", os.path.join(folder, "wacmul.toml"), "core_dc", "--corner", "typical",
                   "--schematic", "--samples", str(SAMPLES), "-j", "5", "--out", os.path.join(folder, "runs")]
        subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, check=True)


def main():
    for name, edits in VARIANTS.items():
        write_variant(name, edits)
        run(name)

    print("pilot: DC left by a 100 nA sine on IN2, nA (half the even part at 100 nA)")
    pilot = ["static", "in2_copies", "sq23", "sq23_in2_copies"]
    print("sample " + " ".join("%16s" % name for name in pilot) + "          rotated")
    for sample in range(1, SAMPLES + 1):
        values = [sample_figures(os.path.join(OUT, name), sample, ["even2_na"])[0] / 2 for name in pilot]
        print("%6d " % sample + " ".join("%16.3f" % value for value in values) + "%17.3f" % rotated(values))

    print("second harmonic of a 100 nA sine on IN1 with 100 nA on IN2, %")
    harmonic = ["static", "in1_copies", "sq13", "sq13_in1_copies"]
    print("sample " + " ".join("%16s" % name for name in harmonic) + "          rotated")
    for sample in range(1, SAMPLES + 1):
        pairs = [sample_figures(os.path.join(OUT, name), sample, ["even1_na", "fundamental_na"]) for name in harmonic]
        values = [second_harmonic_pct(even, fundamental) for even, fundamental in pairs]
        mean = second_harmonic_pct(rotated([even for even, _ in pairs]), pairs[0][1])
        print("%6d " % sample + " ".join("%16.3f" % value for value in values) + "%17.3f" % mean)

    print("linearity, %FS")
    print("sample           static  sampled canceller")
    for sample in range(1, SAMPLES + 1):
        static = sample_figures(os.path.join(OUT, "static"), sample, ["linearity_pct"])[0]
        memory = sample_figures(os.path.join(OUT, "memory"), sample, ["linearity_pct"])[0]
        print("%6d %16.2f %18.2f" % (sample, static, memory))


if __name__ == "__main__":
    sys.exit(main())
