# sar: phi1 and the stage's own ports, in ns and pF
current_design sar

# phi1 at 100 kHz
create_clock -name phi1 -period 10000 [get_ports clk]

# en as the chop register's clock
# en is no clock of the chip, but its rise loads chop_held. We put a clock on that register's
# own pin, with a 10 us period and high for the first half, so that chop, which may change only
# while en is low, is timed there alone (judgement). On the en port itself the clock would stop
# the flow from buffering en and repairing its hold as the reset net that it is. The latency
# from the port, about 1 ns, is left out of a margin of about 5 us. chop_held reaches chs_reg
# only in Hold, at least 58 phi1 periods after en rose, so the two clocks are asynchronous.
create_clock -name en -period 10000 -waveform {0 5000} [get_pins chop_held*/CLK]
set_clock_groups -asynchronous -group phi1 -group en

# 5% on every cell and net delay
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# edges and loads
# The benches' phases and en have 5 ns ramps, 3 ns from 20 to 80%, which is past the kit's
# 2.5 ns tables. We give the slowest edge the tables hold, so phi1 and en must reach the
# logic through a buffer in the chip (judgement).
set_input_transition 2.5 [get_ports {clk en chop}]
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

# chop
# A static pin of the chip, moved by its control logic up to 0.1 us after en falls (judgement).
set_input_delay -clock en -clock_fall -max 100 [get_ports chop]
set_input_delay -clock en -clock_fall -min 0 [get_ports chop]

# outputs
# code, cal and zero set the DAC's steering and the network's switches, chs the op-amp's
# chopper, and done goes to the chip. Each must settle within 0.2 us of phi1 rising, the gap
# that the phases leave, and long before phi1 falls 4.8 us later (judgement).
set_output_delay -clock phi1 -max 9800 [all_outputs]
# No block holds an output across the edge. In cal the network ignores the phases, and the
# fall of cal starts a sample phase of 4.8 us.
set_output_delay -clock phi1 -min 0 [all_outputs]
