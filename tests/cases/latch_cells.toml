# ---------------------------------------------------------------------------
# latch_cells.toml : the latch alone, for the constraint-table fault
# ---------------------------------------------------------------------------

[[cell]]
name   = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
kind   = "latch"
data   = "D"
enable = "SLEEP_B"
