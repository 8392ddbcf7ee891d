// ---------------------------------------------------------------------------
// path_two.v : two-inverter path with one load copy
// ---------------------------------------------------------------------------

module path_two (a, y);
    input  a;
    output y;
    wire   n1, open_load;

    sky130_fd_sc_hd__lpflow_clkinvkapwr_4 u1 (.A(a), .Y(n1));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_4 u2 (.A(n1), .Y(y));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_4 uload (.A(y), .Y(open_load));
endmodule
