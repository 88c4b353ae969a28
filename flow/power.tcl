# Controller power at the typical library

set platform $::env(PLATFORM_DIR)
set out $::env(OUT)

# Read the routed design with its nominal extraction
read_liberty $platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $::env(STAGE_DIR)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(ROOT)/flow/skew_trim_ctrl.sdc
read_spef $out/nominal.spef

# Annotate the activity of one search on the final netlist
# The VCD comes from a zero-delay Icarus run of the final netlist with the
# kit's cell models, from start to done, so glitches are not counted.
read_vcd -scope activity_tb/dut $out/search.vcd
report_activity_annotation > $out/activity_annotation.rpt

# Report power in total and by instance
report_power -digits 6 > $out/power.rpt
report_power -instances [get_cells *] -digits 6 > $out/power_instances.rpt
