# Skew-trim controller constraints

# Clock
create_clock -name clk -period 1.0 [get_ports clk]
set_clock_uncertainty -setup 0.02 [get_clocks clk]
set_clock_uncertainty -hold 0.02 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Asynchronous inputs
# Each of these is bounded from the port to its first register with the clock's
# latency left out, and has no hold relation with clk.
set asynchronous [get_ports {early start load rst_n code_in[*]}]
set_input_delay 0.0 -clock clk $asynchronous

# early is the arbiter's decision, which settles in the half period before the
# sampling edge, so the wire to the first synchroniser stage must stay short.
set_max_delay 0.3 -ignore_clock_latency -from [get_ports early]
# start and load come from the host's clock domain and go only into their
# three-stage synchronisers.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {start load}]
# code_in is held while load is high, and the code takes it only after the
# rise of load has passed its synchroniser.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports {code_in[*]}]
# rst_n asserts the reset synchroniser at once, and its release reaches the
# other registers only through the synchroniser's two stages.
set_max_delay 1.0 -ignore_clock_latency -from [get_ports rst_n]
# None of these inputs is launched by clk, so none has a hold check against it.
set_false_path -hold -from $asynchronous

# Internal reset release
# At the first edge after reset_n rises, every register either gets no clock
# (the gated ones wait for a synchronised start or load) or takes a value equal
# to its reset value (slot, busy and the synchroniser stages behind the first).
# The first stage may resolve either way, as it does for any input change. So
# the release is given two periods, and removal stays at the launching edge.
set reset_release [get_cells {reset_sync?1?*}]
set_multicycle_path -setup 2 -from $reset_release -to [get_pins */RESET_B]
set_multicycle_path -hold 1 -from $reset_release -to [get_pins */RESET_B]

# Code outputs
# code and swap drive the delay line's muxes and the crossbar. The 8-cycle window
# was planned with at most 1.17 ns from an edge at the clk pin to a new code at
# these ports, tree included, so that bound replaces the one-period check. The
# logic and search benches take the flow's own figure.
set code_ports [get_ports {code[*] swap}]
set_output_delay 0.0 -clock clk $code_ports
set_max_delay 1.17 -to $code_ports

# Status outputs
# busy, done and saturated are read by the host through its own synchronisers,
# so they are bounded like the asynchronous inputs and have no hold check.
set status [get_ports {busy done saturated}]
set_output_delay 0.0 -clock clk $status
set_max_delay 1.0 -ignore_clock_latency -to $status
set_false_path -hold -to $status
