# mudtagmatch sequencer constraints

current_design mudtagmatch_sequencer

set clk_period 4.0
set row_outputs [get_ports {SEQ_WE SEQ_SL[*] SEQ_SLB[*] SEQ_WDATA[*] PASS}]

# bench clock, 250 MHz with 50 ps edges
create_clock -name CLK -period $clk_period [get_ports CLK]
set_clock_uncertainty 0.05 [get_clocks CLK]
set_input_transition 0.05 [get_ports CLK]
set_input_transition 0.1 [get_ports {TEST MISS}]
set_load 0.005 $row_outputs

# Budgets count from the CLK port, not from the mean arrival at the registers,
# because the row takes the same clock at its own pin and sees the whole
# latency of the gated tree.

# TEST changes from 0.3 ns after CLK falls and settles 1.0 ns before it rises.
# It needs more setup than the row's 0.3 ns, because it also passes through the
# input buffer into the clock gate's latch, which closes as CLK rises.
set_input_delay -clock CLK -clock_fall -min 0.3 [get_ports TEST]
set_input_delay -clock CLK -clock_fall -max 1.0 [get_ports TEST]

# MISS is held 0.2 ns after CLK falls and settles 0.2 ns before the next fall
set_input_delay -clock CLK -clock_fall -min 0.2 [get_ports MISS]
set_input_delay -clock CLK -clock_fall -max 3.8 [get_ports MISS]

# row inputs change from 0.3 ns after CLK falls and settle 0.3 ns before it rises
set_output_delay -clock CLK -clock_fall -min -0.3 $row_outputs
set_output_delay -clock CLK -clock_fall -max 2.3 $row_outputs

# derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
