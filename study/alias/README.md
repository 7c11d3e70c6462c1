# Alias flag of ringcount's counter

ringcount counts rising edges of divider bit k in the clk domain over a window of GATE clk periods. Bit k runs at f_ring / (16 x 2^k), and the count is right only while it runs under half a cycle a clk. `alias.tcl` samples the divider at the clk edges, as the synchroniser does, with the divider's bits locked in phase as a binary counter's are, and judges two rules for the alias flag. The plan's rule sets the flag when COUNT differs from twice the next bit's count by more than two. The fixed-tap rule counts bit 8 over the same window, which cannot alias below 2 GHz at 1.024 MHz, and sets the flag when (that count + 1) x 2^(8 - k) exceeds GATE/2.

The table below is the output of `tclsh study/alias/alias.tcl`, and `tests/alias.test` holds its figures against hand calculations.

```
f_ring = 400.0 MHz, f_clk = 1.024 MHz, GATE = 1024
| k | cycles of bit k a clk | COUNT | read (MHz) | aliased | plan's flag | fixed-tap flag |
|---|---|---|---|---|---|---|
| 0 | 24.414 | 424 | 6.8 | 1 | 0 | 1 |
| 1 | 12.207 | 212 | 6.8 | 1 | 0 | 1 |
| 2 | 6.104 | 106 | 6.8 | 1 | 0 | 1 |
| 3 | 3.052 | 53 | 6.8 | 1 | 1 | 1 |
| 4 | 1.526 | 486 | 124.4 | 1 | 0 | 1 |
| 5 | 0.763 | 243 | 124.4 | 1 | 1 | 1 |
| 6 | 0.381 | 391 | 400.4 | 0 | 0 | 0 |
| 7 | 0.191 | 195 | 399.4 | 0 | 0 | 0 |
| 8 | 0.095 | 98 | 401.4 | 0 | 0 | 0 |
| 9 | 0.048 | 49 | 401.4 | 0 | 0 | 0 |

f_ring = 600.0 MHz, f_clk = 1.024 MHz, GATE = 1024
| k | cycles of bit k a clk | COUNT | read (MHz) | aliased | plan's flag | fixed-tap flag |
|---|---|---|---|---|---|---|
| 0 | 36.621 | 388 | 6.2 | 1 | 1 | 1 |
| 1 | 18.311 | 318 | 10.2 | 1 | 0 | 1 |
| 2 | 9.155 | 159 | 10.2 | 1 | 1 | 1 |
| 3 | 4.578 | 433 | 55.4 | 1 | 1 | 1 |
| 4 | 2.289 | 296 | 75.8 | 1 | 0 | 1 |
| 5 | 1.144 | 148 | 75.8 | 1 | 1 | 1 |
| 6 | 0.572 | 439 | 449.5 | 1 | 1 | 1 |
| 7 | 0.286 | 293 | 600.1 | 0 | 0 | 0 |
| 8 | 0.143 | 146 | 598.0 | 0 | 0 | 0 |
| 9 | 0.072 | 73 | 598.0 | 0 | 0 | 0 |

Rates of bit k from 0.30 to 0.80 cycles a clk, 32 starting points each:
| GATE | k | aliased with the flag clear | safe by 0.1 or more with the flag set | settings |
|---|---|---|---|---|
| 24 | 0 | 0 | 320 | 1632 |
| 24 | 2 | 0 | 320 | 1632 |
| 24 | 4 | 0 | 320 | 1632 |
| 24 | 6 | 0 | 36 | 1632 |
| 24 | 7 | 0 | 0 | 1632 |
| 64 | 0 | 0 | 320 | 1632 |
| 64 | 2 | 0 | 320 | 1632 |
| 64 | 4 | 0 | 122 | 1632 |
| 64 | 6 | 0 | 0 | 1632 |
| 64 | 7 | 0 | 0 | 1632 |
| 1024 | 0 | 0 | 122 | 1632 |
| 1024 | 2 | 0 | 0 | 1632 |
| 1024 | 4 | 0 | 0 | 1632 |
| 1024 | 6 | 0 | 0 | 1632 |
| 1024 | 7 | 0 | 0 | 1632 |
```

The plan's rule leaves k = 0, 1, 2 and 4 unflagged at 400 MHz, where both bits fold the same way, and k = 4 then reads 124 MHz. The fixed-tap rule flags every aliased setting in the sweep, at every k and every window. The review of this rule found that a first form without the added count missed settings in short windows, because bit 8's count runs one short of its true rate at some starting points (at 600 MHz, k = 6 and GATE = 24, 56% of starting points left the flag clear). The added count makes the flag err on the safe side: in short windows and at low k it also sets for some settings that are safe, so a set flag means that k is not proven safe for that window, and the user raises k or GATE.

The study models the counter alone. It leaves out the synchroniser's metastability, the edge detector's latency and the clk jitter, which the Icarus test of the routed block will carry.
