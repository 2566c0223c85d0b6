# tap_slice

tap_slice ties the wells and the substrate across the whole width, for
column ends and long rows (latch-up). An ntap1 area lies over the PMOS band
and a ptap1 area over the NMOS band, each joined to its rail by Metal1
straps in every second site, besides the frame's ntap1 and ptap1 strips
under the rails. pSD stays on the two sides of the PMOS band, so the
template's edges abut any neighbour.

The slice is the column pitch wide, 29 sites (13.92 um, the [[widen]] row of
tech/slice_template.toml), and holds no transistor. Its LEF class is CORE
WELLTAP.

| pin | direction | layer |
|---|---|---|
| VDD, VSS | supply | Metal1 rails |

It has no signal pin, and every template track is free.

- Verilog: cells/tap_slice/tap_slice.v, with no function.
- Liberty (lib/, from char/): its area, the supply pins VDD and VSS as
  pg_pins, dont_use and a leakage of 0 (its extracted netlist holds no
  device), so that OpenROAD can place it.
