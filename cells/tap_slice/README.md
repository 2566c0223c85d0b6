# tap_slice

Well and substrate ties across the whole width, for column ends and long
rows (latch-up): an ntap1 area over the PMOS band and a ptap1 area over the
NMOS band, each joined to its rail by Metal1 straps in every second site,
plus the frame's ntap1 and ptap1 strips under the rails. pSD stays on the two
sides of the PMOS band so that the template's edges abut any neighbour.

- Pins: VDD, VSS (Metal1 rails). No signal pin; every template track is free.
- Width: the column pitch, 29 sites (13.92 um), as tech/slice_template.toml
  (its [[widen]] row).
- Transistors: 0. LEF class CORE WELLTAP.
- Verilog: cells/tap_slice/tap_slice.v (no function).
- Liberty (lib/, by char/): its area and the supply pins VDD and VSS as
  pg_pins, dont_use, leakage 0 (its extracted netlist holds no device), so
  that OpenROAD can place it.
