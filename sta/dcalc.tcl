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
# report_dcalc prints the when groups of one pin pair and sense under equal
# headers, so each timing edge is reported on its own, after a line naming
# its two pins and its condition as OpenSTA writes it (B*!CIN). The file ends
# with a count of edges, so that a reader can tell a cut file from a whole one.
sta::redirect_file_begin $env(SNAG_DCALC_REPORT)
set scene [sta::cmd_scene]
set count 0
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
            set targets [[get_pins $to] vertices]
            foreach vertex [[get_pins $from] vertices] {
                set iterator [$vertex out_edge_iterator]
                while {[$iterator has_next]} {
                    set edge [$iterator next]
                    if {[lsearch -exact $targets [$edge to]] < 0} {
                        continue
                    }
                    set condition [$edge cond]
                    if {$condition == ""} {
                        sta::report_line "dcalc $from $to"
                    } else {
                        sta::report_line "dcalc $from $to when $condition"
                    }
                    sta::report_edge_dcalc $edge $scene max 6
                    incr count
                }
                $iterator finish
            }
        }
    }
}
sta::report_line "dcalc end $count"
sta::redirect_file_end
