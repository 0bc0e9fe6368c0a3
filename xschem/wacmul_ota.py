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

# output clamp across the integrator capacitor
# replicas of mdrive sense the output stage leaving saturation, which happens only beyond the used
# swing, and the clamp then carries a multiple of their shortfall or excess so that the loop stays closed
cell.nfet("MCB0", "clamp_bias", "IB", "VSS", "VSS", w=1, l=8, note="37 nA reference")
cell.pfet("MCB1", "clamp_bias", "clamp_bias", "VDD", "VDD", w=1, l=4, note="pmos diode of the reference")

# low side
cell.pfet("MREPLOW", "replica_low", "first", "VDD", "VDD", w=0.42, l=4,
          note="mdrive replica, 50 to 58 nA")
cell.nfet("MDIODELOW", "replica_low", "replica_low", "VSS", "VSS", w=1, l=2, note="takes the replica")
cell.nfet("MCOPYLOW", "excess_low", "replica_low", "VSS", "VSS", w=1, l=2, note="copy of the replica")
cell.pfet("MREFLOW", "excess_low", "clamp_bias", "VDD", "VDD", w=1, l=4,
          note="0.7 of the replica, so excess_low stays at ground")
cell.nfet("MEXCESSLOW", "excess_low", "excess_low", "VSS", "VSS", w=0.42, l=0.5,
          note="takes the reference less the replica once msink leaves saturation")
for index in range(8):
    cell.nfet(f"MCLAMPLOW{index}", "INN", "excess_low", "OUT", "VSS", w=0.42, l=0.5,
              note="eight times the excess, sum to OUT" if index == 0 else "")

# high side
cell.pfet("MREPHIGH", "replica_high", "first", "VDD", "VDD", w=0.42, l=4,
          note="mdrive replica, 50 to 58 nA")
cell.nfet("MREFHIGH", "replica_high", "IB", "VSS", "VSS", w=1, l=2,
          note="86 to 135 nA, 1.7 to 2.3 times the replica")
cell.nfet("MEXCESSHIGH", "replica_high", "replica_high", "VSS", "VSS", w=0.5, l=1,
          note="takes the replica beyond the reference once mdrive leaves saturation")
cell.nfet("MCOPYHIGH", "excess_high", "replica_high", "VSS", "VSS", w=0.5, l=1, note="copy of the excess")
cell.pfet("MDIODEHIGH", "excess_high", "excess_high", "VDD", "VDD", w=0.5, l=1,
          note="pmos diode of the excess, near vdd while idle")
for index in range(4):
    cell.pfet(f"MCLAMPHIGH{index}", "INN", "excess_high", "OUT", "VDD", w=0.5, l=1,
              note="four times the excess, OUT to sum" if index == 0 else "")

cell.wire_load("CW1", "OUT", "VSS", "3f")
cell.wire_load("CW2", "first", "VSS", "2f")

cell.write()
