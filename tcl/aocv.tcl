# ---------------------------------------------------------------------------
# aocv.tcl : OpenSTA AOCV depth and distance derates per instance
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

# Quoted rows of a two-axis values table
proc epav_aocv_rows {text what} {
    set rows [regexp -all -inline {"[^"]*"} $text]
    regsub -all {"[^"]*"} $text "\x01" skeleton
    regsub -all {\s} $skeleton "" skeleton
    if {[llength $rows] == 0 || $skeleton ne [join [lrepeat [llength $rows] "\x01"] ","]} {
        throw {EPAV AOCV} "$what are not a list of quoted rows"
    }
    set found {}
    foreach row $rows {
        lappend found [epav_aocv_numbers $row $what]
    }
    return $found
}

proc epav_aocv_increasing {index what} {
    for {set i 1} {$i < [llength $index]} {incr i} {
        if {[lindex $index $i] <= [lindex $index $i-1]} {
            throw {EPAV AOCV} "$what does not increase"
        }
    }
}

proc epav_aocv_same {first second} {
    if {[llength $first] != [llength $second]} {
        return 0
    }
    foreach a $first b $second {
        if {$a != $b} {
            return 0
        }
    }
    return 1
}

# One factors table, a row a depth and a column a distance
# A one-axis table holds one column and no distances, so it applies at
# any distance.
proc epav_aocv_table {group type factors templates scale} {
    set name [dict get $factors template]
    if {![dict exists $templates $name]} {
        throw {EPAV AOCV} "template '$name' of the $type factors is not defined"
    }
    set template [dict get $templates $name]
    set variables {}
    foreach key {variable_1 variable_2 variable_3} {
        if {[dict exists $template $key]} {
            lappend variables [dict get $template $key]
        }
    }
    if {$variables ni {path_depth {path_depth path_distance}}} {
        set named [expr {[llength $variables] ? [join $variables " then "] : "nothing"}]
        throw {EPAV AOCV} "template '$name' is indexed by $named, not path_depth then path_distance"
    }

    # A factors group may carry its own indices in place of the template's.
    set depths [epav_aocv_get $factors index_1 [epav_aocv_get $template index_1 ""]]
    set depths [epav_aocv_numbers $depths "template '$name' $type path_depth index"]
    epav_aocv_increasing $depths "template '$name' path_depth index"
    set distances {}
    if {[llength $variables] == 2} {
        set text [epav_aocv_get $factors index_2 [epav_aocv_get $template index_2 ""]]
        if {[string trim [string map {\" ""} $text]] eq ""} {
            throw {EPAV AOCV} "template '$name' has no path_distance index"
        }
        foreach distance [epav_aocv_numbers $text "template '$name' $type path_distance index"] {
            lappend distances [expr {$scale == 1 ? $distance : $distance * $scale}]
        }
        epav_aocv_increasing $distances "template '$name' path_distance index"
    }

    if {![dict exists $factors values]} {
        throw {EPAV AOCV} "group '$group' $type factors have no values"
    }
    set values [dict get $factors values]
    if {[llength $distances] == 0} {
        set rows {}
        foreach value [epav_aocv_numbers $values "group '$group' $type values"] {
            lappend rows [list $value]
        }
        if {[llength $depths] == 0 || [llength $depths] != [llength $rows]} {
            throw {EPAV AOCV} "group '$group' has [llength $rows] $type values on [llength $depths] path_depth points"
        }
    } else {
        set rows [epav_aocv_rows $values "group '$group' $type values"]
        if {[llength $rows] != [llength $depths]} {
            throw {EPAV AOCV} "group '$group' $type values have [llength $rows] rows on [llength $depths] path_depth points"
        }
        set i 0
        foreach row $rows {
            incr i
            if {[llength $row] != [llength $distances]} {
                throw {EPAV AOCV} "group '$group' $type values row $i has [llength $row] entries on [llength $distances] path_distance points"
            }
        }
    }
    return [dict create depths $depths distances $distances rows $rows]
}

# Early and late factors of one cell
# Groups are keyed by owning cell and name, so a cell's own ocv_derate
# shadows a library one of the same name.
proc epav_aocv_resolve {cell group groups templates scale} {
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
        dict set entry $type [epav_aocv_table $group $type $factors $templates $scale]
    }

    foreach type {early late} {
        if {![dict exists $entry $type]} {
            throw {EPAV AOCV} "group '$group' has no $type ocv_derate_factors"
        }
    }
    foreach key {depths distances} variable {path_depth path_distance} {
        if {![epav_aocv_same [dict get $entry early $key] [dict get $entry late $key]]} {
            throw {EPAV AOCV} "group '$group' has early and late factors on different $variable indices"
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
                            set unit [epav_aocv_get $attributes distance_unit 1um]
                            if {![dict exists {1um 1 1mm 1000} $unit]} {
                                epav_aocv_fail "library $name in $path has distance_unit '$unit', not 1um or 1mm"
                            }
                            set scale [dict get {1um 1 1mm 1000} $unit]
                            dict for {cell group} $named {
                                try {
                                    set entry [epav_aocv_resolve $cell $group $groups $templates $scale]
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
# Interpolation
# ---------------------------------------------------------------------------

# Lower and upper index points around a value and the fraction between them
proc epav_aocv_bracket {index value} {
    for {set i 0} {$i < [llength $index]} {incr i} {
        set upper [lindex $index $i]
        if {$value == $upper} {
            return [list $i $i 0.0]
        }
        if {$value < $upper} {
            set lower [lindex $index $i-1]
            return [list [expr {$i - 1}] $i [expr {double($value - $lower) / ($upper - $lower)}]]
        }
    }
}

# Factor at one depth and distance, bilinear inside the index
# The distance index ends at the correlation length, past which the
# derates are flat, so the last column is held beyond it.
proc epav_aocv_at {table depth distance} {
    set depths    [dict get $table depths]
    set distances [dict get $table distances]
    set rows      [dict get $table rows]
    set first [lindex $depths 0]
    set last  [lindex $depths end]
    if {$depth < $first || $depth > $last} {
        throw {EPAV AOCV} "depth $depth is outside the path_depth index $first to $last"
    }
    if {$distance < 0} {
        throw {EPAV AOCV} "distance $distance um is negative"
    }
    lassign [epav_aocv_bracket $depths $depth] above below across

    if {[llength $distances] == 0} {
        set left 0
        set right 0
        set along 0.0
    } elseif {$distance < [lindex $distances 0]} {
        throw {EPAV AOCV} "distance $distance um is below the path_distance index, which starts at [lindex $distances 0] um"
    } elseif {$distance >= [lindex $distances end]} {
        set left  [expr {[llength $distances] - 1}]
        set right $left
        set along 0.0
    } else {
        lassign [epav_aocv_bracket $distances $distance] left right along
    }

    set factors {}
    foreach row [list $above $below] {
        set near [lindex $rows $row $left]
        set far  [lindex $rows $row $right]
        lappend factors [expr {$along == 0.0 ? $near : $near + $along * ($far - $near)}]
    }
    lassign $factors upper lower
    return [expr {$across == 0.0 ? $upper : $upper + $across * ($lower - $upper)}]
}

# ---------------------------------------------------------------------------
# Placement
# ---------------------------------------------------------------------------

# Coordinates by instance or port name, um
proc epav_aocv_placement {path} {
    if {[catch {open $path r} handle]} {
        epav_aocv_fail "cannot read placement $path"
    }
    set lines [split [read $handle] "\n"]
    close $handle

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set table [dict create]
    set count 0
    foreach line $lines {
        incr count
        set words [regexp -all -inline {\S+} [lindex [split $line "#"] 0]]
        if {[llength $words] == 0} {
            continue
        }
        lassign $words name x y
        if {[llength $words] != 3 || ![regexp $number $x] || ![regexp $number $y]} {
            epav_aocv_fail "placement $path line $count is not NAME X_UM Y_UM: [string trim $line]"
        }
        if {[dict exists $table $name]} {
            epav_aocv_fail "placement $path line $count places $name a second time"
        }

        # Scanned, so that a leading zero is not read as octal
        scan $x %f x
        scan $y %f y
        dict set table $name [list $x $y]
    }
    if {[dict size $table] == 0} {
        epav_aocv_fail "placement $path places nothing"
    }
    return $table
}

# Distance of every instance whose delay a timing path includes
# A path's distance is the diagonal of the box around its startpoint and
# every leaf instance on it. A capture instance is in the box but its
# delay is not on the path, so only instances with an output pin on the
# path take the distance.
proc epav_aocv_distances {placement} {
    set limit 1000
    set ends [find_timing_paths -unconstrained -path_delay max -group_path_count $limit \
                  -endpoint_path_count $limit -unique_paths_to_endpoint]
    if {[llength $ends] >= $limit} {
        epav_aocv_fail "the design has $limit or more timing paths, past what the distances are found for"
    }

    set distances [dict create]
    foreach end $ends {
        set start [get_property $end startpoint]
        set label "[get_full_name $start] to [get_full_name [get_property $end endpoint]]"

        if {[$start is_top_level_port]} {
            set site [get_full_name $start]
        } else {
            set site [get_full_name [$start instance]]
        }
        if {![dict exists $placement $site]} {
            epav_aocv_fail "startpoint $site of the path $label is not in the placement"
        }
        set sites [list $site]
        set timed {}
        foreach point [get_property $end points] {
            set pin [get_property $point pin]
            if {[$pin is_top_level_port]} {
                continue
            }
            set instance [get_full_name [$pin instance]]
            if {![dict exists $placement $instance]} {
                epav_aocv_fail "instance $instance on the path $label is not in the placement"
            }
            lappend sites $instance
            if {[get_property $pin direction] ne "input"} {
                lappend timed $instance
            }
        }

        # Bounding box
        lassign [dict get $placement $site] left bottom
        set right $left
        set top   $bottom
        foreach site $sites {
            lassign [dict get $placement $site] x y
            set left   [expr {min($left, $x)}]
            set right  [expr {max($right, $x)}]
            set bottom [expr {min($bottom, $y)}]
            set top    [expr {max($top, $y)}]
        }
        set distance [expr {hypot($right - $left, $top - $bottom)}]
        puts [format "aocv distance: %s %.6f um" $label $distance]

        foreach instance [lsort -unique $timed] {
            if {[dict exists $distances $instance]} {
                lassign [dict get $distances $instance] other path
                if {abs($other - $distance) > 1e-9 * max(1.0, $distance)} {
                    epav_aocv_fail [format "instance %s is on the path %s at %.6f um and the path %s at %.6f um" \
                                        $instance $path $other $label $distance]
                }
            } else {
                dict set distances $instance [list $distance $label]
            }
        }
    }

    set found [dict create]
    dict for {instance entry} $distances {
        dict set found $instance [lindex $entry 0]
    }
    return $found
}

# ---------------------------------------------------------------------------
# Derates
# ---------------------------------------------------------------------------

# Cell derates on matching leaf instances, each at its path's distance
proc epav_aocv_derate {paths depth placement {pattern *}} {
    if {![string is double -strict $depth]} {
        epav_aocv_fail "depth '$depth' is not a number"
    }
    set derates   [epav_aocv_read $paths]
    set distances [epav_aocv_distances [epav_aocv_placement $placement]]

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
        if {![dict exists $distances $name]} {
            epav_aocv_fail "instance $name times no path, so it has no path distance"
        }
        set distance [dict get $distances $name]

        try {
            set late  [epav_aocv_at [dict get $entry late] $depth $distance]
            set early [epav_aocv_at [dict get $entry early] $depth $distance]
        } trap {EPAV AOCV} message {
            epav_aocv_fail "cell $cell of instance $name: $message"
        }
        set_timing_derate -cell_delay -late $late $instance
        set_timing_derate -cell_delay -early $early $instance
        puts [format "aocv: %-16s %s depth %s distance %.6f late %.9f early %.9f" $name $cell $depth $distance $late $early]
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
    set names   {EPAV_AOCV_LIBS EPAV_AOCV_NETLIST EPAV_AOCV_TOP EPAV_AOCV_DEPTH EPAV_AOCV_PLACEMENT}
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

    epav_aocv_derate $paths $::env(EPAV_AOCV_DEPTH) $::env(EPAV_AOCV_PLACEMENT)
    report_checks -path_delay max -format full -digits 6 -unconstrained
    report_checks -path_delay min -format full -digits 6 -unconstrained
}

epav_aocv_main
