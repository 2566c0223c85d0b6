* fill_slice: frame only, no device
.subckt fill_slice VDD VSS
.ends fill_slice
