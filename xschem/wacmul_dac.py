#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell

BITS = ["B5", "B4", "B3", "B2", "B1", "B0", "HALF"]

cell = Cell("wacmul_dac", [
    ("VDD", "inout", "top"),
    ("VSS", "inout", "bottom"),
    *[(bit, "in", "left") for bit in BITS],
    ("IB", "in", "left"),
    ("OUT", "out", "right"),
])

# ladder unit and nmos unit
LADDER_W, LADDER_L = 1.2, 16
NMOS_W, NMOS_L = 2, 8


def ladder_unit(name, drain, source, note=""):
    cell.pfet(name, drain, "lg", source, "VDD", LADDER_W, LADDER_L, note=note, model="pfet_01v8_lvt")


def nmos_unit(name, drain, note=""):
    cell.nfet(name, drain, "IB", "VSS", "VSS", NMOS_W, NMOS_L, note=note)


# ib input, 64 nA into two units
nmos_unit("M1_1", "IB", note="input diode, 32 nA per unit")
nmos_unit("M1_2", "IB")

# 32 nA sink sets code 32 to zero
nmos_unit("M2", "OUT", note="one unit, -32 lsb offset")

# ladder gate
nmos_unit("M3_1", "lg", note="64 nA for the ladder")
nmos_unit("M3_2", "lg")
ladder_unit("M4", "lg", "VDD", note="ladder reference, equals the whole ladder")

# cascode gate
nmos_unit("M5", "cb")
cell.pfet("M6", "cb", "cb", "VDD", "VDD", 0.42, 20, note="vsg near 0.7 v puts the legs 0.35 v under vdd",
          model="pfet_01v8_lvt")

# m-2m ladder, one leg per bit, every leg saturated behind its cascode
for index, bit in enumerate(BITS):
    node = "VDD" if index == 0 else f"a{index}"
    if index < len(BITS) - 1:
        ladder_unit(f"M{10 + index}", f"a{index + 1}", node,
                    note="series m, 1.2/16 lvt, moderate inversion" if index == 0 else "")
    ladder_unit(f"M{20 + index}_1", f"m{index}", node, note="leg 2m, two units in series" if index == 0 else "")
    ladder_unit(f"M{20 + index}_2", f"s{index}", f"m{index}")
    cell.pfet(f"M{30 + index}", f"c{index}", "cb", f"s{index}", "VDD", 3, 2,
              note="cascode, weak inversion" if index == 0 else "", model="pfet_01v8_lvt")

    # steering pair and local complement
    cell.pfet(f"M{40 + index}", "OUT", f"n{index}", f"c{index}", "VDD", 0.42, 0.5,
              note="switch to out, small for low injection" if index == 0 else "")
    cell.pfet(f"M{50 + index}", "VSS", bit, f"c{index}", "VDD", 0.42, 0.5,
              note="switch to the dummy sink" if index == 0 else "")
    cell.pfet(f"M{60 + index}", f"n{index}", bit, "VDD", "VDD", 0.42, 0.15,
              note="complement of the bit" if index == 0 else "")
    cell.nfet(f"M{70 + index}", f"n{index}", bit, "VSS", "VSS", 0.42, 0.15)

# terminating leg, half an lsb to the dummy sink
last = f"a{len(BITS) - 1}"
ladder_unit("M27_1", "mt", last, note="termination, equals the half leg")
ladder_unit("M27_2", "st", "mt")
cell.pfet("M37", "VSS", "cb", "st", "VDD", 3, 2, model="pfet_01v8_lvt")

# wiring
cell.wire_load("C1", "OUT", "VSS", "5f")
cell.wire_load("C2", "lg", "VSS", "5f")
cell.wire_load("C3", "cb", "VSS", "3f")

cell.write()
