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
diffusion starts at 0.235 um and pFET diffusion ends at 3.845 um, so an
nFET can be up to 1.36 um wide in one finger and a pFET up to 1.73 um.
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

The limits are the test cases of ``tests/cells.test``, one grid step
either side of each. Each cell was also drawn at both ends of its range
(the least widths, and the widest vectors above) and run through
``signoff run signoff/jisync.toml --only drc,lvs,abutment,lef``, which
passed. That run is not part of CI, which draws the committed vectors.

conb_1 ties its outputs with a cross-coupled pair: HI, the pFET's drain,
drives the nFET's gate, and LO, the nFET's drain, drives the pFET's gate,
so no gate sits on a rail. The nFET's source is on the left and the pFET's
on the right, so the two nets never cross on li1.

buf_2 is five sites where the kit's is four. With every net on li1, its
output wraps round the contact of the two output gates through the last
rail column, and the first stage's output enters that loop from the left.
A four-site buf_2 would need a met1 net inside the cell, which we left for
a later drive.

Parts not built yet
-------------------

The second review of the plan raised five cases on parts that are not
built yet. Each part keeps the rule below, and each stands in
signoff/pending until it is built.

ringcount's alias flag is set from a fixed divider tap that cannot alias,
bit 8, counted over the same window. The flag is set when that count times
2^(8 - k) exceeds GATE/2, and the Icarus test runs every k from 0 to 7.
The plan's rule (count against twice the next bit's count) stays clear
whenever both bits fold consistently. ``study/alias/alias.tcl`` samples the
divided ring at the clk edges and shows it: at 400 MHz it leaves k = 0, 1,
2 and 4 unflagged, and k = 4 reads 124 MHz. The fixed tap flags exactly
the aliased settings at 400 and 600 MHz (``tests/alias.test``).

Setup, hold, recovery and removal of a synchroniser with two or three
stages are judged at the first stage's output node in the extracted
netlist, with the same 10% push-out criteria at the constrained clock
edge, and removal as the least delay at which that node stays below 10% of
the supply through the edge. At Q, a late data edge or a failed reset mask
shows a clock period later or not at all.

Tau is measured for the slave latch as well as the master, by the same
bench launched at the falling CLK edge. The slave's pair widths join the
width vector, and the tuning score and the ``tau_vs_kit`` figure use the
worse of the two ratios against the kit flop.

ss_n40C_1v60 joins the tau measurement, the tuning corners and the
datasheet, with the same ratio limits against the kit flop. The locked
corners stay as they are. ``study/corner_tau/run.sh`` times a cross-coupled
pair of the kit's inv_1 with 2 fF on each node: tau is 1188 ps at ss,
-40 C, 1.60 V against 68 ps at ss, 125 C, 1.60 V and 38 ps at the typical
corner, because both devices sit in weak inversion at the balance point
there. The cold slow corner is therefore the one that binds a
synchroniser's tau, not ss_125C_1v60.

The four-corner files in lib/corners/ and doc/datasheet_corners.md are
released only from a commit on which ``make corners`` has passed. A landing
that changes a cell's layout or widths restores the ``todo:corner`` rows,
and only a passing ``make corners`` on that commit removes them.

Sign-off
--------

``signoff run signoff/jisync.toml`` passes lock, drc, abutment, lvs, pex,
lef, original, logic and rebuilt on the five cells. The liberty and arcs
items of inv_1 and buf_2 wait for the characteriser, the spec rows wait
for the flops and their benches, and routed waits for the first block.
Each stands in signoff/pending with its reason.
