"""Layout code of the inrush-nibble slices (architecture, section 5).

template  reads and checks tech/slice_template.toml
kit       reads build/rules.json, tied to the kit under PDK_ROOT
draw      canvas, devices, contacts
frame     what the template fixes: rails, taps, wells, pins, checks
route     maze routing of a core on Metal1 and Metal2
lef       LEF abstract of a slice
"""
