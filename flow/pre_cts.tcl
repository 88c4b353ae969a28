# Gated clock nets

# Leave each gate's own net out of the tree, because every gate drives 8
# registers or fewer.
set gated_nets {sync_clk tail_clk flag_clk control_clk coarse_clk coarse_line_clk fine_clk
    fine_line_clk trial_clk first_clk sample_clk vote_clk kept_clk sum_clk carry_clk ones_clk mean_clk}
foreach net $gated_nets {
    if {[[ord::get_db_block] findNet $net] eq "NULL"} {
        error "gated clock net $net is not in the netlist"
    }
}
set_cts_config -skip_nets $gated_nets
