// ---------------------------------------------------------------------------
// aocv_chain.v : four-inverter chain for the AOCV derates
// ---------------------------------------------------------------------------

module aocv_chain (a, y);
    input  a;
    output y;
    wire   n1, n2, n3;

    sky130_fd_sc_hd__lpflow_clkinvkapwr_4 u1 (.A(a),  .Y(n1));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_4 u2 (.A(n1), .Y(n2));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_4 u3 (.A(n2), .Y(n3));
    sky130_fd_sc_hd__lpflow_clkinvkapwr_4 u4 (.A(n3), .Y(y));
endmodule
