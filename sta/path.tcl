# ---------------------------------------------------------------------------
# path.tcl  arrival and write_path_spice deck of one path
# ---------------------------------------------------------------------------
# Run as `sta -no_init -no_splash -exit sta/path.tcl` with SNAG_LIBERTY,
# SNAG_DESIGN, SNAG_TOP, SNAG_STUBS, SNAG_DECKS and SNAG_PATH_REPORT set.

read_liberty $env(SNAG_LIBERTY)
read_verilog $env(SNAG_DESIGN)
link_design $env(SNAG_TOP)

# Boundary of each path (input slew in ns, output load in pF)
array set boundary {
    path_nand3b_1  {0.1 0.005}
    path_ebufn_8   {0.1 0.005}
    path_mux2i_1   {0.1 0.005}
    path_a2bb2o_4  {0.1 0.005}
    path_fa_1      {0.1 0.005}
    path_o311ai_2  {0.1 0.005}
}
set top $env(SNAG_TOP)
if {![info exists boundary($top)]} {
    error "path.tcl has no boundary for $top"
}
lassign $boundary($top) slew load
set_input_transition $slew [get_ports path_in]
set_load $load [get_ports path_out]

# Arrival and deck of each input edge
# The report ends with a count, so that a reader can tell a cut file from a
# whole one. Decks are named EDGE.sp, to which write_path_spice adds _1.sp.
sta::redirect_file_begin $env(SNAG_PATH_REPORT)
sta::report_line "boundary $top $slew $load"
set count 0
foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -${edge}_from [get_ports path_in] \
                  -to [get_ports path_out]]
    sta::report_line "paths $edge [llength $ends]"
    foreach end $ends {
        sta::report_line "arrival $edge [sta::format_time [$end data_arrival_time] 6]"
        foreach point [get_property $end points] {
            sta::report_line "point $edge [get_full_name [get_property $point pin]] [$point edge]\
                [format %.6f [get_property $point arrival]]"
        }
        incr count
    }
}
sta::report_line "path end $count"
sta::redirect_file_end

foreach edge {rise fall} {
    write_path_spice -path_args [list -unconstrained -${edge}_from path_in -to path_out] \
        -spice_file [file join $env(SNAG_DECKS) $edge.sp] -lib_subckt_file $env(SNAG_STUBS) \
        -model_file models.spice -power VPWR -ground VGND -simulator ngspice
}
