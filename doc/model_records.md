# Real-number model and its long records

The real-number model in `rtl/` stands in for the analog blocks around the calibration RTL, so that records too long for transistors can run in Icarus. Every current is a `real` in nA, and the core's inputs are normalised to the 100 nA full scale (x = I / 100 nA).

| block | file | equation |
|---|---|---|
| core | `wacmul_core_model.sv` | Iout = OFFSET + FEEDTHROUGH1·x1 + FEEDTHROUGH2·x2 + 25 nA·K_NORM·x1·x2 + EVEN1·x1² + EVEN2·x2² + ODD1·x1²·x2 + ODD2·x1·x2² + CUBE1·x1³ + CUBE2·x2³ + QUARTIC·x1²·x2², through one pole at BANDWIDTH_KHZ |
| trim DAC | `wacmul_dac_model.sv` | Itrim = (code − 32)·ILSB + the code's own error + HALF_LSB·ILSB with HALF |
| integrator | `wacmul_integ_model.sv` | dOUT/dt = −(Iout + Itrim)/C, reset to VREF, clamped 0.3 V from each rail, HOLD follows OUT while SAMPLE is high |
| comparator | `wacmul_comp_model.sv` | at the strobe, OUT − HOLD against an offset, held until the next strobe |
| whole | `wacmul_model.sv` | the four above around `wacmul_cal` itself, ZERO setting both core inputs to exactly zero |

The `model_dc` bench fits the core's eleven terms by least squares at each corner, on the 25 points of the ±100, ±50 and 0 nA grid of a DC sweep of the extracted core with IB from the transistor-level bias block, and takes BANDWIDTH_KHZ from an AC run of the same circuit with 100 nA on IN2. It sweeps the trim DAC through its 64 codes and HALF at zero input for ILSB, HALF_LSB and the 64 code errors. It then runs `wacmul_core_model` in Icarus on the other 56 points of the 25 nA grid and prints the largest difference from the transistors as `agree_pct`. The read-path offset of the comparator model is the current at SUM that `comp_offset` reads, turned into a voltage over the 47.5 us from sample to strobe.

## Agreement

Without mismatch the model agrees with the extracted core within 0.079, 0.094 and 0.041 %FS at typical, slow and fast (`signoff sim signoff/wacmul.toml model_dc --corner typical,slow,fast`, 2026-12-24), against the 3 %FS row. Over ten mismatch samples at each corner (`make records`, below) it agrees within 0.34 %FS at worst (slow), so the eleven terms follow the mismatched core as well.

The model leaves out the core's noise (an estimate from `.noise` is in the datasheet), the OTA's finite gain and recovery from the clamp, the reset switch's injection and the OTA's offset (both cancel against the sampled reset level in the circuit), kickback, and the temperature drift between calibration and use.

## Records

`make records` runs `benches/model_records.py`. It first makes its own transistor runs: `signoff sim signoff/wacmul.toml model_dc --corner typical,slow,fast --samples 10` for the model's parameters at each corner and each sample, and `signoff sim signoff/wacmul.toml comp_offset --corner typical,slow,fast --samples 10` for the read path. The figures below come from the runs of 2026-12-24 with the present circuit (extracted core, the other blocks as schematics).

### Calibration over 200 seeds

At each corner the offset before trim is drawn for each of 200 seeds from a normal distribution with the mean and sigma of the core's offset over the ten transistor samples, the read-path offset from the sigma of the ten `comp_offset` samples, and the trim DAC's code errors from the ten transistor samples in turn. Each seed runs the whole search in the RTL (`benches/model_calibration_tb.sv`), and the residual is the offset plus the trim current after HALF.

| corner | offset before trim, mean and sigma (nA) | read path sigma (nA) | ILSB (nA) | largest offset drawn (nA) | worst residual (nA) | within 1.5 nA | cycles |
|---|---|---|---|---|---|---|---|
| typical | 0.46, 11.84 | 0.065 | 0.986 | 30.3 | 0.607 | 200 of 200 | 315 |
| slow | 1.63, 10.64 | 0.075 | 0.904 | 26.1 | 0.633 | 200 of 200 | 315 |
| fast | −0.76, 13.14 | 0.063 | 1.105 | 34.9 | 0.885 | 200 of 200 | 315 |

![Residual offset over 200 seeds at each corner, model](residual_histogram.png)

Every seed ends within 1.5 nA, but 200 seeds do not reach the tail that the trim range cuts off. The sigma of the offset before trim, 10.6 to 13.1 nA over ten samples, is about twice the 6.5 nA that the plan budgeted, and the trim range of ±31.5 LSB is then only 2.6 to 2.7 sigma wide. For a normal distribution with these figures about 0.8% of parts at each corner would have an offset beyond the range and a residual above 1.5 nA. Ten samples set the sigma to within about ±25%, so the tail lies between roughly 0.1% and 3%. One seed at fast drew 34.9 nA, just past the range, and still ended at 0.1 nA because the range at fast reaches 34.8 nA.

### Pilot detection in the bias loop

`benches/model_pilot_tb.sv` closes a laser bias loop around the model at each corner's nominal parameters. The pilot on IN1 is 40 nA per uA of bias error, in phase with the 100 nA reference on IN2, and the integrator's output corrects the bias by 4 uA per volt below its level at DONE. Both pilots run through calibration, which must zero them, and the loop closes at DONE with 1 uA of bias error. The record runs for 5 ms after DONE.

| corner | trim code | residual offset (nA) | pilot left on IN1 (nA) | pilot that cancels the residual (nA) | settling to 10% of the first error (us) |
|---|---|---|---|---|---|
| typical | 32 | 0.167 | −1.35 | −1.33 | 120 |
| slow | 31 | 0.397 | −2.60 | −2.55 | 110 |
| fast | 33 | 0.149 | −1.55 | −1.56 | 140 |

![Pilot on IN1 with the bias loop closed, model](pilot_loop.png)

The loop settles in about 0.15 ms and then holds for the rest of the 5 ms. It settles where the detected product cancels the residual offset, k·A·100 nA/2 = −residual, so the offset after calibration sets the loop's error floor: 1.3 to 2.6 nA of pilot amplitude, 3 to 7% of the 40 nA pilot, here. The settled pilot agrees with that figure within 2% at every corner, which is the remainder of the product's distortion and of the 40 kHz ripple in the mean.
