# tapvpwrvgnd_1 has no widths
