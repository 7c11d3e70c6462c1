# conb_1 widths, um
mn 0.42 mp 0.42
