# fill_1 has no widths
