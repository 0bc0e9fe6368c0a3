#!/usr/bin/env python3
from schgen import Cell

cell = Cell("wacmul_comp", [
    ("VDD", "inout", "top"),
    ("VSS", "inout", "bottom"),
    ("INP", "in", "left"),
    ("INN", "in", "left"),
    ("CLK", "in", "left"),
    ("OUT", "out", "right"),
])

# input isolation
# a local capacitor on each gate supplies the charge that the strobe pulls onto the pair, so the
# unequal impedances of OUT and VREF only see it after the decision. Without it the offset exceeded 20 mV.
cell.res_high_po("RINP", "INP", "gate_p", "VSS", l=95, note="about 100 kOhm")
cell.res_high_po("RINN", "INN", "gate_n", "VSS", l=95, note="about 100 kOhm")
cell.mim("CINP", "gate_p", "VSS", w=7, l=7, note="100 fF, 10 ns with the resistor")
cell.mim("CINN", "gate_n", "VSS", w=7, l=7, note="100 fF, 10 ns with the resistor")

# strongarm
cell.nfet("MTAIL", "tail", "CLK", "VSS", "VSS", w=1, l=0.15,
          note="switch only, speed is not critical")
cell.nfet("MINP", "drain_p", "gate_p", "tail", "VSS", w=4, l=0.8,
          note="3.2 um2, about 2.7 mV sigma for the pair")
cell.nfet("MINN", "drain_n", "gate_n", "tail", "VSS", w=4, l=0.8,
          note="3.2 um2, about 2.7 mV sigma for the pair")
cell.nfet("MCROSSNP", "latch_p", "latch_n", "drain_p", "VSS", w=1, l=0.5,
          note="longer than minimum for latch offset")
cell.nfet("MCROSSNN", "latch_n", "latch_p", "drain_n", "VSS", w=1, l=0.5,
          note="longer than minimum for latch offset")
cell.pfet("MCROSSPP", "latch_p", "latch_n", "VDD", "VDD", w=1, l=0.5,
          note="longer than minimum for latch offset")
cell.pfet("MCROSSPN", "latch_n", "latch_p", "VDD", "VDD", w=1, l=0.5,
          note="longer than minimum for latch offset")

# precharge
for name, net in (("MPRELP", "latch_p"), ("MPRELN", "latch_n"), ("MPREDP", "drain_p"), ("MPREDN", "drain_n")):
    cell.pfet(name, net, "CLK", "VDD", "VDD", w=0.42, l=0.15, note="minimum, 500 ns to precharge")

# set-reset latch, outputs held through precharge
cell.pfet("MSETPA", "hold", "latch_p", "VDD", "VDD", w=0.42, l=0.15, note="minimum logic")
cell.pfet("MSETPB", "hold", "hold_b", "VDD", "VDD", w=0.42, l=0.15, note="minimum logic")
cell.nfet("MSETNA", "hold", "latch_p", "set_mid", "VSS", w=0.42, l=0.15, note="minimum logic")
cell.nfet("MSETNB", "set_mid", "hold_b", "VSS", "VSS", w=0.42, l=0.15, note="minimum logic")
cell.pfet("MRESETPA", "hold_b", "latch_n", "VDD", "VDD", w=0.42, l=0.15, note="minimum logic")
cell.pfet("MRESETPB", "hold_b", "hold", "VDD", "VDD", w=0.42, l=0.15, note="minimum logic")
cell.nfet("MRESETNA", "hold_b", "latch_n", "reset_mid", "VSS", w=0.42, l=0.15, note="minimum logic")
cell.nfet("MRESETNB", "reset_mid", "hold", "VSS", "VSS", w=0.42, l=0.15, note="minimum logic")

# output driver
cell.pfet("MOUTP", "OUT", "hold_b", "VDD", "VDD", w=0.84, l=0.15, note="drives a kit buffer")
cell.nfet("MOUTN", "OUT", "hold_b", "VSS", "VSS", w=0.42, l=0.15, note="drives a kit buffer")

cell.wire_load("CW1", "INP", "VSS", "2f")
cell.wire_load("CW2", "INN", "VSS", "2f")

cell.write()
