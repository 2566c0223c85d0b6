// col_tbuf: three-state column driver
`celldefine
module col_tbuf (A, OE, Z);
    input A;
    input OE;
    output Z;
    assign Z = OE ? A : 1'bz;
endmodule
`endcelldefine
