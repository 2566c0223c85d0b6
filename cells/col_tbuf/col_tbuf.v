// col_tbuf: three-state column driver. OE = 1 drives A onto Z, the column
// bus; OE = 0 leaves Z floating (high impedance), for another driver or a
// keeper on the bus to set.
`celldefine
module col_tbuf (A, OE, Z);
    input A;
    input OE;
    output Z;
    assign Z = OE ? A : 1'bz;
endmodule
`endcelldefine
