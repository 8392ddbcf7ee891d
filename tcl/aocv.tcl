# ---------------------------------------------------------------------------
# aocv.tcl : OpenSTA AOCV depth derates per instance
# ---------------------------------------------------------------------------

proc epav_aocv_fail {message} {
    puts "Error: $message"
    exit 1
}

# ---------------------------------------------------------------------------
# Liberty reader
# ---------------------------------------------------------------------------

proc epav_aocv_unquote {text} {
    return [string trim [string trim $text] {"}]
}

proc epav_aocv_get {dictionary key default} {
    if {[dict exists $dictionary $key]} {
        return [dict get $dictionary $key]
    }
    return $default
}

# Statements as open, close and attribute lists
proc epav_aocv_statements {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\[ \t]*\r?\n} $text " " text
    set pattern {([A-Za-z_][\w.]*)\s*\(((?:"[^"]*"|[^")])*)\)\s*(\{?)|([A-Za-z_][\w.]*)\s*:\s*("[^"]*"|[^;{}\n]*)|(\})}
    set statements {}
    foreach {all name arguments open simple value close} [regexp -all -inline $pattern $text] {
        if {$close ne ""} {
            lappend statements close
        } elseif {$simple ne ""} {
            lappend statements [list attribute $simple [epav_aocv_unquote $value]]
        } elseif {$open ne ""} {
            lappend statements [list open $name [epav_aocv_unquote $arguments]]
        } else {
            lappend statements [list attribute $name $arguments]
        }
    }
    return $statements
}

# Comma separated entries
proc epav_aocv_numbers {text what} {
    set numbers {}
    foreach entry [split [string map {\" ""} $text] ","] {
        set entry [string trim $entry]
        if {![string is double -strict $entry]} {
            throw {EPAV AOCV} "$what entry '$entry' is not a number"
        }
        lappend numbers $entry
    }
    return $numbers
}

# Early and late factors of one cell
# Groups are keyed by owning cell and name, so a cell's own ocv_derate
# shadows a library one of the same name.
proc epav_aocv_resolve {cell group groups templates} {
    if {[dict exists $groups [list $cell $group]]} {
        set found [dict get $groups [list $cell $group]]
    } elseif {[dict exists $groups [list "" $group]]} {
        set found [dict get $groups [list "" $group]]
    } else {
        throw {EPAV AOCV} "no ocv_derate defines group '$group'"
    }
    set entry [dict create]
    foreach factors $found {
        set type [epav_aocv_get $factors derate_type ""]
        if {$type ni {early late}} {
            continue
        }
        if {[dict exists $entry $type]} {
            throw {EPAV AOCV} "group '$group' has two $type factors"
        }
        set rf   [epav_aocv_get $factors rf_type rise_and_fall]
        set path [epav_aocv_get $factors path_type clock_and_data]
        if {$rf ne "rise_and_fall" || $path ne "clock_and_data"} {
            throw {EPAV AOCV} "group '$group' $type factors are $rf $path, not rise_and_fall clock_and_data"
        }

        set name [dict get $factors template]
        if {![dict exists $templates $name]} {
            throw {EPAV AOCV} "template '$name' of the $type factors is not defined"
        }
        set template [dict get $templates $name]
        if {[epav_aocv_get $template variable_1 ""] ne "path_depth" || [dict exists $template variable_2]} {
            throw {EPAV AOCV} "template '$name' is not indexed by path_depth alone"
        }

        # A factors group may carry its own index_1 in place of the template's.
        set index [epav_aocv_get $factors index_1 [epav_aocv_get $template index_1 ""]]
        set index [epav_aocv_numbers $index "$type path_depth index"]
        if {![dict exists $factors values]} {
            throw {EPAV AOCV} "group '$group' $type factors have no values"
        }
        set values [epav_aocv_numbers [dict get $factors values] "$type values"]
        if {[llength $index] == 0 || [llength $index] != [llength $values]} {
            throw {EPAV AOCV} "group '$group' has [llength $values] $type values on [llength $index] path_depth points"
        }
        for {set i 1} {$i < [llength $index]} {incr i} {
            if {[lindex $index $i] <= [lindex $index $i-1]} {
                throw {EPAV AOCV} "template '$name' path_depth index does not increase"
            }
        }
        dict set entry $type [list $index $values]
    }

    foreach type {early late} {
        if {![dict exists $entry $type]} {
            throw {EPAV AOCV} "group '$group' has no $type ocv_derate_factors"
        }
    }
    return $entry
}

# Factors by library and cell
# Every cell that names an ocv_derate_group gets an entry, holding the
# problem in place of factors if the group cannot be used.
proc epav_aocv_read {paths} {
    set derates [dict create]
    foreach path $paths {
        if {[catch {open $path r} handle]} {
            epav_aocv_fail "cannot read $path"
        }
        set text [read $handle]
        close $handle

        set stack     {}
        set templates [dict create]
        set groups    [dict create]
        set named     [dict create]
        foreach statement [epav_aocv_statements $text] {
            switch [lindex $statement 0] {
                open {
                    lassign $statement - kind name
                    lappend stack [list $kind $name [dict create]]
                }
                attribute {
                    if {[llength $stack] == 0} {
                        epav_aocv_fail "attribute outside a group in $path"
                    }
                    lassign $statement - key value
                    lset stack end 2 [dict replace [lindex $stack end 2] $key $value]
                }
                close {
                    if {[llength $stack] == 0} {
                        epav_aocv_fail "unbalanced braces in $path"
                    }
                    lassign [lindex $stack end] kind name attributes
                    set stack [lrange $stack 0 end-1]
                    set parent [lindex $stack end 1]

                    switch $kind {
                        ocv_table_template {
                            dict set templates $name $attributes
                        }
                        ocv_derate_factors {
                            dict set attributes template $name
                            set owner [lindex $stack end-1 0]
                            set cell  [expr {$owner eq "cell" ? [lindex $stack end-1 1] : ""}]
                            dict lappend groups [list $cell $parent] $attributes
                        }
                        ocv_derate {
                            set cell [expr {[lindex $stack end 0] eq "cell" ? $parent : ""}]
                            if {![dict exists $groups [list $cell $name]]} {
                                dict set groups [list $cell $name] {}
                            }
                        }
                        cell {
                            if {[dict exists $attributes ocv_derate_group]} {
                                dict set named $name [dict get $attributes ocv_derate_group]
                            }
                        }
                        library {
                            dict for {cell group} $named {
                                try {
                                    set entry [epav_aocv_resolve $cell $group $groups $templates]
                                } trap {EPAV AOCV} message {
                                    set entry [dict create problem $message]
                                }
                                dict set derates $name $cell $entry
                            }
                            set templates [dict create]
                            set groups    [dict create]
                            set named     [dict create]
                        }
                    }
                }
            }
        }
        if {[llength $stack] != 0} {
            epav_aocv_fail "unbalanced braces in $path"
        }
    }
    return $derates
}

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

# Factor at one depth
proc epav_aocv_at {index values depth} {
    set first [lindex $index 0]
    set last  [lindex $index end]
    if {$depth < $first || $depth > $last} {
        throw {EPAV AOCV} "depth $depth is outside the path_depth index $first to $last"
    }
    for {set i 0} {$i < [llength $index]} {incr i} {
        set upper [lindex $index $i]
        if {$depth == $upper} {
            return [lindex $values $i]
        }
        if {$depth < $upper} {
            set lower    [lindex $index $i-1]
            set fraction [expr {double($depth - $lower) / ($upper - $lower)}]
            set below    [lindex $values $i-1]
            return [expr {$below + $fraction * ([lindex $values $i] - $below)}]
        }
    }
}

# Cell derates on matching leaf instances
proc epav_aocv_derate {paths depth {pattern *}} {
    if {![string is double -strict $depth]} {
        epav_aocv_fail "depth '$depth' is not a number"
    }
    set derates [epav_aocv_read $paths]

    set applied {}
    foreach instance [get_cells -hierarchical $pattern] {
        if {[get_property $instance is_hierarchical]} {
            continue
        }
        set name  [get_full_name $instance]
        set cell  [get_property $instance liberty_cell]
        if {$cell eq ""} {
            epav_aocv_fail "instance $name has no Liberty cell"
        }
        set library [get_name [get_property $cell library]]
        set cell    [get_name $cell]
        if {![dict exists $derates $library $cell]} {
            epav_aocv_fail "cell $cell of instance $name names no ocv_derate_group in library $library"
        }
        set entry [dict get $derates $library $cell]
        if {[dict exists $entry problem]} {
            epav_aocv_fail "cell $cell of instance $name: [dict get $entry problem]"
        }

        try {
            set late  [epav_aocv_at {*}[dict get $entry late] $depth]
            set early [epav_aocv_at {*}[dict get $entry early] $depth]
        } trap {EPAV AOCV} message {
            epav_aocv_fail "cell $cell of instance $name: $message"
        }
        set_timing_derate -cell_delay -late $late $instance
        set_timing_derate -cell_delay -early $early $instance
        puts [format "aocv: %-16s %s depth %s late %.9f early %.9f" $name $cell $depth $late $early]
        lappend applied $name $late $early
    }
    if {[llength $applied] == 0} {
        epav_aocv_fail "no leaf instance matches '$pattern'"
    }
    return $applied
}

# ---------------------------------------------------------------------------
# Driver
# ---------------------------------------------------------------------------

# Sourced without the variables, the file only defines the procs.
proc epav_aocv_main {} {
    set names   {EPAV_AOCV_LIBS EPAV_AOCV_NETLIST EPAV_AOCV_TOP EPAV_AOCV_DEPTH}
    set missing {}
    foreach name $names {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            lappend missing $name
        }
    }
    if {[llength $missing] == [llength $names]} {
        return
    }
    if {[llength $missing] > 0} {
        epav_aocv_fail "[join $missing {, }] not set"
    }

    # EPAV_AOCV_LIBS is colon separated, like PATH.
    set paths [lsearch -all -inline -not -exact [split $::env(EPAV_AOCV_LIBS) ":"] ""]
    foreach path $paths {
        read_liberty $path
    }
    read_verilog $::env(EPAV_AOCV_NETLIST)
    link_design $::env(EPAV_AOCV_TOP)

    epav_aocv_derate $paths $::env(EPAV_AOCV_DEPTH)
    report_checks -path_delay max -format full -digits 6 -unconstrained
    report_checks -path_delay min -format full -digits 6 -unconstrained
}

epav_aocv_main
