# gmin of the leakage operating points

Each leakage state is one operating point of a copy of the cell held in that state (doc/design.rst, section Characterisation). ngspice puts gmin across every junction, and at its default of 1e-12 S that is 1.8 pA at 1.8 V a reversed junction, more than the whole leakage of some states. `run.sh` takes every leakage deck that the last `jisync::measure` left in build/measure, runs it at gmin of 1e-12, 1e-15, 1e-18, 1e-21 and 1e-24 S, one ngspice thread a run, and prints for each deck the largest relative change of any of its states from one value to the next. A deck holds up to four states.

The table is the output of `study/leakage_gmin/run.sh` on the results of `make measure` at the commit after 0598f38, with every cell and kit cell at both CI corners (160 runs, 1.7 minutes on 8 cores, 12.6 CPU minutes). At the default gmin, inv_1 and the kit's inv_1 with A low read 15.5 times their leakage at 1e-15 S, and the kit's dfrtp_1 3.6 times. From 1e-18 to 1e-21 S no state moves by more than 1.5e-4, so `jisync::measure` runs the operating points at 1e-18 S (`leakage_gmin` in tcl/measure.tcl), and tests/measure.test repeats the comparison on one state of inv_1 and one of dfrtp_1.

```
deck                                             1e-12/1e-15 1e-15/1e-18 1e-18/1e-21 1e-21/1e-24
buf_2_ss_125C_1v60_leakage_0                         0.269   0.00027  5.53e-06         0
buf_2_tt_025C_1v80_leakage_0                          3.24    0.0032  6.02e-06         0
dfrtp_1_ss_125C_1v60_leakage_0                       0.235  0.000241         0         0
dfrtp_1_ss_125C_1v60_leakage_4                       0.235  0.000238         0         0
dfrtp_1_ss_125C_1v60_leakage_8                     0.00797   7.3e-06         0         0
dfrtp_1_tt_025C_1v80_leakage_0                        2.76   0.00272   1.3e-06   1.3e-06
dfrtp_1_tt_025C_1v80_leakage_4                        2.75    0.0027  5.17e-06  7.76e-06
dfrtp_1_tt_025C_1v80_leakage_8                       0.214  0.000219  8.74e-06         0
inv_1_ss_125C_1v60_leakage_0                         0.103  0.000103         0         0
inv_1_tt_025C_1v80_leakage_0                          15.5    0.0157  5.27e-05         0
sky130_fd_sc_hd__buf_2_ss_125C_1v60_leakage_0        0.273  0.000268         0         0
sky130_fd_sc_hd__buf_2_tt_025C_1v80_leakage_0         3.24   0.00326  6.58e-06         0
sky130_fd_sc_hd__dfrtp_1_ss_125C_1v60_leakage_0      0.279   0.00028  3.85e-05  2.33e-06
sky130_fd_sc_hd__dfrtp_1_ss_125C_1v60_leakage_4      0.279   0.00028         0         0
sky130_fd_sc_hd__dfrtp_1_ss_125C_1v60_leakage_8      0.276  0.000272         0         0
sky130_fd_sc_hd__dfrtp_1_tt_025C_1v80_leakage_0       3.61   0.00369  3.27e-05  6.62e-06
sky130_fd_sc_hd__dfrtp_1_tt_025C_1v80_leakage_4       3.58   0.00363  2.66e-05         0
sky130_fd_sc_hd__dfrtp_1_tt_025C_1v80_leakage_8       3.13   0.00306  9.33e-06  1.01e-06
sky130_fd_sc_hd__inv_1_ss_125C_1v60_leakage_0        0.104  0.000104         0         0
sky130_fd_sc_hd__inv_1_tt_025C_1v80_leakage_0         15.5    0.0157  0.000149         0
sync2rtp_1_ss_125C_1v60_leakage_0                  0.00815  6.96e-06         0         0
sync2rtp_1_ss_125C_1v60_leakage_10                 0.00739  7.29e-06         0         0
sync2rtp_1_ss_125C_1v60_leakage_2                  0.00415  4.73e-06         0         0
sync2rtp_1_ss_125C_1v60_leakage_4                  0.00815  6.96e-06         0         0
sync2rtp_1_ss_125C_1v60_leakage_6                  0.00415  3.55e-06         0         0
sync2rtp_1_ss_125C_1v60_leakage_8                    0.007  7.31e-06         0         0
sync2rtp_1_tt_025C_1v80_leakage_0                    0.176  0.000175         0         0
sync2rtp_1_tt_025C_1v80_leakage_10                     0.2  0.000198         0         0
sync2rtp_1_tt_025C_1v80_leakage_2                   0.0916  9.27e-05         0         0
sync2rtp_1_tt_025C_1v80_leakage_4                    0.176  0.000175         0         0
sync2rtp_1_tt_025C_1v80_leakage_6                   0.0914  9.03e-05         0         0
sync2rtp_1_tt_025C_1v80_leakage_8                    0.189  0.000185         0         0
```
