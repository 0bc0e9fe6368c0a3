# power of the routed logic from a simulation's activity, the one report the whole-circuit bench reads
read_liberty $::env(POWER_LIBERTY)
read_verilog $::env(POWER_RESULTS)/6_final.v
link_design wacmul_cal
read_sdc $::env(POWER_SDC)
read_spef $::env(POWER_RESULTS)/6_final.spef
read_vcd -scope $::env(POWER_SCOPE) $::env(POWER_VCD)
report_activity_annotation
report_power -digits 4
