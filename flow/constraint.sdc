# ------------------------------------------------------------------
# constraint.sdc: timing constraints of the sequencer
# ------------------------------------------------------------------

# ------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------

# STEER at 2.6 MHz from the bench, with 1 ns edges and the uncertainty
# taken for its jitter. The comparator and the injector see STEER at
# their own pins, so the ports are timed against the clock at the port
# with no source latency, and the tree's insertion delay counts against
# them.
set period 384.615

create_clock -name steer -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports steer]
set_input_transition 1.0 [get_ports steer]
set_clock_uncertainty -setup 0.25 [get_clocks steer]
set_clock_uncertainty -hold  0.10 [get_clocks steer]

# 5% on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------
# Drivers and loads
# ------------------------------------------------------------------

set data_inputs   [get_ports {rst_n por_n start decision code_high[*] code_low[*]}]
set channel_ports [get_ports {gain_hi test_en code[*] thsel ratio}]
set capture_port  [get_ports capture]
set pad_ports     [get_ports {sdo done}]

set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $data_inputs

# The channel's control inputs are kit buffers next to the block. SDO
# and DONE also carry the route to the pad ring and the pad's input.
set_load 0.020 $channel_ports
set_load 0.020 $capture_port
set_load 0.050 $pad_ports

# ------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------

# The SR latch decides 13 to 19 ns after the strobe at STEER's fall. The
# 3 ns minimum allows for a faster decision on a large step.
set_input_delay -clock steer -clock_fall -max 25.0 [get_ports decision]
set_input_delay -clock steer -clock_fall -min  3.0 [get_ports decision]

# START, RST_N and POR_N change at any time. START enters through two
# flops and the reset is released through two, so a first flop that goes
# metastable has a period to resolve. Their routes are only bounded, with
# no hold or removal check, and the synchronised reset keeps its recovery
# and removal checks at every other flop.
set async_inputs [get_ports {start rst_n por_n}]
set_input_delay -clock steer 0.0 $async_inputs
set_max_delay 20.0 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# CODE_HIGH and CODE_LOW are written before START and held for the whole
# sequence, so their paths into CODE are not timed.
set static_codes [get_ports {code_high[*] code_low[*]}]
set_input_delay -clock steer 0.0 $static_codes
set_false_path -from $static_codes

# ------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------

# GAIN_HI, TEST_EN, CODE, THSEL and RATIO must be settled 150 ns before the
# strobe at STEER's fall, so the TIA output (time constant about 30 ns)
# settles within the half period.
set_output_delay -clock steer -clock_fall -max 150.0 $channel_ports
set_output_delay -clock steer -clock_fall -min   0.0 $channel_ports

# SDO and DONE are sampled off chip on STEER's rise, after the output pad
# and the tester's setup time.
set_output_delay -clock steer -max 20.0 $pad_ports
set_output_delay -clock steer -min  0.0 $pad_ports

# CAPTURE is launched on STEER's fall and must reach the comparator within
# 15 ns of that fall, because the comparator starts zeroing about 25 ns
# after it. The path delay replaces the default check against the next
# fall, and the tree's insertion delay counts against it.
set_output_delay -clock steer -clock_fall 0.0 $capture_port
set_max_delay 15.0 -from [get_clocks steer] -to $capture_port
