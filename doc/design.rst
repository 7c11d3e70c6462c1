jisync design notes
===================

These notes record how the library is drawn as built, and the rules that
the parts not built yet must keep. The values themselves live once in
``tcl/rules.tcl``.

Row
---

The row is 4.08 um high, twelve tracks of 0.34 um, on the site
``jisync12t`` of 0.46 by 4.08 um. VGND and VPWR are 0.48 um of met1 over a
0.17 um li1 rail, centred on the cell edges, with one mcon a site. Signal
pins are li1 shapes that cover a pin-grid point (x = 0.23 + 0.46 n,
y = 0.17 + 0.34 m) by at least the width of an mcon, so the router can drop
a via there.

The n-well edge and the implant edge share one height, ``y_well`` =
1.935 um, in every cell. We chose it from the gate contacts: an input's
poly contact sits on the track at y = 1.87 um between the two diffusions.
An nFET diffusion may then reach 1.595 um (0.34 um below the well) and a
pFET diffusion start at 2.115 um (0.18 um inside it), and the 0.19 um that
licon.14 asks between a gate contact and diffusion costs nothing more. nFET
diffusion starts at 0.235 um and pFET diffusion ends at 3.845 um. Beside
a gate contact on the middle track, an nFET can be up to 1.36 um wide in
one finger, and a pFET up to 1.655 um, because Magic asks 0.235 um from a
poly contact to P-diffusion (licon.9 with psdm.5a), so the pFET starts at
2.19 um. Away from gate contacts the well alone lets a pFET reach down to
2.115 um.
The well runs 0.19 um past the top and the sides of a cell, which keeps a
one-site cell's well at its least width of 0.84 um and merges the wells of
flipped rows.

Magic derives implants from the diffusion it finds. Every cell therefore
carries its implants as mask hints: NSDM from the bottom edge to
``y_well``, PSDM and HVTP from ``y_well`` to the top edge, each the whole
width of the cell. Neighbours then meet whole bands along their sides, and
flipped rows meet whole bands along the row edges.

The tap cell is the exception. Each of its taps sits in an island of the
opposite implant that spans the site and stays 0.38 um (nsdm.1 and
psdm.1) clear of the cell's top and bottom, with the same bands as every
other cell along those edges. Our first tap cell let its islands reach the
edges, and signoff's abutment run found implant of diagonal neighbours
meeting at a single point where two flipped rows met (hvtp.1, hvtp.2,
nsdm.1, nsdm.2, psdm.1 and psdm.2).

Magic cannot paint its standard-cell gate types (a paint of scnfet does
nothing), so the cells paint ``nfet`` and ``pfethvt`` and mark themselves
with areaid.standardc through the ``MASKHINTS_STDCELL`` property. Read back
from GDS, as signoff reads them, the gates under that marker are the
standard-cell types again, which let nfet_01v8 go down to 0.36 um.

A gate contact next to a cell edge sits with its centre 0.32 um from the
edge (``jisync::pc_edge_x``), so that the npc Magic grows round it keeps
half of npc.2's 0.27 um from the edge. The tap distance, 15 um, is read
from the LU.2 and LU.3 rules of the kit's Magic technology file, the lesser
of the two.

Cells
-----

Each cell is a procedure in ``tcl/cells/`` with three parts, as Magic's own
device generators have: its width names and device kinds, a ``limits``
procedure that refuses a vector its drawing cannot hold, and ``draw``. The
schematic is written from a topology list and the same vector, never from
the layout.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - widths (um)
     - widest vector that draws
   * - inv_1
     - 3
     - mn 0.65, mp 1.0
     - mn 1.305, mp 1.645
   * - buf_2
     - 5
     - mn1 0.42, mp1 0.64, mn2 and mp2 0.65 and 1.0 per output finger
     - mn2 0.965, mp2 1.305, with mn1 up to mn2 and mp1 up to mp2
   * - conb_1
     - 3
     - mn 0.42, mp 0.42
     - mn 0.625, mp 0.625
   * - tapvpwrvgnd_1
     - 1
     - none
     -
   * - fill_1
     - 1
     - none
     -
   * - dfrtp_1
     - 22
     - mn 1.36, mp 1.33, fb 1.02, fbp 0.655, lvt 0, smn 1.36, smp 0.99,
       kn 0.68, kp 0.65
     - mn 1.36 (1.005 with lvt 1), mp 1.33, fb 1.02, fbp 0.655, smn 1.36,
       smp 0.99, kn 0.68, kp 0.65
   * - sync2rtp_1
     - 41
     - as dfrtp_1, in both stages
     - as dfrtp_1

The limits are the test cases of ``tests/cells.test``, one grid step
either side of each, and for the flops of each least width too. Each cell
was also drawn at both ends of its range (the least widths, and the
widest vectors above) and run through ``signoff run signoff/jisync.toml
--only drc,lvs,abutment,lef``, which passed. That run is not part of CI,
which draws the committed vectors. The flops' widths are every name's
widest, chosen by the study in section "Loop widths" below.

conb_1 ties its outputs with a cross-coupled pair: HI, the pFET's drain,
drives the nFET's gate, and LO, the nFET's drain, drives the pFET's gate,
so no gate sits on a rail. The nFET's source is on the left and the pFET's
on the right, so the two nets never cross on li1.

buf_2 is five sites where the kit's is four. With every net on li1, its
output wraps round the contact of the two output gates through the last
rail column, and the first stage's output enters that loop from the left.
A four-site buf_2 would need a met1 net inside the cell, which we left for
a later drive.

The flops
---------

dfrtp_1 is a master latch and a slave latch on a clock buffer, and
sync2rtp_1 is the clock buffer and two of the same stages, drawn by one
stage procedure (``draw_stage`` in ``tcl/cells/dfrtp_1.tcl``) whose nets
take a suffix, ``_1`` and ``_2`` in sync2rtp_1. The first stage's output
is the net ``q1``, which is labelled in the layout and keeps its name in
the extracted netlist, where the constraint and tau benches will probe it.

.. list-table::
   :header-rows: 1

   * - part
     - devices
     - widths
   * - clock buffer
     - clkn = !CLK, clkp = !clkn
     - nFETs 0.42, pFETs 0.64 (0.6 and 1.28 in sync2rtp_1, whose buffer
       drives two stages)
   * - master input
     - clocked inverter from D to m, on while CLK is low
     - 0.42
   * - master pair
     - inverter from m to mb, pfet_01v8 and nfet_01v8 (or nfet_01v8_lvt)
     - mn, mp
   * - master feedback
     - clocked NAND of mb and RESET_B into m, on while CLK is high, svt
     - nFET stack fb, pFETs fbp (the RESET_B pFET 0.42)
   * - slave input
     - clocked inverter from m to s, on while CLK is high
     - 0.42
   * - slave pair
     - NAND of s and RESET_B into sb, svt
     - smn (both nFETs), smp (the RESET_B pFET 0.42)
   * - slave keeper
     - clocked inverter from sb into s, on while CLK is low, svt
     - kn, kp
   * - output
     - inverter from sb to Q
     - 0.65 and 1.0

Every device of the four loop gates (the master's inverter and feedback
gate, the slave's NAND and keeper) is svt, the series clock and reset
devices included, and every other pFET is pfet_01v8_hvt. A low RESET_B holds sb
high, so Q goes low at once whatever the clock. While CLK is high the
master's feedback also pulls m high, so that the slave input drives s
low, the level the keeper holds once CLK falls. The slave takes its input
from m through a clocked inverter, where the kit's flop passes mb through
a transmission gate. While the master resolves, m then carries one more
gate and mb no diffusion of the slave at all.

Layout
~~~~~~

The devices sit in one row of nFETs and one of pFETs, in columns of
contacts and gates, and the diffusion breaks only where no node can be
shared. Every net but the rails runs up and down its contact column on
li1 and along the tracks between the diffusions on met1.

.. list-table::
   :header-rows: 1

   * - track (y, um)
     - met1
   * - T2 (0.85)
     - m, from its strap to the slave's input
   * - T3 (1.19)
     - clkn
   * - T4 (1.53)
     - clkp to the nFETs
   * - T5 (1.87)
     - sb in the slave (m runs on li1 along T5 from the pair's gate to its
       strap)
   * - T6 (2.21)
     - mb, and s in the slave
   * - T7 (2.55)
     - clkp to the pFETs (RESET_B's gate contacts sit on T7 on li1)
   * - T8 (2.89)
     - D's gate contact, RESET_B's li1 from its pin and contacts to its
       vias, and q1 into the second stage
   * - T9 (3.23)
     - RESET_B
   * - T10 (3.57)
     - the feedback's pull-up node and sb's pFET drain

The nets whose nFET and pFET drains share a column (clkn, clkp, mb, m, s
and Q) cross the row on li1 in that column, so a gate beside such a
column has its contact 0.125 um to the side, which keeps li_space from the
strap, and the next gate moves 0.545 um away to keep poly_space from the
contact's poly. The two clocked pairs either side of m and of s have
crossed clocks (clkn on one nFET and the other's pFET). One clock crosses
between the columns on a poly jog under the strap, at y = 2.04 um, and
the other has a contact on each side, one on T4 and one on T7. A via on
a track next to another via's track keeps 0.43 um from it, so where a
gate contact's via would sit beside a strap's, its li1 runs along the
track to a via further off.

m and mb are kept off neighbouring met1 tracks: m runs on li1 from the
pair's gate to its strap and on T2 over the nFETs to the slave's input,
where a first draw ran it on T5 beside mb on T6 for 2.1 um. Summing the
capacitors of the extracted netlists by net (a count made once, on the
drawing of commit e881178) gives 2.28 fF of wiring on m and
1.68 fF on mb, 0.16 fF of it between the two, against 1.28 fF, 1.16 fF
and 0.21 fF on the kit flop's master nodes. Most of ours is the li1 strap
that crosses the whole row in each node's column, under every track.

Where two diffusion rows of different widths meet at a contact, the wider
one keeps 0.25 um past its own gate (poly.7) and 0.075 um from the next
gate's poly (poly.4), so such a contact takes 0.48 um between its gates
rather than 0.43 um. The wide svt pFETs of the master's inverter and the
slave's NAND end 0.325 um past their gate and meet the diffusion beside
them in a step, and the gate contact next to each (D's on T8, RESET_B's
on T7) keeps Magic's 0.235 um from that step.

The HVTP band of a flop has a hole over each run of svt gates: the
master's inverter, its feedback gate, and the slave's keeper and NAND,
three a stage. The hole keeps hvtp.4's 0.18 um round the svt gates,
leaves a strip of 0.38 um at the top edge, and reaches down to y_well, so
an svt pFET's diffusion ends at 3.52 um, 0.325 um lower than an hvt
one's. ``jisync::paint::hvtp_band`` refuses a hole that leaves less than
0.38 um of band at a cell side or between two holes: at 0.19 um, a strip
of HVTP beside the tap cell's n-tap island fails hvtp.1 (finding 17 of the
plan's review). With lvt 1, the pair's nFET is nfet_01v8_lvt under an LVTN box
0.18 um round its gate. Its diffusion starts at 0.37 um rather
than 0.235 um, so that the box stays 0.19 um over the bottom edge and a
flipped row's box 0.38 um away (lvtn.2). A first draw whose box reached
0.055 um from the edge failed lvtn.2 in signoff's abutment run.

.. list-table::
   :header-rows: 1

   * - cell
     - sites
     - area (um2)
     - kit cell
     - kit area (um2)
     - ratio
   * - jisync__dfrtp_1
     - 22
     - 41.29
     - sky130_fd_sc_hd__dfrtp_1
     - 25.02
     - 1.65
   * - jisync__sync2rtp_1
     - 41
     - 76.95
     - two sky130_fd_sc_hd__dfrtp_1
     - 50.05
     - 1.54

The specification's stretch row on dfrtp_1's area, 25.02 um2 or 13 of our
sites, is not met. Our row is 1.5 times as tall, so the same sites cost
1.5 times the area, and dfrtp_1 takes two sites more than the kit's flop,
for the svt steps and the offset contacts above. A stage is 8.03 um from
its first contact to its last and the clock buffer 0.98 um. Drawing the
feedback gate and the keeper in svt made the stage 0.16 um longer (section
"The loops in svt"), which dfrtp_1's last site absorbed and sync2rtp_1
paid with one site.
``jisync::cells::dfrtp_1::placement`` slides the buffer and the stages by the grid step until each pin's li1 reaches a
pin grid point clear of other li1 and of the router's via at our met1,
in the fewest sites.

The width limits come from the same geometry (``widest``): an nFET's
diffusion keeps nwell_ndiff under the well, fb's stack keeps
pc_diff_space under clkp's contact on T4 and the keeper's nFETs under
clkn's on T3, an lvt pair's LVTN keeps 0.38 um under the HVTP band, and
the pFETs keep 0.235 um over the gate contact below them (m's on T5, s's
on T6, clkp's and RESET_B's on T7). ``tests/cells.test`` checks each least
and widest width one grid step either side. Both flops were drawn at the
least vector, at the widest, at the widest and least with lvt 1, at two
mixed vectors and at the user's ``{mn 0.52 mp 0.84 fb 0.36}`` with the
committed rest, and each time ``signoff run signoff/jisync.toml --only
drc,lvs,abutment,lef`` passed (section "The loops in svt"). CI draws the
committed vectors.

Magic wrote a cell's mask hints with only their first rectangle in some
GDS writes of a session that had drawn other cells, depending on what
was drawn before (sync2rtp_1 after dfrtp_1, for one). The HVTP band of a
flop is several rectangles, and the lost ones failed hvtp.1 and hvtp.2.
``jisync::save_cell`` therefore writes the GDS, sets the cell's hints
again and writes it once more, which gave whole bands in every order of
draws we tried.

signoff's lvs check catches the two layout faults in tests/faults/, each
a [[fault]] in signoff/jisync.toml: D and CLK swapped on dfrtp_1's pins,
and the slave keeper's input gate cut from sb. The second patch was made
again for the drawing of the svt loops, since the lines round it moved.

The loops in svt
~~~~~~~~~~~~~~~~

The first drawn flops had only the inverter of each loop in svt. The
master's clocked feedback gate and the slave's keeper were hvt pFETs of
0.42 um outside the vector, and at ss_125C_1v60 that hvt half set the
master loop's gain, so our master resolved 4% slower than the kit's there.
Every device of the four loop gates is now svt, the reset pFETs inside the
feedback gate and the slave's NAND included, because an hvt device between
two svt ones leaves 0.28 to 0.33 um between gate edges against the 0.36 um
that hvtp.3 and hvtp.4 need. The feedback's pFETs (``fbp``) and the
keeper's nFETs and pFETs (``kn``, ``kp``) joined the vector, and the reset
pFETs keep the least width.

Three things in the stage moved:

* An hvt gate and the svt gate after it across a contact (P3 to P4 at m,
  P8 to P9 at s) sit 0.51 um apart, so that the hole's edge keeps 0.18 um
  from both. The svt row there is lower than the hvt one and the two
  overlap by less than a cut needs, so the hvt row reaches 0.125 um past
  the contact and holds the cuts, and the svt row runs under it to 0.075
  um from the hvt gate.
* RESET_B's gate contacts in the feedback gate and the slave's NAND moved
  from T8 to T7, because a contact on T8 would come within 0.125 um of
  the 0.42 um svt reset pFET's diffusion, where Magic asks 0.235 um. An
  svt pFET's diffusion ends 0.325 um lower than an hvt one's. Each contact's
  li1 rises to a via on T8, clear of clkp's met1 on T7, and the feedback
  gate's also meets the pin's li1 on T8. The pad on T7 beside mb's on T6
  takes 0.48 um between the two gates, where 0.43 um stood.
* The cuts of the svt columns beside those contacts (x5, VPWR and sb) sit
  at the top of the diffusion, one a column, so that their straps keep
  0.17 um over RESET_B's li1 on T8.

The stage grew by 0.16 um, to 8.03 um. dfrtp_1 stays at 22 sites and
sync2rtp_1 takes 41, one more. Summing the capacitors of the extracted
netlists by net, as for the first drawing, the wiring on m fell from
2.28 fF to 2.11 fF and on mb from 1.68 fF to 1.50 fF (0.15 fF between
them), and on s and sb from 1.39 and 1.99 fF to 1.22 and 1.85 fF, against
1.28 and 1.16 fF on the kit flop's master nodes. Those counts were made
once, on the netlists that ``signoff extract`` wrote for this change and
for the drawing of 5d2d54e, at the committed vectors.

The new names' widest values come from the drawing as the others' do:

.. list-table::
   :header-rows: 1

   * - name
     - widest (um)
     - what stops it
   * - fbp
     - 0.655
     - the row's end keeps Magic's 0.235 um (licon.9) from RESET_B's
       contact on T7, measured from the corner 0.065 um to its side
   * - kn
     - 0.68
     - the keeper's nFETs keep pc_diff_space under clkn's contact on T3
   * - kp
     - 0.65
     - the keeper's pFETs keep 0.235 um over clkp's contact on T7

Drawn one grid step past each limit with the check set aside, fb, kn, mp,
kp, smp and fbp each gave Magic a new licon.9 or licon.14 error, and mn
and smn stopped in the drawing's own n-well check. With lvt 1, mn's limit
of 1.005 um is our reading of lvtn.9 (0.38 um from the LVTN box to the
HVTP band). The box sits in the master inverter's hole, whose sides are
flush with it, and both checkers passed mn at 1.1 um, so that limit holds
with some room to spare.

``study/loop_widths/signoff.sh`` draws every library cell with both flops
at seven vectors (every name at its least and at its widest, each with lvt
0 and 1, two mixes of wide and narrow, and the user's ``{mn 0.52 mp 0.84
fb 0.36}`` over the committed rest) and runs ``signoff run
signoff/jisync.toml --only drc,lvs,abutment,lef`` on each.
study/loop_widths/signoff.md holds its last run, on the tree of this
change, where every check passed at every vector.

Loop widths
~~~~~~~~~~~

The committed widths come from a short study rather than from
``jisync::tune``, which comes later. ``study/loop_widths/run.sh`` draws
each vector of dfrtp_1 in ``study/loop_widths/vectors.tcl``, extracts it
and runs the tau_ss family at both CI corners, whose loop estimate stands
for each latch's tau, and ranks the vectors by the worst corner's loop
tau_eff over the kit flop's from the same run. The eight vectors were
written there with their reasons before any ran: the old widths with every
loop device svt, the feedback gate at the netlist study's widths and at
the drawing's widest, then the keeper, the slave's NAND and the master's
inverter widened in turn, lvt on the master inverter, and every name at
its widest.

.. list-table::
   :header-rows: 1

   * - vector
     - changes
     - tt_025C_1v80
     - ss_125C_1v60
   * - svt_draw
     - fbp, kp, kn 0.42 (the old widths, svt)
     - 0.666
     - 0.582
   * - fb_netlist
     - fb 0.52, fbp 0.64
     - 0.649
     - 0.498
   * - fb_wide
     - fb 0.84, fbp 0.655
     - 0.626
     - 0.475
   * - fb_keeper
     - fb_wide, kn 0.52, kp 0.65
     - 0.596
     - 0.440
   * - slave_gate
     - fb_keeper, smn 0.64, smp 0.99
     - 0.566
     - 0.408
   * - inverter_wide
     - slave_gate, mn 0.84, mp 1.33
     - 0.539
     - 0.388
   * - slave_gate_lvt
     - slave_gate, lvt 1
     - 0.524
     - 0.384
   * - all_widest
     - every name at its widest
     - 0.497
     - 0.358

The ratios are loop tau_eff over the kit flop's, from
study/loop_widths/table.md. The run that chose took 1.1 minutes of wall
time and 5.6 CPU minutes on 8 cores, and the table's own run, made again
after the area limit went into ``loop.tcl``, gave the same rows in 1.5 and
6.7 minutes. Every widening helped, at both corners, and the
worst corner is tt_025C_1v80 for every vector: the svt loops gained most
at the slow corner, where the kit's hvt loops are slowest. No vector
showed the self-loading we looked for at the widest end. We take that to
be because the wiring on the loop nodes stays as drawn while the devices
grow. The full
bench then ran on the two best (study/loop_widths/full.md, 3.8 minutes
and 19.2 CPU minutes):

.. list-table::
   :header-rows: 1

   * - vector
     - corner
     - tau_m (ps)
     - tau_s (ps)
     - tau_eff (ps)
     - over kit
   * - all_widest
     - tt_025C_1v80
     - 38.9
     - 43.7
     - 41.1
     - 0.495
   * - all_widest
     - ss_125C_1v60
     - 61.3
     - 68.0
     - 64.5
     - 0.360
   * - slave_gate_lvt
     - tt_025C_1v80
     - 38.7
     - 49.0
     - 43.2
     - 0.520
   * - slave_gate_lvt
     - ss_125C_1v60
     - 62.8
     - 76.7
     - 69.0
     - 0.385

Every vector has the area of the drawn dfrtp_1 of 5d2d54e, 22 sites,
well inside the 14% that the study allows (``loop::area_ok`` ranks only
those within it), so the least worst-corner ratio chose all_widest, and
widths/ commits it for both flops.

The study judges tau alone. The review of this change ran the power
family at tt_025C_1v80 on each vector's netlist (finding 35 of
doc/design_review.rst): energy per clock with D toggling grew from 107.3
fJ on the drawing of 5d2d54e to 126.4 fJ at all_widest (+17.8%), against
115.6 fJ for slave_gate_lvt (+7.7%) and 118.3 fJ for inverter_wide
(+10.3%). That is more than the 14% which ``energy tt`` will allow a
tuned vector over its draw, and we accept it here because the study's rule
is tau within the area. ``jisync::tune`` starts from the committed widths
and weighs energy from there. The review also drew the one vector that
the eight left out, every name at its widest with lvt on the master's
inverter (mn at its lvt limit of 1.005 um, finding 33). Its worst-corner
ratio on the full bench was 0.467 against all_widest's 0.495, for 0.6%
less energy and about 0.1 nW more leakage at ss_125C_1v60. The study's
eight vectors were fixed before they ran, so that vector was not taken
here. It is the lvt move that ``jisync::tune`` will try first from these
widths, and that move must set mn to the lvt limit where mn is wider
(finding 34), since the plan's move to 0.42 um only ever widens mn.

Before and after
~~~~~~~~~~~~~~~~

Before is the drawing of 5d2d54e, as the ``make library`` run whose views
e156d54 commits measured it. After is the ``make measure`` run of this
change (15.5 minutes of wall time and 68.9 CPU minutes on 8 cores) and the
views that ``jisync::views`` wrote from it, which this change commits. The
kit flop's figures came out the same in both runs. For sync2rtp_1 the first stage is measured.

.. list-table::
   :header-rows: 1

   * - cell, corner
     - tau_m (ps), over kit
     - tau_s (ps), over kit
     - tau_eff (ps), over kit
   * - dfrtp_1, tt_025C_1v80, before
     - 60.6, 0.760
     - 75.1, 0.864
     - 67.1, 0.807
   * - dfrtp_1, tt_025C_1v80, after
     - 38.9, 0.488
     - 43.7, 0.503
     - 41.1, 0.495
   * - dfrtp_1, ss_125C_1v60, before
     - 161.2, 1.045
     - 161.9, 0.757
     - 161.5, 0.901
   * - dfrtp_1, ss_125C_1v60, after
     - 61.3, 0.398
     - 68.0, 0.318
     - 64.5, 0.360
   * - sync2rtp_1, tt_025C_1v80, before
     - 60.6, 0.760
     - 77.1, 0.887
     - 67.9, 0.817
   * - sync2rtp_1, tt_025C_1v80, after
     - 38.8, 0.487
     - 44.9, 0.517
     - 41.6, 0.501
   * - sync2rtp_1, ss_125C_1v60, before
     - 161.3, 1.046
     - 165.7, 0.775
     - 163.5, 0.912
   * - sync2rtp_1, ss_125C_1v60, after
     - 61.3, 0.398
     - 69.8, 0.326
     - 65.3, 0.364
   * - kit flop, tt_025C_1v80
     - 79.7
     - 86.9
     - 83.1
   * - kit flop, ss_125C_1v60
     - 154.2
     - 213.9
     - 179.2

At ss_n40C_1v60, ``make corners`` on the same tree (19.7 minutes of wall
time and 46.4 CPU minutes, at low priority beside other runs on 8 cores)
gave dfrtp_1's master a loop estimate of 361 ps and its slave 379 ps,
against 2720 and 2321 ps before, and sync2rtp_1's first stage 361 and
388 ps against 2719 and 2377 ps. Every latch now gives a fit there: tau_m
358 ps and tau_s 382 ps for dfrtp_1, a tau_eff of 370 ps, 0.10 of the kit
flop's 3785 ps (doc/datasheet_corners.md). Before, the masters gave none.

The master's time constant fell to 0.64 of its old value at tt_025C_1v80
and to 0.38 at ss_125C_1v60, where the hvt feedback gate had set it. The
slave's fell to 0.58 and 0.42. The spec rows dfrtp_tau_vs_kit and
sync2_tau_vs_kit (tau_eff over the kit flop's, at most 1.0) pass at both
corners, and so does the stretch row sync2_tau_goal (at most 0.6).

.. list-table::
   :header-rows: 1

   * - figure, dfrtp_1
     - tt_025C_1v80 before
     - after
     - ss_125C_1v60 before
     - after
     - kit, tt and ss
   * - CLK to Q rising (ps)
     - 528
     - 529
     - 883
     - 866
     - 419, 675
   * - CLK to Q falling (ps)
     - 445
     - 475
     - 688
     - 742
     - 443, 726
   * - D setup, rising (ps)
     - 130
     - 172
     - 217
     - 272
     - 105, 188
   * - D setup, falling (ps)
     - 316
     - 363
     - 479
     - 559
     - 225, 269
   * - energy per clock, D steady (fJ)
     - 49.2
     - 51.6
     - 39.2
     - 41.2
     - 43.4, 34.5
   * - energy per clock, D toggling (fJ)
     - 107
     - 126
     - 85.7
     - 102
     - 96.2, 76.6
   * - leakage, mean of the states (nW)
     - 0.297
     - 0.582
     - 5.42
     - 10.7
     - 0.0175, 0.137

Delays and setup are at the middle point of the tables, as in
doc/datasheet.md. sync2rtp_1 went from 200 to 239 fJ a clock with D
toggling at tt_025C_1v80, 2.48 times one kit flop against the stretch
goal's 2.0, and its area from 40 to 41 sites (76.95 um2, 1.54 times two
kit flops). dfrtp_1 keeps its 22 sites (41.29 um2, 1.65 times the kit
flop's). The wider loops cost 18% more energy a clock with D toggling,
about 45 ps of setup at tt_025C_1v80 and 55 to 80 ps at ss_125C_1v60, and
30 ps more CLK to Q falling at tt_025C_1v80 and 54 ps at ss_125C_1v60.
RESET_B's capacitance grew from 3.64 to 5.42 fF on dfrtp_1 and from 8.19
to 11.8 fF on sync2rtp_1, 3.15 times the kit flop's, because the
feedback stack's reset nFET takes fb's width and the slave NAND's takes
smn's.

Leakage doubled. At ss_125C_1v60 each state of dfrtp_1 draws:

.. list-table::
   :header-rows: 1

   * - state
     - before (nW)
     - after (nW)
     - kit (nW)
   * - !RESET_B & !CLK & !D & !Q
     - 6.77
     - 12.2
     - 0.124
   * - !RESET_B & !CLK & D & !Q
     - 0.130
     - 7.77
     - 0.133
   * - !RESET_B & CLK & D & !Q
     - 6.77
     - 9.75
     - 0.137
   * - !RESET_B & CLK & !D & !Q
     - 6.77
     - 9.75
     - 0.135
   * - RESET_B & !CLK & !D & !Q
     - 6.77
     - 12.2
     - 0.124
   * - RESET_B & !CLK & D & !Q
     - 0.130
     - 4.25
     - 0.133
   * - RESET_B & CLK & !D & !Q
     - 6.77
     - 9.77
     - 0.135
   * - RESET_B & CLK & D & !Q
     - 6.77
     - 9.77
     - 0.137
   * - RESET_B & !CLK & D & Q
     - 4.38
     - 9.81
     - 0.139
   * - RESET_B & !CLK & !D & Q
     - 11.0
     - 17.7
     - 0.135
   * - RESET_B & CLK & D & Q
     - 4.40
     - 12.6
     - 0.158
   * - RESET_B & CLK & !D & Q
     - 4.40
     - 12.6
     - 0.160

Before, the two states with D high and Q low drew 0.13 nW, as the kit's
do. Now no state draws less than 4.25 nW. The review of this change
traced it with single devices held off at ss_125C_1v60 and 1.6 V (finding
36): an off pfet_01v8 draws 0.42 nA at 0.42 um, 2.74 nA at 0.65 um,
5.0 nA at 0.99 um and 5.5 nA at 1.33 um, where an hvt pFET draws 2.9 pA
and an svt nFET 7.7 pA a um. The keeper's pFET P10 at kp 0.65 um alone
gives the 4.25 nW of the lowest state, and MP, P12 and P11 together give
17.6 nW against the 17.7 nW of the highest. Leakage therefore follows mp,
smp and kp, and the model's bins make a 0.65 um pFET leak 6.5 times a
0.42 um one. The datasheet gives leakage at tt_025C_1v80, where ours is
33 times the kit flop's; at ss_125C_1v60 it is 78 times, which the
Liberty of that corner carries. Leakage is the price of these widths, and
the tuning limits will have to weigh it.

Platform and the routed block
-----------------------------

``platform/jisync`` is an ORFS platform in the usual shape: ``config.mk``
and one small Tcl file a step. A block points ``PLATFORM_DIR`` at it after
``make library`` has written the technology LEF, the cell LEF, the Liberty
and the GDS under ``build/``, which ``config.mk`` finds through
``JISYNC_BUILD``. The technology LEF is the kit's sky130_fd_sc_hd one with
our site, and is named ``jisync_tech.tlef`` because OpenROAD names a LEF
library after its file and would otherwise meet ``jisync.lef`` twice.

.. list-table::
   :header-rows: 1

   * - file
     - step
   * - config.mk
     - cells, site, layers, special cells, and the kit's RC rules for
       extraction (rules.openrcx.sky130A.nom.calibre)
   * - make_tracks.tcl
     - tracks at the kit's pitches, written by ``jisync::template``
   * - tapcell.tcl
     - taps at the latch-up distance read by ``jisync::tap_spacing``
   * - pdn.tcl, supplies.tcl
     - met1 rails on every row, met4 and met5 straps, and every cell's
       VPWR, VPB, VGND and VNB on the block's VPWR and VGND
   * - dont_touch.tcl
     - the instances and nets a block names in ``JISYNC_DONT_TOUCH`` and
       ``JISYNC_DONT_TOUCH_NETS``, marked before floorplanning
   * - clock_tree.tcl
     - clock-tree synthesis only for the clocks that need a tree and may
       have one, judged by ``jisync::clock_tree_plan``
   * - setRC.tcl, fastroute.tcl
     - wire RC from the technology LEF for estimates, routing layers

The tap cell is jisync__tapvpwrvgnd_1, the filler jisync__fill_1, the tie
jisync__conb_1 (HI and LO) and the buffer jisync__buf_2. tapcell staggers
the taps of neighbouring rows, so along each well strip that two flipped
rows share there is a tap about every tap distance. We give it the
latch-up figure (15 um) less one tap width, 14.54 um, and signoff's routed
check runs Magic's latch-up rules over the whole block. The KLayout layer
map of the stream-out is the sky130hd platform's, read from ``FLOW_HOME``.

Three steps of ORFS needed our own hooks, each set in ``config.mk`` with
``?=`` so that a block can replace it:

* ``set_dont_touch`` keeps buffering, resizing and tie repair off an
  instance, and ``global_connect`` skips a marked instance as well.
  ``dont_touch.tcl`` therefore connects the supplies before it marks.
* ORFS's CTS step always calls ``clock_tree_synthesis``, which chooses
  and characterises its buffers before it looks at any net, and stops on a
  buffer with no ``max_capacitance`` in its Liberty (CTS-0111). Our
  Liberty has none until the characteriser lands. ``clock_tree.tcl``
  therefore judges each clock itself, as below, and replaces the call with
  a note when no clock gets a tree.
* With no slew limit in any Liberty or SDC, OpenROAD's report of the worst
  slew check divided by an unset limit and stopped the flow at random in
  runs from Magic. ringcount's SDC states the kit's own limit of 1.5 ns.

The CTS hook reads each clock of the placed block from its source: the net
the source drives, that net's dont_touch mark, and the net's loads, each
with whether it is a Liberty clock pin and whether its instance is
dont_touch. ``jisync::clock_tree_plan`` (``tcl/block.tcl``) then decides,
and the hook writes one line a clock to the flow log (``jisync: clock clk
has one sink, sync2/CLK, so it gets no tree; port clk drives it
directly``).

.. list-table::
   :header-rows: 1

   * - the clock's net and loads
     - decision
   * - the net is dont_touch
     - no tree
   * - one load, a clock pin
     - no tree
   * - two or more loads, all clock pins of dont_touch instances
     - no tree
   * - dont_touch loads beside others
     - the hook stops the flow with a message
   * - any other
     - ``clock_tree_synthesis`` with ``-clk_nets`` narrowed to these nets
   * - no clock in the SDC
     - no tree, with the note of a design without a clock

One sink has no skew to balance, and TritonCTS itself skips a net with
fewer than two sinks (CTS-0041). A dont_touch net or instance cannot take
a tree at all, because OpenDB refuses to reconnect a pin of either
(ODB-0372 and ODB-0370) and every buffer of a tree reconnects the pins
below it. The ring clock shows why the net's mark is read before the
loads. TritonCTS follows a clock net's pins that are no clock pins
through their cells, so from ``ring_n00`` it would walk the ring net by
net. Two dont_touch flops on one clock, as sync2 and the alias flag's
synchroniser will be, are driven directly by the clock's own driver, with
the skew that a wire of a few tens of um leaves between them. A clock with
sinks that a tree may reconnect goes on to ``clock_tree_synthesis``, which
will stop on CTS-0111 until the characteriser writes the limits, and we
give it none of our own. A clock with both kinds of load stops the hook,
because a tree for some of them would reconnect the others. Such a block
must write its clock buffers by name.

ringcount, first part
~~~~~~~~~~~~~~~~~~~~~

The first part of ringcount is its ring, the divider's first stage and
one synchroniser. ``blocks/ringcount/ringcount.v`` writes 31 jisync__inv_1
by name (``ring_inv00`` to ``ring_inv30``, with ``ring_invK`` driving net
``ring_n(K+1)``), a jisync__buf_2 ``ring_buf`` from ``ring_n00`` to the
pin ``ring_div``, and a jisync__conb_1 ``tie`` whose HI drives the pin
``present``. ``present`` reads 1 whenever the block is powered, so a
tester can tell a dead block from a stopped ring, and it keeps the tie
cell in the block.

The jisync__dfrtp_1 ``div_ff0`` is the divider's first toggle stage.
``ring_n00`` clocks it, and a jisync__inv_1 ``div_inv0`` returns its Q
(``div_q0``) to its D (``div_d0``), so that it toggles on each rising edge
of ``ring_n00``. The jisync__sync2rtp_1 ``sync2`` takes ``div_q0`` into
the clk domain. Its Q drives the pin ``div_sync`` for now, and will feed
the counter's edge detector when the counter is built. ``rst_n`` clears
both flops. Every instance of the block and the ring nets are dont_touch.

We clock ``div_ff0`` from ``ring_n00`` because the SDC breaks the ring's
timing loop at ``ring_inv30``, so that every tool sees the same acyclic
graph. The ring clock is defined at ``ring_inv30``'s output, the driver of
``ring_n00``, and reaches the flop over that one net. From any other ring
net the clock would pass through ring stages first, for which our Liberty
has no arcs yet. The ring's taps also stay on the net that the ring bench
probes, and the other 30 stages stay alike.

The SDC defines ``clk`` at 1.024 MHz and ``ring`` with a period of 1.6 ns,
chosen short so that the ring's paths are timed with margin, and puts the
two in asynchronous clock groups, since the only crossing is sync2's D.
The ring's own period is simulated at the CI corners only (section Ring
frequency). ``rst_n`` and ``div_sync`` take half a clk period outside the
block. The release of ``rst_n`` at ``div_ff0`` falls in the ring's domain and is
left untimed by the groups. The divided ring gets no clock of its own yet,
because bit 0 clocks no register until the divider's second stage, and
the groups already cover it as data into sync2. With that stage it becomes
a clock generated from ``ring`` and divided by 2. Placement is driven by
wire length alone (``GPL_TIMING_DRIVEN = 0``), because our Liberty has no
delays yet, so there is no path to weigh, and timing-driven placement on
the unbroken loop did not finish.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk
     - in
     - slow system clock of sync2, 1.024 MHz in the test
   * - rst_n
     - in
     - asynchronous active-low reset of div_ff0 and sync2
   * - ring_div
     - out
     - the ring through jisync__buf_2; inv_4 and the divider take its
       place later
   * - div_sync
     - out
     - bit 0 of the divider after sync2, in the clk domain, until the
       counter's edge detector takes it
   * - present
     - out
     - 1 from jisync__conb_1 while the block is powered

``jisync::block ringcount`` (``make block``) empties
``build/block/ringcount``, checks that the RTL names only drawn cells and
that every cell has its LEF macro, Liberty cell and GDS, runs ORFS with
``OR_SEED = 1``, and copies the final database, GDS, netlist, DEF, SPEF
and SDC to the top of that folder, where signoff's ``[routed]`` reads
them. A missing or empty input stops it with a message before the flow
starts, and the emptied folder leaves no GDS behind. With the slew limit
in the SDC, eight runs in a row from Magic finished and gave one DEF, and
three more with the divider's flop, sync2 and the CTS hook gave one DEF
again (``study/block_repeat/``).

Ring frequency
~~~~~~~~~~~~~~

``jisync::ring_frequency ringcount`` (``make ring``) simulates the routed
ring in ngspice, one process a corner with one thread and the models
loaded once. Its deck holds the 31 inv_1 netlists that ``signoff extract``
writes, each ring net as its full RC network from the routed SPEF
(OpenROAD's extract_parasitics with the kit's nominal RC rules), coupling
between ring nets as capacitors between their nodes, and the extracted
netlists of the two loads on ``ring_n00``: buf_2 with ``ring_div``'s wires
and the SDC's 5 fF on its output, and dfrtp_1 (``div_ff0``) with its CLK
on the net and ``div_q0``'s wires on its Q. An input of a load that is on
no ring net is held at a rail. A register's clear is held inactive, so
``div_ff0``'s RESET_B sits at the supply as while the block counts, and
its D is held at ground, so that the flop clocks in 0 at every edge and
its clock inverters switch as they do in the block. The deck says which
pins it holds. A run made once with D fed from Q through ``div_inv0`` and
its wires, as in the block, gave the same period at tt_025C_1v80 within
0.001%, so the deck does not carry the divider's loop. The ring starts
from values alternating round it and is timed over three periods from its
second rising edge on ``ring_n00``. A ring net with no parasitics in the
SPEF stops the bench before ngspice runs.

The same deck carries the second calculation: one extracted inv_1 stage
loaded with the next inv_1 and the mean wire capacitance of the 31 ring
nets, driven through two stages loaded the same way. With t_stage the mean
of its rising and falling delays, f_stage = 1 / (2 x 31 x t_stage). The
bench fails when f_ring / f_stage leaves 0.90 to 1.10, which a factor of 2
or a period timed between opposite edges would break. The ring runs 3%
slower than the one stage, from the buf_2 and the flop on ``ring_n00``,
which the stage does not carry. With the flop's transistors left out of
the deck and its wires kept, in a run made once, f_ring was 364.4 MHz at
tt_025C_1v80 and the ratio 0.981, so the flop's CLK costs the ring 1.1%,
about as much as the buf_2 (0.991 with the buf_2 left out, before the flop
came).

.. list-table::
   :header-rows: 1

   * - corner
     - f_ring (MHz)
     - t_stage (ps)
     - f_stage (MHz)
     - f_ring / f_stage
   * - tt_025C_1v80
     - 360.5
     - 43.41
     - 371.6
     - 0.970
   * - ss_125C_1v60
     - 240.0
     - 65.22
     - 247.3
     - 0.971

These figures come from ``make ring`` on commit d8d91c7 with the change
that added ``div_ff0`` and sync2, and the SPEF holds the nominal RC at
both corners. Before that change the ring ran at 368.7 MHz at tt_025C_1v80
and 245.3 MHz at ss_125C_1v60. At the 1.024 MHz clock of the test, k = 7
keeps f_ring below 16 x 2^7 x 1.024 MHz / 2 = 1049 MHz with a margin of
2.9 at tt_025C_1v80.

The routed block holds 446 instances on a die of 44.16 by 40.8 um: the 32
inverters (31 of the ring and ``div_inv0``), buf_2, conb_1, dfrtp_1,
sync2rtp_1, 10 taps and 400 fillers. The cells other than the fillers take
330 um2 of the 1081 um2 core.

Register views and their latency
--------------------------------

A cell with a register declares it as ``clocked_on``, ``next_state``,
``clear`` and a number of stages, and its views are written from that
alone. The Verilog model has one ``always @(posedge CLK or negedge
RESET_B)`` block a stage. The last stage is ``IQ``, the state that the
Liberty and Q's function name, and the stages before it are named after
their nets in the schematic, so sync2rtp_1's first stage is ``q1``.

In the Liberty, dfrtp_1 has the usual ``ff ("IQ","IQN")`` group and CLK
is marked ``clock : true``. A single ff group cannot state that
sync2rtp_1's Q follows D two clocks later, so its stages are the internal
nodes ``q1`` and ``IQ`` of a statetable, each declared as an internal
pin, and Q's function is ``IQ``. A comment in the cell says so. We read
three forms of sync2rtp_1 beside dfrtp_1 with OpenSTA 3.1.0 and Yosys 0.69
(``read_liberty -lib``), and none of them gave a warning.

.. list-table::
   :header-rows: 1

   * - form
     - OpenSTA
     - Yosys
   * - one ff group
     - ``sta::equiv_cells`` finds it equivalent to dfrtp_1, so the
       resizer may swap the two
     - ``dfflibmap`` maps a plain flop onto it whenever it is the smaller
   * - two ff groups, q1 feeding IQ
     - not equivalent to dfrtp_1
     - the whitebox read models two flops in series
   * - statetable (chosen)
     - not equivalent to dfrtp_1, and a wrong row or input of the table
       is reported
     - ORFS's whitebox read skips the cell and keeps its blackbox

We chose the statetable because it is the form Liberty has for a cell with
several internal states, and OpenSTA checks its table. The synchronisers
are placed in ringcount by name, so the skipped whitebox costs nothing.
Q carries ``function`` rather than ``state_function``, because OpenSTA
leaves a pin with only ``state_function`` without a function.

``jisync::latency CELL`` runs the cell's Verilog model in Icarus and its
extracted netlist in ngspice over ten clocks of 10 ns. D changes a quarter
period after each edge to the pattern 1 0 1 1 0 0 1 0 1 1, and RESET_B is
pulsed low twice: before the first edge, and inside CLK's high phase after
the fourth edge (41 to 43 ns), when Q is 1 in both flops. Q is sampled
half a period before every rising edge, and the expected sequence comes
from a small model that shifts D through the stages at each edge and
clears them at a reset. The check fails when the two simulators differ,
when they differ from that model, when a sample of the netlist lies
between 10% and 90% of the supply, or when a simulator fails or leaves no
readable output. The second pulse catches a master latch that ignores
RESET_B: released while CLK is high, such a flop's Q returns to 1 before
CLK falls. The extracted dfrtp_1 with the master feedback's reset devices
taken out passes the first pulse alone and fails the second
(``tests/latency.test`` edits a copy of the netlist at run time).

Both simulators gave 0 1 0 1 0 0 0 1 0 1 for our dfrtp_1 and 0 0 1 0 0 0
0 0 1 0 for our sync2rtp_1 at tt_025C_1v80 and at ss_125C_1v60, each
sample of the netlists at a rail. The check was first written against the
kit's flop, whose netlist ``signoff extract signoff/jisync.toml
sky130_fd_sc_hd__dfrtp_1`` writes, with ``jisync::latency dfrtp_1 -subckt
sky130_fd_sc_hd__dfrtp_1``. signoff's logic check judges both flops too
(133 steps of sync2rtp_1 against its statetable and its Verilog model), so
this check is a test of our own rather than a stand-in for signoff, and
``tests/latency.test`` runs it on both flops in CI.

Cell LEF
--------

The cell LEF is Magic's own. When ``jisync::draw`` saves a cell, it sets
the cell properties ``LEFclass`` (CORE, or CORE WELLTAP for the tap and
CORE SPACER for the filler), ``LEFsite`` (jisync12t) and ``LEFsymmetry`` (X
Y), gives the VGND and VPWR ports the shape abutment, and runs ``lef
write`` with no option into ``build/lef/CELL.lef``. Magic takes the SIZE
from the FIXED_BBOX property, which is the prBoundary. ``jisync::views``
then copies each cell's MACRO into ``build/views/lef/jisync.lef`` under the
header we wrote before, so Magic's NOWIREEXTENSIONATPIN line is left out.
Without the three properties Magic writes CLASS BLOCK and no SITE or
SYMMETRY, and signoff's lef check fails every cell with "its SITE (none
given) is defined neither in the kit nor in its lef files".

Magic builds a pin from every shape on the port's net, not only the piece
under the label. The VGND and VPWR pins therefore hold the li1 rail and the
li1 straps down to the diffusion contacts as well as the met1 rail, the
flops' RESET_B holds every li1 gate contact on its net and the met1 strap
that joins them, and the tap's rails also carry the pwell and the n-well
that it ties. Shapes on nets without a port go under OBS, whether or not
they carry a label (q1 of sync2rtp_1, for example). Magic counts
ANTENNAGATEAREA from the gates in the layout, so it also appears on an
output that drives a gate (HI and LO of conb_1), and it adds
ANTENNADIFFAREA to every output. Because the Views table asks for the gate
area of the schematic, ``jisync::views`` compares each input's figure with
the gate area of the schematic that the last draw wrote, at the widths
that its second line records, and fails when they differ by more than
1e-6 um2. They agree on every cell as drawn. The check once took the
committed widths instead, so a cell drawn at any other vector failed in
``views``.

We also tried the other options of ``lef write``, and signoff's lef check
passed each of them. ``-toplayer`` keeps only the highest layer of a pin,
so RESET_B became a met1 pin and the li1 under its label went to OBS, which
breaks our rule that signal pins are li1 at the labels. ``-pinonly`` cuts
each pin down to its label's box and puts the rest of the net under OBS, so
inv_1's Y shrank to a 0.17 um square and the rails were cut at the cell
edge. ``-hide`` covers everything but the pins with one obstruction a
layer, and gave inv_1 an n-well obstruction from y = 0 to 0.665 um, inside
the p-well. We kept the plain write, whose pins are the whole nets that the
router may reach.

Note that Magic reports a failed ``lef write`` (an unwritable path, for
example) without a Tcl error. The draw therefore deletes the cell's old LEF
first, and ``jisync::views`` fails for want of the file. Our own .mag
reader now only takes the size from FIXED_BBOX for the Liberty area and the
datasheet.

With this LEF, ``signoff run signoff/jisync.toml --only
lef,abutment,routed,drc,lvs`` passed, and ringcount routed with no
violation in detailed routing.

Views of the cells a user works on
----------------------------------

A user in Magic draws and measures the one cell under study, not the
library. ``jisync::views sync2rtp_1`` therefore writes sync2rtp_1's
entries from build/ and takes every other cell's from the committed
views: its MACRO in the LEF, its cell group in each Liberty, its Verilog
file, its rows and section of the datasheet and its lines of the tau
points. The kit flop's tau rows come from build/ as well when a named
register is set beside it, because ``jisync::measure`` measures a cell's
kit cell with it unless build/measure already holds the kit cell's
results under the key of its netlist, the corner and the bench code. One
line says which cells came from where. A missing layout or result, or a
committed file that is cut short or lacks a cell, fails with the call that
would write it, and nothing is written. ``jisync::views`` with no cell
takes every cell from build/, as ``make library`` runs it. When build/
holds what the committed views were made from, both write the committed
files byte for byte (``tests/views.test``, views-named and user-calls,
the latter with measure stubbed by the committed results).

``jisync::block`` run inside Magic draws every library cell that has no
GDS in build/gds at its committed widths, and says so, because the flow
places them all. It prints a line as each ORFS stage starts (synth,
floorplan, place, cts, route, finish) and keeps the flow's whole output in
build/block/NAME/flow.log. Without the library LEF or Liberty in
build/views it names the views call.

Characterisation
----------------

``jisync::measure CELL ?CELL ...? -corners LIST`` first runs ``signoff
extract signoff/jisync.toml`` on the cells, and every figure is measured on
the netlists it writes in build/extracted, ours and the kit's alike. A kit
cell is named in full (``sky130_fd_sc_hd__dfrtp_1``) and is described to
the benches by the cell of ours that names it as its kit cell, so both
run through the same code. ``jisync::measure_library`` measures every cell
with an input and each one's kit cell at the two CI corners, which is the
``measure`` stage of ``make library``.

The points of a cell and corner fall into families, each one ngspice
process in batch mode with one thread. A process loads the kit's combined
models once and runs its points in a ``.control`` loop (``alterparam``,
``reset``, ``tran``, ``meas``, one ``echo`` line to points.txt, ``destroy
all``). A ``save`` of the vectors that the measures read follows every
``reset``, because a reset forgets an earlier save. The families of every
cell and corner run side by side, one folder each, up to the number of
cores, and ``jisync::measure`` prints each family's progress. A family
whose process fails, or whose points.txt is short, garbled or missing a
value, fails the whole measurement and writes no result. Otherwise its
points go to build/measure/CELL/CORNER/FAMILY.txt, and the views read only
those files.

.. list-table::
   :header-rows: 1

   * - family
     - points
   * - tables
     - the output's delay, slew and supply charge on a 5 by 5 grid: input
       slews from 0.01 to 1.5 ns and loads from 0.5 fF to the kit cell's
       largest ``max_capacitance``, both evenly on a log scale. A flop's
       arc is CLK to Q, Q rising at the first edge that a stage-full of
       ones reaches Q and falling at the one that a stage-full of zeros
       does.
   * - reset_tables
     - RESET_B falling with Q high in each of the four side states of CLK
       and D; the delay and slew tables keep the slowest, and the energy
       table the state with CLK and D low.
   * - setup, hold, reset_constraints
     - searches for setup and hold of both D edges, recovery and removal
       on a 3 by 3 grid of clock and constrained slews (0.01, 0.5 and
       1.5 ns, as the kit's tables), at the first stage's output node.
   * - power
     - pin charge and each input's own energy at five slews (D's with CLK
       low and again with CLK high), and energy per clock.
   * - leakage_states, leakage
     - the node voltages of each leakage state, then its operating point.

Inputs are straight ramps whose 20% to 80% time is the table's slew, so the
ramp lasts slew / 0.6. Delays are timed at 50% of the supply and slews
from 20% to 80%, as the Liberty header states. Every bench runs at
ngspice's own step control with Gear integration and a truncation error
(trtol) of 0.15, at reltol 1e-4 for the tables and power and 1e-5 for the
constraints. With the trapezoidal rule, a 30 ps output edge at a light
load rang, and its slew came out twice what signoff's own run found. At
the default trtol of 7 ngspice stepped over 20 ps edges, which misread
their slews by up to 30% and, as the review of the characteriser found,
put the hold of a falling D 9 to 23 ps below a run at reltol 1e-6 with
1 ps steps. The constraints need the tighter reltol because the push-out
is flat where it crosses 10%, so that 0.3% of delay moves a constraint by
2 ps: at reltol 1e-4 the setup of a rising D at ss_125C_1v60 came 2.1 ps
above the tight run, and at 1e-5 within 0.4 ps, for 43% more time a
search. ``constraint_recheck`` repeats that tight simulation on dfrtp_1's
setup of a rising D, hold of a falling D and removal at the middle of
their tables, and ``tests/measure.test`` requires each stated value to
pass 2 ps on its passing side and fail 2 ps on the other, at both CI
corners.

A constraint is the least offset at which the first stage's node still
switches with its clock-to-node delay at most 10% over the settled one,
with the delay grid's second load on Q (2.16 fF on both flops and the kit
flop), and holds its new level to the end of the run. The settled delay
comes from an offset of 3 ns at each clock slew. Removal is the least delay
of RESET_B's release after CLK at which the node stays below 10% of the
supply. Each search bisects to 0.5 ps. The first point searches a window
of 1 ns, and every later point is seeded from the grid points before it
(a row's first from the row above, the rest from the point before,
shifted as the row above shifted), in windows of 0.05 to 0.4 ns. When the
bisection never saw one side of its window, it runs that side, and widens
the window while the verdict there is the wrong one; a window that
passes 3 ns or widens five times ends in a failure, never in an edge of
the window. A search takes about nine runs. ``tests/measure.test`` runs
the search on an RC stage with its boundary inside the window, just above
it, just below it, and never reached.

The setup and hold benches set the node high with a preset clock pulse
before the constrained edge where the data edge falls. The reset benches
have no such pulse and start from the operating point with RESET_B low.
A pulse under reset left charge on the master feedback's stack, and the
master then took RESET_B's release 25 ps or more sooner than from the
operating point, which is where signoff's arcs check starts.

Pin capacitance is the charge that an input's source gives over the swing,
for a rising and a falling edge at the middle slew, with the clock low.
Energies are drawn from VPWR (VPB shares its source), less the mean
leakage over the window. An output edge's internal energy is also less
half of C V^2 of the load, on the rising and the falling edge alike, as
the kit's Liberty books it, because a tool adds C V^2 / 2 for every edge
of a net. A falling table therefore goes negative at large loads: inv_1's
is -0.29 pJ at 0.18 pF, which is minus C V^2 / 2 within 5%
(``booking-inv-fall``). Until this booking, all of C V^2 came off the
rising edge. Rise plus fall of every arc is the same either way, within
1% of the tables of 0598f38, and so is energy per clock
(``booking-sum``, ``booking-energy-per-clock``).

The power family gives each input's own energy when the output stays (CLK
with D and Q low, RESET_B with CLK, D and Q low). D's is
given twice, with a ``when`` for each clock state: with CLK low, when the
master follows D and its nodes switch, and with CLK high, when only D's
own gates do. The delay tables give the output's internal energy at every
point. A flop's CLK to Q energy is the clock edge's less CLK's own rising
energy at the same slew, as in the kit's flop, because OpenSTA adds an
input pin's internal power to every arc's. The clear arc's energy is that
of RESET_B falling with CLK and D low, the state in which RESET_B's own
energy is measured, less that own falling energy, which RESET_B's pin
table already holds. Its delay still comes from the slowest of the four
states. The four differ by up to 14 fJ of energy while their delays
differ by 1.5%, so an energy taken from the slowest state jumped between
neighbouring points. The energies of one period then add up to the energy
per clock: with D toggling, CLK's own rise and fall, half of the arc's
rise and fall, half of D's own with CLK low and C V^2 / 2 of the load gave
within 5% of the bench, where the arcs that still held CLK's energy gave
18% more (``liberty-energy-sum``).

Leakage takes two steps. A transient visits each state (for a flop, every
level of CLK and D with Q low and high and with RESET_B high, and four
with RESET_B low) and records every node of the cell at the end of the
state. Then one operating point holds a copy of the cell in each state,
with its own supply and nodesets at those voltages, and the state's
leakage is that supply's current. The operating point runs at a gmin of
1e-18 S. At ngspice's default of 1e-12 S, the 1.8 pA that gmin puts across
each reversed junction decided several states: inv_1 with A low read
1.91 pA, of which 1.80 pA was gmin. In a run of every leakage deck of
every cell and kit cell at both CI corners, gmin at 1e-15, 1e-18, 1e-21
and 1e-24 S, a thousandth of 1e-18 moved no state by more than 0.015%
(study/leakage_gmin), and ``tests/measure.test`` repeats that for one
state of inv_1 and one of dfrtp_1 (``gmin-inv_1``, ``gmin-dfrtp_1``). A process holds at most four flop
stages (four dfrtp_1 or two sync2rtp_1), because each copy of a stage
costs ngspice about 25 MB. A transient
alone will not serve. At reltol 1e-4 the capacitive currents' error is a
few nA, and even at 1e-6 the stack nodes of a held state are still
discharging after 30 ns, and read up to fourteen times the operating
point.

Energy per clock is drawn from VPWR over four periods of a 10 ns clock
with the middle load on Q, after two periods to settle, with D steady at 0
and with D changing in every low phase, so that Q toggles every period.
One process of 50 points of dfrtp_1's delay tables stayed at 79 MB, what
the models alone take (``tests/measure.test`` bounds it at 150 MB). The
largest process, two copies of sync2rtp_1 in a leakage operating point,
took 121 MB in a run of ``jisync::measure sync2rtp_1 -corners
tt_025C_1v80``.

signoff does not simulate energy per clock, so ``tests/measure.test``
checks it against a hand calculation: between loads of 9.35 and 50 fF on Q, the energy per
clock with D toggling must grow by (50 - 9.35) fF x V^2 / 2 within 10%,
since VPWR charges the load every other period, while with D steady it
must not change.

Constraints of a synchroniser are searched at q1, the first stage's
node, and only that stage is characterised for them. Its clock-to-Q and
clear tables come from Q as for a flop, over twice as many clock edges.

Against the kit
~~~~~~~~~~~~~~~

doc/datasheet.md sets each cell beside its kit cell at tt_025C_1v80. The
figures below are from the ``make library`` run whose views 32a93a2
commits. inv_1 and buf_2 are within 1% to 4% of the kit's cells in delay
and slew, on the same benches and the same kind of netlist. The fourth
review's inv_1 stage, 31% slower than the kit's tables, was therefore the
difference between our extraction and the kit's tables, not between the
cells.

dfrtp_1 is slower than the kit's flop where its loops sit. The figures
here are from the run of section "Before and after", at the middle of
the tables. CLK to Q rising takes 529 ps against 419 ps, and Q falling
475 against 443 ps. CLK to Q rising stayed at 528 to 529 ps while the
slave NAND's series nFETs grew from 0.42 to 1.36 um, so they are not what
holds it back. The review took the slave input's 0.42 um hvt pFETs (P7
and P8), which charge s, for the likelier cause, a reading we have not
run. Setup of a falling D is 363 ps against 225 ps. The input now
drives the master inverter's 2.7 um of gate on m, which we take to be
most of the 47 ps it grew with the svt loops. Removal is 600
against 545 ps. Energy per clock is 1.19 times the kit flop's with D
steady and 1.31 times with D toggling, and the CLK to Q arc's energy 1.49
times, because every clocked device of the loops is now 0.65 um or wider.

Leakage is where the svt loops cost most. At tt_025C_1v80 the mean of the
states is 33 times the kit flop's (0.582 against 0.0175 nW), and at
ss_125C_1v60 10.7 against 0.137 nW. With only the pairs svt it was 17
times at tt_025C_1v80 (0.297 nW), and there the pair's 0.84 um pfet_01v8
leaked from VPWR into mb whenever m was high: 210 pA of the 238 pA that
the flop drew in its reset state at ngspice's default gmin, and 217 pA in
all at the gmin of 1e-18 S. gmin had hidden the gap. At the default, the
mean of the states was 5.4 times the kit flop's (0.337 against 0.063 nW),
because most of the kit flop's figure was gmin. The tuning limits will
have to weigh leakage.

The clear arc's energy at the middle point is 20.4 fJ against the kit
flop's 6.7 fJ, from RESET_B falling with CLK and D low, less RESET_B's
own. With only the pairs svt it was 9.3 fJ in the run whose views the
commit after 0598f38 holds, and before the booking of that commit 30.4
against 27.6 fJ, from the slowest state and with RESET_B's own energy kept
in.

Resolution
~~~~~~~~~~

``tcl/tau.tcl`` measures how fast each latch of a register leaves its
balance point. Every register gets three more families at every corner:
``tau_ss`` first, then ``tau_master`` and ``tau_slave`` side by side, each
one ngspice process with one thread. A cell names the two loop nodes of
each latch in its definition (``loops``), and dfrtp_1 names the kit
flop's as well (``kit_loops``: a_543_47 and a_761_289 in the master,
a_1108_47 and a_1283_21 in the slave, as its extraction calls them). For
sync2rtp_1 the first stage is measured, at m_1, mb_1, s_1 and sb_1.

The master's bench keeps RESET_B high and D low, raises CLK at 1.2 ns with
a 20 ps ramp and holds it high, and raises D c ns before CLK. The slave's
bench raises D at 0.3 ns, so that the master holds it firmly at the clock
edge, and drops CLK 40 ps plus c ns after it rose, so that c is the
clock's high width against the arrival of the master's output at the
slave. A run's verdict is the sign of the difference of the loop nodes at
the end of its hold phase, and its time is when that difference last
reaches half the supply, counted from the edge that starts the hold phase
(CLK rising for the master, falling for the slave). The two ends of a
1 ns window run first and must resolve opposite ways, and 26 bisection
steps then halve the window to 1.5e-5 ps. The balance is known less well
than that, as the tails show: at tt_025C_1v80 the sides of the kit
flop's master part at about 2e-4 ps, some 6e-5 ps off, and at
ss_n40C_1v60 both sides of dfrtp_1's master resolved alike at 5.6e-4 ps.
The tail follows at quarter-decade offsets from 3.16 ps to 1e-4 ps on
each side of the balance, so a latch takes 66 runs. At the cold corner
it takes eighth decades over the same span, 102 runs, because there the
knee reaches down to about 0.05 ps and the floor up to about 5e-4 ps. A
run whose last time point falls short of its end, as when ngspice gives
up on a step and goes on to the next command, fails the results.

ngspice turns a vector into text with six figures, so a data edge handed
to ``alterparam`` as one number near 0.05 ns was rounded to 5e-8 ns, which
is 0.05 ps, and a first bisection stopped moving after some 20 steps. The
offset therefore goes to the deck as two parameters, a part on a 1e-5 ns
grid and the rest in units of 1e-5 ns, which carry it to 1e-11 ns
(``tests/tau.test``, tau-offset-split).

Every tau run takes reltol 1e-6, Gear integration and a largest step of
0.5 ps. A first tail of the kit flop's master at tt_025C_1v80, with 0.5 ps
near the edges and 2 ps in the hold phase, scattered its quarter-decade
steps between 43 and 49 ps. With 0.5 ps throughout, the slope of each step
stayed between 79.0 and 79.7 ps from 0.18 ps down to 1e-4 ps. The hold
phase lasts 18 times the latch's tau_ss, because a point at 1e-4 ps
resolves about 15 tau_ss after its edge (t0 is 4 to 6 tau, and ln(1e-4)
adds 9.2 tau), while a bisection run needs only the sign. Where 0.5 ps is
less than tau_ss / 800, as at the cold corner, the step in the hold phase
is tau_ss / 800, and a source with a corner every 0.5 ps keeps the short
step near the clock and data edges.

The fit takes the mean of the two sides at each offset, which cancels an
error in the balance point to first order, and fits t0 - tau ln(offset)
by least squares over a window chosen from the data:

* The floor is the largest offset at which the two sides resolve the
  same way, a run never resolves, the mean grows by less than half the
  median slope of the points above it, or the split between the sides,
  steady over three steps, moves by more than a tenth of that slope. The
  split moves when the balance's error shows, since the early side then
  sees an offset larger and the late side one smaller than intended.
  Points closer than ten times the floor's offset are left out.
* The knee is where the two sides part at large offsets and the slope
  bends. The window is the longest run of the remaining points, down to
  the deepest of them, whose half-decade slopes (the mean's growth over
  half a decade) all lie within 5% of their own median.
  Single steps scatter more than that at ss_n40C_1v60, by 2446 to 2709 ps
  on dfrtp_1's master, alike with 3.3 ps and 1 ps steps and with vntol
  1e-9, and the half-decade slopes smooth the scatter while a bend of the
  knee still shows.
* The fit needs six points in the window over at least a decade of
  offset, and it fails with a message when it has fewer. A tail that
  still bends at its deep end therefore gives no fit, rather than a tau
  taken in the knee. A tail whose early side resolved as the late one
  fails as swapped.

We chose the window this way rather than the plan's 3 ps to 0.01 ps
because the measured tails differ. On the kit flop's master at
tt_025C_1v80 the slope was 86 ps at 1 ps and 79.5 ps below 0.2 ps, the
sides parted by 10 to 39 ps above 1 ps against 48 ps deep in the tail,
and the split of its sides began to move below about 1e-3 ps, so its
window ran from 0.56 ps to 0.0056 ps. The slave latches' tails at the CI
corners stayed straight from 3.16 ps down to 1e-3 ps or below, and a
fixed window would have thrown most of those points away.

The small-signal estimate holds each latch with its clock (CLK high for
the master, low for the slave, D and RESET_B high) in three copies of
the cell in one deck, each with the benches' load on its output. In the
first, a source sweeps one loop node in 500 steps and then a hundred
times finer over two of them, and the balance is where the node's
current rises through zero (the unstable one of the three equilibria).
The 500 steps alone left the balance 44 uV off, which moved the loop
estimate by 2%. In the second, both nodes are held at the balance, and two AC runs give their admittance matrix. G is
its real part at 1 MHz, which is the loop devices' transconductances and
output conductances, and C its imaginary part over omega at the loop's
own rate, found in four rounds from 1 GHz. tau_ss is then the inverse of
the positive root of det(G + sC) = 0, and ``jisync::tau_figures`` solves
it again from the printed G and C and fails when the two differ by 0.1%.
C taken at 1 MHz holds the Miller charge of the stages that follow the
loop nodes at their full gain (the kit's slave is transparent during the
master's hold phase, and sits at its own balance), and gave 118 ps for
the kit's master at tt_025C_1v80 against 80 ps from the fit. At the
loop's own rate the same matrix gave 82 ps. In the third copy both nodes
are held through switches that open at 1 ps, with the first node a
millivolt off the balance, and the time the imbalance takes to grow from
10 to 100 mV over ln 10 is the loop estimate, a second simulation of tau.
``tests/tau.test`` requires dfrtp_1's fitted tau_m and tau_s each to lie
within 10% of the latch's loop estimate at both CI corners.

``jisync::measure`` writes a key beside each cell's tau results: the
SHA-256 of the subckt's text in the extracted netlist, the corner,
``tcl/tau.tcl``, ``tcl/measure.tcl`` and ``tcl/corners.tcl``, and the text
of the cell's tau decks less the netlist's path, which holds its loop
nodes and the models. signoff's benches meta_dfrtp and meta_sync2 (``jisync::spec_bench``) compute the
same key from the netlist that signoff hands them, and reuse the results
when the keys agree, so each tau is simulated once a CI run. Otherwise
they measure afresh in their own folder, with signoff's header for the
models. The kit flop is judged the same way, from its netlist in
build/extracted. energy_vs_kit reads the energy per clock with D toggling
from the power family, under the same key.

.. list-table::
   :header-rows: 1

   * - cell
     - corner
     - tau_m (ps)
     - tau_s (ps)
     - tau_eff (ps)
     - tau_ss (ps)
     - master's loop estimate (ps)
     - tau_eff over kit
   * - jisync__dfrtp_1
     - tt_025C_1v80
     - 38.9
     - 43.7
     - 41.1
     - 40.6
     - 39.8
     - 0.49
   * - jisync__sync2rtp_1
     - tt_025C_1v80
     - 38.8
     - 44.9
     - 41.6
     - 40.7
     - 39.8
     - 0.50
   * - sky130_fd_sc_hd__dfrtp_1
     - tt_025C_1v80
     - 79.7
     - 86.9
     - 83.1
     - 82.4
     - 80.7
     - 1
   * - jisync__dfrtp_1
     - ss_125C_1v60
     - 61.3
     - 68.0
     - 64.5
     - 64.9
     - 62.4
     - 0.36
   * - jisync__sync2rtp_1
     - ss_125C_1v60
     - 61.3
     - 69.8
     - 65.3
     - 64.9
     - 62.4
     - 0.36
   * - sky130_fd_sc_hd__dfrtp_1
     - ss_125C_1v60
     - 154
     - 214
     - 179
     - 155
     - 159
     - 1

These figures come from the ``make measure`` run whose views the change
that drew the loops in svt commits (section "Before and after"). The fit windows of our latches now run over the
whole tail, from 3.16 ps to 1e-4 ps, with an rms of 0.44 to 0.56 ps.

Our master and slave both resolve in about half the kit flop's time at
tt_025C_1v80 and about a third of it at ss_125C_1v60, where the kit's
hvt loops slow most. Before the loops were svt our master was 4% slower
than the kit's at ss_125C_1v60, where its hvt feedback gate set the loop's
gain (section "Before and after").

For sync2rtp_1, ``jisync::wrong_q_check`` runs the master's bench with
the clock falling and rising once more, at data edges 3 ps before and
after the balance that the bisection found. Q one period later holds D's
new level for the early edge and the old one for the late edge, so the
first stage's missed capture reaches Q, which completes the first-stage
constraint test. ``tests/tau.test`` runs it at both CI corners.

Parts not built yet
-------------------

The second review of the plan raised five cases on parts that are not
built yet, and a review of the rules we wrote for them found more. Each
part keeps the rules below, and each stands in signoff/pending until it is
built.

ringcount's alias flag
~~~~~~~~~~~~~~~~~~~~~~

The flag comes from a fixed divider tap that cannot alias, bit 8, counted
over the same window. It is set when (that count + 1) times 2^(8 - k)
exceeds GATE/2, so that a set flag means k is not proven safe for that
window. The plan's rule (COUNT against twice the next bit's count) stays
clear whenever both bits fold the same way: at 400 MHz it leaves k = 0, 1,
2 and 4 unflagged, and k = 4 reads 124 MHz. Without the added count, bit
8's count runs one short at some starting points and the flag stayed clear
in 56% of windows at 600 MHz, k = 6 and GATE = 24. ``study/alias/`` holds
the model and its tables, and ``tests/alias.test`` sweeps bit k's rate
past half a cycle a clk at every k from 0 to 7 and GATE of 24, 64 and 1024
over 32 starting points, with no aliased setting unflagged. The flag also
sets for some safe settings in short windows at low k, which the datasheet
must say.

The Icarus test of the routed block runs k = 0 to 5 over a window of 64
clk periods and k = 6 and 7 over 1024, which keeps it near the budget's
3 x 10^7 ring events.

Constraints of the synchronisers
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Setup, hold, recovery and removal of a synchroniser with two or three
stages are judged at the first stage's output node in the extracted
netlist, with the same 10% push-out criteria at the constrained clock
edge. Removal is the least delay at which that node stays within 10% of
the supply of its reset level through the edge, with D held at 1. At Q, a
late data edge or a failed reset mask shows a clock period later or not
at all.

signoff's arcs check times constraints at the cell's outputs, and for
sync2rtp_1 it notes that no input sequence it allows shows them, so it
simulates none of them and fails none. Each synchroniser therefore gets a
test of our own (``first_stage_check``, run by ``tests/measure.test`` at
both CI corners): at the stated constraint the first-stage node pushes
out by 10% or less, and 30% inside it, toward the violating side, by more
than 10%. A wrong Q is not asked for there, because Q is still right well
inside a small constraint (the kit flop's Q is right 10.6 ps before CLK
against a 15.1 ps setup). Q must be wrong a period later for a data edge
a few ps past the balance point that the tau bench's bisection finds,
which the section on resolution above describes.

With the loops in svt, the check fails by a hair at tt_025C_1v80: run
again at q1, sync2rtp_1's stated hold of a falling D (-0.1121 ns) pushes
out by 10.002%, where the constraint bench's bisection had passed the same
point. The probe runs the constraint bench's own deck at two fixed points
rather than in the search, so we take the two to part by solver noise at
the limit, which the check allows nothing for.
The stated constraint holds to the bisection's 0.5 ps. The case stays in
``tests/measure.test`` and stands in signoff/pending as a miss.

The slave in the score
~~~~~~~~~~~~~~~~~~~~~~

A flop's master resolves while CLK is high, and if it is still undecided
at the falling edge the slave resolves while CLK is low, so the failure
exponent is (T/2)(1/tau_m + 1/tau_s). The figure that the tuning score and
the ``tau_vs_kit`` rows use is tau_eff = 2 / (1/tau_m + 1/tau_s) over the
kit flop's tau_eff, because a score of the worse ratio cannot tell a fast
master with a kit-like slave from two kit-like latches. The slave pair is
drawn in svt like the master pair, and its widths join the vector in a
round of their own after each master round, so that the search's budget
reaches both latches.

The cold, slow corner
~~~~~~~~~~~~~~~~~~~~~

ss_n40C_1v60 joins the tau measurement, the tuning corners and the
datasheet, with the same ratio limits against the kit flop. The locked
corners stay as they are. Its tau is built: ``jisync::measure CELL
-corners ss_n40C_1v60`` runs the tau families alone there, and ``make
corners`` measures both registers and the kit flop and writes
doc/datasheet_corners.md. Tuning at that corner comes with ``jisync::tune``. ``study/corner_tau/run.sh`` times a cross-coupled
pair of the kit's inv_1 with 2 fF on each node: tau is 1188 ps at ss,
-40 C, 1.60 V against 68 ps at ss, 125 C, 1.60 V and 38 ps at the typical
corner, because both devices sit in weak inversion at the balance point
there.

A ratio against the kit flop does not bind there for an svt pair: the
review's svt copy of the same pair gave 232 ps at ss, -40 C, a ratio of
0.2 to the hvt pair, while its absolute tau was nine times its typical
one. The tuning limit on the largest absolute tau therefore reads the cold
corner, and the datasheet prints each latch's absolute tau at
ss_n40C_1v60. The tau bench sets its hold phase and stop time at each
corner from that corner's tau_ss (at least t0 plus 12 tau_ss), since the
cold tail resolves 20 to 30 times later than the typical one, and the
budget counts that simulated time. Its figures go into
doc/datasheet_corners.md through ``make corners``, which fails after
writing the page when a register's tau_eff over the kit flop's passes the
limit of its binding ``tau_vs_kit`` row, or cannot be found. With the
loops in svt it passes: every latch of both registers and of the kit flop
gives a fit at ss_n40C_1v60, and tau_eff over the kit flop's is 0.10 for
both registers (370 and 373 ps against 3785 ps). Before, with hvt
feedback gates, the masters of dfrtp_1 and sync2rtp_1 gave none. Their
tails still bent where the split of the sides starts to move, near
0.07 ps, and only tau_ss (2585 ps) and the loop estimate (2720 ps) stood
for them. The run of ``make corners`` on the tree of the svt loops took
46.4 CPU minutes for both registers and the kit flop, at low priority
beside other runs on 8 cores.

Freshness of the other corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each file in lib/corners/ and doc/datasheet_corners.md carries in its
first line a hash of what made it: tcl/, widths/, signoff's configuration,
and the versions of ngspice, Magic and the kit. A test in CI recomputes
the hash and fails while it differs and no ``todo:corner:stale`` row
stands in signoff/pending. A release compares the hashes, so a new bench,
characteriser or kit makes the corner files stale just as a new layout
does.

Sign-off
--------

``signoff run signoff/jisync.toml`` passes lock, drc, abutment, lvs, pex,
lef, original, logic, liberty, arcs, rebuilt and faults on the seven cells.
signoff's logic check runs sync2rtp_1's statetable and its Verilog model
against the extracted netlist, so the two-clock latency is judged there.
Its arcs check re-simulates the delay and slew tables, the constraints of
dfrtp_1, pin capacitance, leakage and energy of every cell with an input,
and notes sync2rtp_1's constraints as not simulated, which our first-stage
test covers. Its spec check runs the benches meta_dfrtp and meta_sync2 at
both corners, which judge the rows of tau_eff over the kit flop's and of
tau_ss over the fit, and print the stretch rows. The rows of sync3rtp_1
and dfrtp_mh_1 wait for those cells and stand in signoff/pending. The faults' build is ``make cells``,
which draws the cells and their schematics, because the layout faults are
caught by LVS and need no characterisation.

The review of the plan that compared the characteriser with the kit's
Liberty also drew random layout faults into our cells. One survived,
found again with a second seed: inv_1's pFET diffusion drawn 5 nm narrow,
which extracts at w = 0.995 um against 1.0 um in the schematic and so lies
inside the 1% size tolerance of signoff's LVS. It stands in
signoff/pending as miss:draw:inv_1_pfet_5nm. The published figures stay
true for such a drawing, because every one is measured on the netlist
that ``signoff extract`` writes from the layout, which carries the width
as drawn, not on the schematic.
