# Design notes

Each entry is a failure met while the first circuit was built, with its cause and the fix that is in the design now. Figures come from `signoff sim` runs on the schematic.

## Kit models

**Device ratios set with nf were wrong.** A pfet_01v8_lvt of W = 4 with nf = 2 carried 2.5 times the current of W = 2 with nf = 1, and a pfet_01v8 at L = 1 with W = 5.6 and nf = 4 stopped the run with a negative u0. The kit picks a model bin from the total width and scales the parameters with the finger width. Every ratio in the design is now a count of identical unit devices with nf = 1.

**Channel lengths beyond the model bins.** L = 36 and 40 um gave "could not find a valid modelname", because the kit's nfet and pfet bins end at L = 20 um. Every length is now 20 um or less.

**Long standard-threshold PMOS mirrors ran far below their target.** A long-channel pfet_01v8 has a threshold near 1 V, and IB_CORE came out at 92 nA with such mirrors. The bias mirrors are pfet_01v8_lvt.

**A narrow long nfet stopped the slow-corner start-up.** An nfet_01v8 of W = 0.42 and L = 20 stopped the ss transient from zero at its first timepoint ("Timestep too small"). W = 0.6 runs.

## Bias

**The start-up kick latched on.** The pull-down of the start-up control node took its gate from the node that the kick itself drove, so 18 uA of kick held the control node low for ever. The kick is now a weak device (0.42/10) and the pull-down is 1/80 of the loop device.

**A stopped loop kept the kick off.** The start-up node x was set only by M6 and M7, and both carry loop current, so with the loop stopped x held whatever charge it had. A copy of the bias block whose ng was held at ground for 5 us after start-up stayed stopped with x high (1.1 nA at typical, 0.8 nA at slow, and a restart only after 125 us at fast through leakage). No supply dip reached that state in `bias_restart`, because x follows the supply down through the drain and channel of M6, and the first circuit restarted in 11.4, 20.4 and 8.9 us after dips to 0 V and to 1.0 V at typical, slow and fast. M25 now pulls x down whenever the loop is stopped. Its gate (stop) is raised by M23, a copy of the divider current through M16, which flows without the loop, and held at ground by M24, a copy of M1, while the loop runs. The divider current was about 2 nA at typical and 28 nA at fast in that circuit. A first version that drained x with one copy of it directly was far too slow at slow, where a nA or less barely moves the 100 fF of C1, and it could not be made larger without approaching M6 at fast. Driving a small gate instead makes the spread harmless. M24 and M25 are short and small so that stop rises within tens of microseconds at slow. The stopped copy now restarts in 9.8, 34.7 and 9.0 us.

**VREF settled slowly at slow.** The standard-threshold divider carried 0.1 nA at slow (VGS 0.81 V against VT 1.02 V), and M23, a copy of it, gave the restart node the same. With the real loads on the bias outputs VREF settled to 1 mV in 63.7 us at slow, beyond the start-up limit. The divider is now two pfet_01v8_lvt units of 0.42/20 in series per half, the upper half's well on VDD and the lower half's on vdiv, and M23 copies the upper half. They carry 44.9, 10.9 and 106.5 nA at typical, slow and fast, and VREF settles in 17.3, 23.4 and 18.6 us (`signoff sim signoff/wacmul.toml bias_start --corner typical,slow,fast --samples 0`, row `vref_settle`). A single lvt unit of 0.75/20 per half would carry 175 nA at typical. M23 at half the divider current left VREF at 34.5 us at slow, because a shorter kick leaves VREF slewing on the buffer's tail alone. The bias draws 0.64 uA at typical.

**The real loads make the restart bench too slow.** With the core, the integrator held in reset and the trim DAC on the bias outputs, the integrator needs 17 to 20 Newton iterations per time point while the supply ramps from 0 V at fast, and one `bias_restart` run took 13 minutes at fast. `bias_start` keeps the real loads (about 2 minutes at fast), while `bias_restart` and `dac_dc` keep their earlier loads, which fit the sign-off's CPU budget. For the same reason a DAC sweep in transient was tried: each code change takes tens of microseconds to settle through the units' common nodes at nA currents, so a staircase of 8 us steps read 1.07 LSB of DNL, and the sweep stays a series of operating points.

**The CTAT branch saturated.** res_high_po is about 325 Ohm per square, so the first 370 kOhm branch asked for 900 nA. The branch is now about 3.1 MOhm.

## Trim DAC

The trim DAC is a current-steering sink array of identical nfet_01v8 units of 1/20 (20 um²) in weak inversion. IB enters a diode of 64 units, so each unit carries ILSB = IB_DAC/64, about 1 nA, and ILSB keeps the temperature flatness of IB_DAC. The top three bits are decoded in static CMOS into seven unary segments of eight units each, and B2, B1 and B0 switch 4, 2 and 1 units. Every group has its own cascode and a pair of switches that send its current either into OUT or into VDD, so the current drawn from the reference never changes. A group that is on stops sinking from OUT. A PMOS mirror sources 32 LSB into OUT, taken from a copy group of eight units, so the trim current is (code − 32)·ILSB at the same ratio at every corner. One further unit is split in two by a matched pair. One half is the HALF cell, and the other half is a fixed sink on OUT that keeps code 32 at zero.

The kit's mismatch is a threshold term only. Its slope is 3.36 mV·um for nfet_01v8, 5.46 for nfet_01v8_lvt, 5.86 for pfet_01v8 and 10.9 for pfet_01v8_lvt, so the array is standard-threshold NMOS. At 1 nA and L ≤ 20 um a unit cannot leave weak inversion, which leaves area as the only lever. In a run by hand, sixty copies of a 1/20 unit spread by 2.0% (1.6% for 2/20). With segments there is no carry at mid-scale, and the worst step is a segment against seven binary units, which adds the errors of 15 units, about 7.7% of an LSB at one sigma.

The cascode gate is set by a diode stack on a wide foot device, which holds the unit drains 0.27 V up at fast and 0.40 V at slow. The unit current moves by about 2.4% per 100 mV of drain voltage in the kit's models, so the copy group has the same cascode as a segment. The DAC loads SUM with 52 fF at code 32 and 65 fF at code 0, the cell's 10 fF wire estimate included (AC run by hand at typical). It draws 0.15 uA at typical with its IB and 0.19 uA at most (fast, 8 mismatch samples).

| corner | ILSB (nA) | worst DNL (LSB) | HALF (LSB) | code 0 (nA) | code 63 with HALF (nA) |
|---|---|---|---|---|---|
| typical | 0.94 to 1.03 | 0.22 | 0.494 to 0.526 | −33.6 to −30.2 | 29.4 to 32.3 |
| slow | 0.86 to 0.95 | 0.24 | 0.493 to 0.528 | −31.0 to −27.6 | 26.8 to 29.7 |
| fast | 1.06 to 1.15 | 0.20 | 0.497 to 0.525 | −37.3 to −34.0 | 33.2 to 36.0 |
| slow at 70 C | 0.84 to 0.92 | 0.20 | 0.499 to 0.527 | −30.0 to −27.1 | 26.4 to 28.8 |
| fast at 0 C | 1.07 to 1.17 | 0.24 | 0.492 to 0.527 | −38.4 to −34.5 | 33.6 to 37.0 |

The table gives the spread over eight mismatch samples of `dac_dc` (`signoff sim signoff/wacmul.toml dac_dc --corner C --samples 8`, with `--at temp=70` or `--at temp=0` for the crossings). Without mismatch the DNL is 0.035 LSB and HALF 0.507 to 0.509 LSB at every corner. The rows `dac_dnl` and `dac_half` take the first five samples. The margin on DNL is thin, because 0.3 LSB is about four sigma of a segment step, and units of 30 um² would be the next step if a sample fails.

**The M-2M ladder failed under mismatch.** Eight mismatch samples of the first ladder of 1.2/16 pfet_01v8_lvt units gave a worst DNL of 0.32 to 0.92 LSB at typical (0.18 without mismatch), worst at the step from 31 to 32, and the HALF step was 0.57 LSB. Without mismatch it already reached 0.303 LSB at fast, because the ladder divides unevenly in the kit's models. The ladder was replaced by the segmented array above.

**Two units in series did not make half a unit.** A HALF cell of two units in series gave 0.556 LSB, because the upper device's body effect does not cancel in the kit's models. The half is now one unit split by a pair of 2/20 devices.

**The split followed the drain voltages.** With the one side of the pair at OUT (0.9 V) and the other steered into VDD (1.2 V), the pair split 52:48 and HALF read 0.524 LSB. A wide 10/0.5 device on each side of the pair, on the same gate, now holds both drains within 3 mV, and HALF reads 0.507 LSB.

**The cascode bias held itself off after a supply ramp.** The cascode gate was first fed from the PMOS mirror of the fixed source, whose current came through a cascode on that same gate. The operating point was correct, but from a supply ramp both stayed off, and the first whole-circuit run kept every bit and ended at code 63. The cascode bias now takes its current from IB through eight units and a mirror of its own.

**The DAC settled after the first decision.** The unit line carries about 6 pF, and 58 nA of IB took about 50 us at slow to charge it. The mirror of the fixed source followed about 100 us later, after the first bit's strobe. A 100 fF capacitor from VDD now lifts a kick node during the supply ramp, which charges the line through a follower and pulls the two PMOS gates down until a sense device on the line discharges it. Each node then settles from the side where its own diode is strong. In a transient of the `dac_dc` circuit with a 10 us supply ramp, run by hand, the trim current at code 32 is within 0.2 nA of its final value at 60 us at slow and within 0.04 nA at typical.

## Multiplier core

**Drain-voltage mismatch inside the loops.** The I3 and I4 devices had about 0.9 V across them while the bias diodes had 0.42 V, and the lvt devices' drain-voltage dependence made I3·I4 about 1.23·Ib². Stacked-diode cascodes now hold the I3 and I4 drains at the diode level.

**Fold error.** The T1 + T2 fold was an nfet of 4/2 with 0.58 V across its diode against 0.9 V on its copy, which gave -27 nA of offset and a 5% error in the square terms. The fold is now in strong inversion with L = 8.

**Input and tail mirror error.** lvt devices at L = 2 shift about 0.3% per 10 mV of drain voltage, and the product was 9% of full scale nonlinear. L = 4 brought it to 3.3%.

**Gain off-centre.** The IB copies at L = 4 ran about 5% high, which put the gain at 0.85 at typical and 0.650 at fast. The copies are now W = 0.5, L = 8, for 0.89 and 0.69.

**Offset before trim beyond the trim range.** In the first whole-circuit run two of five mismatch samples at typical had an offset before trim beyond -32 nA, and the search ended at code 63 with the integrator saturated. The kit gives pfet_01v8_lvt a threshold mismatch slope of 10.9 mV·um, twice that of pfet_01v8 and three times that of nfet_01v8, and the mirrors were 8 um² lvt devices in weak inversion. The share of each device type was found by zeroing the mismatch of the others: lvt PMOS 8.5 nA, lvt NMOS 4.5 nA, standard PMOS 3.2 nA, standard NMOS 2.1 nA at typical. The bias, Ib and input-bias mirrors are now pfet_01v8 units of 2/20, the T copies lvt units of 8/16, the loop devices 96 um² and the IB copies two nfet_01v8 of 2/20 in series. The sigma fell from about 30 nA to about 10 nA, and every sample since has been inside the trim range.

**The input copies read low at slow.** This was the main odd-order error, 6.7% of full scale at slow. The drains of the two input copies sit at the squarer's source node x, which falls as the input rises, while the input diode rises, and at Ix = 200 nA in squarer 3 the copies read 1.5% low (about 7.6 nA). An input error δ moves T by Ix·δ/(2·IB), so squarer 3 needs its input correct to about 0.1%. Every input copy and tail copy now has a low-voltage nfet cascode, biased from its own narrow diode so that the mirror drains sit 0.15 to 0.2 V up. A first bias diode of 1/4 left the drains at 80 mV and the copies still 0.14% low.

**Loop devices in moderate inversion compressed the square.** With W/L = 6 the product I3·I4 read 13% below Ib² at I4 = 230 nA at slow, an error that falls only with the square root of the inversion level. The loop devices are now W/L = 96 at the same 96 um², and the error is about 4%. With the loop devices now at 96/0.5 (see below), linearity on the schematic is 1.07, 1.74 and 0.70% of full scale at typical, slow and fast.

**The T copies carried the systematic offset.** The half-T copy read 1.6% high and the output copies 0.4 to 1.7% high, because their drains sat at other voltages than the T diode's. Low-voltage pfet cascodes on the T mirror bring every copy within 0.1%, and the systematic offset is now -0.44, +0.42 and -1.48 nA at typical, slow and fast.

**The bias feedback lagged the signal path.** `core_ac` read 3.5 dB of peaking at every corner. The rise is a shelf, not ringing: the return ratio of each bias loop (T to T/2 to Ib) is one at DC and only falls with frequency, and above the loop's bandwidth the square term doubles. Node responses in an AC run showed the loop nodes a and s (96 um² loop devices) and the Ib node, whose three 2/20 gates carry about 0.7 pF, falling off near 250 kHz at typical while T rose 1.34 times. The loop devices are now 96/0.5 (48 um², W/L 192, deeper in weak inversion) and the Ib diode and its two copies 0.5/10. The Ib mirror was tried at several sizes, with the peaking at typical, slow and fast:

| Ib diode and copies | peaking (dB) | copy mismatch, 40 pairs at 100 nA |
|---|---|---|
| 2/20 | 3.43, 3.52, 3.24 | 1.13% |
| 1/14 | 1.65, 1.81, 1.46 | |
| 1/10 | 0.90, 1.04, 0.75 | 2.17% |
| 0.5/10 | 0.53, 0.66, 0.39 | 2.37% |
| 0.5/7 | 0.26, 0.34, 0.17 | 3.26% |

0.5/10 keeps 0.3 dB of margin to the 1 dB row. A difference between the two Ib copies enters the squarer input directly, so the smallest size was not kept. On the schematic the peaking is now 0.32 to 0.68 dB and the bandwidth at slow and 70 C 514 kHz, and on the extracted core 0.21 to 0.25 dB and 348 kHz (`signoff sim signoff/wacmul.toml core_dc core_ac core_thd --corner typical,slow,fast`, with and without `--schematic`). The probe bench `bias_loop` reads each squarer's return ratio as Zk/Zcl - 1 at its Ib node, where Zcl is the node's impedance with the loop closed and Zk with 1 F from the T node to VDD, which kills the loop for AC alone. On the extracted core the return ratio is 0.97 to 1.00 at zero input with its -3 dB frequency at 170 to 187 kHz, and with every Ib node held at AC ground the product's -3 dB frequency is 178 to 185 kHz, so the bias loop's pole sits at 0.96 to 0.99 of the signal path's (row `bias_loop_pole`, at least 0.5, from `signoff sim signoff/wacmul.toml bias_loop --corner typical,slow,fast`).

**The input copies were the widest mismatch in the core.** Forty pairs of each candidate, simulated with the kit's mismatch at 200 nA, gave a copy error sigma of 2.38% for the first 16/4 lvt input devices, 1.65% for lvt 4/16 and 1.47% for nfet_01v8 4/8 or 6/6. The standard-threshold nfet has about half the lvt's threshold mismatch. At 4/8 the input moved -41.7 mV at -100 nA at slow, because IB is 163 nA there and the input device is left with 63 nA. 6/6 moves 39.3 mV. The input devices, their copies and the dummy are now nfet_01v8 6/6, and the input level VIN is 0.53 V at typical, 0.56 V at slow and 0.50 V at fast, where the benches return their source resistances.

**Standard-threshold or long tail devices broke the headroom at slow.** A tail diode of lvt 4/16 raised the loop's source node s by 0.11 V, the Ib copies fell into triode with 0.24 V across them at slow, and linearity there rose to 10.5% of full scale. The tail mirror stays lvt 16/4.

**Open: linearity under mismatch.** Each squarer input carries a DC error from mismatched pairs: the input copy against the input diode, the canceller against the input bias, the tail copy against the tail diode, and the two Ib copies against each other. That error multiplies the other input into terms linear in one input, which calibration at zero input cannot remove. In the first core, five samples at typical read 11.5 to 33.6% of full scale. With the copies above, `core_dc` reads 9.7 to 45.6% at typical, 11.6 to 49.8% at slow and 7.8 to 38.9% at fast over five samples on the schematic, and 12.4 to 37.0% on the extracted core (the project's row `linearity_mismatch`, stretch). Three attempts are recorded: the copy sizing above, the Ib mirror size (R25's table), and a cancellation drawn from the input device itself. For the third, each canceller was replaced by a current source set to its own copy's current at zero input, which is what a sampled-current canceller stores during zeroing with no charge injection and no droop (`make experiments`, variant `memory`, typical, schematic). The five samples read 13.0 to 23.4% against 12.2 to 39.0% with the mirrored cancellers, so even a perfect memory leaves most of the error. The rest is the squarers' own input-referred offset (tail copy, Ib copies and loop devices), which no canceller at the input sees. A real memory would also have to hold its gate charge for hours after one calibration. Matching each pair to the 0.25% that 3% of full scale needs costs about 1,400 um² per device and a 65 kHz pole at the input node. Terms linear in one input would cancel under chopping of both inputs and the output, which the plan does not have. Integration over whole pilot periods removes them for a pilot band with no DC.

**Gain and THD under mismatch.** On the schematic the gain and THD under mismatch met their rows, 0.728 to 1.292 and at most 2.31%. On the extracted core, with the same seeds but other draws, the gain reads 0.718 to 1.274 and the THD 0.62 to 4.41%, three samples above 3%, so the THD row stays a stretch row and the gain row is binding (`signoff sim signoff/wacmul.toml core_dc core_thd`). The second harmonic comes from the difference in square gain between the paths of IN1 into squarers 1 and 3. Input devices at 8/8 met the THD row (1.93%) but put the input pole below 1 MHz (next note). The third attempt is the rotation described below.

**Larger input devices were tried against the pilot offset.** With the input diode, its copies and the dummy at 8/8 (copy sigma 1.09%), the sign-off samples of `top` read at most 0.79 nA with 2 of 15 above 0.5 nA, against 0.90 nA and 4 of 15 at 6/6, and the THD under mismatch fell to 1.93% at worst. The input node's own pole, read in `core_ac` at typical on the extracted core with the bench's 0.2 pF source capacitance taken off, fell from 1.11 MHz to 0.69 MHz, below the 1 MHz that the diode nodes are held to, so 6/6 was kept (`signoff sim signoff/wacmul.toml top core_dc core_thd core_ac`).

**The pilot offset has no single source.** `core_dc` prints the DC that a 100 nA sine on IN2 would leave through the terms even in IN2 (`pilot_even_na`, half the even part at 100 nA), which is the offset with the pilot reference on without a whole-circuit run. Five samples at typical on the schematic read -0.69 to +0.59 nA. Each group of devices in turn was made four times wider with the same draws (`build/experiments` scratch variants, not kept): the Ib mirror, the IB copies, the fold, the T copies, the loop devices, the K devices, the tail mirror and the input devices. None moved every sample by more than about a third, and the input copies of IN2, exchanged between squarers 2 and 3, moved the samples both ways. The gain of each path from IN2 to the output differs through every stage of both squarers.

**Rotating the squarers' roles removes the even terms.** The third attempt against the pilot offset and the THD under mismatch exchanges the roles of two squarers and of one input's two copies, so that each squarer spends equal time on each path. `make experiments` runs the four states of each rotation as netlist variants with the same draws (typical, five samples, schematic) and takes their mean, which is what equal time in each state would leave:

| sample | pilot DC, static (nA) | pilot DC, squarers 2 and 3 rotated (nA) | second harmonic, static (%) | second harmonic, squarers 1 and 3 rotated (%) |
|---|---|---|---|---|
| 1 | 0.551 | 0.023 | 1.58 | 0.35 |
| 2 | -0.163 | -0.023 | 1.46 | 0.14 |
| 3 | 0.587 | 0.000 | 2.49 | 0.12 |
| 4 | -0.693 | 0.037 | 0.01 | 0.19 |
| 5 | 0.096 | -0.022 | 0.14 | 0.01 |

The rotation is not built. It needs current switches at the three squarer inputs and two outputs, a rotation count from the logic held in step with the 48-cycle windows and the pilot periods, charge injection at each change kept well under 0.1 nA on average, and a new layout. The rows `pilot_offset` and `thd_mismatch` stay listed with their figures until then. The rotation leaves the terms linear in one input as they are.

**The extracted core's offset spread is the schematic's.** Thirty fixed-seed samples of `offset_core` at typical (`make offset_spread`) give a mean of +2.10 nA and a sigma of 7.73 nA on the schematic (−16.3 to +13.6 nA), and +1.39 nA and 8.03 nA on the extracted core (−19.1 to +17.0 nA). Another thirty with `--seed 2` give −0.67 nA and 7.57 nA on the extracted core. The earlier 10 to 13 nA came from five or ten samples. A seed does not give the same draw on both views (the samples correlate at 0.33), so only the statistics compare. The device currents of each group on the schematic split the offset exactly. The loop sums T − K take 39% of the variance, each following the MH half copy that sets the loop bias (correlation about 0.8), the output fold MF/MFO 32%, the output copies MO against the T diode 24%, the output reference MREF 5% and the IB copies MK about none. The lvt pfet T copies (8/16) and the fold's nfet 0.5/20 units are the levers that would bring the sigma to its 6.5 nA budget. The trim range at typical (ILSB 0.986 nA, −31.63 to +31.02 nA) spans 3.8 sigma. The figures come from the same commands as the target's, run on a scratch copy of its configuration. Slow and fast were not run. On the cascoded core the same commands (the offset_core runs of `make offset_spread`, 2026-12-25, with eight jobs) give a mean of −0.96 nA and a sigma of 8.16 nA on the schematic and +0.54 nA and 8.08 nA on the extracted core, so the trim range spans 3.7 to 3.9 sigma. The group split was not repeated.

**The offset followed the supply through SUM.** `supply_step` steps the supply by 10% with a 1 us edge, inside 1.62 to 1.98 V, and reads the net current into SUM 40 us later. SUM moves with VREF by about 90 mV. With the first output stage the change reached 1.01 nA at slow on the extracted core, and on the schematic without mismatch at typical the uncascoded fold outputs MFO carried +0.33 and −0.31 nA of it, the output reference MREF +0.28 and −0.23 nA, the cascoded T copies 0.02 to 0.04 nA and the DAC 0.04 nA. The fold's diodes MF and its outputs MFO now have lvt 4/0.5 cascodes (MFC, MFOC) with their gates on the fold node, so all four drains sit at the fold level less one VGS (0.32 to 0.40 V). The nmos cascode bias vcn, about 0.55 V, would have left those drains near 0.2 V, below their VDSAT of 0.22 to 0.30 V. lvt 8/1 cascodes there raised the THD at typical on the schematic from 0.92% to 1.06%, because their gates on the fold node delay the T1 + T2 path against T3, and 4/0.5 brings it to 0.97%. MREF has lvt 8/1 cascodes on vcp (MREFC). Cascodes on MFO and MREF alone still left 0.51 nA at slow without mismatch, because MP, the diode of each squarer's loop-bias mirror, is referred to VDD while its copies MQA and MQB are referred to ground, so their ratio moved 0.49% per step. Cascoding only the copies of the pmos master moved the systematic offset by about −1.5 nA, because the copies then read 0.9% low against the master's drain at 1.16 V, so the master has a cascode too (MBPC). Longer K cascodes (L = 1, W = 32) saved only 0.03 nA and raised the peaking at slow to 1.18 dB, so they were not kept. The change now reads 0.037 to 0.363 nA at typical, 0.080 to 0.273 nA at slow and 0.014 to 0.393 nA at fast over five samples on the extracted core, and 0.022 to 0.230 nA on the schematic (`signoff sim signoff/wacmul.toml supply_step --corner typical,slow,fast --samples 5`). The bench holds the trim DAC at code 32, so the core's untrimmed offset is in it: IB_CORE moves about 1.6% per 10% supply step, and the change is roughly 0.2 nA less 0.012 times the untrimmed offset. A sample of −19.5 nA untrimmed offset read 0.47 nA at code 32 and 0.23 nA at code 52, which cancels it. A sample near −30 nA would miss the row at code 32. The systematic offset on the schematic is now −0.29, −0.09 and −0.80 nA at typical, slow and fast, against −0.27, +0.91 and −1.51 nA before.

**Loop-bias mirror at unequal drain voltages.** In each squarer the diode MP sat at a VSD of 1.17 V and its copies MQA and MQB at 0.338 V at slow, and the input cancellers MRO and MR3 at 1.16 to 1.29 V against MPI at 1.04 to 1.10 V. MP's drain now passes through two lvt 8/1 cascodes, MPCA and MPCB, with their gates on the loop nodes a and b, so it follows the level of the MQA and MQB drains within 21 mV at zero input at every corner, and the copy ratio at slow is 1.0015 against 0.988. MPI, MRO, MR3 and MPD have lvt 8/1 cascodes on vcp, which the input cell now takes as a pin, and every copy of the pmos master sits at 0.247 to 0.255 V at slow, within 4 mV of the others over ±100 nA of input. The tightest cascode is MPCA and MPCB at fast and 1.98 V, 0.097 V across against a VDSAT of 0.056 V. The bias-loop pole ratio reads 1.013, 0.997 and 1.010 and the peaking 0.24, 0.19 and 0.33 dB on the extracted core at typical, slow and fast. The ten new pmos cascodes stand in the last row of the layout, which keeps the master row's width, and the core is now 288.8 by 277.1 um.

**A loop net took the name of a port.** The first drawing of the squarer named its Ib node ib, and SPICE, which ignores case, joined it to the port IB. A netgen comparison of the drawn hierarchy against the generated flat netlist found it. The net is now loop_bias, and the drawn core matches that netlist device for device.

**A large fold cost THD.** A fold of 80 um² stacks put a pole near 300 kHz in the T1 and T2 paths only, so the paths into the output differed in phase at 40 kHz and THD rose to 3.0%. The fold stays a small strong-inversion device (0.5/20).

**A systematic offset that follows IB undid the warm-up fix.** The first core had -5.5 nA of systematic offset at 0 C and -7.5 nA at 70 C, which scales with the PTAT IB, so against the temperature-flat trim current a warm-up after calibration left 2.2 nA (``cal_warmup`` at typical). With the systematic offset cut to -1.4 nA the worst case over five samples is 1.09 nA at typical and 1.29 nA at slow.

## Integrator and comparator

**Reset switch nearly off at slow.** A standard-threshold switch of W = 0.42/0.84 with its channel at VREF (0.81 V at slow) was about 625 kOhm, a 25 mV drop at 40 nA. The switch is now lvt (nfet W = 1, pfet W = 2).

**Slow recovery from saturation.** The first-stage node slews back from VDD after each saturated bit. A 0.5 uA tail with Cc = 0.5 pF took 2.5 us at slow. A 0.6 uA tail with Cc = 0.4 pF and a 1.2 uA second stage take 1.9 us.

**Kickback set the comparator's decision.** Without input isolation the strobe kicked OUT by 30 mV against 2 mV on VREF, and the comparator decided low with OUT 21.7 mV above VREF. Each input now has 100 kOhm of res_high_po and 100 fF of MIM to ground, which supply the gate charge during the decision, and the offset with kickback is -3.6 mV at typical.

**The StrongARM decided inside one time step at fast.** With a strong tail the latch resolved in well under 1 ns, and the default step control gave the wrong decision even with 60 mV at the input. A weak tail (0.42/8) and about 50 fF of MIM on each latch node spread the decision over about 10 ns.

**The output latch was flipped by the solver.** A NAND set-reset latch of minimum devices resolves in picoseconds, and one 2 ns step landed it in its other stable state, so COMP glitched low on some strobes. Strong set and reset devices over weak, long keeper inverters replaced it, with a low-threshold inverter on each latch node so that the losing side's dip never reaches the latch.

**A bias device left the model's valid range at ss.** A pfet_01v8 of 0.42/20 lies in a bin whose output-conductance terms go negative at ss ("Pclm not positive"), and the run only went on because the model check was off. The pair is now 0.75/20.

**Slow bias start-up.** The start-up kick kept the loop overshot at about 316 nA until its control node rose, and the bias settled in 24 us at typical against a 20 us budget. A stronger sense leg and a smaller hold capacitor bring it to 16.5 us.

**Wind-up under overdrive.** With 150 nA on both inputs OUT reached the ground rail within about 15 us, the loop opened and SUM rose to 1.67 V at typical. Once the inputs returned to zero only the core's offset current could bring SUM back, and it was still 0.37 V away 70 us later. Four clamps across the capacitor were tried in `integ_overdrive`:

| clamp | result |
|---|---|
| OUT level detector, an lvt nfet of 2/0.15 against 10 nA, driving a gate-switched clamp | tripped at OUT = 0.33 V at typical, inside the used swing |
| replicas of MDRIVE against fixed currents, clamp pfet of 0.42/1 switched hard on | limit cycle with a period of 1.8 us and SUM moving by 30 to 50 mV |
| the same with a weaker clamp pfet of 0.42/4 from SUM | at slow SUM alone gives it too little gate drive, SUM rose 77 mV |
| replicas of MDRIVE, clamp current a multiple of the replica's departure from its reference | settles without ringing, SUM within 1.3 mV of its reset level while clamped |

The design uses the last. MREPLOW and MREPHIGH copy the gate drive of MDRIVE. When MSINK leaves saturation near ground, MDRIVE and its replica fall below 0.7 of their normal current, and eight nfet units carry eight times the shortfall from SUM to OUT. Near VDD the replica rises above its reference and four pfet units carry four times the excess from OUT to SUM. The low side holds OUT 16 to 33 mV above ground, so the used swing is untouched at every corner. The bench drives only the low side into clamping, and the high side only to its onset at the end of the rising ramp. Across the used swing the low clamp gate stays within 70 mV of ground, and the high clamp gate, a pfet diode with no current, sits 0.3 to 0.47 V below VDD, so the standard-threshold pfet units see at most 0.17 V of gate drive at the top of the swing. The clamp's channel current into SUM is below 0.01 pA. The drain junctions add about 0.07 pA per device at fast once ngspice's 1 pS of gmin is taken off. The clamp draws about 180 nA, which raises the OTA's current to 2.07 uA at typical, over its 2.0 uA budget. The phase margin falls by 2 to 2.3 degrees to 60.7 at fast, and the recovery of `ota_loop` from a driven output is faster (1.37 us at slow against 1.93 us).

**Recovery at slow.** Before the reset-level sample was added, the clamp let go only as the first-stage output moved back, and at slow SUM dipped by 6 mV and rang for about 4 us, a recovery of 4.64 us against 5 us. Smaller clamp units did not change it. In the circuit with the sample path and its matching R-C on OUT the recovery is 1.44, 2.00 and 1.13 us at typical, slow and fast (`signoff sim signoff/wacmul.toml integ_overdrive --corner typical,slow,fast`, no mismatch). No mismatch run of the overdrive bench has been made.
**The comparator read OUT against VREF.** The OTA's offset then entered every decision. The comparator now compares OUT with its own reset level, held on 1 pF of cap_mim_m3_1 by a standard-threshold switch with a half-size dummy. The sample opens half a cycle after the reset switch, so the reset injection and the OTA's recovery tail are inside it, and 47.5 us remain to the strobe. With eight mismatch samples at each corner, the read path's decision offset at SUM is -0.175 to +0.055 nA at typical, -0.245 to +0.055 nA at slow and -0.195 to +0.075 nA at fast. The worst sample is the comparator's own offset (about -10 mV), and the hold follows OUT to within 0.7 mV when the sample opens.

**The comparator's twin R-C slowed the reset.** The first cut put 100 kOhm and 1 pF ahead of the comparator's other input as well, on OUT at all times. The second stage sinks only 1.2 uA, and with 2 pF more to discharge the settling from the upper rail to 1 mV took 4.0 us at slow against 1.9 us before. That input now has 2 MOhm ahead of its 1 pF, which looks the same as the hold over the few nanoseconds of a decision, and the settling is 2.26 us. Its 2 us time constant is short against the 51 us from the start of the reset to the strobe.

**The hold current pulled OUT past VREF.** With 100 kOhm ahead of the hold, the hold capacitor fed OUT on its way down from the upper rail and OUT fell 0.2 V below VREF before it settled, 2.43 us at typical. With 200 kOhm the hold trailed OUT at slow and the rise from the lower rail took 2.49 us. 150 kOhm gives 2.38, 2.31 and 1.71 us at slow, typical and fast.

**Settling margin.** Without the clamp the settling row (2.5 us) was met by 0.12 us at slow, most of it the OTA coming back out of saturation after SUM had left VREF. With the clamp holding the loop closed the settling is 1.92, 1.68 and 1.72 us at typical, slow and fast (`signoff sim signoff/wacmul.toml ota_loop --corner typical,slow,fast`).

**The read path lagged OUT.** READ followed OUT through 2 MOhm and 1 pF and HOLD through 150 kOhm and 1 pF, so a ripple on OUT was read differently at the sample and at the strobe, and the window from sample to strobe was 47.5 us, an odd number of half cycles. Both inputs now sit behind 80 kOhm of res_high_po and 0.5 pF. The time constant is 0.044, 0.054 and 0.035 us on READ and 0.048, 0.091 and 0.036 us on HOLD with its switch, at VREF in reset, at typical, slow and fast, and the phase margin is 65.9, 67.5 and 64.8 degrees with settling in 1.46, 1.66 and 1.12 us (`ota_loop`, no mismatch, with AC lines added in a scratch copy for the time constants). A sample switch of W = 4 with a W = 2 dummy left 2.4 mV of injection on the 0.5 pF hold at fast, so the switch stays W = 2 with a W = 1 dummy. The strobe is taken on the falling edge, like the end of the sample, so the window is 48 us, and the decision is read on the next rising edge. With five mismatch samples at each corner the read-path offset is -0.075 to +0.085 nA at typical, -0.105 to +0.095 nA at slow and -0.075 to +0.075 nA at fast (`comp_offset`).

**Leakage near the rails after an overdrive.** After an overdrive to the top rail the lvt pfet of the reset switch, its gate at VDD, leaked into SUM once OUT was within about 0.1 V of VDD: 863 pA at OUT = 1.745 V at typical, and 916 pA, 64 pA and 7.3 nA at worst over the swing at typical, slow and fast (`integ_rail_leak`, schematic). A switch in two halves with the middle tied to VREF while open moved the leak into VREF, which rose 60 mV at fast, and the reset had not settled after 6 us. The reset switch is now two halves in series on each side, twice as wide so that the closed resistance is unchanged, and while it is open the middle of the nfet side is tied to VDD and the middle of the pfet side to VSS by minimum standard-threshold devices. The inner halves then see about -0.9 V of gate drive, and the outer halves leak into the rails. Nothing is tied to VREF. With the switch fixed, the clamp itself carried 38, 38 and 51 pA 5 us after an overdrive at typical, slow and fast. On the high side the clamp's gate node had only its diode to pull it back to VDD, so a release pfet of 0.42/8 on the clamp bias now carries about 20 nA while the clamp holds and about 5 pA while it is idle. On the low side the idle nfet clamp leaked at fast through a gate about one thermal voltage above ground, so it is four units of L = 4 in place of eight of L = 0.5, with its diode scaled to keep the clamp current. A 16 nA sink on the clamp node let the low clamp hold only 0.23 nA of a 56 nA overdrive, a second replica copy slowed the recovery at slow to 59 us, and a thick-oxide clamp device leaked about 99 pA at zero gate voltage at fast. The bench now rests 20 us at 4 nA away from the rail after each overdrive, because the untrimmed core and DAC leave up to 1.6 nA at fast, which held OUT against the rail and read as clamp current. The leakage into SUM over the whole swing is now 0.046, 0.0011 and 3.3 pA at typical, slow and fast (`signoff sim signoff/wacmul.toml integ_rail_leak --corner typical,slow,fast`, schematic, no mismatch), and 2.75 pA at fast with 20 ns steps in place of 100 ns. The overdrive recovery is 2.06, 2.85 and 1.56 us, the clamp leakage at the ends of the used swing 0.005, 0.0001 and 0.57 pA, the phase margin 64.3 degrees and the settling 1.71 us at worst, and the read-path offset -0.175 to +0.095 nA over five samples at each corner, in the same runs.

## Crossing corners

Each block's shortest bench was run once, without mismatch, at the crossings of the specification's ranges, from a scratch copy of `signoff/wacmul.toml` with five more corners (`signoff sim build/crossings/wacmul_crossings.toml BENCH --corner slow_hot,fast_cold,fast_low_hot,slow_low_rc,fast_high_rc --samples 0`). The scratch copy is made by hand and not committed.

| corner | process, supply, temperature, resistors and capacitors |
|---|---|
| slow_hot | ss, 1.62 V, 70 C, high |
| fast_cold | ff, 1.98 V, 0 C, low |
| fast_low_hot | ff, 1.62 V, 70 C, low |
| slow_low_rc | ss, 1.62 V, 0 C, low |
| fast_high_rc | ff, 1.98 V, 70 C, high |

| bench, figure | slow_hot | fast_cold | fast_low_hot | slow_low_rc | fast_high_rc |
|---|---|---|---|---|---|
| core_dc, linearity (%FS), schematic core | 1.08 | 1.00 | 0.84 | 1.82 | 0.97 |
| core_dc, gain | 1.020 | 0.921 | 0.794 | 0.930 | 0.972 |
| core_thd, THD (%), schematic core | 0.98 | 0.77 | 0.70 | 0.84 | 0.80 |
| core_ac, bandwidth at 70 C (kHz), extracted core | 348 | 415 | 405 | 438 | 332 |
| core_ac, peaking (dB), extracted core | 0.23 | 0.26 | 0.22 | 0.30 | 0.19 |
| ota_loop, phase margin (deg) | 68.2 | 64.4 | 63.1 | 60.5 | 71.2 |
| ota_loop, settling (us) | 1.62 | 2.20 | 1.07 | 1.18 | **2.62** |
| bias_start, settling (us) | 20.2 | 17.7 | 22.8 | 23.5 | 17.7 |
| bias_restart, restart (us) | 16.1 | 12.2 | 15.8 | 29.5 | 9.3 |
| integ_overdrive, recovery (us) | 1.81 | 1.18 | 1.20 | 1.09 | 2.55 |
| integ_overdrive, clamp leakage (pA) | 0.86 | 0.0002 | 0.86 | 0.0003 | 0.86 |
| dac_dc, DNL (LSB) | 0.037 | 0.034 | 0.035 | 0.033 | 0.039 |
| dac_dc, ILSB (nA) | 0.88 | 1.13 | 1.08 | 1.23 | 0.84 |
| comp_offset, read-path offset (nA) | 0.015 | -0.015 | 0.005 | 0.075 | -0.035 |

**The bias oscillated at ff with high resistors.** The first run at fast_high_rc settled only after 99.7 us in `bias_start`, did not restart in `bias_restart`, and left `ota_loop` without a saturated output. The start-up node x swung between 0.65 and 1.95 V with a period near 60 us. The restart node stop is raised by a copy of the divider current and held down by M24 from ng, and at ff with high resistors IB is only 215 nA while the divider at 1.98 V carries its most, so the short 2/0.5 M24 could no longer hold stop down. M24 at 8/0.5 held it, but its drain capacitance slowed the restart of a stopped loop to 75 us at slow_low_rc. M24 is now an lvt device of 2/0.5. The figures above for the bias, the OTA and the overdrive bench are from that circuit.

**Integrator settling at fast_high_rc.** The settling from the upper rail to 1 mV of the reset level took 2.62 us against the 2.5 us row. The fall was set by the second stage's 1.2 uA sink discharging about 2.5 pF on OUT (the hold and matching capacitors behind their resistors, and the summing node through the closed reset switch) at 0.45 V/us, and IB is lower there than at the fast corner. The second stage is now half as large again, 18 sink units and 6 load units, so each unit and the clamp's replicas keep their currents. The OTA draws about 0.6 uA more. The settling at the five crossings is now 1.05 (fast_cold), 1.51 (fast_high_rc), 0.88 (fast_low_hot), 1.57 (slow_hot) and 0.99 us (slow_low_rc), with phase margins of 70.9 to 81.9 degrees (`signoff sim` of `ota_loop` on a scratch copy of the configuration with the crossing corners). At the three corners the settling is 0.89 to 1.64 us and the phase margin 75.8 to 78.0 degrees, and the overdrive recovery and clamp leakage are unchanged at 2.89 us and 0.86 pA at worst. The table above is from the smaller second stage.

The extracted core was not rerun at the crossings in `core_dc` and `core_thd`. No whole-circuit run was made at the crossings.

## Whole circuit

**Reset release raced a clock edge.** RST_N was released within 0.3 ns of a rising clock edge, so the logic's first cycle depended on the bridges' thresholds and the count read 314. The bench now releases RST_N half a cycle from an edge, and the count is 315.

**The end of the schedule fell outside the run.** The bench's last schedule step was at the final timepoint, so the measurement could not find it. The run now goes 1 us beyond it.

**The first bit clipped the offset before trim.** With a large offset the integrator leaves its swing a few microseconds into the first bit, and the slope was taken over points outside the swing. The slope is now taken only up to the last point inside it.

**Open: shunt current at the corners.** The top bench returns both 100 MOhm source shunts to a fixed level, 0.53 V since the input devices became standard-threshold, while the input level is 0.53 V at typical, 0.56 V at slow and 0.50 V at fast. The shunts then carry 0.01, 0.29 and -0.34 nA against a design target of 0.2 nA (`signoff sim signoff/wacmul.toml top --corner typical,slow,fast`). Because zeroing holds the pin at the same level, the shunt current during calibration equals that after it within 0.04 nA in every sample, and calibration removes it.

**The whole-circuit run took 11 minutes.** A `top` run at typical took 663 s on one thread. XSPICE cuts ngspice's trtol to 1 when a deck holds d_cosim devices, and the clock edges, each cut into about a dozen steps, make most of the run's 17,000 time points. With trtol back at ngspice's default of 7 (`set xtrtol=7`), KLU, gear integration and the clock started a cycle before the reset is released (the logic is held in reset until then), the same run took 304 s while other simulations ran beside it, and its figures moved by at most 4 pA (offset after calibration 0.1528 nA in both, pilot in phase 5.103 against 5.106 nA). A maximum step of 500 ns in place of 100 ns saved nothing.

**The clock still set the whole-circuit run's time.** With the clock's 5 ns edges through a kit inverter and a 100 ns step limit, a `top` run at typical took about 60,400 Newton iterations over 17,300 time points, each edge cut into about a dozen steps. The clock now drives the logic's bridge alone with 50 ns edges, and the step limit is 200 ns: about 40,600 iterations over 11,700 points for a mismatch sample at typical, and 167 s of CPU a run in a `signoff sim` at typical with six runs side by side against 203 s before. The nominal run's offset after calibration reads 0.1525 against 0.1528 nA and its pilot windows 5.103 and -4.793 against 5.106 and -4.791 nA, and the five mismatch samples move by at most 4 pA. A clock in XSPICE's event domain (d_osc) took a third as many iterations, but ngspice rejected a time step after Icarus had advanced to a clock edge in four of six runs, and d_cosim reported a time reversal. With an analog edge the bridge posts the clock 1 ns after the time point at which the edge crossed, so a rejected step goes back no further than the one time unit (1 ns) that the Icarus shim allows. `comp_offset` keeps its 20 ns step limit. At 50 ns, which halves its time, the held decision changed after the read in two of fifteen runs of a clean-clone CI run, and at 100 ns in one run at typical, while the same runs at 20 ns read no change.

**Every DC point of the core needed gmin stepping.** In the nested DC sweep of `core_dc`, `core_alone` and the deck of `model_dc`, each of the 81 points fell back to dynamic gmin stepping (about 600 iterations a point, the same on the schematic and the extracted core, with or without the DAC, the zero buffer or the bias block), so one sweep took 280 s. The grid is now a staircase in transient, IN1 up and down in turn while IN2 steps, 16 us a point, read 0.2 us before each step. At typical it reads 1.0687 %FS of linearity and a gain of 1.0002 against 1.0713 %FS and 1.0002 from the DC sweep, settles to 6.9 pA over the last quarter of each step (13.1 pA at slow), and takes 51 s. `core_thd` now takes steps of up to 250 ns on its 50 ns grid, 16 s against 86 s, with 0.8329% of THD against 0.832% at typical. `integ_overdrive` takes steps of up to 100 ns, 31 s against 307 s, with the recovery at typical 2.038 us against 2.037 us at 10 ns.

**The logic's supply current was a copied figure.** The supply row added 0.207 uA, taken from an old power report of the flow, to the analog current. The whole-circuit deck now runs the routed gate netlist of the flow in d_cosim, in the kit's functional cell models, and dumps its activity from 1 us after DONE to the end of the run. OpenSTA reads that activity on the routed netlist with its parasitics and the typical Liberty and reports the power, which `top` divides by VDD. The run at typical reads 0.211 uA, with every one of the 629 pins annotated. The cells first ran with unit delays, and Icarus then ran ahead of a time step that ngspice rejected, so d_cosim stopped on a time reversal 218.5 us into the run. They now run with zero delay. In the first sign-off run with the gate netlist the logic of one sample (fast, sample 1) never left the unknown state after the reset release, so DONE never came: an adc_bridge reads an input caught between its thresholds as unknown, and the kit's cell models carry that into every flop, where the RTL had read an unknown comparator output as a dropped bit. The wrapper now takes each input as high only when it is known to be high, and the same sample calibrates in 315 cycles to 0.25 nA. A short transistor-level simulation of the same netlist was tried first, and 20 us of it took 92 s.

**Warm-up on the whole circuit.** `warmup_top` calibrates the circuit of `top` with the logic in d_cosim at 0 C and reads the offset at 70 C with the code found, then does the reverse. ngspice keeps one temperature for a transient run, so each direction takes two runs. In the second run the logic's outputs are held at their state after DONE and reach the blocks through the same bridges and kit buffers, the integrator reset is released at the start of the quiet window, and the offset is read from the integrator slope with both inputs at zero. Both decks of a sample instantiate the same devices in the same order, because the kit draws mismatch per device in that order. The figures below come from `signoff sim signoff/wacmul.toml warmup_top --corner typical,slow,fast --samples 5 -j 8 --out build/warmup` (the command of `make warmup` with more jobs) on 2026-12-25, on the circuit of commit 5ea4e49 (the cascoded core output stage, the split reset switch and the clock with one bridge threshold), with the schematic bias, OTA, trim DAC and comparator and the extracted core. Every sample is within 1.5 nA, the limit of the offset row.

| corner | code at 0 C | code at 70 C | offset after calibration at 0 C, 70 C (nA) | 0 to 70 C (nA) | 70 to 0 C (nA) | worse of the two (nA) |
|---|---|---|---|---|---|---|
| typical | 36 to 50 | 36 to 50 | −0.37 to 0.51, −0.37 to 0.28 | −0.39 to 0.27 | −0.38 to 0.49 | 0.10 to 0.49 |
| slow | 36 to 50 | 36 to 50 | −0.38 to 0.28, −0.38 to 0.28 | −0.64 to 0.51 | −0.72 to 0.53 | 0.05 to 0.72 |
| fast | 35 to 50 | 36 to 50 | −0.61 to −0.17, −0.53 to 0.31 | −0.79 to −0.25 | −0.62 to 0.70 | 0.25 to 0.79 |

The 60 runs took 140 minutes of CPU (21 minutes on eight cores), so the bench stays outside sign-off. On the circuit of commit a0df784, before the core's output stage was cascoded, the same command read within 1.08, 1.11 and 1.21 nA at typical, slow and fast (104 minutes of CPU). The first rerun on that circuit failed in 14 of 15 samples with OUT out of its swing in the quiet window: the clock's 50 ns edge passed through the bridge's unknown band, and the RTL in d_cosim took 0 to unknown to 1 as two rising edges, so its windows came short and the search ended at 355 us on a wrong code. The clock now has a bridge of its own with one threshold at VDD/2. The routed gate netlist in `top` reads an unknown input as low and was not affected. With `--same-temperature` (from a scratch copy of the configuration, typical, samples 1 and 2, on the circuit of 2026-12-24) the bench also reads each code in a held run at its own calibration temperature, and those runs read within 0.007 nA of the calibration runs' offsets. In a held deck edited by hand to place the clock's kit inverter ahead of the IP, the same code read 13.6 nA instead of −0.07 nA (slow, sample 1), so the draws do follow the order of the devices. Not run: the crossing corners, more than five samples per corner, temperatures between the two ends, a temperature that changes during a run, the pilot windows after calibration, and the other blocks as layout. The bench has no row in the specification, so `signoff run` does not run it.

## Layout

The multiplier core is drawn in Magic by `layout/wacmul_core.tcl`, which places the kit's device generators and draws the straps between them (`make layout`, then `make layout_png` for the picture below). Every device has its own guard ring, tied by a metal1 rail along the bottom of its row, so every NMOS body is on the one VSS and every PMOS well on VDD. The layout is flat, so the schematic's squarer and input cells appear only as groups of devices within the rows.

![wacmul_core layout](wacmul_core_layout.png)

The core is 279 by 229 um (63,700 um²). It is built from eleven rows of one device polarity each, from the bottom up:

| row | devices |
|---|---|
| 1, 2 | the twelve loop devices, two halves each, with a dummy at both ends of each row |
| 3 | cascode diodes (MAK to MDK), tail diodes and copies (MS, MX) with their cascodes, by squarer |
| 4 | zeroing switches, input diodes and their copies with cascodes, by input |
| 5 | IB copies, MIB, MIBP and the three MK stacks |
| 6 | output fold, cascode bias sinks, MCN and the zero inverter's NMOS |
| 7, 8 | input bias cancellers of IN1 and of IN2 |
| 9 | PMOS master, IB into OUT, loop bias diodes and feeds |
| 10, 11 | T diodes and copies by squarer, their cascodes, MCPD and the zero inverter's PMOS |

Each device has its gate brought up on metal3 from the middle of its top gate contacts, its source from the left end of a metal2 bar over its even diffusion straps and its drain from the right end of a bar over its odd ones. Above each row is a channel with one metal4 track for each net of that row. A net that is used in more than one channel is joined by a vertical metal3 spine to the right of the rows, which also takes the supply rails. The ports are labelled on their spines.

### Matching

Each loop device (W = 96, L = 0.5, 24 fingers) is drawn as two halves of 12 fingers of 4/0.5, the same finger as in the schematic. LVS merges the halves again. Row 1 holds the halves in the order A B C D of squarer 1, then squarer 2, then squarer 3, and row 2 holds the same twelve in reverse, so every loop device has its centroid at the centre of the array. The squarers are not interleaved: each one's four devices stand in a block of their own on each row. The dummies are two-finger devices of the same 4/0.5 with gate, source and drain on VSS, which LVS drops. The input bias cancellers of each input are mirrored about the centre of their row (MPI, MRO, MR3 and MPD, then the second units in reverse order). The input copies stand in the order MND, MNO, MNI, MN3, with the input diode next to both copies of its signal. Each squarer's T diode units and output copies stand as MO, MT, MH, MT, MO, so that the T diode and the output copy share their centroid with the half copy.

### Results

Magic extracts each finger as a device of its own with the finger's width. With the wiring capacitance removed from the extracted netlist, `core_ac` gives 507.8 kHz at slow and 70 C, against 508.2 kHz for the schematic, so the finger split alone changes nothing. The extraction holds 5.5 pF of wiring in all. The figures below are nominal (no mismatch) and come from `signoff sim signoff/wacmul.toml core_dc core_thd core_ac --corner typical,slow,fast --samples 0` on the extracted core and, with `--schematic`, on the schematic. The benches keep the schematic bias block, OTA and trim DAC around the extracted core. The linearity of the core alone comes from `signoff run signoff/wacmul_core.toml`.

| figure | corner | extracted | schematic |
|---|---|---|---|
| linearity, core alone (%FS) | typical, slow, fast | 1.06, 1.50, 0.99 | 1.06, 1.49, 0.99 |
| linearity (%FS) | typical, slow, fast | 1.07, 1.75, 0.70 | 1.07, 1.74, 0.70 |
| THD (%) | typical, slow, fast | 0.83, 1.11, 0.69 | 0.68 to 1.19, 1.19 at slow |
| bandwidth at 70 C (kHz) | typical, slow, fast | 379, 348, 415 | 556, 514, 605 |
| peaking (dB) | typical, slow, fast | 0.25, 0.21, 0.22 | 0.53, 0.68, 0.32 |

The core-alone figures were taken with the bias-loop mirrors at 0.5/7 and the others with them at 0.5/10, the present size. The wiring costs a third of the bandwidth, which still meets its 200 kHz row by 148 kHz at slow. Removing the wiring capacitance of one group of nets at a time showed the loss spread over the squarer inputs x1 to x3, the loop nodes, the T nodes, the fold and the input nodes, with no single node dominant. Part of it is coupling between neighbouring spines and tracks at a 0.8 um pitch (84 fF between x1 and x2), but a 1.2 um pitch for both gave only 362 kHz at slow and 70 C for 39% more area and was not kept. Shorter tracks, with spines placed among the rows, would be the next step if the bandwidth row ever needs it.

### Faults met while drawing

**The generator's width is per finger.** `magic::gencell` takes w as the width of one finger, so the first loop half drawn with w = 48 came out 50 um tall. Every multi-finger device is now given W/nf.

**A rerun painted over the previous layout.** Magic's `load` found the last run's wacmul_core.mag in the build folder and the script drew on top of it, so a corrected net list still carried the old straps and LVS reported VDD shorted to VSS, ZERO and OUT. The script now deletes the cells in its output folder before it loads the top cell.

**A renamed copy renamed the nets.** The second half of each canceller row was first made by text substitution on the names of the first half, which also turned IN1's input node into IN2's, and LVS found MPI and MPD with the wrong widths. Both halves are now listed explicitly.

**Short gates under the metal1 minimum area.** The bottom gate contact of each L = 0.15 device (0.29 by 0.23 um) is below the 0.083 um² minimum area in both decks. A first enlargement to 0.36 by 0.23 um (0.0828 um²) still failed, so the pads are now 0.40 by 0.26 um. A spine with a single via was likewise under the 0.24 um² metal3 minimum, and every spine now runs 0.4 um past its last via.

## Chopping the core

The chopping schemes of the plan were measured on netlist variants of the drawn core before the core is rebuilt (`make experiments`, script `experiments/chopper.py`, cells in `experiments/chopper_cells.spice`, view: schematic, corners slow and fast, five mismatch samples with seeds 1 to 5). Each squarer input gets a copy of the opposite sign: the input device's copy of bias plus signal (nfet_01v8 6/6 with its lvt cascode, as the drawn copies) folded through a pmos mirror (pfet_01v8 4/8, one diode and two outputs) against its own canceller (an IB copy, two nfet_01v8 2/20 in series). Current-steering switches (nfet_01v8 0.84/0.15) send each squarer the copy of the state's sign and the other copy into a dummy held at the squarer input's level (200 nA into a copy of the squarer's source diode). The output switches (transmission gates, because OUT and the fold sit at 0.8 to 1 V) swap squarer 3's sum with IB and the fold of squarers 1 and 2 at the input of the output mirror. The sign controls S1, S2 and SO come from bench pulses with 5 ns edges through 1 kOhm into sky130_fd_sc_hd__buf_2, and each cell makes its own complement with a minimum inverter.

The four-state double chop uses three square waves of a 16 us sequence: S1 (F) with states of 8 us starting at 4 us, S2 with states of 4 us, and SO (E) with states of 8 us, so that SO = S1·S2 and F's two states fall inside each E state. F alone flips both inputs with states of 8 us and holds SO. The double chop with k centred has the output copies of T (pfet_01v8_lvt 8.32/16) and the IB copy into the output (pfet_01v8 2.08/20) 4% wider. The static core is the drawn netlist. The benches hold IB from the bias block and SUM on the integrator held in reset, with the trim DAC at code 32, and read the output current through a 0 V source. Every figure is taken from the integral of that current, so the switches' spikes count in full. The quiet offset is read over three sequence periods, the offset with the pilot reference on (100 nA at 20 kHz on IN2, IN1 quiet) over two pilot periods with each end point averaged over one sequence period, and the THD over 400 us (20 kHz on bin 8, the 62.5 kHz ripple on bin 25 apart from the third harmonic on bin 24). The gain is taken both from the in-phase fundamental of the THD record and from a 5 x 5 grid of DC points (each held 20 us and averaged over its last 16 us). The ripple is the triangle that the state-to-state steps of the quiet output current leave on 1 pF. The sign drivers are fed from a supply of their own. A fourth variant, the chopped netlist held in its first state, reads the static core's offsets to within 0.07 nA, so the devices common to all variants keep their mismatch draws. A finer time step (10 ns against 50 ns) moved the double chop's offsets by under 0.001 nA at slow.

Worst of five samples, with the spread over the samples in parentheses (the gain as its range):

| scheme | corner | pilot offset (nA) | offset before trim (nA) | k x 400 nA, 20 kHz | k x 400 nA, DC grid | THD (%) | linearity (%FS) | ripple on 1 pF (mV p-p) | core supply (uA) | sign drivers (uA) |
|---|---|---|---|---|---|---|---|---|---|---|
| static | slow | 0.962 (1.66) | 15 (20) | 1.13 to 1.41 | 1.2 to 1.37 | 3.12 (1.96) | 44.8 (24.8) | 0 | 3.82 (0.18) | 0 |
| static | fast | 0.461 (0.833) | 15.7 (24.8) | 0.688 to 0.875 | 0.739 to 0.836 | 2.63 (1.93) | 34.3 (23.1) | 0 | 6.05 (0.215) | 0 |
| double chop | slow | -0.0897 (0.175) | -4.39 (7.51) | 1.01 to 1.27 | 1.05 to 1.2 | 2.13 (0.266) | 9.15 (4.06) | 103 (93.5) | 5.49 (0.246) | 0.00443 |
| double chop | fast | -0.059 (0.116) | -7.09 (9.2) | 0.633 to 0.796 | 0.649 to 0.73 | 1.11 (0.128) | 7.71 (5.9) | 111 (107) | 8.74 (0.29) | 0.00919 |
| double chop, k centred | slow | -0.0966 (0.183) | -4.42 (7.62) | 1.05 to 1.32 | 1.09 to 1.24 | 2.12 (0.265) | 9.5 (4.21) | 90.7 (76.6) | 5.52 (0.247) | 0.00443 |
| double chop, k centred | fast | -0.0607 (0.12) | -7.16 (9.35) | 0.656 to 0.826 | 0.674 to 0.758 | 1.1 (0.126) | 7.97 (6.09) | 130 (101) | 8.77 (0.292) | 0.00919 |
| F alone | slow | 0.197 (0.302) | 15 (20) | 1.06 to 1.44 | 1.13 to 1.3 | 2.59 (1.01) | 30.3 (25.1) | 1.96 (1.47) | 5.49 (0.246) | 0.00227 |
| F alone | fast | 0.138 (0.237) | 15.8 (24.8) | 0.666 to 0.926 | 0.705 to 0.8 | 2.18 (1.32) | 20.8 (17.1) | 2.1 (1.55) | 8.72 (0.287) | 0.00497 |

The pilot offset of the static core and of the double chop is the change against the quiet offset, because both are calibrated at zero input. F alone is calibrated with the pilot reference on, so its figure is the worst difference between the pilot's mean and a 48 us calibration window read under the pilot at four phases of it. Without that calibration F alone leaves the static core's change, -0.926 nA at slow and -0.478 nA at fast. The same window error on the static core is 0.232 nA at slow: a 48 us window holds 1.92 periods of the 40 kHz line of the pilot's square.

**The double chop, with k centred, is the choice.** It is the only scheme that meets the pilot offset, the offset before trim and the THD together in every sample at both corners: at most 0.1 nA of pilot offset against 0.5 nA, at most 7.2 nA of offset before trim against the ±14 nA that half the narrowest trim range allows (the static core reaches 15.7 nA), and at most 2.13% THD. Its offset before trim is the output mirror's own mismatch on about 400 nA, as the plan expects. It also cuts the linearity error under mismatch from 11 to 45% to 1.8 to 9.5% of full scale. F alone, calibrated under the pilot, meets the pilot offset too (0.2 nA), but only while the pilot's amplitude stays the one calibrated, leaves the offset before trim and the THD of the static core, and still reaches 30% in linearity.

**Gain at fast.** The double chop's gain at fast falls to 0.649 on the DC grid and 0.633 at 20 kHz against the row's 0.65, in one sample of five. The loss is E's dynamic error: with the states halved to 4 us and 2 us, k at slow nominal fell from 1.114 to 0.998. The plan's centring of k is needed: with the output copies 4% wider the gain reads 0.674 to 1.24 on the DC grid and 0.656 to 1.32 at 20 kHz over both corners, while the offsets move by under 0.1 nA and the THD by under 0.02%. The gain at 20 kHz spreads wider than the DC grid's because, with IN2 at 100 nA DC, IN1's feedthrough left ahead of the sign switches falls on the fundamental (the design review, R42).

**What the double chop leaves.** The nominal second harmonic at slow is 0.52 nA (1.9%), against 0.33 nA in the static core (`core_thd` at slow), and it stays at 0.47 nA with states of half the length, so it is not left by the changes of state. The square terms pass the output mirror in one state and bypass it in the other, so the mirror's error at 40 kHz is not chopped away (the design review, R42), and the two copies of each input settle at different speeds. Speeding up either reduced it on the nominal netlist at slow: a faster output mirror (nfet_01v8 0.5/5 in place of 0.5/20) brought it to 0.37 nA, a faster pmos fold (1/2) to 0.45 nA, and both to 0.30 nA with 1.28% THD (scratch variants, not kept). The linearity under mismatch is left by the difference between the two copies of each sign ahead of the switches, with each pmos fold's gain error acting on the whole 200 nA input bias, so it stays a stretch row.

**Gain of the static core.** With these draws (seeds 1 to 5, but another device order than `core_dc`, so other draws) the static core's DC gain at slow reaches 1.371, above the row's 1.35, and its offset before trim 15.7 nA.

**Cost.** The copies of the opposite sign and the dummies add 1.7 uA at slow and 2.7 uA at fast (by design 2.0 uA at IB = 200 nA, of which the four dummies take 0.8 uA, no typical run). The sign drivers take under 0.01 uA. The ripple on OUT reaches 130 mV peak to peak on 1 pF, which stays inside the integrator's swing.

## Calibration logic, model and flow

**An unknown comparator output reached the trim register.** The first logic wrote `comp ? trim : ...`, so an unknown comparator output left an unknown trim bit, and the three unused phase codes fell into an empty default. The comparator is now read as a kept bit only when it is exactly 1, an unknown sets COMP_INVALID until reset, and every unused phase code restarts the search. `logic_tb` forces each unused code in the middle of a search and an unknown comparator output at bit 3. The phase is a plain 3-bit register with named codes, because Icarus has no `$cast` to force an enumerated state from the testbench.

**The model's trim current came out as not-a-number.** The trim DAC model returns NaN for an unknown code, and Icarus 12's `$isunknown` on a concatenation of known bits returned 1, so the integrator model integrated NaN for the whole search and every bit was dropped. The model now tests the reduction XOR of the code for x.

**The clock after DONE.** A latch clock gate stops the search clock when DONE rises. Synthesis turns its AND into a NAND and an inverter, and the clock-tree step puts a copy of the inverter at each flop and four delay buffers on the latch's branch, so the clock root ahead of the gate still toggles after DONE. The flow's power report at typical gives 2.61 uW during the search and 0.37 uW after DONE (`python3 flow/logic_flow.py`), and `top` adds 0.207 uA to the supply figure for the second. OpenROAD's `report_power` crashed after `set_case_analysis` on the latch output and after `delete_clock`, so the case after DONE disables timing through the gate instead.

**A fold ratio slip that passed.** A first version of the planted model fault drew one of the fold's two output devices 19 um long in place of 20 um. The fold then copies the sum of squarers 1 and 2 2.6% high, which moved the offset to -10.4 nA and the linearity at typical only to 2.64 %FS, inside the 3 %FS row. The planted fault draws it 18 um long, about 5% high, which reads 5.52 %FS and -21.7 nA at typical (`signoff sim signoff/wacmul.toml core_dc --corner typical` on the patched copy). The model's fit follows such a slip, so `model_agreement` does not catch it, while its offset and square terms move with it.

**The offset before trim is twice its budget.** Over ten mismatch samples at each corner the core's offset at zero input has a sigma of 10.6 to 13.1 nA (`model_dc` in `make records`), against the 6.5 nA that the plan budgeted, so the ±31.5 LSB trim range spans only 2.6 to 2.7 sigma. The model's calibration over 200 seeds at each corner ends every seed within 0.89 nA, but a normal tail with these figures puts about 0.8% of parts beyond the range. The offset row holds at every corner with its five samples. Halving the sigma needs the loop devices and the T copies matched about twice as well, or a seventh trim bit.
