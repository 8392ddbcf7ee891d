# ---------------------------------------------------------------------------
# sigma_fault_cells.toml : the cell a planted sigma or derate fault's build remakes
# ---------------------------------------------------------------------------

[[cell]]
name = "sky130_fd_sc_hd__lpflow_clkinvkapwr_4"
