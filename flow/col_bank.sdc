# col_bank timing constraints (10 MHz)
current_design col_bank

set clk_period 100.0
set clk_io_pct 0.2

# one clock: CLK, 100 ns
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]   ;# jitter + tree mismatch
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# ports: driven and loaded like the column's own cells
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]   ;# a drive-4 buffer outside
set_load 0.010 [all_outputs]                                  ;# 10 fF: level shifter input + wire

# I/O delays: 20 % of the period for the logic on the other side of each port. Inputs come
# from flops on CLK (the column's level shifters and latch, or the sensor's sequencer) and
# outputs go to flops or switches that settle within the cycle, so each side gets 20 ns and
# the block 80 ns. START, DARK and RST_N release are synchronised; CMP is static for >= 180 ns
# before it is sampled (rtl/col_seq.sv, rtl/col_sar.sv), so the 20 ns budget is conservative for
# them too.
set non_clock_inputs [lsearch -inline -all -not -exact [all_inputs] [get_ports CLK]]
set_input_delay  [expr {$clk_period * $clk_io_pct}] -clock CLK $non_clock_inputs
set_output_delay [expr {$clk_period * $clk_io_pct}] -clock CLK [all_outputs]

# on-chip variation: 5 % early and late on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05
