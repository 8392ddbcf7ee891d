# ---------------------------------------------------------------------------
# fault_cells.toml : the cell a planted-fault build remakes
# ---------------------------------------------------------------------------

[[cell]]
name = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
