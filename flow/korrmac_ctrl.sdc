set period 1000

# phases
create_clock -name p1 -period $period -waveform {50 450} [get_ports p1]
create_clock -name p1e -period $period -waveform {50 440} [get_ports p1e]
create_clock -name p2 -period $period -waveform {500 950} [get_ports p2]
create_clock -name p2e -period $period -waveform {500 940} [get_ports p2e]

# code, valid from 20 ns before the rise of p1 until the fall of p2
set_input_delay -clock p1 -max -20 [get_ports {sgn mag[*]}]
set_input_delay -clock p1 -min -100 [get_ports {sgn mag[*]}]

# latch decision
# It settles 30 ns before the rise of p1 in slot 0 and changes only at the
# strobe, which follows the fall of p2 in slot 7.
set_input_delay -clock p1 -max 970 [get_ports decision]
set_input_delay -clock p1 -min 900 [get_ports decision]

# reset release, while p1 is low and at least 20 ns before its rise
set_input_delay -clock p1 -max -20 [get_ports rst_n]
set_input_delay -clock p1 -min 400 [get_ports rst_n]

# auto-zero mode pin
# az is static. It changes only while rst_n is low, long before the first
# phase edge that reads it, so no path from it is timed.
set_false_path -from [get_ports az]

# The release may meet the fall of p2. The registers on p2 load the value
# that they hold in reset, so recovery and removal are not checked there.
set_false_path -from [get_ports rst_n] -to [get_pins -of_objects [get_cells {reset_window* strobed* ground_set*}] -filter "direction == input"]

# switch gates and strobe
# Each must follow the phase edge, register or code that moves it within 5 ns,
# which keeps the 10 ns order of p1e and p1 at the plates. The code must be
# through before p1 rises. Their skew against each other is left to the
# drivers' break-before-make.
set gates [get_ports {top_gnd top_sum vin_sel[*] vcm_sel[*] cfs_join cfo_join cf_tie park az_join strobe}]
set_max_delay 5 -from [get_clocks {p1 p1e p2 p2e}] -to $gates
set_max_delay 5 -from [get_ports {p1 p1e p2 p2e}] -to $gates
set_max_delay 0 -from [get_ports {sgn mag[*]}] -to $gates

# wake holds for a frame and has no reader timing, so it is left untimed

set_load 0.005 [all_outputs]
