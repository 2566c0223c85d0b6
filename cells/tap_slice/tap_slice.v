// tap_slice: no function (well and substrate ties only).
`celldefine
module tap_slice ();
endmodule
`endcelldefine
