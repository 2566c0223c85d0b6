# fill_slice

The frame alone: rails, NWell and pSD bands, the ntap1 and ptap1 strips
under the rails, and the template's tracks left free. It fills a gap in a
column or a row.

- Pins: VDD, VSS (Metal1 rails).
- Width: 20 sites (9.60 um).
- Transistors: 0. LEF class CORE SPACER.
