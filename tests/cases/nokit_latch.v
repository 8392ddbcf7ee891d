// ---------------------------------------------------------------------------
// nokit_latch.v : a latch launch in the form epav path writes
// ---------------------------------------------------------------------------

module nokit_latch (gate, d, y);
    input  gate, d;
    output y;
    wire   n1, n2, open_load;

    nokit_latch u1 (.D(d), .GATE(gate), .Q(n1));
    nokit_inv u2 (.A(n1), .Y(n2));
    nokit_buf u3 (.A(n2), .X(y));
    nokit_buf uload (.A(y), .X(open_load));
endmodule
