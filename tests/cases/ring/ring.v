// ringcount case: the ring of 31, its tap buffer and the tie, as the routed netlist has them
module ringcount (present,
    ring_div);
 output present;
 output ring_div;

 wire ring_n00;
 wire ring_n01;
 wire ring_n02;
 wire ring_n03;
 wire ring_n04;
 wire ring_n05;
 wire ring_n06;
 wire ring_n07;
 wire ring_n08;
 wire ring_n09;
 wire ring_n10;
 wire ring_n11;
 wire ring_n12;
 wire ring_n13;
 wire ring_n14;
 wire ring_n15;
 wire ring_n16;
 wire ring_n17;
 wire ring_n18;
 wire ring_n19;
 wire ring_n20;
 wire ring_n21;
 wire ring_n22;
 wire ring_n23;
 wire ring_n24;
 wire ring_n25;
 wire ring_n26;
 wire ring_n27;
 wire ring_n28;
 wire ring_n29;
 wire ring_n30;
 wire tie_lo;

 jisync__buf_2 ring_buf (.A(ring_n00),
    .X(ring_div));
 jisync__inv_1 ring_inv00 (.A(ring_n00),
    .Y(ring_n01));
 jisync__inv_1 ring_inv01 (.A(ring_n01),
    .Y(ring_n02));
 jisync__inv_1 ring_inv02 (.A(ring_n02),
    .Y(ring_n03));
 jisync__inv_1 ring_inv03 (.A(ring_n03),
    .Y(ring_n04));
 jisync__inv_1 ring_inv04 (.A(ring_n04),
    .Y(ring_n05));
 jisync__inv_1 ring_inv05 (.A(ring_n05),
    .Y(ring_n06));
 jisync__inv_1 ring_inv06 (.A(ring_n06),
    .Y(ring_n07));
 jisync__inv_1 ring_inv07 (.A(ring_n07),
    .Y(ring_n08));
 jisync__inv_1 ring_inv08 (.A(ring_n08),
    .Y(ring_n09));
 jisync__inv_1 ring_inv09 (.A(ring_n09),
    .Y(ring_n10));
 jisync__inv_1 ring_inv10 (.A(ring_n10),
    .Y(ring_n11));
 jisync__inv_1 ring_inv11 (.A(ring_n11),
    .Y(ring_n12));
 jisync__inv_1 ring_inv12 (.A(ring_n12),
    .Y(ring_n13));
 jisync__inv_1 ring_inv13 (.A(ring_n13),
    .Y(ring_n14));
 jisync__inv_1 ring_inv14 (.A(ring_n14),
    .Y(ring_n15));
 jisync__inv_1 ring_inv15 (.A(ring_n15),
    .Y(ring_n16));
 jisync__inv_1 ring_inv16 (.A(ring_n16),
    .Y(ring_n17));
 jisync__inv_1 ring_inv17 (.A(ring_n17),
    .Y(ring_n18));
 jisync__inv_1 ring_inv18 (.A(ring_n18),
    .Y(ring_n19));
 jisync__inv_1 ring_inv19 (.A(ring_n19),
    .Y(ring_n20));
 jisync__inv_1 ring_inv20 (.A(ring_n20),
    .Y(ring_n21));
 jisync__inv_1 ring_inv21 (.A(ring_n21),
    .Y(ring_n22));
 jisync__inv_1 ring_inv22 (.A(ring_n22),
    .Y(ring_n23));
 jisync__inv_1 ring_inv23 (.A(ring_n23),
    .Y(ring_n24));
 jisync__inv_1 ring_inv24 (.A(ring_n24),
    .Y(ring_n25));
 jisync__inv_1 ring_inv25 (.A(ring_n25),
    .Y(ring_n26));
 jisync__inv_1 ring_inv26 (.A(ring_n26),
    .Y(ring_n27));
 jisync__inv_1 ring_inv27 (.A(ring_n27),
    .Y(ring_n28));
 jisync__inv_1 ring_inv28 (.A(ring_n28),
    .Y(ring_n29));
 jisync__inv_1 ring_inv29 (.A(ring_n29),
    .Y(ring_n30));
 jisync__inv_1 ring_inv30 (.A(ring_n30),
    .Y(ring_n00));
 jisync__conb_1 tie (.HI(present),
    .LO(tie_lo));
endmodule
