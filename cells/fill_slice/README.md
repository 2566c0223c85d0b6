# fill_slice

fill_slice is the frame alone: rails, NWell and pSD bands, the ntap1 and
ptap1 strips under the rails, and the template's tracks left free. It fills
a gap in a column or a row. It is the column pitch wide, 29 sites (13.92 um,
tech/slice_template.toml), and holds no transistor. Its LEF class is CORE
SPACER.

| pin | direction | layer |
|---|---|---|
| VDD, VSS | supply | Metal1 rails |

Its Liberty (lib/, from char/) holds its area, the supply pins VDD and VSS
as pg_pins, dont_use and a leakage of 0, because its extracted netlist holds
no device.
