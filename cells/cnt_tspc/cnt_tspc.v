// cnt_tspc: ripple-counter toggle bit, no reset (starts at Q = 0)
`celldefine
module cnt_tspc (CI, Q, QN);
    input CI;
    output Q;
    output QN;
    reg state;
    initial state = 1'b0;
    always @(posedge CI) state <= ~state;
    assign Q = state;
    assign QN = ~state;
endmodule
`endcelldefine
