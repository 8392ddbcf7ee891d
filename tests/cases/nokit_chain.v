// ---------------------------------------------------------------------------
// nokit_chain.v : three made-up inverters for the distance derates
// ---------------------------------------------------------------------------

module nokit_chain (a, y);
    input  a;
    output y;
    wire   n1, n2;

    nokit_inv u1 (.A(a),  .Y(n1));
    nokit_inv u2 (.A(n1), .Y(n2));
    nokit_inv u3 (.A(n2), .Y(y));
endmodule
