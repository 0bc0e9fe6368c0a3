# wacmul

wacmul is a self-calibrating, microwatt, four-quadrant current-mode translinear multiplier in SKY130. It is the pilot-tone detector in the bias loop of a laser driver: it multiplies the pilot band of the monitor-photodiode current (IN1) by a pilot reference current (IN2), each up to ±100 nA, and integrates the product on a 1 pF capacitor. The gain is k = 1/(2·IB) with IB = 200 nA, so the full-scale product is 25 nA. At power-up a successive-approximation search sets a 6-bit trim current that cancels the output offset to within 1.5 nA.

The core is three up-down translinear squarer loops of nfet_01v8_lvt in weak inversion, with Iout = g(I1 + I2) − g(I1) − g(I2). Each loop's bias is fed back from its own output (Ib = IB − T/2), which makes the loop sum T = IB + Ix²/(4·IB) exact for exponential devices. A loop with a fixed bias would be 6% of full scale nonlinear by its own equations.

```
 IN1 ──┐                                            INT_RST
 IN2 ──┤  wacmul_core              SUM  ┌────────────┴────────┐
 ZERO ─┤  3 squarer loops   ──OUT──┬────┤ wacmul_integ         ├── OUT ──┬──> loop error
 IB ───┘  Ib = IB − T/2            │    │ OTA, 1 pF, reset,    │         │
                                   │    │ clamp, hold of the   ├─ HOLD ──┤
                                   │    │ reset level          │    wacmul_comp ── COMP
                  wacmul_dac ──────┘    └─────────VREF─────────┘    StrongARM, OUT vs HOLD
                  TRIM[5:0], HALF                                        │
 wacmul_bias ── IB_CORE, IB_OTA, IB_DAC, VREF        wacmul_cal <── CLK, RST_N, COMP
                                                     TRIM, ZERO, HALF, INT_RST, SAMPLE,
                                                     COMP_CLK, DONE
```

## Results

The core is drawn in Magic and its rows are simulated on the extracted layout. The bias block, OTA, trim DAC, comparator and integrator are still schematics, so signoff prints every row "on the schematic". Figures come from the sign-off run `signoff run signoff/wacmul.toml` of 2026-12-24 and from `signoff sim` runs of the same benches that day, at the corners of the specification: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high resistors and capacitors) and fast (ff, 1.98 V, 70 C, low ones). Rows with mismatch take five fixed-seed samples at each corner. The worst value over the corners is given.

| row | limit | worst | where | view | run |
|---|---|---|---|---|---|
| linearity error | ≤ 3 %FS | 1.75 %FS | slow | extracted core | core_dc |
| linearity error, core alone | ≤ 3 %FS | 1.50 %FS | slow | extracted core | core_alone, `signoff run signoff/wacmul_core.toml` |
| gain k, times 1/(400 nA) | 0.65 to 1.35 | 0.767 to 1.243 | fast, slow | extracted core | core_dc |
| THD | ≤ 3 % (1.5 % typical, stretch) | 1.11 % (0.83 % typical) | slow | extracted core | core_thd |
| bandwidth, slow at 70 C | ≥ 200 kHz | 348 kHz | slow | extracted core | core_ac |
| offset after calibration | ≤ 1.5 nA (0.75 nA typical, stretch) | 0.59 nA (0.43 nA typical) | fast | extracted core | top |
| offset before trim | reported | −11.7 to +1.2 nA | every corner | extracted core | top |
| calibration | ≤ 320 cycles | 315 cycles | every sample | extracted core | top |
| pilot error, typical | ≤ 6 %FS | 0.83 %FS | typical | extracted core | top |
| pilot error | ≤ 13 %FS | 6.17 %FS | slow | extracted core | top |
| supply current, typical | ≤ 12 uA | 7.65 uA | typical | extracted core | top |
| integrator phase margin | ≥ 55° | 64.1° | fast | schematic | ota_loop |
| bias start-up | ≤ 50 us | 18.6 us | slow | schematic | bias_start |

Rows of the project's own:

| row | limit | worst | where | run |
|---|---|---|---|---|
| bias restart after a dip or a stopped loop | ≤ 50 us | 35.2 us | slow | bias_restart |
| integrator recovery after 40 us of overdrive | ≤ 5 us | 2.87 us | slow | integ_overdrive |
| clamp leakage into SUM | ≤ 10 pA | 0.86 pA | fast | integ_overdrive |
| integrator settling inside the reset | ≤ 2.5 us | 1.92 us | typical | ota_loop |
| read-path offset at SUM, with mismatch | ±0.3 nA | −0.165 nA | slow | comp_offset |
| trim DAC DNL, with mismatch | ≤ 0.3 LSB | 0.21 LSB | slow | dac_dc |
| HALF step, with mismatch | 0.45 to 0.55 LSB | 0.488 to 0.533 LSB | slow | dac_dc |
| offset after a 0 to 70 C warm-up, and back | ≤ 1.5 nA | 1.15 nA | slow | cal_warmup |
| product peaking | ≤ 1 dB | 0.25 dB | typical | core_ac, extracted core |
| bias-loop pole against the signal path's | ≥ 0.5 | 0.96 | slow | bias_loop, extracted core |
| gain under mismatch | 0.65 to 1.35 | 0.718 to 1.274 | fast, slow | core_dc, extracted core |
| THD under mismatch (stretch) | ≤ 3 % | 4.41 %, not met | slow | core_thd, extracted core |
| linearity under mismatch (stretch) | ≤ 3 %FS | 37.0 %FS, not met | slow | core_dc, extracted core |
| offset with the pilot reference on | ≤ 0.5 nA | 0.90 nA, not met in 4 of 15 samples | slow | top, extracted core |

The input level VIN is 0.53 V at typical, 0.56 V at slow and 0.50 V at fast, and moves by at most 39.3 mV over ±100 nA (core_dc, nominal). ILSB is 0.97 to 1.00 nA at typical, 0.89 to 0.92 nA at slow and 1.09 to 1.12 nA at fast over five samples, and at slow the trim range is −27.7 to +27.8 nA at its narrowest (dac_dc).

The calibration logic is placed and routed by the stock OpenROAD flow on sky130hd (`flow/`), and the logic_flow bench times the routed layout with its extracted parasitics, one corner at a time with a 5% derate, at ss, 1.60 V, 100 C and at ff, 1.95 V, −40 C, which bracket the specification's range. Its figures come from `signoff sim signoff/wacmul.toml logic_flow --corner typical`:

| figure | limit | value | where |
|---|---|---|---|
| detailed-route violations | 0 | 0 | routed layout |
| setup slack | ≥ 0 | 296.7 ns | ss, 1.60 V, 100 C |
| hold slack | ≥ 0 | 0.215 ns | ff, 1.95 V, −40 C |
| power during the search, 1 MHz, data activity 0.1 | reported | 2.61 uW | typical |
| power after DONE, clock still running at the gate | reported | 0.372 uW | typical |
| leakage, clock stopped | reported | 0.85 nW | typical |

The block has 186 cells on a core of 3716 um².

The real-number model, the logic's self-checking bench and its reset test are not built yet, and one row of the project's own and two of its stretch rows are not met, so the verdict is SIGNOFF OPEN. Every open item is listed in `signoff/pending`. `doc/design_notes.md` keeps the failures met on the way and the crossing-corner table, and `doc/design_review.rst` the review findings with the run that covers each.

## Blocks

| block | view | file |
|---|---|---|
| wacmul_core | xschem, drawn | `xschem/wacmul_core.sch` with `wacmul_squarer.sch` (three times) and `wacmul_input.sch` (twice) |
| wacmul_core layout | Magic | `layout/wacmul_core.tcl`, picture in `doc/wacmul_core_layout.png` |
| wacmul_bias | xschem, drawn | `xschem/wacmul_bias.sch` |
| wacmul_ota | xschem, drawn | `xschem/wacmul_ota.sch` |
| wacmul_dac | xschem, drawn | `xschem/wacmul_dac.sch` |
| wacmul_comp | xschem, drawn | `xschem/wacmul_comp.sch` |
| wacmul_integ | SPICE, hand-written | `spice/wacmul_integ.spice` |
| wacmul | SPICE, hand-written | `spice/wacmul.spice` |
| wacmul_cal | SystemVerilog | `rtl/wacmul_cal.sv` |

Every leaf schematic is drawn with wires and titled sections, and the core's layout follows its groups. The DAC's unit arrays are vector instances (such as `MDIODE[1:64]`), which xschem expands into one device line per unit to give each unit its own mismatch draw. Each device carries the reason for its size as a note beside it.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every bench against the specification's limits in `signoff/wacmul.limits.toml` and, for the drawn core, `signoff/wacmul_core.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`. It also needs xschem, ngspice with d_cosim, Icarus Verilog, Magic, netgen, KLayout, Python 3 with NumPy, GNU Make and the sky130A kit under `$PDK_ROOT`, and for the calibration logic Yosys, OpenROAD and the OpenROAD-flow-scripts under `$FLOW_HOME`.

## Commands

The main job, the whole circuit at typical (bias start-up, calibration, then pilot detection), with its five mismatch samples:

    make top

The tests (measurement and logic tests, then `signoff run` whole on the drawn core's configuration and on the whole IP's):

    make check

One whole-circuit run at typical (528 us of simulated time, bias start-up, 315 calibration cycles, then the offset and pilot windows) took about two minutes on one thread (`signoff sim signoff/wacmul.toml top --corner typical --samples 0`). The layout and its picture:

    make layout layout_png

The calibration logic through the OpenROAD flow, with its timing and power, into a folder of its own (about two minutes on two threads):

    python3 flow/logic_flow.py build/flow

The core variants under mismatch that the design notes quote (rotations of the squarers' roles and a sampled canceller, at typical on the schematic, about 15 minutes):

    make experiments
