// fill_slice: no function (rails, wells and tap strips only).
`celldefine
module fill_slice ();
endmodule
`endcelldefine
