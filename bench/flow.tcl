# ==============================================================================
# flow.tcl  sequencer through the stock OpenROAD flow
# ==============================================================================

source [file join [file dirname [info script]] sim.tcl]

cd $::sim::ROOT

set dir [sim::workdir]

foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} {
        error "missing tool: $tool"
    }
}
set flow_home [sim::env FLOW_HOME]
if {$flow_home eq "" || ![file exists [file join $flow_home Makefile]]} {
    error "no OpenROAD flow at FLOW_HOME '$flow_home'"
}

set work [file join $dir orfs]
file delete -force $work
set make [list make -f [file join $flow_home Makefile] \
    DESIGN_CONFIG=[file join $::sim::ROOT flow config.mk] \
    WORK_HOME=$work REBEC_ROOT=$::sim::ROOT]

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------

sim::timed flow [join $make]

set results [file join $work results asap7 rebec_ctrl base]
set reports [file join $work reports asap7 rebec_ctrl base]
set logs    [file join $work logs asap7 rebec_ctrl base]

# ------------------------------------------------------------------------------
# Timing, one library corner at a time
# ------------------------------------------------------------------------------

set timing {}
# The flow's own corner lists, so that the timing follows flow/config.mk.
foreach {corner libraries} {slow SLOW_LIB_FILES fast FAST_LIB_FILES} {
    set printed [exec {*}$make -s print-$libraries 2>@1]
    if {![regexp -line "^$libraries: (.+)\$" $printed -> files] || [llength $files] == 0} {
        error "the flow gave no $libraries"
    }
    sim::timed timing_$corner [join [list env \
        "REBEC_LIBS='$files'" \
        REBEC_ODB=[file join $results 6_final.odb] \
        REBEC_SDC=[file join $results 6_final.sdc] \
        REBEC_SPEF=[file join $results 6_final.spef] \
        openroad -no_init -exit [file join $::sim::ROOT flow timing.tcl]]]
    lappend timing $corner=[file join $dir timing_$corner.log]
}

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

set figures [sim::python rebec.flow figures \
    [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.json] {*}$timing]
dict for {name value} $figures {
    sim::figure $name [lindex $value 0]
}

sim::python rebec.flow picture \
    [file join $reports final_routing.webp.png] [file join $dir routed_layout.png]
