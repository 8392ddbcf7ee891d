# ---------------------------------------------------------------------------
# read.tcl : OpenSTA read of Liberty files
# ---------------------------------------------------------------------------

if {![info exists ::env(EPAV_LIBS)] || [string trim $::env(EPAV_LIBS)] eq ""} {
    puts "Error: EPAV_LIBS names no Liberty file"
    exit 1
}

# EPAV_LIBS is colon separated, like PATH.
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
