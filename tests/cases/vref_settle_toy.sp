* vref_settle_toy: vref as a single RC with a known time constant, under the node name that the
* vref lines of the bias_start bench read

* a step from level_start to level at tstep through tau; a 1 mV band is reached
* tau * ln(|level - v(tstep)| / 1 mV) after the step
.param level=0.9 level_start=0 tstep=10u tau=3u wander=0

Vstep drive 0 pwl(0 {level_start} 1u {level_start} {tstep} {level_start} {tstep + 1n} {level})
Rvref drive vref_rc 1k
Cvref vref_rc 0 {tau / 1k}

* a slow ramp added in series, for a level that never settles
Bwander vref vref_rc v = {wander} * time
