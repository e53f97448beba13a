# Controller constraints

source /opt/signoff/sdc.tcl

# clocks
create_clock -name ref_clk -period 40.0 [get_ports ref_clk]

# The divided ring clock at its fastest: 1344 MHz (band 15 at ff on the
# extracted ring, the ring's top) over N = 20, the smallest modulus that the
# divider register accepts (MODULUS_MIN), gives 67.2 MHz.
create_clock -name fdiv -period 14.88 [get_ports fdiv]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The register bus and the loop controls face a host whose own registers run
# on ref_clk. Its launch and wiring take up to a fifth of the period, and so
# do its wiring and setup at capture.
set bus_inputs [get_ports {sel we addr[*] wdata[*]}]
set host [at_mean_arrival ref_clk]
set_input_delay {*}$host -max 8.0 $bus_inputs
set_input_delay {*}$host -min 0.2 $bus_inputs
set_output_delay {*}$host -max 8.0 [all_outputs]
set_output_delay {*}$host -min 0.0 [all_outputs]

# pflag and rst_n take ref_clk too, so that every input has a clock. The
# bounds below replace their setup checks and remove their hold checks.
set_input_delay {*}$host 0.0 [get_ports {pflag rst_n}]

# Crossings and asynchronous inputs
#
# Every path below is bounded by one fastest fdiv period, counted without
# clock latency, and takes no hold check. The two clocks have no fixed phase
# during a search, so a setup or hold check between them would be arbitrary.
set crossing_bound 14.88

# The window flag is sampled on fdiv by counter.armed before it enables the
# count, so a late or metastable sample moves the count by one at most.
set_max_delay $crossing_bound -ignore_clock_latency \
    -from [get_cells {window.window*}] -to [get_cells {counter.armed*}]
set_false_path -hold -from [get_cells {window.window*}] -to [get_cells {counter.armed*}]

# The count clear is an asynchronous clear of the fdiv flops. It is released
# with the window closed, so armed and the count load their reset values
# whichever fdiv edge the release meets.
set_max_delay $crossing_bound -ignore_clock_latency \
    -from [get_cells {window.clear*}] -to [get_cells {counter.armed* counter.count*}]
set_false_path -hold -from [get_cells {window.clear*}] \
    -to [get_cells {counter.armed* counter.count*}]

# The count is held data. It stops one fdiv period after the window closes
# and is read READ_DELAY reference cycles later.
set_max_delay $crossing_bound -ignore_clock_latency \
    -from [get_cells {counter.count*}] -to [get_cells {window.count*}]
set_false_path -hold -from [get_cells {counter.count*}] -to [get_cells {window.count*}]

# pflag follows the detector's edges, not ref_clk, and goes through two flops
# (detector.pflag_meta, then detector.pflag_sync).
set_max_delay $crossing_bound -ignore_clock_latency \
    -from [get_ports pflag] -to [get_cells {detector.pflag_meta*}]
set_false_path -hold -from [get_ports pflag] -to [get_cells {detector.pflag_meta*}]

# rst_n clears the reset synchroniser at once, and its release reaches the
# rest of the logic through two flops.
set_max_delay $crossing_bound -ignore_clock_latency \
    -from [get_ports rst_n] -to [get_cells {reset.first_n* reset.rst_sync_n*}]
set_false_path -hold -from [get_ports rst_n] -to [get_cells {reset.first_n* reset.rst_sync_n*}]
