// ---------------------------------------------------------------------------
// nokit_fork.v : one inverter driving two paths to two ports
// ---------------------------------------------------------------------------

module nokit_fork (a, near, far);
    input  a;
    output near, far;
    wire   n1;

    nokit_inv u1 (.A(a),  .Y(n1));
    nokit_inv u2 (.A(n1), .Y(near));
    nokit_inv u3 (.A(n1), .Y(far));
endmodule
