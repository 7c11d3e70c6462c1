# Results of the drawing the booking tests judge

jisync::measure's results at tt_025C_1v80 for inv_1, buf_2, dfrtp_1 and sync2rtp_1 as committed at e156d54, the flops then drawn with hvt feedback gates and keepers. tests/measure.test (booking-sum, booking-energy-per-clock) sets them beside the old booking of the same drawing in ../before_booking, so the flops' later redraws do not move that comparison.
