# fill_slice

The frame alone: rails, NWell and pSD bands, the ntap1 and ptap1 strips
under the rails, and the template's tracks left free. It fills a gap in a
column or a row.

- Pins: VDD, VSS (Metal1 rails).
- Width: the column pitch, 29 sites (13.92 um; tech/slice_template.toml).
- Transistors: 0. LEF class CORE SPACER.
- Liberty (lib/, by char/): its area and the supply pins VDD and VSS as
  pg_pins, dont_use, leakage 0 (its extracted netlist holds no device).
