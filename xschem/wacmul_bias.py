#!/usr/bin/env python3
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from schgen import Cell

cell = Cell("wacmul_bias", [
    ("VDD", "inout", "top"),
    ("VSS", "inout", "bottom"),
    ("IB_CORE", "out", "right"),
    ("IB_OTA", "out", "right"),
    ("IB_DAC", "out", "right"),
    ("VREF", "out", "right"),
])

# pmos mirror unit, 25 nA at typical
UNIT_W, UNIT_L = 1.5, 12


def pmos_units(name, drain, gate, count, note):
    # ratios are whole units repeated, because nf moves a device into another model bin
    for index in range(count):
        cell.pfet(f"{name}_{index + 1}", drain, gate, "VDD", "VDD", UNIT_W, UNIT_L,
                  note=note if index == 0 else "", model="pfet_01v8_lvt")


def resistor_chain(prefix, first, top, count, length, note):
    for index in range(count):
        upper = top if index == 0 else f"{prefix}{index}"
        lower = "VSS" if index == count - 1 else f"{prefix}{index + 1}"
        cell.res_high_po(f"R{first + index}", upper, lower, "VSS", length,
                         note=note if index == 0 else "")
    return first + count


# beta multiplier, 100 nA per branch
cell.nfet("M1", "ng", "ng", "VSS", "VSS", 16, 4, note="weak inversion at 100 nA")
for index in range(8):
    cell.nfet(f"M2_{index + 1}", "pg", "ng", "rs", "VSS", 16, 4,
              note="k = 8 copies of m1" if index == 0 else "")
pmos_units("M3", "ng", "pg", 4, "four units, lvt for headroom at slow")
pmos_units("M4", "pg", "pg", 4, "loop diode, four units")
next_resistor = resistor_chain("r", 1, "rs", 8, 87.5, "n ut ln(8) over r sets ib")

# start-up
cell.pfet("M5", "ng", "x", "VDD", "VDD", 0.42, 10, note="weak kick into ng while x is low")
# four units and a smaller c1 cut the overshoot, which lasted until x turned m5 off
pmos_units("M6", "x", "pg", 4, "four units, raise x soon after the loop runs")
cell.nfet("M7", "x", "ng", "VSS", "VSS", 0.6, 20, note="pull-down of x, about 1 nA, w = 0.42 stalls ss at uic")
cell.mim("C1", "x", "VSS", 7, 7, note="100 fF, holds x low through the supply ramp")

# discharge of x while the loop is stopped
# m6 and m7 both carry loop current, so a stopped loop leaves x floating and a high x keeps the kick off.
# m25 drains x from a copy of the divider current, which flows without the loop, and m24 holds it off
cell.pfet("M23", "stop", "vdiv", "VDD", "VDD", 0.75, 20, note="copy of m16, 2 nA at typical, flows without the loop")
cell.nlvt("M24", "stop", "ng", "VSS", "VSS", 2, 0.5, note="w/l of m1, lvt to hold stop down at ff with high resistors")
cell.nlvt("M25", "x", "stop", "VSS", "VSS", 0.42, 0.5, note="discharge of x, lvt so that stop trips it early")

# outputs for core and ota, 200 nA each
pmos_units("M8", "IB_CORE", "pg", 8, "eight units, twice the loop")
pmos_units("M9", "IB_OTA", "pg", 8, "eight units, twice the loop")

# gate-source voltage over a resistor
pmos_units("M10", "cd", "pg", 1, "ptat bias of m11")
cell.nfet("M11", "cd", "cg", "VSS", "VSS", 8, 4, note="vgs source, deep weak inversion")
cell.nfet("M12", "pc", "cd", "cg", "VSS", 8, 4, note="follower closes the vgs loop")
pmos_units("M13", "pc", "pc", 4, "ctat diode, four units")
next_resistor = resistor_chain("c", next_resistor, "cg", 34, 91, "vgs over r, ctat")

# flat dac reference, ptat plus ctat
cell.pfet("M14", "IB_DAC", "pg", "VDD", "VDD", 1.86, UNIT_L, note="ptat share, 1.24 units", model="pfet_01v8_lvt")
pmos_units("M15", "IB_DAC", "pc", 1, "ctat share")

# vref divider, symmetric pmos pair in own wells
# w = 0.42 at l = 20 takes a negative pclm at ss, so the pair sits in a bin with a fixed pclm
cell.pfet("M16", "vdiv", "vdiv", "VDD", "VDD", 0.75, 20, note="half of vdd, source-tied well, 2 to 25 nA")
cell.pfet("M17", "VSS", "VSS", "vdiv", "vdiv", 0.75, 20, note="same as m16 so vdiv = vdd/2")

# vref buffer
cell.nfet("M18_1", "tail", "ng", "VSS", "VSS", 16, 4, note="200 nA tail for a low output resistance")
cell.nfet("M18_2", "tail", "ng", "VSS", "VSS", 16, 4)
cell.nfet("M19", "bd", "vdiv", "tail", "VSS", 8, 2, note="input pair, weak inversion")
cell.nfet("M20", "VREF", "VREF", "tail", "VSS", 8, 2, note="input pair, weak inversion")
cell.pfet("M21", "bd", "bd", "VDD", "VDD", 2, 4, note="mirror load", model="pfet_01v8_lvt")
cell.pfet("M22", "VREF", "bd", "VDD", "VDD", 2, 4, note="mirror load", model="pfet_01v8_lvt")
cell.mim("C2", "VREF", "VSS", 50, 50, note="5 pF against comparator kickback")

# wiring
cell.wire_load("C3", "VREF", "VSS", "5f")
cell.wire_load("C4", "pg", "VSS", "5f")
cell.wire_load("C5", "ng", "VSS", "3f")

cell.write()
