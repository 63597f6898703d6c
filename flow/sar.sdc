# sar: phi1 and the stage's own ports, in ns and pF
current_design sar

# phi1 at 100 kHz
create_clock -name phi1 -period 10000 [get_ports clk]

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# edges and loads
# The benches' phases and en have 5 ns ramps, 3 ns from 20 to 80%, which is past the kit's
# 2.5 ns tables. We give the slowest edge the tables hold, so phi1 and en must reach the
# logic through a buffer in the chip (judgement).
set_input_transition 2.5 [get_ports {clk en}]
# The read gate's edge as the output crosses its threshold is slower than any table, so
# comp also gets the slowest the tables hold (judgement).
set_input_transition 2.5 [get_ports comp]
# Each output drives a kit sg13g2_buf_1 (2 fF) over about 100 um of route at 0.17 fF/um (judgement).
set_load 0.02 [all_outputs]

# comp
# The open-loop output can cross the read gate's threshold at any time in the wait. We time
# comp as settled 0.2 us before the edge that samples it, since a later crossing comes from
# an input within a hair of the decision level, where either decision is right (judgement).
set_input_delay -clock phi1 -max 9800 [get_ports comp]
# The earliest change is cal falling on the last decision edge, which turns comp high
# through the kit buffer and the read gate. Our own clock tree and register delay to the cal
# port are left out of the figure, so the hold margin is on our side.
set_input_delay -clock phi1 -min 0 [get_ports comp]

# en
# en comes from the chip's control logic and resets the registers while low. We time its
# changes as up to 0.1 us after a phi1 edge, which bounds its gates to the outputs to 0.1 us
# (judgement). A release at any other time is still safe, because the first edge after it
# moves count[0] alone.
set_input_delay -clock phi1 -max 100 [get_ports en]
set_input_delay -clock phi1 -min 0 [get_ports en]

# outputs
# code, cal and zero set the DAC's steering and the network's switches, and done goes to
# the chip. Each must settle within 0.2 us of phi1 rising, the gap that the phases leave,
# and long before phi1 falls 4.8 us later (judgement).
set_output_delay -clock phi1 -max 9800 [all_outputs]
# No block holds an output across the edge. In cal the network ignores the phases, and the
# fall of cal starts a sample phase of 4.8 us.
set_output_delay -clock phi1 -min 0 [all_outputs]
