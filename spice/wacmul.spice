* wacmul top level

.subckt wacmul VDD VSS IN1 IN2 OUT CLK_COMP COMP ZERO INT_RST SAMPLE HALF TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0

* bias and reference
Xbias VDD VSS ib_core ib_ota ib_dac vref wacmul_bias

* multiplier core into the summing node
Xcore VDD VSS IN1 IN2 zero_buf ib_core sum wacmul_core

* integrator
Xinteg VDD VSS vref sum OUT int_rst_buf sample_buf hold ib_ota wacmul_integ

* trim dac into the summing node
Xdac VDD VSS trim5_buf trim4_buf trim3_buf trim2_buf trim1_buf trim0_buf half_buf ib_dac sum wacmul_dac

* comparator, OUT against its sampled reset level
Xmatch VSS OUT read wacmul_integ_match
Xcomp VDD VSS read hold clk_comp_buf comp_raw wacmul_comp

* logic interface
Xbuf_zero ZERO VSS VSS VDD VDD zero_buf sky130_fd_sc_hd__buf_2
Xbuf_rst INT_RST VSS VSS VDD VDD int_rst_buf sky130_fd_sc_hd__buf_2
Xbuf_sample SAMPLE VSS VSS VDD VDD sample_buf sky130_fd_sc_hd__buf_2
Xbuf_half HALF VSS VSS VDD VDD half_buf sky130_fd_sc_hd__buf_2
Xbuf_clk CLK_COMP VSS VSS VDD VDD clk_comp_buf sky130_fd_sc_hd__buf_2
Xbuf_trim5 TRIM5 VSS VSS VDD VDD trim5_buf sky130_fd_sc_hd__buf_2
Xbuf_trim4 TRIM4 VSS VSS VDD VDD trim4_buf sky130_fd_sc_hd__buf_2
Xbuf_trim3 TRIM3 VSS VSS VDD VDD trim3_buf sky130_fd_sc_hd__buf_2
Xbuf_trim2 TRIM2 VSS VSS VDD VDD trim2_buf sky130_fd_sc_hd__buf_2
Xbuf_trim1 TRIM1 VSS VSS VDD VDD trim1_buf sky130_fd_sc_hd__buf_2
Xbuf_trim0 TRIM0 VSS VSS VDD VDD trim0_buf sky130_fd_sc_hd__buf_2
Xbuf_comp comp_raw VSS VSS VDD VDD COMP sky130_fd_sc_hd__buf_2

* wire estimates
Csum_wire sum VSS 20f
Cvref_wire vref VSS 20f
Cout_wire OUT VSS 15f
Chold_wire hold VSS 5f
Cread_wire read VSS 5f
Cin1_wire IN1 VSS 10f
Cin2_wire IN2 VSS 10f

.ends
