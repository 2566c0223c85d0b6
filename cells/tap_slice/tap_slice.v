// tap_slice: no function
`celldefine
module tap_slice ();
endmodule
`endcelldefine
