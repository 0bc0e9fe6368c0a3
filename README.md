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

The datasheet, `doc/datasheet.md`, gives the pins, the trim range per corner, the noise estimate and the curves. The core is drawn in Magic and its rows are simulated on the extracted layout. The bias block, OTA, trim DAC, comparator and integrator are schematics, so signoff prints every row of `signoff/wacmul.toml` "on the schematic" even where the core in it is extracted. The figures below come from the CI run of 2026-12-25 (`bash .ci/run` on a clean clone of commit 42856a8), which ran `signoff run` on both configurations at the corners of the specification: typical (tt, 1.8 V, 27 C), slow (ss, 1.62 V, 0 C, high resistors and capacitors) and fast (ff, 1.98 V, 70 C, low ones). Rows with mismatch take five fixed-seed samples at each corner. The worst value over the corners is given. The core's output stage, loop-bias mirrors and cancellers gained cascodes in that run, and the kit draws mismatch per device in the order of the netlist, so the samples are other draws than those of earlier runs.

| row | limit | worst | where | view | run |
|---|---|---|---|---|---|
| linearity error | ≤ 3 %FS | 1.69 %FS | slow | extracted core | core_dc |
| linearity error, core alone | ≤ 3 %FS | 1.35 %FS | slow | extracted core | core_alone, `signoff run signoff/wacmul_core.toml` |
| gain k, times 1/(400 nA) | 0.65 to 1.35 | 0.766 to 1.227 | fast, slow | extracted core | core_dc |
| THD | ≤ 3 % (1.5 % typical, stretch) | 1.11 % (0.81 % typical) | slow | extracted core | core_thd |
| bandwidth, slow at 70 C | ≥ 200 kHz | 338 kHz | slow | extracted core | core_ac |
| offset after calibration | ≤ 1.5 nA (0.75 nA typical, stretch) | 0.53 nA (0.44 nA typical) | fast | extracted core | top |
| offset before trim | reported | −19.9 to −3.7 nA | fast, slow | extracted core | top |
| calibration | ≤ 320 cycles | 315 cycles | every sample | extracted core | top |
| pilot error, typical | ≤ 6 %FS | 0.81 %FS | typical | extracted core | top |
| pilot error | ≤ 13 %FS | 5.96 %FS | fast | extracted core | top |
| supply current, typical, logic included | ≤ 12 uA | 8.57 uA | typical | extracted core, routed logic's power from the run's activity | top |
| integrator phase margin | ≥ 55° | 64.3° | fast | schematic | ota_loop |
| bias start-up | ≤ 50 us | 22.4 us | slow | schematic | bias_start |
| model against the transistors, DC product | ≤ 3 %FS | 0.218 %FS | slow | model and extracted core | model_dc |
| logic bench | 0 failures, ≥ 64 checks | 0 failures, 2426 checks | | RTL and model | logic_tb |
| unknown outputs after reset | 0 | 0 | | RTL in Icarus | logic_reset |
| route violations, setup and hold slack | 0, ≥ 0, ≥ 0 | 0, 296.7 ns, 0.299 ns | ss 1.60 V 100 C, ff 1.95 V −40 C | routed logic | logic_flow |

The core rows (`core_dc`, `core_alone`, `core_thd`, `core_ac`) drive each input through 1 GOhm and 0.2 pF returned to 0.53 V. With the photodiode of the datasheet's Operating conditions (100 MOhm and 1 pF) on IN1 the bandwidth from IN1 is lower, and the THD and the linearity error are higher, than these rows give. The supply figure is the analog current of the whole-circuit run plus the logic's. The run carries the routed gate netlist of the flow in d_cosim, in the kit's functional cell models, and `top` reads OpenSTA's power of that netlist, with its parasitics and the activity that the run dumped after DONE, at the typical Liberty corner.

Rows of the project's own:

| row | limit | worst | where | run |
|---|---|---|---|---|
| offset with the pilot reference on | ≤ 0.5 nA | 1.39 nA, not met | slow | top, extracted core |
| offset change after a 10% supply step | ≤ 0.5 nA | 0.39 nA | fast | supply_step, extracted core |
| read-path offset at SUM, with mismatch | ±0.3 nA | −0.175 nA | typical, slow | comp_offset |
| gain under mismatch | 0.65 to 1.35 | 0.688 to 1.286 | fast, slow | core_dc, extracted core |
| linearity under mismatch (stretch) | ≤ 3 %FS | 39.2 %FS, not met | slow | core_dc, extracted core |
| THD under mismatch (stretch) | ≤ 3 % | 3.09 %, not met | slow | core_thd, extracted core |
| product peaking | ≤ 1 dB | 0.33 dB | fast | core_ac, extracted core |
| bias-loop pole against the signal path's | ≥ 0.5 | 0.997 | slow | bias_loop, extracted core |
| trim DAC DNL, with mismatch | ≤ 0.3 LSB | 0.21 LSB | slow | dac_dc |
| HALF step, with mismatch | 0.45 to 0.55 LSB | 0.495 to 0.528 LSB | slow | dac_dc |
| bias restart after a dip or a stopped loop | ≤ 50 us | 20.4 us | slow | bias_restart |
| VREF settled to 1 mV after start-up | ≤ 50 us | 23.4 us | slow | bias_start |
| integrator recovery after 40 us of overdrive | ≤ 5 us | 2.98 us | slow | integ_overdrive |
| clamp leakage into SUM at the ends of the used swing | ≤ 10 pA | 0.57 pA | fast | integ_overdrive |
| leakage into SUM over the whole swing after an overdrive | ≤ 10 pA | 3.35 pA | fast | integ_rail_leak |
| integrator settling inside the reset | ≤ 2.5 us | 1.71 us | slow | ota_loop |

The offset with the pilot reference on is not met. It waits for the chopped core: the experiment on the schematic (`make experiments`, slow and fast, five samples) reads at most 0.097 nA with the four-state double chop. Linearity and THD under mismatch are stretch rows. The figures of the bias, OTA, trim DAC, comparator and integrator rows are on their schematics, with estimated wire loads. The real-number model's long records are in `doc/model_records.md`, the failures met on the way in `doc/design_notes.md`, and the review findings with the run that covers each in `doc/design_review.rst`.

### CI and release check

The CI run above took 791 s of wall time and 5394 s (89 minutes) of CPU time on eight cores, within the 150 minutes in which a machine with two cores finishes inside CI's limit. `.ci/run` prints both at its end. The eighteen whole-circuit runs of `top` took about 150 s of CPU each in it. A later CI run on a clean clone of commit f13a008, whose changes from 42856a8 are in documents and one bench comment only, printed for every row of `signoff/wacmul.toml` the same worst value as the tables above, to their digits (the core configuration's rows were not compared), and took 2162 s of wall time and 14840 s (247 minutes) of CPU time, over the 150 minutes. It ran on a slower host of the same kind, where `signoff sim signoff/wacmul.toml integ_rail_leak --corner typical` took 52.3 s of CPU (user and system) against about 20 s on the first host. On a host of that speed a whole run exceeds the CPU budget. `signoff/wacmul_core.toml` ends SIGNOFF PASS. `signoff/wacmul.toml` ends SIGNOFF OPEN, with 31 of its 32 items met, the three planted faults caught, and the one open row above listed in `signoff/pending`. No row stands as out of reach. `signoff run --release` was not run on this state, which has an open row, so wacmul is not signed off.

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
| wacmul_cal | SystemVerilog | `rtl/wacmul_cal.sv` with `rtl/wacmul_clock_gate.sv` |
| real-number model | SystemVerilog, `real` | `rtl/wacmul_model.sv` with the core, trim DAC, integrator and comparator models beside it |
| logic flow | OpenROAD-flow-scripts, sky130hd | `flow/` |

Every leaf schematic is drawn with wires and titled sections, and the core's layout follows its groups. The DAC's unit arrays are vector instances (such as `MDIODE[1:64]`), which xschem expands into one device line per unit to give each unit its own mismatch draw. Each device carries the reason for its size as a note beside it.

## Tools

The project needs `signoff`, the sign-off command installed on this machine, which judges every bench against the specification's limits in `signoff/wacmul.limits.toml` and, for the drawn core, `signoff/wacmul_core.limits.toml`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every miss is listed in `signoff/pending`. It also needs xschem, ngspice with d_cosim, Icarus Verilog, Magic, netgen, KLayout, Python 3 with NumPy, GNU Make and the sky130A kit under `$PDK_ROOT`, and for the calibration logic Yosys, OpenROAD, OpenSTA (`sta`) and the OpenROAD-flow-scripts under `$FLOW_HOME`. `make all` runs the flow, because the whole-circuit bench simulates the routed gate netlist in d_cosim and reads its power with OpenSTA. The datasheet's plots need Matplotlib (`PLOT_PYTHON`, the system's Python 3 by default) and `rsvg-convert` (Debian's librsvg2-bin), which CI does not use.

## Commands

The main job, the whole circuit at typical (bias start-up, calibration, then pilot detection), with its five mismatch samples:

    make top

The tests (measurement and logic tests, then `signoff run` whole on the drawn core's configuration and on the whole IP's):

    make check

One whole-circuit run at typical (528 us of simulated time, bias start-up, 315 calibration cycles, then the offset and pilot windows) takes about 150 s of CPU: the six runs at typical, three side by side, took 907 s of CPU together with the leakage bench of about 20 s (`signoff sim signoff/wacmul.toml top integ_rail_leak --corner typical -j 3`). The layout and its picture:

    make layout layout_png

The calibration logic through the OpenROAD flow, with its timing and power, into a folder of its own (about two minutes on two threads):

    python3 flow/logic_flow.py build/flow

The logic's self-checking bench around the real-number model and its reset test, as sign-off runs them:

    make logic

The model's long records, calibration over 200 seeds and 5 ms of pilot detection at every corner, with their own transistor runs for the parameters (about 30 minutes on six threads, `doc/model_records.md`):

    make records

The whole circuit calibrated at 0 C and read at 70 C with the same code, and the reverse, five samples at every corner (about 90 minutes on two threads):

    make warmup

The datasheet's curves from runs of the sign-off benches, and the schematics drawn to PNG:

    make plots schematic_pngs

The core variants under mismatch that the design notes quote (rotations of the squarers' roles and a sampled canceller at typical, and the chopping schemes at slow and fast with five samples, on the schematic, about 80 minutes):

    make experiments

The core's offset at zero input over thirty mismatch samples at typical, on the schematic and on the extracted core (`doc/design_notes.md`):

    make offset_spread
