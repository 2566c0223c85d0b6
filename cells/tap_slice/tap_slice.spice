* tap_slice: ntap1 and ptap1 across the width, no device
.subckt tap_slice VDD VSS
.ends tap_slice
