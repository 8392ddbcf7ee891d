# ---------------------------------------------------------------------------
# read.tcl : OpenSTA read of Liberty files
# ---------------------------------------------------------------------------

if {![info exists ::env(EPAV_LIBS)] || [string trim $::env(EPAV_LIBS)] eq ""} {
    puts "Error: EPAV_LIBS names no Liberty file"
    exit 1
}

# An arrival is required of the merged library and reported where it can be.
set pocv [expr {[info exists ::env(EPAV_POCV)] ? $::env(EPAV_POCV) : ""}]
if {$pocv ni {required optional}} {
    puts "Error: EPAV_POCV is '$pocv', not required or optional"
    exit 1
}

# POCV path
set pocv_cell    sky130_fd_sc_hd__lpflow_clkinvkapwr_4
set pocv_netlist [file normalize [file join [file dirname [info script]] .. tests cases pocv_chain.v]]
set pocv_kinds   {ocv_sigma_cell_rise ocv_sigma_cell_fall ocv_sigma_rise_transition ocv_sigma_fall_transition}

# Switching POCV on after timing crashed OpenSTA 3.1.0, so it is set before any read.
sta::set_pocv_mode normal

# EPAV_LIBS is colon separated, like PATH.
set paths {}
foreach path [split $::env(EPAV_LIBS) ":"] {
    if {$path eq ""} {
        continue
    }
    if {![file readable $path]} {
        puts "Error: cannot read $path"
        exit 1
    }
    if {[catch {read_liberty $path} message]} {
        puts $message
        exit 1
    }
    puts "read $path"
    lappend paths $path
}

# Loaded cells
foreach library [get_libs *] {
    set name  [get_name $library]
    set cells [get_lib_cells $name/*]
    puts [format "library %-34s %3d cells" $name [llength $cells]]
    foreach cell $cells {
        puts "  [get_name $cell]"
    }
}

# ---------------------------------------------------------------------------
# POCV arrival
# ---------------------------------------------------------------------------

# Sigma table kinds of each cell, from the Liberty text as written.
proc sigma_kinds {paths} {
    set kinds [dict create]
    foreach path $paths {
        set file [open $path]
        set cell ""
        while {[gets $file line] >= 0} {
            if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
                set cell $name
            } elseif {[regexp {^\s*(ocv_sigma_\w+)\s*\(} $line -> kind]} {
                if {$cell eq ""} {
                    close $file
                    puts "Error: $kind outside a cell in $path"
                    exit 1
                }
                dict lappend kinds $cell $kind
            }
        }
        close $file
    }
    return $kinds
}

# Mean and sigma of both edges from report_arrival, whose form is
# (clock) r MEAN[SIGMA]:MEAN[SIGMA] f MEAN[SIGMA]:MEAN[SIGMA] in POCV.
proc arrivals {pin options} {
    sta::redirect_string_begin
    report_arrival {*}$options -digits 7 [get_ports $pin]
    set text [string trim [sta::redirect_string_end]]
    if {$options eq "-report_variance"} {
        set edge {(N)\[(N)\]:N\[N\]}
    } else {
        set edge {N:(N)}
    }
    set edge    [string map {N {[-+0-9.eE]+}} $edge]
    set pattern "^\\(\[^)\]*\\) r $edge f $edge\$"
    set values [lrange [regexp -inline $pattern $text] 1 end]
    if {$values eq ""} {
        puts "Error: arrival at $pin not understood: $text"
        exit 1
    }
    return $values
}

set kinds [sigma_kinds $paths]
if {[dict size $kinds] == 0} {
    if {$pocv eq "required"} {
        puts "Error: no ocv_sigma table in [join $paths], so no POCV arrival"
        exit 1
    }
    puts "pocv: no ocv_sigma table in any cell, no arrival reported"
    exit 0
}
if {![dict exists $kinds $pocv_cell]} {
    if {$pocv eq "required"} {
        puts "Error: $pocv_cell has no ocv_sigma table, so no POCV arrival"
        exit 1
    }
    puts "pocv: ocv_sigma tables in [join [dict keys $kinds] {, }], none in $pocv_cell, no arrival reported"
    exit 0
}
foreach kind $pocv_kinds {
    if {$kind ni [dict get $kinds $pocv_cell]} {
        puts "Error: $pocv_cell has no $kind"
        exit 1
    }
}

# Three-stage chain
if {![file readable $pocv_netlist]} {
    puts "Error: cannot read $pocv_netlist"
    exit 1
}
read_verilog $pocv_netlist
link_design pocv_chain
create_clock -name launch -period 10
set_input_delay 0 -clock launch [get_ports a]
set_input_transition 0.05 [get_ports a]
set_load 0.02 [get_ports y]
set_output_delay 0 -clock launch [get_ports y]

# Late arrival is the mean plus the quantile times sigma.
lassign [arrivals y -report_variance] rise_mean rise_sigma fall_mean fall_sigma
lassign [arrivals y {}] rise_late fall_late
set quantile [sta::pocv_quantile]
foreach edge {rise fall} {
    set mean  [set ${edge}_mean]
    set sigma [set ${edge}_sigma]
    set late  [set ${edge}_late]
    if {!($mean > 0.0) || !($sigma > 0.0)} {
        puts "Error: $edge arrival at y has mean $mean and sigma $sigma"
        exit 1
    }
    puts [format "pocv: y %-4s mean %.7f sigma %.7f late %.7f at quantile %g" $edge $mean $sigma $late $quantile]
}
