// cnt_sh: counter bit with shift readout, no reset (starts at Q = 0)
`celldefine
module cnt_sh (CI, D, SCK, LOAD, LOADN, Q, QN);
    input CI;
    input D;
    input SCK;
    input LOAD;
    input LOADN;
    output Q;
    output QN;
    reg state;
    initial state = 1'b0;
    always @(posedge SCK) if (LOAD & !LOADN) state <= D;
    always @(posedge CI) if (!LOAD & LOADN) state <= ~state;
    // the protocol broken: the select's clock rises as the mode changes
    always @(posedge LOAD) if (SCK & !CI) state <= 1'bx;
    always @(negedge LOAD) if (!SCK & CI) state <= 1'bx;
    assign Q = state;
    assign QN = ~state;
endmodule
`endcelldefine
