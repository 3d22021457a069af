# ROUTED NETLIST AT ONE CORNER
set results $::env(TRIM_SAR_RESULTS)
read_liberty $::env(TRIM_SAR_LIBERTY)
read_verilog $results/6_final.v
link_design trim_sar
read_spef $results/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(TRIM_SAR_SDC)

# The SDC's port loads are timed wrongly until the parasitics are read again.
read_spef $results/6_final.spef

set figures [open $::env(TRIM_SAR_FIGURES) a]
set corner $::env(TRIM_SAR_CORNER)

# SLACK
if {$corner ne "typ"} {
  foreach {check side} {setup max hold min} {
    set slack [worst_slack -$side]
    if {abs($slack) > 1e6} {
      error "no constrained $check path at the $corner corner"
    }
    report_checks -path_delay $side -format full_clock_expanded -digits 4
    puts $figures [format "%s_slack_%s_ns = %.4f" $check $corner $slack]
  }
}

# POWER WITH QUIET INPUTS
# After the search the inputs hold still and the reset stays released, so only the clock
# switches. The typical figure is the row's; the slow and fast ones are printed beside it.
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports rst_n] -activity 0.0 -duty 1.0
report_power -digits 6
set total [lindex [sta::design_power [sta::cmd_scene]] 3]
if {$corner eq "typ"} {
  puts $figures [format "logic_power_uw = %.6f" [expr {$total * 1e6}]]
} else {
  puts $figures [format "logic_power_%s_uw = %.6f" $corner [expr {$total * 1e6}]]
}

close $figures
