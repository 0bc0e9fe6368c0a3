#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell

cell = Cell("wacmul_dac", [
    ("VDD", "inout", "top"),
    ("VSS", "inout", "bottom"),
    *[(bit, "in", "left") for bit in ["B5", "B4", "B3", "B2", "B1", "B0", "HALF"]],
    ("IB", "in", "left"),
    ("OUT", "out", "right"),
])

UNIT_W, UNIT_L = 1, 20
PMOS_W, PMOS_L = 2, 20
CASCODE_W, CASCODE_L = 1, 2
BIAS_W, BIAS_L = 1, 4
SPLIT_W, SPLIT_L = 2, 20
WIDE_W, WIDE_L = 10, 0.5
SWITCH_W, SWITCH_L = 0.42, 0.5
LOGIC_W, LOGIC_L = 0.42, 0.15


def units(group, drain, count, note):
    for index in range(count):
        cell.nfet(f"M{group.upper()}_{index + 1}", drain, "IB", "VSS", "VSS", UNIT_W, UNIT_L,
                  note=note if index == 0 else "")


def pmos_units(name, drain, count, note):
    for index in range(count):
        cell.pfet(f"{name}_{index + 1}", drain, "pmos_gate", "VDD", "VDD", PMOS_W, PMOS_L,
                  note=note if index == 0 else "")


def cascode(group, drain, note=""):
    cell.nfet(f"MCASCODE_{group.upper()}", drain, "cascode_gate", f"{group}_drain", "VSS",
              CASCODE_W, CASCODE_L, note=note)


def switches(group, on, off, note=""):
    # a group that is on sends its current to vdd and no longer sinks from out
    cell.nfet(f"MDUMP_{group.upper()}", "VDD", on, f"{group}_steer", "VSS", SWITCH_W, SWITCH_L, note=note)
    cell.nfet(f"MOUT_{group.upper()}", "OUT", off, f"{group}_steer", "VSS", SWITCH_W, SWITCH_L)


def inverter(name, a, y, note=""):
    cell.pfet(f"M{name}_P", y, a, "VDD", "VDD", LOGIC_W, LOGIC_L, note=note)
    cell.nfet(f"M{name}_N", y, a, "VSS", "VSS", LOGIC_W, LOGIC_L)


def nand(name, inputs, y):
    for index, a in enumerate(inputs):
        cell.pfet(f"M{name}_P{index + 1}", y, a, "VDD", "VDD", LOGIC_W, LOGIC_L)
        lower = "VSS" if index == len(inputs) - 1 else f"{name.lower()}_{index + 1}"
        upper = y if index == 0 else f"{name.lower()}_{index}"
        cell.nfet(f"M{name}_N{index + 1}", upper, a, lower, "VSS", LOGIC_W, LOGIC_L)


def nor(name, inputs, y):
    for index, a in enumerate(inputs):
        upper = "VDD" if index == 0 else f"{name.lower()}_{index}"
        lower = y if index == len(inputs) - 1 else f"{name.lower()}_{index + 1}"
        cell.pfet(f"M{name}_P{index + 1}", lower, a, upper, "VDD", LOGIC_W, LOGIC_L)
        cell.nfet(f"M{name}_N{index + 1}", y, a, "VSS", "VSS", LOGIC_W, LOGIC_L)


def and_or_invert(name, a1, a2, b, y):
    middle = f"{name.lower()}_pull_up"
    cell.pfet(f"M{name}_P1", middle, a1, "VDD", "VDD", LOGIC_W, LOGIC_L)
    cell.pfet(f"M{name}_P2", middle, a2, "VDD", "VDD", LOGIC_W, LOGIC_L)
    cell.pfet(f"M{name}_P3", y, b, middle, "VDD", LOGIC_W, LOGIC_L)
    stack = f"{name.lower()}_pull_down"
    cell.nfet(f"M{name}_N1", y, a1, stack, "VSS", LOGIC_W, LOGIC_L)
    cell.nfet(f"M{name}_N2", stack, a2, "VSS", "VSS", LOGIC_W, LOGIC_L)
    cell.nfet(f"M{name}_N3", y, b, "VSS", "VSS", LOGIC_W, LOGIC_L)


def or_and_invert(name, a1, a2, b, y):
    stack = f"{name.lower()}_pull_up"
    cell.pfet(f"M{name}_P1", stack, a1, "VDD", "VDD", LOGIC_W, LOGIC_L)
    cell.pfet(f"M{name}_P2", y, a2, stack, "VDD", LOGIC_W, LOGIC_L)
    cell.pfet(f"M{name}_P3", y, b, "VDD", "VDD", LOGIC_W, LOGIC_L)
    middle = f"{name.lower()}_pull_down"
    cell.nfet(f"M{name}_N1", y, a1, middle, "VSS", LOGIC_W, LOGIC_L)
    cell.nfet(f"M{name}_N2", y, a2, middle, "VSS", LOGIC_W, LOGIC_L)
    cell.nfet(f"M{name}_N3", middle, b, "VSS", "VSS", LOGIC_W, LOGIC_L)


# reference diode
units("diode", "IB", 64, note="ib/64 per unit sets the lsb, 20 um2 for 2% matching")

# fixed source of 32 lsb
units("copy", "copy_drain", 8, note="eight units, 8 lsb")
cascode("copy", "pmos_gate", note="same cascode as a segment")
cell.pfet("MPMOS_DIODE", "pmos_gate", "pmos_gate", "VDD", "VDD", PMOS_W, PMOS_L,
          note="long standard device, about 8 na")
pmos_units("MFIXED", "OUT", 4, note="four pmos units, 32 lsb into out")

# cascode bias
# the bias takes its current from ib through a mirror of its own. fed from the mirror of the fixed
# source, the cascode gate and that mirror held each other off after a supply ramp.
units("start", "bias_gate", 8, note="eight units, 8 lsb, pulls bias_gate down within a few us")
cell.pfet("MBIAS_DIODE", "bias_gate", "bias_gate", "VDD", "VDD", BIAS_W, BIAS_L, note="short, ratio not critical")
cell.pfet("MBIAS", "cascode_gate", "bias_gate", "VDD", "VDD", BIAS_W, BIAS_L, note="copy, about 8 na")
cell.nfet("MCASCODE_DIODE", "cascode_gate", "cascode_gate", "cascode_foot", "VSS", CASCODE_W, CASCODE_L,
          note="same device as the cascodes")
cell.nfet("MFOOT", "cascode_foot", "cascode_foot", "VSS", "VSS", WIDE_W, WIDE_L,
          note="wide, holds the unit drains 0.27 to 0.4 v up")

# power-up kick
# the supply ramp lifts kick through the capacitor, which charges the ib line and pulls both pmos gates
# down until the line turns the sense device on. each node then settles from the strong side, where its
# own diode is fast, because 58 na into the 6 pf line took about 50 us at slow.
cell.mim("CKICK", "VDD", "kick", 7, 7, note="100 fF, about 18 na during a 10 us ramp")
cell.nfet("MSENSE", "kick", "IB", "VSS", "VSS", 2, 0.5, note="80 times the unit density, trips 0.1 v under the final line")
cell.nfet("MKICK_LINE", "VDD", "kick", "IB", "VSS", 1, 0.5, note="follower, microamps into the line")
cell.nfet("MKICK_BIAS", "bias_gate", "kick", "VSS", "VSS", 0.42, 1, note="pulls bias_gate down")
cell.nfet("MKICK_PMOS", "pmos_gate", "kick", "VSS", "VSS", 0.42, 1, note="pulls pmos_gate down")

# thermometer decoder of the top three bits
nor("THERMO1", ["B5", "B4", "B3"], "thermo1_n")
nor("THERMO2", ["B5", "B4"], "thermo2_n")
and_or_invert("THERMO3", "B4", "B3", "B5", "thermo3_n")
inverter("THERMO4", "B5", "thermo4_n")
or_and_invert("THERMO5", "B4", "B3", "B5", "thermo5_n")
nand("THERMO6", ["B5", "B4"], "thermo6_n")
nand("THERMO7", ["B5", "B4", "B3"], "thermo7_n")
for k in (1, 2, 3, 5, 6, 7):
    inverter(f"THERMO{k}_TRUE", f"thermo{k}_n", f"thermo{k}",
             note="minimum logic, static and idle" if k == 1 else "")

# seven unary segments of 8 lsb
for k in range(1, 8):
    on = "B5" if k == 4 else f"thermo{k}"
    units(f"segment{k}", f"segment{k}_drain", 8,
          note="eight units, no carry at mid-scale" if k == 1 else "")
    cascode(f"segment{k}", f"segment{k}_steer")
    switches(f"segment{k}", on, f"thermo{k}_n",
          note="small switch, in triode towards out" if k == 1 else "")

# binary bits from the same units
for bit, count in ((2, 4), (1, 2), (0, 1)):
    inverter(f"B{bit}_INVERT", f"B{bit}", f"b{bit}_n")
    units(f"bit{bit}", f"bit{bit}_drain", count, note=f"{count} unit{'s' if count > 1 else ''}")
    cascode(f"bit{bit}", f"bit{bit}_steer")
    switches(f"bit{bit}", f"B{bit}", f"b{bit}_n")

# half lsb cell and the fixed half lsb that keeps code 32 at zero
# one unit is split by a matched pair, because two units in series gave 0.56 lsb in the kit's models.
# the wide devices above the pair hold both drains at the same level, since a split across
# unequal drain voltages came out at 0.52 lsb.
inverter("HALF_INVERT", "HALF", "half_n")
units("half", "half_drain", 1, note="one unit for both halves")
for side, drain in (("HALF", "half_steer"), ("OFFSET", "OUT")):
    cell.nfet(f"MSPLIT_{side}", f"{side.lower()}_split", "cascode_gate", "half_drain", "VSS", SPLIT_W, SPLIT_L,
              note="40 um2 splitter, 1% sigma on the half" if side == "HALF" else "")
    cell.nfet(f"MCASCODE_{side}", drain, "cascode_gate", f"{side.lower()}_split", "VSS", WIDE_W, WIDE_L,
              note="wide, sits 0.2 v under the splitter gate" if side == "HALF" else "")
switches("half", "HALF", "half_n")

# wiring
cell.wire_load("C1", "OUT", "VSS", "10f")
cell.wire_load("C2", "IB", "VSS", "20f")
cell.wire_load("C3", "cascode_gate", "VSS", "10f")
cell.wire_load("C4", "pmos_gate", "VSS", "5f")

cell.write()
