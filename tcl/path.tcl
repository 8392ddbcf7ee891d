# ---------------------------------------------------------------------------
# path.tcl : one timed path, derated by depth and distance or under POCV
# ---------------------------------------------------------------------------

proc epav_path_fail {message} {
    puts "Error: $message"
    exit 1
}

set names {EPAV_PATH_LIBS EPAV_PATH_NETLIST EPAV_PATH_TOP EPAV_PATH_MODE EPAV_PATH_DEPTH EPAV_PATH_SLEW EPAV_PATH_LAUNCH EPAV_PATH_CLOCKED EPAV_PATH_END EPAV_PATH_PLACEMENT}
set missing {}
foreach name $names {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        lappend missing $name
    }
}
if {[llength $missing] > 0} {
    epav_path_fail "[join $missing {, }] not set"
}
set mode $::env(EPAV_PATH_MODE)
if {$mode ni {derated pocv}} {
    epav_path_fail "EPAV_PATH_MODE is '$mode', not derated or pocv"
}
foreach name {EPAV_PATH_DEPTH EPAV_PATH_SLEW} {
    if {![string is double -strict $::env($name)]} {
        epav_path_fail "$name '$::env($name)' is not a number"
    }
}
set end $::env(EPAV_PATH_END)

# The derate reader, its driver idle without its own variables
source [file join [file dirname [info script]] aocv.tcl]

# Switching POCV on after timing crashed OpenSTA 3.1.0, so it is set before any read.
if {$mode eq "pocv"} {
    sta::set_pocv_mode normal
}

# EPAV_PATH_LIBS is colon separated, like PATH.
set paths [lsearch -all -inline -not -exact [split $::env(EPAV_PATH_LIBS) ":"] ""]
foreach path $paths {
    if {![file readable $path]} {
        epav_path_fail "cannot read $path"
    }
    if {[catch {read_liberty $path} message]} {
        epav_path_fail $message
    }
}
read_verilog $::env(EPAV_PATH_NETLIST)
link_design $::env(EPAV_PATH_TOP)

# Launch
# A latch launches from its enable, which OpenSTA times as a clock.
set slew   $::env(EPAV_PATH_SLEW)
set launch [get_ports $::env(EPAV_PATH_LAUNCH)]
if {$::env(EPAV_PATH_CLOCKED)} {
    create_clock -name launch -period 100 $launch
    set_clock_transition $slew [get_clocks launch]
} else {
    create_clock -name launch -period 100
    set_input_delay 0 -clock launch $launch
    set_input_transition $slew $launch
}

# ---------------------------------------------------------------------------
# Arrivals
# ---------------------------------------------------------------------------

# Both edges of report_arrival at the end port: (clock) r A:B f C:D, each
# figure MEAN[SIGMA] with -report_variance.
proc epav_path_arrivals {end options} {
    sta::redirect_string_begin
    report_arrival {*}$options -digits 7 [get_ports $end]
    set text [string trim [sta::redirect_string_end]]
    set number {[-+0-9.eE]+}
    if {$options eq "-report_variance"} {
        set figure "($number)\\\[($number)\\\]"
    } else {
        set figure "($number)"
    }
    set pattern "^\\(\[^)\]*\\) r $figure:$figure f $figure:$figure\$"
    set values [lrange [regexp -inline $pattern $text] 1 end]
    if {$values eq ""} {
        epav_path_fail "arrival at $end not understood: $text"
    }
    return $values
}

# Every leaf instance's cell must carry the four sigma tables.
proc epav_path_sigma_cells {paths} {
    set kinds [dict create]
    foreach path $paths {
        set file [open $path]
        set cell ""
        while {[gets $file line] >= 0} {
            if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
                set cell $name
            } elseif {[regexp {^\s*(ocv_sigma_\w+)\s*\(} $line -> kind] && $cell ne ""} {
                dict set kinds $cell $kind 1
            }
        }
        close $file
    }
    foreach instance [get_cells -hierarchical *] {
        set cell [get_name [get_property $instance liberty_cell]]
        foreach kind {ocv_sigma_cell_rise ocv_sigma_cell_fall ocv_sigma_rise_transition ocv_sigma_fall_transition} {
            if {![dict exists $kinds $cell $kind]} {
                epav_path_fail "cell $cell of instance [get_full_name $instance] has no $kind"
            }
        }
    }
}

# Every leaf instance's cell must carry usable depth derates.
proc epav_path_derate_cells {paths} {
    set derates [epav_aocv_read $paths]
    foreach instance [get_cells -hierarchical *] {
        set cell    [get_property $instance liberty_cell]
        set library [get_name [get_property $cell library]]
        set cell    [get_name $cell]
        if {![dict exists $derates $library $cell]} {
            epav_path_fail "cell $cell of instance [get_full_name $instance] names no ocv_derate_group in library $library"
        }
        set entry [dict get $derates $library $cell]
        if {[dict exists $entry problem]} {
            epav_path_fail "cell $cell of instance [get_full_name $instance]: [dict get $entry problem]"
        }
    }
}

# Both runs need both kinds of table and the placement, so neither times a
# path that the other could not.
epav_path_sigma_cells $paths
epav_path_derate_cells $paths
epav_aocv_placement $::env(EPAV_PATH_PLACEMENT)

if {$mode eq "derated"} {
    # The path at nominal, each edge at the end, with slews and loads
    foreach edge {rise fall} {
        puts "path: report $edge"
        report_checks -path_delay max -unconstrained -format full -fields {slew cap input_pins} -digits 7 -${edge}_to [get_ports $end]
        puts "path: end of report"
    }
    epav_aocv_derate $paths $::env(EPAV_PATH_DEPTH) $::env(EPAV_PATH_PLACEMENT)
    lassign [epav_path_arrivals $end {}] rise_early rise_late fall_early fall_late
    foreach edge {rise fall} {
        puts [format "path: derated %s early %.7f late %.7f" $edge [set ${edge}_early] [set ${edge}_late]]
    }
} else {
    lassign [epav_path_arrivals $end -report_variance] - - rise_mean rise_sigma - - fall_mean fall_sigma
    lassign [epav_path_arrivals $end {}] - rise_late - fall_late
    set quantile [sta::pocv_quantile]
    foreach edge {rise fall} {
        puts [format "path: pocv %s mean %.7f sigma %.7f late %.7f quantile %g" $edge [set ${edge}_mean] [set ${edge}_sigma] [set ${edge}_late] $quantile]
    }
}
