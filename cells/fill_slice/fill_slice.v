// fill_slice: no function
`celldefine
module fill_slice ();
endmodule
`endcelldefine
