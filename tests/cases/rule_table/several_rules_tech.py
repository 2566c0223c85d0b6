# Tagged values in the form rules/rule_table.py writes them, with values of the
# kit (sg13g2_tech_default.json) as copied into several_rules.json; the tests
# move the first or the last one by one grid step.
min_spacing = {
    (l_ndiffusion, l_ndiffusion): um(0.21),  # Act.b
    (l_poly, l_poly): um(0.18),  # Gat.b
    (l_metal1, l_metal1): um(0.18),  # M1.b
    (l_metal2, l_metal2): um(0.21),  # M2.b
}
metal1_drawing = (8, 0)  # Metal1.drawing
min_area = {
    l_metal1: um2(0.09),  # M1.d
}
