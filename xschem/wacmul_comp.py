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
# the weak tail and the latch node capacitors spread the decision over about 10 ns. A decision inside
# one default time step came out wrong at ff even with 60 mV at the input.
cell.nfet("MTAIL", "tail", "CLK", "VSS", "VSS", w=0.42, l=8,
          note="weak tail, slow integration")
cell.nfet("MINP", "drain_p", "gate_p", "tail", "VSS", w=4, l=0.8,
          note="3.2 um2, about 2.7 mV sigma for the pair")
cell.nfet("MINN", "drain_n", "gate_n", "tail", "VSS", w=4, l=0.8,
          note="3.2 um2, about 2.7 mV sigma for the pair")
cell.nfet("MCROSSNP", "latch_p", "latch_n", "drain_p", "VSS", w=1, l=0.5,
          note="longer than minimum for latch offset")
cell.nfet("MCROSSNN", "latch_n", "latch_p", "drain_n", "VSS", w=1, l=0.5,
          note="longer than minimum for latch offset")
cell.pfet("MCROSSPP", "latch_p", "latch_n", "VDD", "VDD", w=1, l=0.5, model="pfet_01v8_lvt",
          note="lvt, stops the losing node higher at ss")
cell.pfet("MCROSSPN", "latch_n", "latch_p", "VDD", "VDD", w=1, l=0.5, model="pfet_01v8_lvt",
          note="lvt, stops the losing node higher at ss")

# latch node load
cell.mim("CLATP", "latch_p", "VSS", w=5, l=5, note="about 50 fF, slows regeneration")
cell.mim("CLATN", "latch_n", "VSS", w=5, l=5, note="about 50 fF, slows regeneration")

# precharge
for name, net in (("MPRELP", "latch_p"), ("MPRELN", "latch_n"), ("MPREDP", "drain_p"), ("MPREDN", "drain_n")):
    cell.pfet(name, net, "CLK", "VDD", "VDD", w=0.42, l=0.15, note="minimum, 500 ns to precharge")

# latch node buffers
# inverters give the latch nodes the same load whatever the held output, and their low threshold
# ignores the partial dip of the losing node (1.0 V at ss).
cell.nfet("MBUFNP", "decide_p", "latch_p", "VSS", "VSS", w=1, l=0.15, model="nfet_01v8_lvt",
          note="strong lvt pull-down, trips near 0.6 v")
cell.pfet("MBUFPP", "decide_p", "latch_p", "VDD", "VDD", w=0.42, l=1, note="weak pull-up for a low threshold")
cell.nfet("MBUFNN", "decide_n", "latch_n", "VSS", "VSS", w=1, l=0.15, model="nfet_01v8_lvt",
          note="strong lvt pull-down, trips near 0.6 v")
cell.pfet("MBUFPN", "decide_n", "latch_n", "VDD", "VDD", w=0.42, l=1, note="weak pull-up for a low threshold")

# set-reset latch, holds through precharge
# the keeper is weak and slow on purpose. A latch of minimum devices resolves in picoseconds, and
# under the default step control a 2 ns step found its other stable state, which flipped the output.
cell.nfet("MSET", "hold_b", "decide_p", "VSS", "VSS", w=1, l=0.15, note="overrides the keeper")
cell.nfet("MRESET", "hold", "decide_n", "VSS", "VSS", w=1, l=0.15, note="overrides the keeper")
cell.nfet("MKEEPNB", "hold_b", "hold", "VSS", "VSS", w=0.42, l=4, note="weak keeper, long for gate load")
cell.pfet("MKEEPPB", "hold_b", "hold", "VDD", "VDD", w=0.42, l=2, note="weak keeper, long for gate load")
cell.nfet("MKEEPN", "hold", "hold_b", "VSS", "VSS", w=0.42, l=4, note="weak keeper, long for gate load")
cell.pfet("MKEEPP", "hold", "hold_b", "VDD", "VDD", w=0.42, l=2, note="weak keeper, long for gate load")

# output driver
cell.pfet("MOUTP", "OUT", "hold_b", "VDD", "VDD", w=0.84, l=0.15, note="drives a kit buffer")
cell.nfet("MOUTN", "OUT", "hold_b", "VSS", "VSS", w=0.42, l=0.15, note="drives a kit buffer")

cell.wire_load("CW1", "INP", "VSS", "2f")
cell.wire_load("CW2", "INN", "VSS", "2f")

cell.write()
