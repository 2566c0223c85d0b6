// cnt_tspc: toggle bit of a ripple counter. Q toggles on each rising CI;
// QN is its complement and drives the next bit's CI, so a chain counts up.
// The cell has no reset: the model starts at Q = 0 so that a simulation
// has a defined state (architecture, section 8: benches preset the count).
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
