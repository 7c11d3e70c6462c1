# inv_1 widths, um
mn 0.65 mp 1.0
