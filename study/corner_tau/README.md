# Resolution time constant of an inv_1 pair across corners

A reviewer expected the synchroniser's resolution time constant tau to be worst at ss, -40 C, 1.60 V, a corner our list does not simulate. We checked this on the simplest stand-in, two cross-coupled `sky130_fd_sc_hd__inv_1` from the kit's SPICE netlist with a fixed 2 fF capacitor on each of the two nodes, using the combined sky130 model library (sections `tt`, `ss`, `ff`).

We ran it from the repository root with

```
study/corner_tau/run.sh
```

which takes about 40 s and runs one single-threaded ngspice process per corner. Each run finds the trip voltage from an inverter with its input tied to its output. It then starts the pair at the trip voltage plus and minus an offset dV on the two nodes, for dV = 1e-3, 1e-4, 1e-5, 1e-6 and 1e-7 V. The resolution time is when the first node crosses 10 % or 90 % of the supply. tau_fit is the least-squares slope of resolution time against -ln(dV) over all five offsets, and the residual is the RMS deviation from that line.

As a second method, tau_ss = C_node / (gm_n + gm_p - gds_n - gds_p) at the trip point. gm and gds come from the operating point of the tied inverter. C_node comes from a 1 MHz AC run of a copy of the pair held at the trip voltage with opposite drive on its two nodes. That way the gate-drain coupling is counted at the full differential swing. C_node includes the 2 fF load.

## Results

```
corner           trip_V  tau_fit_ps  residual_ps points  tau_ss_ps   ratio c_node_fF
tt_025C_1v80     0.7972       37.61     1.57e-04      5      37.04   1.015     5.210
ss_125C_1v60     0.7442       67.69     1.03e-03      5      67.13   1.008     5.091
ss_100C_1v60     0.7331       82.68     4.22e-04      5      82.12   1.007     5.060
ff_n40C_1v95     0.8404       20.40     2.21e-04      5      19.81   1.030     5.312
ss_n40C_1v60     0.6673     1188.45     1.71e-02      5    1187.95   1.000     4.687
```

The two methods agree within 3 % at every corner, so neither a factor of 2 nor a sign error is hiding in the fit. The remaining difference comes from the device figures. The gm - gds that the devices report is 0.05 % to 3.2 % above the conductance of the held pair in the AC run, and the ratio column tracks that difference. Dividing C_node by the AC conductance instead, from the figures in the logs, gives tau within 0.3 % of tau_fit at every corner. We did not find out why the reported gm and gds run high. The check in run.sh that compares the two conductances was first set at 2 %, failed at ff, -40 C for this reason, and was then set at 10 %, which still catches a wrong device path, a factor of 2 or a sign error.

## What it shows

The claim holds for this pair. At ss, -40 C, 1.60 V tau is 1.19 ns, which is 17.6 times the 67.7 ps at ss, 125 C, 1.60 V. It is also 14.4 times the 82.7 ps at ss, 100 C, and 32 times the typical corner. C_node stays between 4.7 and 5.3 fF, so the difference comes from transconductance. At the cold corner gm_n + gm_p is 4.1 uS, against 79.5 uS at ss, 125 C. A one-off `show` of the two devices at the cold corner gave thresholds of 0.84 V for the nfet and 1.05 V for the hvt pfet. With the trip point at 0.67 V, both devices are in weak inversion at the balance point. The slow corners also run opposite to the usual speed trend, since ss at 100 C is worse than ss at 125 C. The cold, slow, low-supply corner should therefore be added to any corner list that is used to judge synchroniser MTBF.

## Checks made once, outside run.sh

At ss, -40 C, 1.60 V we repeated the run once with the default tolerances (reltol 1e-3) and once with a ten times smaller maximum time step, and tau moved by less than 0.01 %. We also watched the thread count of one ngspice process. It stayed at 1 with the `.spiceinit` in this folder and went to 2 without it.

## What was not done

We simulated only the bare inv_1 pair with an assumed 2 fF load. The project's own synchroniser cells, their real loading and any layout parasitics were left out. The kit's cell netlist gives zero drain and source area and perimeter, so the devices carry less junction capacitance than the layout would. We ran no mismatch or Monte Carlo models, no sf or fs corners and no other supply voltages at -40 C. We did not build C_node by adding up the devices' reported capacitances, and we did not run an offset of 1e-2 V. We did not compute MTBF. Waveforms and logs go to `out/`, which is not committed.
