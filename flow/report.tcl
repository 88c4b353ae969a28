# Routed controller timing and violations

set platform $::env(PLATFORM_DIR)
set out $::env(OUT)

# Read the routed design at both libraries
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $::env(STAGE_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(ROOT)/flow/skew_trim_ctrl.sdc

# Fail on unclocked registers and unconstrained endpoints
check_setup -no_clock -unconstrained_endpoints -loops -generated_clocks > $out/check_setup.rpt
if {[file size $out/check_setup.rpt] != 0} {
    puts [read [open $out/check_setup.rpt]]
    error "check_setup found unclocked registers or unconstrained endpoints"
}

# Extract at nominal and scale for each library
# The slow library gets RC 11 % above nominal and the fast one 11 % below.
# adjust_rc scales the nominal extraction each time, not the last scaled one.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $out/nominal.spef
adjust_rc -res_factor 1.11 -cc_factor 1.11 -gndc_factor 1.11
write_spef $out/slow.spef
adjust_rc -res_factor 0.89 -cc_factor 0.89 -gndc_factor 0.89
write_spef $out/fast.spef
read_spef -corner slow $out/slow.spef
read_spef -corner fast $out/fast.spef

# Report the worst path of each group at each library
foreach corner {slow fast} {
    report_checks -path_delay max -scenes $corner -group_path_count 1 -format full_clock_expanded \
        -fields {fanout cap slew} -digits 3 > $out/setup_$corner.rpt
    report_checks -path_delay min -scenes $corner -group_path_count 1 -format full_clock_expanded \
        -fields {fanout cap slew} -digits 3 > $out/hold_$corner.rpt
}

# Report the clock to code and swap at the slow library
report_checks -path_delay max -scenes slow -to [get_ports {code[*] swap}] -group_path_count 10 \
    -endpoint_path_count 1 -format full_clock_expanded -digits 3 > $out/clock_to_code.rpt

# Check antennas on the routed nets
check_antennas -report_file $out/antennas.rpt
