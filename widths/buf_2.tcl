# buf_2 widths, um; mn2 and mp2 are per output finger
mn1 0.42 mp1 0.64 mn2 0.65 mp2 1.0
