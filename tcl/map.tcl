# ---------------------------------------------------------------------------
# map.tcl : Yosys mapping of iso_map onto one Liberty
# ---------------------------------------------------------------------------

set lib    $::env(EPAV_LIB)
set design $::env(EPAV_DESIGN)
set work   $::env(EPAV_WORK)
set top    iso_map
set buffer {sky130_fd_sc_hd__lpflow_clkbufkapwr_8 A X}

# Library cell names
set handle [open $lib r]
set text   [read $handle]
close $handle
set cells {}
foreach {match name} [regexp -all -inline {(?:^|\s)cell\s*\(\s*"?([^")\s]+)"?\s*\)} $text] {
    lappend cells $name
}
if {[llength $cells] == 0} {
    error "no cell groups in $lib"
}

# Read and synthesise
yosys read_liberty -lib $lib
yosys read_verilog $design
yosys synth -top $top
yosys select -assert-min 1 {t:$_DLATCH_*}

# Map
yosys dfflibmap -liberty $lib
yosys abc -liberty $lib
yosys opt_clean -purge

# abc drops plain buffers, so the port feedthrough gets the buffer cell here.
yosys insbuf -buf {*}$buffer
yosys opt_clean
yosys hierarchy -check -top $top

# Library cells only
set others "t:*"
foreach name $cells {
    append others " t:$name %d"
}
yosys select -assert-min 1 t:*
yosys select -assert-none {*}$others

# Results
yosys tee -q -o $work/stat.txt stat -liberty $lib
