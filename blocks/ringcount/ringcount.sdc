# ringcount, first part: no clock yet; the ring is a loop of dont_touch inverters
set_load 0.005 [all_outputs]
