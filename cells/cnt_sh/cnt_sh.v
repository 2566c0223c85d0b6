// cnt_sh: counter bit with shift readout. With LOAD = 1 (LOADN = 0) the bit
// takes D on rising SCK; with LOAD = 0 (LOADN = 1) it toggles on rising CI.
// In a column QN drives the next bit's CI (the column counts up) and Q the
// next bit's D (the word shifts toward col_tbuf). LOADN is LOAD's
// complement, on its own column bus.
// The mode-change protocol (architecture, section 1): SCK rests high when
// LOAD falls and low when it rises. Broken, the bit's clock rises while its
// data select switches, and whether it takes D or toggles is a race
// (doc/datasheet.md): the model gives x there, as the Liberty's statetable
// does.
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
