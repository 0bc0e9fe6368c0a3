Design review
=============

The architecture plan was reviewed before any circuit was drawn, by working concrete cases through it at
the worst corner. The table keeps each finding that held, its severity, the fix that is in the design, and
the test or run that covers it now. Where that part is not built yet, a key without a colon in
``signoff/pending`` says so. Cases R9 and R10 come from a second reading of the plan, R11 to R21 from the
review of the first circuit, R22 to R26 from the review of the revised plan, and R27 to R46 from the
review of the specification as built and from runs at its limits.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A successive-approximation search keeps a bit while the net current keeps its sign, so the
       residual lies in [-ILSB, 0). At fast, where ILSB is 1.31 nA, quantisation, DNL, comparator and
       injection add up to 2.0 nA against 1.5 nA.
     - high
     - Trim current (code - 32)·ILSB, keep rule "OUT above VREF", and a half-LSB cell switched into SUM
       at hand-over, which centres the residual on ±ILSB/2.
     - ``top`` (offset row, every corner, five mismatch samples), ``dac_dc`` (``dac_half`` row), and
       ``logic_tb``, whose case that sweeps the offset across one LSB in tenths (at mid-scale and near
       both ends) checks the residual within half an LSB on the model.
   * - R2
     - Source shunts returned to VSS carry 3 to 50 nA of DC only when ZERO is low, which adds 0.2 to
       0.6 nA of offset after calibration and puts up to 30% of full scale into a core bench's fit.
     - high
     - The inputs sit at a stated level VIN, zeroing steers each input into a dummy node held near VIN,
       and every bench returns its source resistance to VIN (100 MOhm at top level, 1 GOhm in the core
       benches).
     - ``top`` prints the DC current in each shunt during and after calibration (``shunt1_na``,
       ``shunt2_na``, ``shunt1_cal_na``, ``shunt2_cal_na``), and the offset row. The two agree within
       0.04 nA in every run. Against a fixed 0.35 V return the shunts carry up to 0.49 nA at slow,
       over the 0.2 nA target, because the input level moves with the corner (see the design notes).
   * - R3
     - If squarer 3 takes a copy of loop 1's output, its path lags by a loop node and a mirror, about
       0.42 us, which gives 2.7% THD at typical and 3 to 4% at slow.
     - high
     - Two-output input mirrors feed each input to its own squarer and to squarer 3 through matched
       paths and polarity folds.
     - ``core_thd`` (thd row) and ``core_dc`` (linearity row), every corner.
   * - R4
     - In the AC test the signal passes through squarer 3 at Ix = 100 nA, whose I3 device carries 56 nA,
       and the cascade comes to about 200 kHz at slow and 70 C before wiring.
     - medium
     - Every loop node is counted at its own current, mirrors, folds and SUM included, with a 300 kHz
       target and loop devices near 50 um².
     - ``core_ac`` (bandwidth row at slow, 70 C), which also prints the peaking of the bias loops.
   * - R5
     - At slow, a residual above about 12 nA saturates the integrator in the early bits, and two reset
       cycles at 0.385 V/us leave up to 0.5 nA of error at the next strobe.
     - medium
     - Three reset cycles per bit (315 cycles in all) and a slew rate of at least 0.5 V/us at slow.
     - ``top`` (cal_cycles and offset rows), ``ota_loop`` (``slew_v_us``, ``settle_us``).
   * - R6
     - Slopes read with 1 pF show a true 1.32 nA residual at fast as 1.50 nA and hide 11% of the gain
       spread at slow. The offset before trim clips beyond about 12.5 nA and includes the trial current.
     - medium
     - Slopes are turned into currents with a copy of the integrator capacitor measured in the same run,
       and the offset before trim is read only while OUT is inside its swing, less the trial current.
     - ``top`` prints ``cap_pf``, and ``tests/test_top_measure.py`` checks the slope measurement with a
       known current and capacitor, both signs, both pilot windows as the worse one, and a missing,
       garbled or saturated input, each of which must fail.
   * - R7
     - A StrongARM input pair kicks 5 to 7 fC onto each input. A VREF of over 1 MOhm and 0.2 pF steps
       25 to 35 mV against 14 to 20 mV on OUT, which acts as 0.23 to 0.3 nA of decision offset.
     - medium
     - VREF has a current of its own and a MIM decoupling capacitor, and the comparator budget includes
       kickback.
     - The project's row ``comp_offset`` (within ±0.3 nA at the integrator input, five mismatch
       samples, every corner): the bench drives the comparator from the real integrator output and the
       real VREF and prints the decision offset with kickback and each input's step. Also the offset
       row.
   * - R8
     - A top run covers about 520 us with 1,040 clock edges, so 18 top runs and a planted fault aimed at a
       top row would take CI to 30 to 60 minutes.
     - low
     - Planted circuit faults aim at the block benches, and the top bench's minutes follow a timed run.
     - ``.ci/run`` prints its run time. One top run at typical takes 93 s on one thread. The four
       planted faults rerun ``bias_restart``, ``core_dc`` (linearity), ``logic_tb`` and LVS of the core.
   * - R9
     - The offset before trim comes from threshold mismatch, δT = IB·ΔV/(4·n·UT) = ΔV·ln(K)/(4·R),
       which does not change with temperature. A PTAT trim current set at 0 C grows by 343/273 at
       70 C and leaves about 1.7 nA of residual for a one-sigma offset, 3.3 nA at two sigma.
     - high
     - The trim DAC runs from a temperature-flat reference (a PTAT and a CTAT current, both over
       res_high_po), while the core keeps its PTAT IB.
     - ``dac_dc`` prints the drift of the full-scale trim current from 0 to 70 C (-2.3% at typical)
       beside that of the core's IB (+20%). The warm-up itself is judged on the whole circuit,
       ``warmup_top`` (``make warmup``, outside CI), which ended within 0.94 nA over five samples at every
       corner before the OTA, read path and bias changed (see R30). The DC row ``cal_warmup``, which met
       it with an ideal decision, is removed (R27).
   * - R10
     - The gain is 1/(2·IB), and most of its ±35% window goes to the bias spread. A core bench fed from
       an ideal 200 nA reads a gain near one at every corner, so the gain row could pass while the real
       gain misses it, and the other core rows would run at the wrong loop currents.
     - high
     - ``core_dc``, ``core_thd`` and ``core_ac`` take IB from the transistor-level ``wacmul_bias`` at the
       same corner, resistor corner included. The model's core sweep in ``model_dc`` does the same.
     - ``core_dc`` (gain row, every corner) and ``model_dc`` (``model_agreement`` row, every corner).
   * - R11
     - Eight mismatch samples of ``dac_dc`` at typical gave a worst DNL of 0.32 to 0.92 LSB (0.18
       without mismatch), worst at the step from 31 to 32, where small offsets end the search. At fast a
       step of 1.9 LSB leaves -1.52 nA before any comparator error.
     - high
     - The M-2M ladder of small lvt units is replaced by a sink array of identical nfet_01v8 units of
       20 um², with seven unary segments of eight units for the top three bits and 4, 2 and 1 units for
       the low bits, so no step carries at mid-scale. Each group has a cascode and a steering pair.
     - The project's row ``dac_dnl`` (at most 0.3 LSB, five mismatch samples, every corner), worst
       0.19 LSB at slow. Eight samples at each corner and at slow, 70 C and fast, 0 C read at most
       0.24 LSB (see the design notes).
   * - R12
     - ILSB is 0.84 to 1.21 nA over corners and crossings, so the trim range with high resistors is
       about -27 to +26 nA against ±32 nA in the specification's text. The offset before trim follows
       1/R as ILSB does, but nothing stated or checked the range.
     - medium
     - ILSB stays IB_DAC/64, so the range covers the same number of sigmas at every corner.
       ``dac_dc`` prints ``ilsb_na`` and the range as ``range_lo_na`` (code 0) and ``range_hi_na``
       (code 63 with HALF), to be stated per corner in the datasheet. No mismatch sample may end at
       code 0 or 63.
     - ``dac_dc`` under mismatch at every corner and crossing (ILSB 0.84 to 1.17 nA, range down to
       -27.1 to +26.4 nA at slow, 70 C), and the trim code that ``top`` prints in every sample. The
       datasheet states ILSB and the range at each corner.
   * - R13
     - The comparator reads OUT against VREF, so the OTA's offset enters every decision. The reset
       level lies -16.2 to +5.1 mV from VREF over six mismatch samples, -0.34 to +0.11 nA at the
       integrator input, and the old comparator bench converted with 48 mV/nA at every corner.
     - high
     - OUT is sampled onto a hold capacitor after the reset switch opens, and the comparator compares
       OUT with the sample (``wacmul_integ`` gains SAMPLE and HOLD, and the comparator's INN takes HOLD).
     - The project's row ``comp_offset`` (within ±0.3 nA, five mismatch samples, every corner): the
       bench runs the OTA, reset switch, sample path and comparator through a calibration bit after a
       saturated one and searches the current at SUM that turns the decision over, so the corner's
       own capacitance sets the conversion. It prints ``cap_pf`` and the threshold at the comparator
       (``offset_mv``). Also the offset row.
   * - R14
     - With mismatch the core's linearity error was 11 to 34% of full scale (0.98% nominal), because
       each input copy and its canceller differ by about 2%, and the gain under mismatch came within
       1% of its limit at slow. The rows were judged without mismatch, so all passed.
     - high
     - Input devices and copies of nfet_01v8 6/6 (copy sigma 1.47% against 2.38%), loop devices of
       48 um², and ``core_dc`` prints the feedthrough of each input. Linearity, gain and THD under
       mismatch are rows of the project's own. The gain row is met and binding. Linearity and THD
       under mismatch are not met on the extracted core and stay stretch rows. A cancellation drawn
       from each input copy, modelled as a perfect memory of the copy's current at zero input, still
       left 13.0 to 23.4% at typical, because the squarers' own input offsets remain, so it was not
       built (see the design notes).
     - On the extracted core: ``linearity_mismatch`` (stretch, 12.4 to 37.0% of full scale),
       ``gain_mismatch`` (0.718 to 1.274) and ``thd_mismatch`` (stretch, 0.62 to 4.41%), five samples at
       every corner, from ``core_dc`` and ``core_thd``. Listed as ``linearity_mismatch`` and
       ``thd_mismatch``.
   * - R15
     - The in-phase and anti-phase pilot windows of a slow-corner sample averaged +0.67 nA against a
       quiet offset of +0.06 nA, because the square of the always-present pilot reference does not
       cancel between g3 and g2 when their paths differ, and calibration at zero input cannot see it.
     - high
     - The T output copies (two lvt 8/16 units against the two of the T diode) and the fold (two
       0.5/20 units each side) are matched to about 1.2%, and the input copies to 1.47%. ``top``
       prints the mean of the two pilot windows less the quiet offset.
     - The project's row ``pilot_offset`` (at most 0.5 nA, five samples, every corner): 0.10 to
       0.53 nA on the schematic core, and up to 0.90 nA on the extracted core (4 of 15 samples above
       the limit), listed as ``wacmul:spec:pilot_offset`` with its three attempts in ``doc/attempts/``. ``core_dc`` estimates the same term from
       its DC grid (``pilot_even_na``), and ``make experiments`` shows that rotating the roles of
       squarers 2 and 3 would leave at most 0.04 nA. The rotation is not built.
   * - R16
     - ``core_ac`` read 3.5 dB of peaking at every corner, and nothing showed how the squarers' bias
       feedback behaved. Products at 90 and 110 kHz came out 9% and 15% high.
     - medium
     - See R25.
     - The project's rows ``core_peaking`` (at most 1 dB, every corner, ``core_ac``) and ``bias_loop_pole``
       (the bias loop's pole at least half the signal path's, ``bias_loop``).
   * - R17
     - The start-up node x is pulled down only by M7, whose gate is on ng. A supply dip that stops the
       loop leaves M6 and M7 both off, x holds its charge, and with x high the kick stays off, so a
       restart depends on leakage.
     - high
     - M25 discharges x whenever the loop is stopped. Its gate is raised by a copy of the divider
       current, which flows without the loop, and held at ground by a copy of M1 while the loop runs.
     - The project's row ``bias_restart`` (at most 50 us, every corner): ``bias_restart`` dips the supply
       to 0 V and to 1.0 V for 20 us with 3 us edges and reads the time to settle within 2% from the
       start of the return edge. The same bench holds a second copy of the block stopped with x high
       and prints its restart time (``stopped_us``). ``bias_start`` still covers start-up from zero.
   * - R18
     - 150 nA on both inputs (a 56 nA product) pins OUT at a rail, the loop opens and SUM leaves VREF
       (1.67 V at typical). OUT comes back only after the core's offset discharges SUM, far beyond the
       OTA's own recovery.
     - medium
     - A clamp inside ``wacmul_ota`` across the integrator capacitor. Replicas of the output stage's
       drive device sense when it leaves saturation, beyond the used swing at every corner, and the
       clamp then carries a multiple of the replica's departure from its reference, so the loop stays
       closed. Across the used swing the clamp gates sit at the rail that turns them off.
     - The project's rows ``integ_recovery`` (at most 5 us) and ``clamp_leakage`` (at most 10 pA at SUM,
       with OUT at 0.3 V and at VDD - 0.3 V), every corner, from ``integ_overdrive``: core, bias, trim
       DAC at code 32 and integrator with 40 us of overdrive. ``ota_loop`` (phase margin and settling)
       includes the clamp because it sits in the OTA.
   * - R19
     - An unknown comparator output becomes an unknown trim bit, and the unused phase values hang the
       search until reset.
     - medium
     - The three unused phase codes return to the start. An unknown comparator output is read as a
       dropped bit and sets COMP_INVALID, which holds until reset.
     - ``logic_tb`` (every unused code forced mid-search, an unknown comparator output at bit 3, a reset
       during the search, all compared with ``===``), ``logic_reset`` (unknown outputs in and after
       reset, with the comparator unknown), and the planted fault that inverts the keep rule.
   * - R20
     - The logic runs in d_cosim and draws nothing, so the supply row leaves out its clocked flops.
     - low
     - A latch clock gate stops the search clock once DONE is high. The flow's power report at typical
       gives 0.37 uW after DONE (the clock root before the gate still toggles), which ``top`` adds to
       ``idd_ua`` as 0.207 uA.
     - ``logic_flow`` (power at 1 MHz during the search and after DONE) and the supply row.
   * - R21
     - Every leaf schematic was a grid of devices joined only by net labels, and the three squarers
       were flat on one sheet.
     - medium
     - The core is a drawn hierarchy with wires and titled sections: ``wacmul_squarer`` (27 devices,
       used three times), ``wacmul_input`` (18 devices, used twice) and the core's own sheet with the
       bias copies, cascode biases and fold. Its generator is retired. A netgen comparison against the
       last generated netlist matched device for device. The DAC and comparator are drawn the same
       way, the DAC's unit arrays as vector instances, and so are the bias block and the OTA. Each
       matched its last generated netlist uniquely in netgen with no property errors, and the
       schematic writer is retired.
     - Every bench simulates the netlists that xschem writes from the drawn schematics, and the core's
       netlist matches its layout in LVS. ``make schematic_pngs`` draws each schematic for the datasheet.
   * - R22
     - After the HALF step the worst residual is (0.5 + DNL)·ILSB. With DNL = 0.5 LSB and ILSB =
       1.2 nA that is 1.2 nA before the read path and the shunt, which puts the offset row at its limit.
     - high
     - DNL at most 0.3 LSB and HALF within 0.5 ± 0.05 LSB under mismatch at every corner. HALF is one
       unit split by a matched pair whose drains are held at the same level, and a fixed half LSB on
       OUT keeps code 32 at zero.
     - The project's rows ``dac_dnl`` and ``dac_half`` (0.45 to 0.55 LSB, five mismatch samples, every
       corner, 0.505 to 0.524 LSB), and the offset row of ``top``. One whole-circuit run at typical
       without mismatch ends at code 32 after 315 cycles with 0.04 nA of offset.
   * - R23
     - A 0.2 pF hold takes 5 mV from 1 fC of switch injection and an undriven node takes the
       comparator's kickback, while a bare 1 pF hold on OUT takes the phase margin at slow to about 35°.
     - medium
     - 1 pF of hold behind 150 kOhm of res_high_po, a standard-threshold switch with a half-size dummy,
       and 1 pF behind 2 MOhm on the comparator's other input, which meets the kickback with the same
       capacitance without loading the reset (see the design notes).
     - ``comp_offset`` (``kick_inp_mv`` and ``kick_inn_mv`` agree within 1 mV at every corner), and the
       phase-margin row, whose ``ota_loop`` now takes the worst of four modes: integrate and reset,
       each with the sample switch open and closed.
   * - R24
     - A sample taken inside the reset misses the reset switch's injection and an OTA tail that is still
       moving, and dropping a reset cycle to make room brings back the error of R5.
     - medium
     - The logic's SAMPLE is high while INT_RST is high and falls on the falling clock edge half a cycle
       after it, so three reset cycles and 315 cycles stay and 47.5 us run from sample to strobe.
     - ``logic_tb`` checks the sample's timing on every bit, ``top`` (cal_cycles row), ``comp_offset``,
       the project's row ``ota_settle`` (at most 2.5 us from a saturated output to 1 mV of the reset
       level, every corner), and ``logic_flow``, which times the falling-edge flop at the slow and fast
       corners.
   * - R25
     - The return ratio of each squarer's bias feedback is one at DC and only falls, so a phase margin
       is undefined for it. The first circuit's 3.5 dB is a shelf, with the bias loop's pole near a
       sixth of the signal path's, its slow leg the Ib node of three 2/20 gates.
     - medium
     - Loop devices of 96/0.5 and the Ib diode and copies at 0.5/10 (from 2/20) move the bias loop's
       pole up, and the product stays within 0.68 dB of its low-frequency gain on the schematic and
       0.25 dB on the extracted core.
     - ``core_peaking`` (0.21 to 0.25 dB on the extracted core), and the probe bench ``bias_loop``, which reads
       each squarer's return ratio from the impedance of its Ib node with the loop closed and with it
       killed at the T node. On the extracted core the return ratio is 0.97 to 1.00 at zero input, its
       -3 dB frequency 170 to 187 kHz, and the product's -3 dB frequency with the loops held open
       178 to 185 kHz, so the row ``bias_loop_pole`` (at least 0.5) reads 0.96 to 0.99.
   * - R26
     - Matching the copies to 0.5% costs about 1,400 um² per device and a 65 kHz input pole, or more
       than ±40 mV of input movement in strong inversion, and even then three pairs leave about 3% of
       full scale at one sigma.
     - medium
     - Copies matched by device type (nfet_01v8, 1.47%) at 36 um², with the input moving at most
       39.3 mV at slow (nominal) and 42.5 mV in the worst mismatch sample.
     - ``core_dc`` (``vin_swing_mv``, ``vin_v``), ``bandwidth`` (348 kHz at slow, 70 C, extracted) and the rows
       under mismatch.
   * - R27
     - ``core_dc``, ``core_alone``, the deck of ``model_dc`` and ``cal_warmup`` held SUM with a bench source,
       and ``cal_warmup`` decided each bit by the sign of that source's current.
     - medium
     - ``core_dc`` and ``model_dc`` load SUM with the integrator held in reset and read the current through a 0
       V source. ``cal_warmup`` is removed, and the warm-up is judged on the whole circuit
       (``warmup_top``). ``core_alone`` keeps its bench source, because the drawn core's configuration
       may hold no undrawn block.
     - ``linearity`` and ``gain`` (``signoff sim signoff/wacmul.toml core_dc --corner typical,slow,fast``:
       1.07, 1.75 and 0.70 %FS, gain 1.000, 1.243 and 0.767), ``model_agreement``.
   * - R28
     - The supply row added a constant 0.207 uA for the logic, copied from an old power report.
     - medium
     - The whole-circuit deck runs the routed gate netlist in d_cosim and dumps its activity after DONE, and
       ``top`` reads OpenSTA's power of the routed netlist with that activity (typical Liberty). The
       constant is gone.
     - ``supply_current`` (``top`` at typical: 8.267 uA analog, 0.208 uA logic, 8.475 uA).
   * - R29
     - ``pilot_offset`` carried out_of_reach while its third attempt estimated 0.04 nA for a change that was
       not built.
     - medium
     - out_of_reach removed. The row stays in ``signoff/pending`` until the chopped core meets it. The chopper
       experiment chose the four-state double chop (0.097 nA at worst, schematic).
     - ``pilot_offset``, open.
   * - R30
     - The whole-circuit warm-up was run before the OTA's second stage changed and not repeated.
     - low
     - Rerun on 2026-12-25 on the circuit of commit 5ea4e49: within 0.49, 0.72 and 0.79 nA at typical, slow and
       fast over five samples. A first rerun found the RTL in d_cosim counting a slow clock edge twice,
       which a clock bridge with one threshold fixed. The 60 runs take 140 minutes of CPU, so the bench
       has no row.
     - ``make warmup``, outside CI, listed as ``warmup_top``.
   * - R31
     - ``bias_start``, ``bias_restart`` and ``dac_dc`` loaded the bias outputs with single diodes.
     - medium
     - ``bias_start`` loads IB_CORE with the core (ZERO high), IB_OTA and VREF with the integrator in reset and
       IB_DAC with the trim DAC. On those loads a ``bias_restart`` run took 13 minutes at fast and a
       ``dac_dc`` sample 1 to 3 minutes, so both keep their earlier loads.
     - ``bias_start`` (19.1, 22.4 and 15.8 us), listed as ``bias_bench_loads``.
   * - R32
     - Matched signal nets of the core routed side by side in alphabetical channels.
     - medium
     - Belongs to the redrawn chopped core.
     - Open, ``chopped_core``.
   * - R33
     - The loop-bias mirror of each squarer and the input cancellers run at unequal drain voltages.
     - medium
     - MP's drain passes through two lvt 8/1 cascodes gated from the loop nodes a and b, so it follows MQA and
       MQB within 21 mV (copy ratio 1.0015 at slow, against 0.988). The cancellers and the pmos master
       have cascodes on vcp, and every copy of the master sits at 0.247 to 0.255 V at slow.
     - ``linearity`` and ``bias_loop_pole`` on the extracted core, in the CI run (see the README).
   * - R34
     - The VREF divider and the restart source carried 0.1 nA at slow, and VREF's settling was not read.
     - medium
     - The divider is two pfet_01v8_lvt units of 0.42/20 in series per half and M23 copies its upper half:
       44.9, 10.9 and 106.5 nA at typical, slow and fast. ``bias_start`` prints ``vref_settle_us``.
     - The project's row ``vref_settle`` (at most 50 us): 17.3, 23.4 and 18.6 us (``bias_start``, no mismatch).
   * - R35
     - Size notes that the numbers contradict.
     - low
     - The bias block's changed devices carry their real currents per corner. MIB's note says moderate
       inversion at slow, MNI's gives 39.3 mV of swing at slow and 42.5 mV in the worst mismatch sample,
       and the layout note says that each squarer's devices stand in a block of their own, not interleaved.
     - Reading.
   * - R36
     - Gain-setting parts of squarers 2 and 3 not matched in the layout.
     - medium
     - Belongs to the redrawn chopped core.
     - Open, ``chopped_core``.
   * - R37
     - A supply step after calibration moved the offset by 3.3 nA/V, because SUM follows VREF at VDD/2.
     - medium
     - A row of the project's own. The cause was the uncascoded output fold MFO (+0.33/-0.31 nA for -/+10% at
       typical) and output reference MREF (+0.28/-0.23 nA), and then the loop-bias mirror (R33). The
       fold's diodes and outputs have lvt 4/0.5 cascodes gated from the fold node, MREF and the pmos
       master lvt 8/1 cascodes on vcp. The bench holds the trim DAC at code 32, so a sample near -30 nA of
       untrimmed offset would read more than at its calibrated code.
     - ``supply_step`` (at most 0.5 nA, five samples, every corner), in the CI run (see the README).
   * - R38
     - A clean-clone CI took 230 minutes of CPU on eight cores.
     - high
     - The whole-circuit deck runs with trtol at its default, KLU and gear, and its clock drives the logic's
       bridge alone with 50 ns edges under a 200 ns step limit (about 60,400 to 40,600 Newton iterations at
       typical). The core grids are stepped transients, which need no gmin stepping at each point (280 s
       to 51 s). ``core_thd`` and ``integ_overdrive`` take longer steps.
     - The CPU time that ``.ci/run`` prints.
   * - R39
     - The extracted core's offset spread seemed twice the schematic's.
     - medium
     - Thirty samples on each view at typical: sigma 7.73 nA on the schematic and 8.03 nA on the extracted core
       (7.57 nA with another seed), and 8.16 and 8.08 nA after the output stage was cascoded. The lvt
       pfet T copies set about two thirds of the variance and the output fold about one third. The trim
       range at typical covers 3.9 sigma of the extracted view (3.7 of the schematic).
     - ``make offset_spread``, outside CI, listed as ``offset_spread`` against the 6.5 nA budget.
   * - R41
     - READ followed OUT behind 2 us and HOLD behind 0.15 us, and the window was 47.5 us.
     - medium
     - Both comparator inputs behind 80 kOhm of res_high_po and 0.5 pF (0.035 to 0.054 us on READ and 0.036 to
       0.091 us on HOLD with its switch, in reset). Sample and strobe both on falling edges, so the
       window is 48 us in 315 cycles. In integrate mode HOLD's time constant reaches 0.141 us at slow.
     - ``comp_offset`` (-0.105 to +0.095 nA, five samples, every corner), ``ota_loop`` (64.8 degrees, 1.66 us
       at worst), ``logic_tb`` (2426 checks), ``logic_flow``.
   * - R45
     - After an overdrive to the top rail the offset read 0.84 nA falling to 0.40 nA.
     - medium
     - The leakage was the reset switch's lvt pfet (916 pA, 64 pA and 7.3 nA at worst over the swing at
       typical, slow and fast), and with it fixed the clamp's own idle current (38 to 51 pA). The reset
       switch is two halves in series on each side, with the middles tied to the far rail while open. The
       high clamp has a release device on its gate node, and the low clamp is four units of L = 4.
     - The project's row ``rail_leakage`` (at most 10 pA over the whole swing after an overdrive, every
       corner): 0.046, 0.0011 and 3.3 pA (``integ_rail_leak``, schematic). ``integ_recovery`` and
       ``clamp_leakage`` hold. Known-answer tests on level 1 toys cover the bench's figure.
   * - R46
     - RST_N released at bias settling ended calibration on a wrong code; the core rows were measured with a
       kinder source than the stated one.
     - medium
     - The datasheet states a 50 us hold and the core benches' source.
     - Documents only.
