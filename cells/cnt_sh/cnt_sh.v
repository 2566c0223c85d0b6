// cnt_sh: counter bit with shift readout. With LOAD = 1 (LOADN = 0) the bit
// takes D on rising SCK; with LOAD = 0 (LOADN = 1) it toggles on rising CI.
// In a column QN drives the next bit's CI (the column counts up) and Q the
// next bit's D (the word shifts toward col_tbuf). LOADN is LOAD's
// complement, on its own column bus. The clock is the select's output,
// K = LOAD.SCK + LOADN.CI + SCK.CI; by the mode-change protocol (SCK high
// when LOAD falls, low when it rises) K has no rising edge on a mode change.
// The cell has no reset: the model starts at Q = 0, as the bench presets
// the word (architecture, section 8).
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
    wire k = (LOAD & SCK) | (LOADN & CI) | (SCK & CI);
    initial state = 1'b0;
    always @(posedge k) state <= LOAD ? D : ~state;
    assign Q = state;
    assign QN = ~state;
endmodule
`endcelldefine
