#!/usr/bin/env python3
from schgen import Cell

cell = Cell("wacmul_ota", [
    ("VDD", "inout", "top"),
    ("VSS", "inout", "bottom"),
    ("INP", "in", "left"),
    ("INN", "in", "left"),
    ("OUT", "out", "right"),
    ("IB", "in", "left"),
])

# bias mirror
# unit devices are repeated instead of using nf, because the kit bins on total width and then
# mis-scales a split finger (pfet W=6 L=1 nf=6 fails its parameter check)
for index in range(2):
    cell.nfet(f"MB{index}", "IB", "IB", "VSS", "VSS", w=1, l=2,
              note="200 nA diode, two units")
for index in range(6):
    cell.nfet(f"MTAIL{index}", "tail", "IB", "VSS", "VSS", w=1, l=2,
              note="3 x ib, sets slew on cc")
for index in range(12):
    cell.nfet(f"MSINK{index}", "OUT", "IB", "VSS", "VSS", w=1, l=2,
              note="6 x ib, second stage sink")

# input pair
cell.nlvt("MINN", "mirror", "INN", "tail", "VSS", w=4, l=1,
          note="lvt for headroom at slow, 3.9 mV sigma")
cell.nlvt("MINP", "first", "INP", "tail", "VSS", w=4, l=1,
          note="lvt for headroom at slow, 3.9 mV sigma")

# mirror load
cell.pfet("MLOADA", "mirror", "mirror", "VDD", "VDD", w=2, l=1,
          note="300 nA diode, long for matching")
cell.pfet("MLOADB", "first", "mirror", "VDD", "VDD", w=2, l=1,
          note="matches the diode")

# second stage
for index in range(4):
    cell.pfet(f"MDRIVE{index}", "OUT", "first", "VDD", "VDD", w=2, l=1,
              note="four load units, 1.2 uA")

# compensation
cell.res_high_po("RZ", "first", "zero", "VSS", l=60,
                 note="62 kOhm, above 1/gm of mdrive, lhp zero")
cell.mim("CC", "zero", "OUT", w=13.99, l=13.99,
         note="0.4 pF, 1.5 V/us on the tail current")

cell.wire_load("CW1", "OUT", "VSS", "3f")
cell.wire_load("CW2", "first", "VSS", "2f")

cell.write()
