* wacmul whole circuit, calibration then pilot detection

.param vin_level = 0.53
.include spice/wacmul_integ.spice
.include spice/wacmul.spice

* supplies
Vdd_ip vdd 0 pwl(0 0 10u {vdd})

Xdut vdd 0 in1 in2 out clk_comp comp zero int_rst sample half trim5 trim4 trim3 trim2 trim1 trim0 wacmul

* photodiode on IN1 and pilot reference on IN2, both returned to VIN
Vin vin 0 {vin_level}
Bpd vin in1 I = 40n*sin(2*pi*20k*(time-2u))*((time>2u && time<377u) || (time>=427u && time<527u) ? 1 : 0)
Rpd in1 vin 100meg
Cpd in1 vin 1p
Bpilot vin in2 I = 100n*sin(2*pi*20k*(time-2u))*((time>2u && time<377u) || (time>=427u && time<477u) ? 1 : (time>=477u && time<527u) ? -1 : 0)
Rpilot in2 vin 100meg
Cpilot in2 vin 0.2p

* stimulus schedule for the measurement: 1 quiet, 2 in phase, 3 anti-phase, 4 end
Bphase phase 0 V = (time>=377u ? 1 : 0) + (time>=427u ? 1 : 0) + (time>=477u ? 1 : 0) + (time>=527u ? 1 : 0)

* 1 MHz clock into the logic's bridge alone, 50 ns edges, crossing mid-level on each whole microsecond
* Sharp edges through a kit inverter, with a 100 ns step limit, took half as many Newton iterations
* again as this clock with a 200 ns limit.
Vclk clk 0 pulse(0 {vdd} 975n 50n 50n 450n 1u)

* reset released 50.5 us after the end of the supply ramp (the datasheet asks for at least 50 us),
* half a cycle from a clock edge
Vrst rst_n 0 pwl(0 0 60.5u 0 60.505u {vdd})

* calibration logic in d_cosim, the routed gate netlist in the kit's cell models
* one threshold for the clock, which a 50 ns edge would otherwise carry through unknown, and the RTL
* takes 0 to unknown to 1 as two rising edges
Aclk_bridge [clk] [d_clk] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)
Aadc [rst_n comp] [d_rst_n d_comp] adc_logic
.model adc_logic adc_bridge(in_low={vdd/3} in_high={2*vdd/3} rise_delay=1n fall_delay=1n)
Acal [d_clk d_rst_n d_comp] [d_comp_invalid d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_zero d_half d_int_rst
+ d_sample d_comp_clk d_done] cal
.model cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/wacmul_cal_gates"]
Adac [d_comp_invalid d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_zero d_half d_int_rst d_sample d_comp_clk
+ d_done] [comp_invalid trim5 trim4 trim3 trim2 trim1 trim0 zero half int_rst sample clk_comp done] dac_logic
.model dac_logic dac_bridge(out_low=0 out_high={vdd} t_rise=2n t_fall=2n)

* copy of the integrator capacitor, ramped to read its value at this corner
Xcap_probe cap_probe 0 sky130_fd_pr__cap_mim_m3_1 W={integ_cap_w} L={integ_cap_l} MF=1
Vcap_probe cap_probe 0 pwl(0 0 1u 1)

.save v(out) v(xdut.vref) v(xdut.hold) v(sample) v(rst_n) v(clk) v(int_rst) v(clk_comp) v(done) v(zero) v(half)
+ v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(in1) v(in2) v(vin) v(phase) v(cap_probe)
+ i(vdd_ip) i(vcap_probe)

.options klu method=gear

.control
* XSPICE cuts trtol to 1 for the d_cosim devices, which doubles the run time. Back at ngspice's own
* default of 7, no figure of the typical run moved by more than 4 pA.
set xtrtol=7
set wr_singlescale
set wr_vecnames
tran 20n 528u 0 200n
wrdata top.dat v(out) v(xdut.vref) v(xdut.hold) v(sample) v(rst_n) v(clk) v(int_rst) v(clk_comp) v(done) v(zero) v(half) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(in1) v(in2) v(vin) v(phase) v(cap_probe) i(vdd_ip) i(vcap_probe)
.endc

.end
