# wacmul datasheet

wacmul is a four-quadrant current-mode multiplier in SKY130 that calibrates its own output offset at power-up. It is the synchronous pilot-tone detector of a laser driver's bias loop: it multiplies the pilot band of the monitor photodiode's current (IN1) by a pilot reference current (IN2) and integrates the product on a 1 pF capacitor. The product is k·I1·I2 with k = 1/(2·IB) and IB = 200 nA, so ±100 nA on both inputs gives a full-scale product of 25 nA. A 6-bit successive-approximation search of a trim current leaves at most 0.58 nA of offset over every corner and mismatch sample of the sign-off run. The whole IP draws 8.6 uA at typical, logic included.

The core is three up-down translinear squarer loops of nfet_01v8_lvt in weak inversion, with Iout = g(I1 + I2) − g(I1) − g(I2). Each loop feeds its own bias back from its loop sum (Ib = IB − T/2), which makes the square exact for exponential devices. Around it sit a beta-multiplier bias on res_high_po, a two-stage Miller OTA integrator with a clamp and a held reset level, a 6-bit offset-binary trim DAC, a StrongARM comparator and the calibration logic.

## Sources of the figures

Every figure names its view and its run. "Extracted core" means the core from its Magic layout with capacitance extracted, and the bias block, OTA, trim DAC and comparator as xschem schematics with junction areas and estimated wire loads. "Schematic" means all blocks as schematics. "Model" means the real-number SystemVerilog model (`doc/model_records.md`).

Unless a row says otherwise, the figures come from the sign-off run `signoff run signoff/wacmul.toml` of 2026-12-25 and, for the core alone, `signoff run signoff/wacmul_core.toml` of the same day, both in the CI run. The corners are typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high resistors and capacitors) and fast (ff, 1.98 V, 70 C, low resistors and capacitors). Rows with mismatch take five fixed-seed samples at each corner. Min and max are over the three corners, and over the mismatch samples where the row has them. Typ is the typical corner without mismatch.

## Pins

The top level `wacmul` (`spice/wacmul.spice`) and the calibration logic `wacmul_cal` (`rtl/wacmul_cal.sv`) are placed side by side. Every digital input of `wacmul` enters through a sky130_fd_sc_hd__buf_2, and COMP leaves through one.

| pin | block | direction | level |
|---|---|---|---|
| VDD, VSS | wacmul | supply | 1.62 to 1.98 V |
| IN1 | wacmul | current input | ±100 nA at the input level VIN |
| IN2 | wacmul | current input | ±100 nA at VIN |
| OUT | wacmul | analog output | integrator output, reset to VREF (0.81 V slow, 0.90 V typical, 1.00 V fast), 0.3 V to VDD − 0.3 V |
| ZERO | wacmul | digital input | high: both inputs steered into dummies at VIN |
| INT_RST | wacmul | digital input | high: integrator reset |
| SAMPLE | wacmul | digital input | high: hold capacitor follows OUT |
| CLK_COMP | wacmul | digital input | rising edge strobes the comparator |
| HALF | wacmul | digital input | high: adds half an LSB of trim |
| TRIM5 to TRIM0 | wacmul | digital input | trim code, offset binary |
| COMP | wacmul | digital output | high: OUT above the held reset level at the last strobe |
| clk | wacmul_cal | input | 1 MHz |
| rst_n | wacmul_cal | input | low: reset, held low by the system for at least 50 us after VDD has reached its final level (Calibration) |
| comp | wacmul_cal | input | from COMP |
| trim[5:0], zero, half, int_rst, sample, comp_clk | wacmul_cal | outputs | to the pins of the same names |
| done | wacmul_cal | output | high once the search has ended |
| comp_invalid | wacmul_cal | output | high until reset if the comparator was read as unknown |

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| each input | ±100 nA |
| clock | 1 MHz, 5 ns edges |
| input source | photodiode of 100 MOhm and 1 pF on IN1, reference of 100 MOhm and 0.2 pF on IN2, returned to VIN |

The inputs sit at VIN, which is 0.531 V at typical, 0.559 V at slow and 0.496 V at fast, within ±1.5 mV under mismatch. Over ±100 nA on both inputs VIN moves by at most 31.6 mV at typical and 39.8 mV at slow (`core_dc`, extracted core, mismatch samples included). The source's return must sit at VIN, because its shunt resistance otherwise carries a current that calibration cannot tell from the signal. The bench returns the sources to 0.53 V at every corner, and its shunt currents are 0.01 nA at typical, 0.29 nA at slow and −0.34 nA at fast (`top`). They are the same during calibration and in operation, so calibration removes them.

## Performance

The figures come from the CI run of 2026-12-25 (`signoff run` on both configurations, five fixed-seed samples at each corner where matching matters). The core's output stage, loop-bias mirrors and cancellers gained cascodes in that run, and the kit draws mismatch in the order of the netlist, so the samples are other draws than those of earlier runs.

| row | limit | min | typ | max | view | run |
|---|---|---|---|---|---|---|
| linearity error from the best-fit k·I1·I2 | ≤ 3 %FS | 0.53 | 0.89 | 1.69 | extracted core | core_dc |
| linearity error, core alone with IB from a bench source | ≤ 3 %FS | 0.82 | 0.87 | 1.35 | extracted core | core_alone |
| gain k, times 400 nA | 0.65 to 1.35 | 0.766 | 0.997 | 1.227 | extracted core | core_dc |
| THD, 100 nA at 20 kHz on IN1, 100 nA on IN2 | ≤ 3 % (1.5 % typical, stretch) | 0.73 | 0.81 | 1.11 | extracted core | core_thd |
| bandwidth of the product at slow and 70 C | ≥ 200 kHz | | | 338 | extracted core | core_ac |
| offset after calibration, magnitude | ≤ 1.5 nA (0.75 nA typical, stretch) | 0.003 | | 0.528 | extracted core | top |
| offset before trim (reported) | | −19.9 | | −3.7 | extracted core | top |
| calibration | ≤ 320 cycles | 315 | 315 | 315 | extracted core | top |
| pilot detection error, typical | ≤ 6 %FS | | 0.81 | | extracted core | top |
| pilot detection error | ≤ 13 %FS | 0.81 | 0.81 | 5.96 | extracted core | top |
| supply current in operation, logic included | ≤ 12 uA at typical | | 8.57 | | extracted core, routed logic from the run | top |
| integrator phase margin, worse of integrate and reset | ≥ 55° | 64.3 | 65.4 | 67.4 | schematic | ota_loop |
| bias start-up to 2% | ≤ 50 us | 15.8 | 19.2 | 22.4 | schematic | bias_start |
| model against the transistors on the DC product | ≤ 3 %FS | 0.049 | 0.095 | 0.218 | model and extracted core | model_dc |
| logic bench failures, checks | 0 failures, ≥ 64 checks | | 0, 2426 | | RTL and model | logic_tb |
| unknown outputs after reset | 0 | | 0 | | RTL | logic_reset |
| detailed-route violations | 0 | | 0 | | routed logic | logic_flow |
| setup slack, slow and fast, 5% derate | ≥ 0 ns | | 296.7 | | routed logic | logic_flow |
| hold slack, slow and fast, 5% derate | ≥ 0 ns | | 0.299 | | routed logic | logic_flow |

The core rows (`core_dc`, `core_alone`, `core_thd`, `core_ac`) drive each input through 1 GOhm and 0.2 pF returned to 0.53 V, not through the source of the Operating conditions. With the photodiode of 100 MOhm and 1 pF on IN1 the bandwidth from IN1 is lower, and the THD and the linearity error are higher, than these rows give. Only the whole-circuit benches (`top`, `warmup_top`) drive IN1 from that photodiode, and they print none of these three figures. The gain follows IB, which is PTAT: IB is 163 nA at slow, 199 nA at typical and 257 nA at fast (`bias_start`). The offset after calibration includes the read path and the mismatch of every block. The pilot detection error compares the integrated product of 40 nA at 20 kHz on IN1 and 100 nA on IN2 over one pilot period in phase and one in anti-phase with the ideal 5 nA. Its worst value without mismatch is 5.96 %FS at fast, where the gain sits 23% below nominal. The supply current is the analog current of the whole-circuit run plus the logic's. The run carries the routed gate netlist of the logic in d_cosim, in the kit's functional cell models, and dumps its activity from 1 us after DONE to the end of the run, and `top` reads OpenSTA's power of the routed netlist with its parasitics and that activity at the typical Liberty corner. At typical the analog part is 8.27 uA and the logic's 0.21 uA (`signoff sim signoff/wacmul.toml top --corner typical --samples 0`).

Rows of the project's own:

| row | limit | min | typ | max | view | run |
|---|---|---|---|---|---|---|
| offset with the pilot reference on, under mismatch | ≤ 0.5 nA | 0.025 | | 1.39, not met | extracted core | top |
| read-path decision offset at SUM, under mismatch | ±0.3 nA | −0.175 | | 0.095 | schematic | comp_offset |
| gain under mismatch | 0.65 to 1.35 | 0.688 | | 1.286 | extracted core | core_dc |
| linearity under mismatch (stretch) | ≤ 3 %FS | 11.9 | | 39.2, not met | extracted core | core_dc |
| THD under mismatch (stretch) | ≤ 3 % | 1.10 | | 3.09, not met | extracted core | core_thd |
| rise of the product above its low-frequency gain | ≤ 1 dB | 0.19 | 0.24 | 0.33 | extracted core | core_ac |
| bias-loop pole against the signal path's | ≥ 0.5 | 0.997 | 1.013 | 1.013 | extracted core | bias_loop |
| trim DAC DNL, under mismatch | ≤ 0.3 LSB | 0.092 | | 0.209 | schematic | dac_dc |
| HALF step, under mismatch | 0.45 to 0.55 LSB | 0.495 | | 0.528 | schematic | dac_dc |
| bias restart after a dip to 0 V, to 1 V, or a stopped loop | ≤ 50 us | 10.9 | 12.8 | 20.4 | schematic | bias_restart |
| integrator recovery after 40 us of overdrive | ≤ 5 us | 1.67 | 2.16 | 2.98 | schematic | integ_overdrive |
| clamp leakage into SUM at the ends of the used swing | ≤ 10 pA | 0.0001 | 0.0050 | 0.57 | schematic | integ_overdrive |
| leakage into SUM over the whole swing after an overdrive | ≤ 10 pA | 0.001 | 0.046 | 3.35 | schematic | integ_rail_leak |
| integrator settling inside the reset | ≤ 2.5 us | 1.25 | 1.50 | 1.71 | schematic | ota_loop |
| VREF settled to 1 mV after start-up | ≤ 50 us | 17.3 | 17.3 | 23.4 | schematic | bias_start |
| offset change after a 10% supply step, under mismatch | ≤ 0.5 nA | 0.014 | | 0.393 | extracted core | supply_step |

The whole circuit, calibrated at 0 C and read at 70 C with the code it found, and the reverse, ends within 0.10 to 0.49 nA at typical, 0.05 to 0.72 nA at slow and 0.25 to 0.79 nA at fast over five samples at each corner (`make warmup`, extracted core, 2026-12-25, on the circuit of commit 5ea4e49). This bench has no row, so sign-off does not run it.

The offset with the pilot reference on is the mean of the in-phase and anti-phase pilot windows less the quiet offset. It comes from the square of the reference, which reaches the output through squarers 2 and 3 with gains that differ under mismatch, so calibration at zero input does not see it. It reaches 1.39 nA at slow in the CI run's draws, and the row stays open until the chopped core is built. The three attempts on the static core are recorded in `doc/attempts/`. The experiment on the schematic reads at most 0.097 nA with the four-state double chop (`doc/design_notes.md`). Linearity and THD under mismatch are stretch rows because terms linear in one input (feedthrough) and the second harmonic come from copy mismatch that calibration at zero input cannot remove (`doc/design_notes.md`).

## Feedthrough and offset

| figure | typical | slow | fast | run |
|---|---|---|---|---|
| feedthrough of IN1 at 100 nA, % of full scale, nominal | 0.14 | 0.17 | 0.11 | core_dc |
| feedthrough of IN1, under mismatch | 1.8 to 24.5 | 1.6 to 26.0 | 1.8 to 21.6 | core_dc |
| feedthrough of IN2, under mismatch | 2.1 to 15.3 | 2.0 to 16.3 | 2.1 to 13.5 | core_dc |
| core offset at zero input, under mismatch (nA) | −14.2 to 17.0 | −12.7 to 15.3 | −16.2 to 18.4 | core_dc |

Feedthrough is the part of the output linear in one input alone at full scale, in % of the 25 nA product, on the extracted core. A pilot band with no DC component integrates it away over whole pilot periods. The core's offset at zero input had a sigma of 7.7 nA on the schematic and 8.0 nA on the extracted core over thirty samples at typical (`make offset_spread`, run on the core before its output stage was cascoded and not repeated since), above the plan's 6.5 nA, which leaves the trim range about 3.8 sigma wide.

## Trim DAC

| figure | typical | slow | fast |
|---|---|---|---|
| ILSB, under mismatch (nA) | 0.964 to 1.034 | 0.881 to 0.951 | 1.082 to 1.152 |
| trim range at code 0 (nA) | −33.8 to −30.6 | −31.2 to −28.0 | −37.6 to −34.3 |
| trim range at code 63 with HALF (nA) | 30.6 to 32.8 | 28.0 to 30.2 | 34.4 to 36.8 |

ILSB follows 1/R of the bias block's temperature-flat reference, as the offset before trim does, so the range covers about the same number of sigmas at every corner. The narrowest range is −28.0 to +28.0 nA at slow (`dac_dc`, schematic, five samples at each corner). From 0 to 70 C the full-scale trim current drifts by −0.7 to −3.5%, against +19 to +21% for the core's IB.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise is an estimate from `.noise` on the core and trim DAC at code 32, with 100 nA on IN2 and the summing node held (`core_noise`, extracted core, run by `make plots`, 2026-12-25).

| figure | typical | slow | fast |
|---|---|---|---|
| current noise at SUM, 1 kHz (pA/√Hz) | 1.50 | 1.39 | 1.66 |
| current noise at SUM, 20 kHz (pA/√Hz) | 1.02 | 0.93 | 1.14 |
| rms from 100 Hz to 10.4 kHz (pA) | 125 | 115 | 138 |

The band from 100 Hz to 10.4 kHz is the noise bandwidth, 1/(2T), of one 48 us calibration window, whose sampled reset level removes slower noise. The 0.125 nA rms it gives is a decision noise at each bit of about an eighth of an LSB, which spreads the offset after calibration only for offsets within a fraction of an LSB of a code boundary.

## Calibration

At power-up RST_N must stay low for at least 50 us after VDD has reached its final level (`top` releases it 50.5 us after the end of a 10 us ramp). A release as soon as the bias alone has settled fails calibration, because the core's output and the trim current settle later than the bias. After the release wacmul_cal holds ZERO high, which steers both inputs into dummies at VIN, and searches the six trim bits from the MSB.

| step | cycles | action |
|---|---|---|
| start | 3 | ZERO high, code 32 |
| each bit | 3 + 48 + 1 | INT_RST high for three cycles with SAMPLE, SAMPLE falls half a cycle after INT_RST, 48 us of integration to a strobe on the falling clock edge, and the bit is kept when OUT ends above the held reset level |
| handover | | HALF high, ZERO low, DONE high, clock to the search stopped |

The search takes 315 cycles. It ends on the largest code that still leaves a negative net current at SUM, and HALF then centres the residual on ±ILSB/2. An unknown comparator output drops the bit and sets COMP_INVALID, and an unused state of the sequencer restarts the search.

![Calibration in the whole-circuit run at typical, extracted core](calibration_trace.png)

Over 200 mismatch seeds at each corner the model ends every seed within 0.89 nA (`make records`). A normal tail with the measured sigma of the offset before trim puts about 0.8% of parts beyond the trim range.

![Offset after calibration over 200 seeds at each corner, model](residual_histogram.png)

## Curves

![DC transfer family, extracted core, typical](dc_family.png)

![THD spectrum, extracted core, typical](thd_spectrum.png)

![Product response, extracted core](core_bode.png)

The product's −3 dB frequency is 381 kHz at typical, 349 kHz at slow and 408 kHz at fast, and 338 kHz at slow and 70 C (`core_ac`, extracted core, CI run of 2026-12-25), with 1 GOhm and 0.2 pF on each input. With the photodiode of the Operating conditions on IN1 the bandwidth from IN1 is lower.

![Integrator loop gain, slow corner, schematic](integrator_loop.png)

The integrator's loop crosses over at 2.0 MHz at slow, 2.6 MHz at typical and 3.5 MHz at fast (`ota_loop`). The OTA draws 2.1 to 3.5 uA.

![Pilot on IN1 with a laser bias loop closed, model](pilot_loop.png)

## Calibration logic

The logic has 186 cells on sky130hd in a core of 3,716 um² after the stock OpenROAD flow (`logic_flow`). Its setup slack is 296.7 ns at the slow corner (ss, 100 C, 1.60 V) and its hold slack 0.215 ns at the fast corner (ff, −40 C, 1.95 V), each with a 5% derate. It draws 2.61 uW during the search at 1 MHz and 0.37 uW after DONE at typical.

## Layout and schematics

The core is 80,033 um², 288.8 by 277.1 um (`signoff run signoff/wacmul_core.toml`), with the twelve loop devices in common centroid. DRC is clean and LVS matches.

![Core layout](wacmul_core_layout.png)

The schematics are drawn by `make schematic_pngs`.

| cell | drawing |
|---|---|
| wacmul_core | ![wacmul_core](schematics/wacmul_core.png) |
| wacmul_squarer | ![wacmul_squarer](schematics/wacmul_squarer.png) |
| wacmul_input | ![wacmul_input](schematics/wacmul_input.png) |
| wacmul_bias | ![wacmul_bias](schematics/wacmul_bias.png) |
| wacmul_ota | ![wacmul_ota](schematics/wacmul_ota.png) |
| wacmul_dac | ![wacmul_dac](schematics/wacmul_dac.png) |
| wacmul_comp | ![wacmul_comp](schematics/wacmul_comp.png) |
