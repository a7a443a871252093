// Controller clock gate

module \$_ANDNOT_ (input A, input B, output Y);
    sky130_fd_sc_hd__and2b_1 _TECHMAP_REPLACE_ (
        .A_N(B),
        .B(A),
        .X(Y)
    );
endmodule
