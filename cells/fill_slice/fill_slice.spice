* fill_slice: rails, wells and tap strips only; no device.
.subckt fill_slice VDD VSS
.ends fill_slice
