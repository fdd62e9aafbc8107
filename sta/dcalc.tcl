# ---------------------------------------------------------------------------
# dcalc.tcl  report_dcalc of every graded arc of a design
# ---------------------------------------------------------------------------
# Run as `sta -no_init -no_splash -exit sta/dcalc.tcl` with SNAG_LIBERTY,
# SNAG_DESIGN, SNAG_TOP and SNAG_DCALC_REPORT set in the environment.

read_liberty $env(SNAG_LIBERTY)
read_verilog $env(SNAG_DESIGN)
link_design $env(SNAG_TOP)

# Boundary (0.1 ns input slew, 0.05 pF on bus)
set_input_transition 0.1 [all_inputs]
set_load 0.05 [get_ports bus]

# Graded pins
set instances {}
foreach cell [get_cells g_*] {
    lappend instances [get_full_name $cell]
}

# Report
# Each report_dcalc call is preceded by a line naming its two pins, and the
# file ends with a count, so that a reader can tell a cut file from a whole one.
sta::redirect_file_begin $env(SNAG_DCALC_REPORT)
set calls 0
foreach instance [lsort $instances] {
    set inputs  {}
    set outputs {}
    foreach pin [get_pins $instance/*] {
        set name [get_full_name $pin]
        if {[get_property $pin direction] == "input"} {
            lappend inputs $name
        } else {
            lappend outputs $name
        }
    }
    foreach from [lsort $inputs] {
        foreach to [lsort $outputs] {
            sta::report_line "dcalc $from $to"
            report_dcalc -from $from -to $to -digits 6
            incr calls
        }
    }
}
sta::report_line "dcalc end $calls"
sta::redirect_file_end
