from schgen import Cell

cell = Cell("wacmul_core", [
    ("VDD", "inout", "top"),
    ("VSS", "inout", "bottom"),
    ("IN1", "in", "left"),
    ("IN2", "in", "left"),
    ("ZERO", "in", "left"),
    ("IB", "in", "left"),
    ("OUT", "out", "right"),
])

LOOP = dict(w=96, l=1, nf=24)
CASCODE = dict(w=16, l=0.5, nf=2)
INPUT = dict(w=16, l=4, nf=2)
BIAS_N = dict(w=2, l=20)
PMOS_UNIT = dict(w=8, l=16)
PMOS_STD = dict(w=2, l=20)
FOLD = dict(w=0.5, l=20)
NCAS = dict(w=16, l=1, nf=2)
NCAS_BIAS = dict(w=0.5, l=8)
PCAS = dict(w=8, l=1)
PCAS_BIAS = dict(w=0.5, l=8)


def pmos_units(name, drain, gate, count, note, model="pfet_01v8_lvt", size=PMOS_UNIT):
    # ratios come from repeated unit devices because nf changes the kit models' current per finger
    for index in range(1, count + 1):
        cell.pfet(f"{name}_{index}", drain, gate, "VDD", "VDD", **size, model=model, note=note)


def nmos_stack(name, drain, gate, note):
    # two devices in series give the 40 um channel, beyond the longest model bin
    cell.nfet(f"{name}_1", drain, gate, f"{name.lower()}_mid", "VSS", **BIAS_N, note=note)
    cell.nfet(f"{name}_2", f"{name.lower()}_mid", gate, "VSS", "VSS", **BIAS_N, note=note)


def pmos_cascode(name, drain, source, count, note):
    for index in range(1, count + 1):
        cell.pfet(f"{name}_{index}", drain, "vcp", source, "VDD", **PCAS, model="pfet_01v8_lvt", note=note)


def pmos_std(name, drain, gate, count, note):
    pmos_units(name, drain, gate, count, note, model="pfet_01v8", size=PMOS_STD)


# bias copies
nmos_stack("MIB", "IB", "IB", "terminates IB, 80 um2 strong inversion")
nmos_stack("MIBP", "bias_p", "IB", "IB copy for the pmos master")
pmos_std("MBP", "bias_p", "bias_p", 2, "pmos master, standard vt for matching")
pmos_std("MREF", "OUT", "bias_p", 2, "IB into OUT")

# cascode biases
# every mirror has a low-voltage cascode that holds each copy at the drain level of its diode,
# because the lvt copies read 1 to 2 % off per 100 mV of drain difference and the squarer inputs need 0.1 %
pmos_std("MCP", "vcn", "bias_p", 1, "IB/2 into the nmos cascode bias")
cell.nlvt("MCN", "vcn", "vcn", "VSS", "VSS", **NCAS_BIAS, note="narrow diode, mirror drains near 0.15 V")
cell.pfet("MCPD", "vcp", "vcp", "VDD", "VDD", **PCAS_BIAS, model="pfet_01v8_lvt",
          note="narrow diode, sets the T mirror drain level")
cell.nfet("MCPB_1", "vcp", "IB", "mcpb_mid", "VSS", w=1, l=20, note="IB/2 for the pmos cascode bias")
cell.nfet("MCPB_2", "mcpb_mid", "IB", "VSS", "VSS", w=1, l=20, note="IB/2 for the pmos cascode bias")

# zero complement
cell.pfet("MZP", "zero_b", "ZERO", "VDD", "VDD", w=1, l=0.15, note="minimum inverter")
cell.nfet("MZN", "zero_b", "ZERO", "VSS", "VSS", w=0.5, l=0.15, note="minimum inverter")

# inputs
for k in (1, 2):
    pin, vin, dummy = f"IN{k}", f"vin{k}", f"dummy{k}"
    cell.nfet(f"MSW{k}", pin, "zero_b", vin, "VSS", w=1, l=0.15, note="pass in operation, few kohm on")
    cell.nfet(f"MSZ{k}", pin, "ZERO", dummy, "VSS", w=1, l=0.15, note="pass while zeroing, matches MSW")
    pmos_std(f"MPI{k}", vin, "bias_p", 2, "200 nA input bias")
    pmos_std(f"MPD{k}", dummy, "bias_p", 2, "same bias as the input")
    cell.nlvt(f"MNI{k}", f"ni{k}", vin, "VSS", "VSS", **INPUT, note="weak inversion, rin under 400 kohm")
    cell.nlvt(f"MNIC{k}", vin, "vcn", f"ni{k}", "VSS", **NCAS, note="cascode, sets the drain level of the copies")
    cell.nlvt(f"MND{k}", f"nd{k}", dummy, "VSS", "VSS", **INPUT, note="copy of MNI so the pin level holds")
    cell.nlvt(f"MNDC{k}", dummy, "vcn", f"nd{k}", "VSS", **NCAS, note="matches MNIC")
    cell.nlvt(f"MNO{k}", f"no{k}", vin, "VSS", "VSS", **INPUT, note="copy to own squarer")
    cell.nlvt(f"MNOC{k}", f"x{k}", "vcn", f"no{k}", "VSS", **NCAS, note="cascode, isolates the copy from x")
    cell.nlvt(f"MN3{k}", f"n3{k}", vin, "VSS", "VSS", **INPUT, note="copy to squarer 3, matched path")
    cell.nlvt(f"MN3C{k}", "x3", "vcn", f"n3{k}", "VSS", **NCAS, note="cascode, isolates the copy from x3")

# squarer loops
for n in (1, 2, 3):
    a, b, x, s, t, ib = f"a{n}", f"b{n}", f"x{n}", f"s{n}", f"t{n}", f"ib{n}"
    cell.nlvt(f"MA{n}", a, a, s, "VSS", **LOOP, note="bias device, 96 um2 for matching")
    cell.nlvt(f"MB{n}", f"da{n}", a, x, "VSS", **LOOP, note="carries I4, w/l 96 keeps 225 nA in weak inversion")
    cell.nlvt(f"MC{n}", b, b, x, "VSS", **LOOP, note="bias device, shares x with MB")
    cell.nlvt(f"MD{n}", f"db{n}", b, s, "VSS", **LOOP, note="carries I3, shares s with MA")
    cell.nlvt(f"MAK{n}", f"ca{n}", f"ca{n}", a, "VSS", **CASCODE, note="stacked diode, cascode bias")
    cell.nlvt(f"MBK{n}", t, f"ca{n}", f"da{n}", "VSS", **CASCODE, note="holds MB drain near a, dibl match")
    cell.nlvt(f"MCK{n}", f"cb{n}", f"cb{n}", b, "VSS", **CASCODE, note="stacked diode, cascode bias")
    cell.nlvt(f"MDK{n}", t, f"cb{n}", f"db{n}", "VSS", **CASCODE, note="holds MD drain near b, dibl match")
    cell.nlvt(f"MS{n}", f"ns{n}", s, "VSS", "VSS", **INPUT, note="tail diode, sized like MNI")
    cell.nlvt(f"MSC{n}", s, "vcn", f"ns{n}", "VSS", **NCAS, note="matches MXC")
    cell.nlvt(f"MX{n}", f"nx{n}", s, "VSS", "VSS", **INPUT, note="tail copy sets I4 - I3 = Ix")
    cell.nlvt(f"MXC{n}", x, "vcn", f"nx{n}", "VSS", **NCAS, note="cascode, isolates the tail copy from x")
    pmos_units(f"MT{n}", f"pt{n}", t, 2, "loop sum T, 128 um2 units, lvt for headroom")
    pmos_cascode(f"MTC{n}", t, f"pt{n}", 2, "cascode, sets the drain level of the copies")
    pmos_units(f"MH{n}", f"ph{n}", t, 1, "T/2 for the bias feedback")
    pmos_cascode(f"MHC{n}", ib, f"ph{n}", 1, "matches MTC")
    nmos_stack(f"MK{n}", ib, "IB", "IB copy, Ib = IB - T/2")
    pmos_std(f"MP{n}", ib, ib, 1, "loop bias Ib, standard vt for matching")
    pmos_std(f"MQA{n}", f"ca{n}", ib, 1, "Ib to MA")
    pmos_std(f"MQB{n}", f"cb{n}", ib, 1, "Ib to MC")
    pmos_units(f"MO{n}", f"po{n}", t, 2, "T copy to the output")
    pmos_cascode(f"MOC{n}", "OUT" if n == 3 else "fold", f"po{n}", 2, "matches MTC")
    pmos_std(f"MR{n}", x, "bias_p", 2, "cancels the input bias at x")
pmos_std("MR4", "x3", "bias_p", 2, "second input bias at x3")

# output fold
# the fold stays small because its pole lies in the T1 and T2 paths alone
for index in (1, 2):
    cell.nfet(f"MF_{index}", "fold", "fold", "VSS", "VSS", **FOLD, note="strong inversion, 10 um2, fast fold")
    cell.nfet(f"MFO_{index}", "OUT", "fold", "VSS", "VSS", **FOLD, note="sinks T1 + T2 from OUT")

# wiring
for net, farads in (("vin1", "5f"), ("vin2", "5f"), ("x3", "5f"), ("bias_p", "10f"),
                    ("IB", "5f"), ("fold", "3f"), ("OUT", "5f"), ("zero_b", "3f"),
                    ("vcn", "10f"), ("vcp", "10f")):
    cell.wire_load(f"C_{net}", net, "VSS", farads)

cell.write()
