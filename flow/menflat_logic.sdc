# menflat logic timing constraints

source /opt/signoff/sdc.tcl

# clocks at the 156.25 MHz reference, the faster of the two
create_clock -name clock -period 12.8 [get_ports clock]
create_clock -name reference -period 6.4 [get_ports reference]
create_clock -name tap -period 3.2 [get_ports tap]
create_clock -name fb -period 6.4 [get_ports fb]
create_clock -name fb2 -period 12.8 [get_ports fb2]

# The five clocks are timed apart. Their crossings pass two-flop synchronisers or the
# counters' handshaked windows, except the wide samples into the logic clock and the
# reference Gray count into fb2, which rest on the phase that the dividers set.
set_clock_groups -asynchronous -group clock -group reference -group tap -group fb -group fb2

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# 5% on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads of the neighbouring blocks
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set register_inputs [get_ports {register_write register_address[*] register_write_data[*] reset_n}]
set logic_outputs [get_ports {register_read_data[*] en_bias en_ldo clamp band[*] trim[*] lock cal_fail}]
set reference_outputs [get_ports {hold en_cp lor}]

# Port budgets, counted from the mean clock arrival at the registers. The register port and
# the reset come from flops of the host on the logic clock, and the logic's outputs feed the
# analog blocks' static controls and the host's status read, so each side takes under a third
# of the logic period.
set logic_clock [at_mean_arrival clock]
set_input_delay {*}$logic_clock -max 3.84 $register_inputs
set_input_delay {*}$logic_clock -min 0.1 $register_inputs
set_output_delay {*}$logic_clock -max 2.56 $logic_outputs
set_output_delay {*}$logic_clock -min 0.0 $logic_outputs

# wide comes from the PFD's delay cells up to 1.5 ns after a reference rise and is sampled on
# the falling edge. hold and en_cp go to the divider resets and the pump, which need them
# settled well before the next reference edge.
set reference_clock [at_mean_arrival reference]
set_input_delay {*}$reference_clock -max 1.5 [get_ports wide]
set_input_delay {*}$reference_clock -min 0.5 [get_ports wide]
set_output_delay {*}$reference_clock -max 1.92 $reference_outputs
set_output_delay {*}$reference_clock -min 0.0 $reference_outputs
