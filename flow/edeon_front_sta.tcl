# Edeon input registers, sign-off timing at one corner

# Environment: FRONT_RESULTS (the flow's results folder), FRONT_LIBERTY, FRONT_SDC,
# FRONT_CORNER (a name for the report). Prints the worst slacks as
#   slack CORNER CHECK VALUE
# lines, with the worst paths after them.

foreach name {FRONT_RESULTS FRONT_LIBERTY FRONT_SDC FRONT_CORNER} {
    if {![info exists ::env($name)]} {
        puts "edeon_front_sta: $name is not set"
        exit 1
    }
}
set results $::env(FRONT_RESULTS)
set corner $::env(FRONT_CORNER)

# Load one corner's Liberty and the routed design
puts "edeon_front_sta: corner $corner, $::env(FRONT_LIBERTY)"
read_liberty $::env(FRONT_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FRONT_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Check that every endpoint is constrained
puts "edeon_front_sta: check_setup"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

# Print the worst slack of each check
# Setup and recovery are max checks, hold and removal min checks; output delays
# count as setup and hold.
foreach {check delay} {setup max recovery max hold min removal min} {
    set worst ""
    foreach path [find_timing_paths -path_delay $delay -group_path_count 1000 -endpoint_path_count 1] {
        if {[lindex [$path check_role] end] ne $check} continue
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    if {$worst eq ""} {
        puts "slack $corner $check none"
    } else {
        puts [format "slack %s %s %.4f" $corner $check $worst]
    }
}

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
