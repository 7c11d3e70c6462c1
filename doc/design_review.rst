Design review
=============

The first review read the plan against the requirements, one reviewer
walking normal operation, one limits and mode changes, and one the
budgets. The second review read the plan and the specification for cases
that would mislead the library's user. The third read the rules that we
wrote from the second, and the row as drawn, as changes to the
architecture, and had no part in either. The fourth read the platform,
the first routed block and its ring bench. The fifth read the two flops,
their views and their tests. The sixth read the characteriser, and the
seventh the tau benches. The third review of the plan read the change to
the resolving loops, and set the characteriser's figures for the kit's
inv_1, buf_2 and dfrtp_1 against the kit's own Liberty. A finding whose part is not
built yet names the part that will carry its test, and stands in
signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - At 520 to 690 runs a flop and corner, CI took 62 to 78 minutes on 8 cores and over 160 on 2.
     - high
     - Constraint bisection seeded from the neighbouring grid point, tables at the simulator's own step control, 42 tau runs, families as separate processes, stage minutes recorded at each landing.
     - The stage table that .ci/run prints with the measure stage's wall and CPU minutes, build/measure/costs.tsv with each family's runs and seconds, and the README's budget table.
   * - 2
     - A ``.control`` loop kept every plot and grew by 8.4 MB a run, past 24 GB with eight processes.
     - high
     - Each process saves only its measured nodes and destroys each plot once read.
     - tests/measure.test (memory-50-points), with a bound of 150 MB.
   * - 3
     - Tau bisection past 18 steps is decided by solver error; half-decade tail points made one slope 22% steep and stopped the fit.
     - high
     - 20 bisection steps, quarter-decade tail from 3 ps to 0.01 ps on both sides, loop nodes timed, sides averaged, six points ten times above the floor.
     - Tests of the fit on a synthetic tail with a shifted balance point, and the fit against tau_ss in the spec bench, with the tau benches.
   * - 4
     - Views written to their committed paths could never be stale, and the last tune evaluation left its files where views read them.
     - high
     - Generators write into build/views/, only ``make views`` copies them, [[rebuilt]] pairs the two, and each tune evaluation has its own folder.
     - signoff rebuilt on every run (16 items pass now); the tune test that ends on a rejected move comes with jisync::tune.
   * - 5
     - ringcount held no sync3rtp_1, dfrtp_mh_1, inv_4 or conb_1, so routed would fail for each.
     - medium
     - Each row cell gets a named dont_touch instance in ringcount.
     - signoff routed, with ringcount.
   * - 6
     - ORFS's floorplan stops when the tie cell is missing, and conb_1 was in the second set.
     - medium
     - conb_1 is drawn with the central cells, and is clean in drc, lvs, lef and abutment now.
     - The first routed block.
   * - 7
     - Four-corner Liberty beside the two CI corners made rebuilt compare four committed files with two built.
     - medium
     - The other corners live in lib/corners/ and doc/datasheet_corners.md, compared only by signoff/jisync_corners.toml.
     - ``make corners``, not built yet.
   * - 8
     - A move to lvt at mn = 0.36 um drew an nfet_01v8_lvt with no model bin and aborted the search.
     - medium
     - lvt is a choice, a move to it raises mn to 0.42 um, and a failed simulation rejects the candidate. The least width of nfet_01v8_lvt is 0.42 um in tcl/rules.tcl.
     - tests/rules.test (least widths of every device kind); the tune test with mn at 0.36 um comes with jisync::tune.
   * - 9
     - With the largest absolute tau as the score, the slow corner always won.
     - medium
     - The score is the largest ratio against the kit flop at the same corner, and the largest absolute tau may not grow.
     - tests of jisync::worst with unequal corners in both orders, with jisync::tune.
   * - 10
     - With k three bits wide, k below 7 aliased at some corner and nothing flagged it.
     - medium
     - k is four bits, and an alias flag is added; see case 1 of the second review for the flag's rule.
     - The Icarus ringcount test, not built yet.
   * - 11
     - One tune at 40 evaluations took about 2.7 hours and kept nothing until its end.
     - medium
     - Each evaluation writes the best vector and the trace, the search resumes from the trace, and a round's moves run side by side.
     - A test that stops a tune after two evaluations and resumes it, with jisync::tune.
   * - 12
     - The tuning section and the pending list used two different rules for a missed tune.
     - low
     - One rule everywhere: worst-corner tau larger than the draw's.
     - A test of the miss rule with equal and just-larger values, with jisync::tune.
   * - 13
     - Removal had recovery's criterion, but when removal is met Q does not switch.
     - low
     - Removal is the least delay at which Q stays below 10% of the supply through the edge (at the first stage's node for synchronisers, second review case 2).
     - signoff arcs on dfrtp_1's recovery and removal at both CI corners; tests/measure.test (first-stage-sync2rtp_1-*) for sync2rtp_1.
   * - 14
     - Halving the tune step had no floor.
     - low
     - The step stops at the 0.005 um grid.
     - The tune test of the step sequence; snapping itself is tested in tests/rules.test.
   * - 15
     - Pending rows keyed jisync: did not cover the four-corner run.
     - low
     - The four-corner run's rows use the key jisync_corners:.
     - ``make corners``, not built yet.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - ringcount's alias flag compared COUNT with twice the next bit's count, and both bits fold consistently: at 400 MHz, k = 0, 1, 2 and 4 read wrong with the flag clear (k = 4 reads 124 MHz).
     - high
     - The flag comes from bit 8 counted over the same window, set when (that count + 1) times 2^(8 - k) exceeds GATE/2 (the added count is the third review's, finding 1). Not built yet.
     - study/alias/alias.tcl and tests/alias.test now; the Icarus test at every k from 0 to 7, with ringcount.
   * - 2
     - Setup, hold, recovery and removal of sync2rtp_1 and sync3rtp_1 were judged at Q, where a first-stage violation shows a period later or not at all, so the Liberty window shrank to the bare metastable point.
     - high
     - Judge them at the first stage's output node with the same criteria. The constraint benches search at q1.
     - tests/measure.test (measure-probe-sync2, first-stage-sync2rtp_1-*).
   * - 3
     - Tau covered only the master latch, so a slave twice as slow as the kit's left the row passing while the synchroniser failed more often than the kit flop.
     - high
     - Measure the slave's tau launched at the falling edge, add its widths to the vector, and score the worse ratio. Not built yet.
     - The tau benches, with dfrtp_1.
   * - 4
     - No corner is cold, slow and at low supply, where the pair's overdrive is least and tau may be worst.
     - medium
     - ss_n40C_1v60 joins the tau measurement, the tuning corners and the datasheet with the same ratio limits. Not built yet.
     - study/corner_tau, a cross-coupled pair of the kit's inverters at five corners, gave tau 17.6 times larger at ss_n40C_1v60 than at ss_125C_1v60; the tau benches at ss_n40C_1v60, with dfrtp_1.
   * - 5
     - The four-corner files were compared only by a run CI never makes, so stale ss_100C and ff_n40C views could ship with CI green.
     - medium
     - A release needs a passing ``make corners`` on its own commit, and a landing that changes layout or widths restores the todo:corner rows. Not built yet.
     - ``make corners``, not built yet.

Review of the new rules
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - The bit-8 count is coarse in short windows: at 600 MHz, k = 6 and GATE = 24, bit 6 aliases and the flag stayed clear in 56% of windows.
     - high
     - One count is added before scaling, (count + 1) x 2^(8 - k) > GATE/2, and the study's divider bits are locked in phase. A set flag means k is not proven safe for that window.
     - tests/alias.test sweeps every k over three windows and 32 starting points; the Icarus test, with ringcount.
   * - 2
     - The slave's tau cannot come from moving D, which the master holds still while CLK is high, so "the same bench" finds no balance point.
     - high
     - The slave's bench bisects the falling CLK edge against the master output's arrival, and the kit flop's slave is measured the same way.
     - The tau benches, with dfrtp_1.
   * - 3
     - The worse of two ratios scores a fast master with a kit-like slave the same as two kit-like latches, though the failure exponent differs.
     - medium
     - Score tau_eff = 2 / (1/tau_m + 1/tau_s) against the kit's, list both latches, keep the master's fit for tau_ss_ratio, and draw the slave pair in svt.
     - tests of the score with unequal latches in both orders, with jisync::tune.
   * - 4
     - Slave widths in one search take it past 40 evaluations before the step reaches the grid.
     - medium
     - The slave is tuned in a second search from the master's result.
     - The tune budget test, with jisync::tune.
   * - 5
     - For an svt pair the cold corner gives the smallest ratio to the kit flop (0.2 in the stand-in) while its absolute tau is nine times the typical one, so the ratio never binds there.
     - medium
     - The limit on the largest absolute tau reads the cold corner, and the datasheet prints each latch's absolute tau at ss_n40C_1v60.
     - make corners, with dfrtp_1.
   * - 6
     - The cold tail resolves 20 to 30 times later than the typical one, past a bench timed for tt.
     - medium
     - Hold phase and stop time at each corner from its tau_ss, at least t0 plus 12 tau_ss, and the budget counts it.
     - The tau benches, with dfrtp_1.
   * - 7
     - signoff's arcs check times constraints at the outputs, so it cannot see a first-stage push-out.
     - medium
     - A test of our own for each synchroniser at and 30% inside each constraint, where the first-stage node must push out by more than 10% (the plan's finding 18). signoff notes sync2rtp_1's constraints as not simulated and fails none, so no pending row stands for them. Removal is stated with D at 1 and the node within 10% of its reset level.
     - tests/measure.test (first-stage-sync2rtp_1-tt_025C_1v80, first-stage-sync2rtp_1-ss_125C_1v60); the wrong Q past the balance point comes with the tau benches.
   * - 8
     - A new bench, characteriser or kit changes the corner figures without touching layout or widths, and a file cannot name the commit that holds it.
     - medium
     - Each corner file carries a hash of what made it, and a CI test fails while it differs and no todo:corner:stale row stands.
     - make corners, not built yet.
   * - 9
     - Whole-width HVTP turns an svt pair into hvt, and a hole reaching the row edge meets a flipped row's hole diagonally (0.02 um at a two-site shift).
     - medium
     - The hole stays 0.38 um from the sides, so that no strip narrower than hvtp.1 is left beside a tap cell's n-tap island (the plan's finding 17), and leaves 0.38 um at the top edge, so an svt pFET ends at 3.52 um, and the lvt hole reaches y_well.
     - signoff drc and abutment on dfrtp_1.
   * - 10
     - The notes said a pFET could be 1.73 um beside the middle gate contact, where Magic asks 0.235 um from the contact and it can be 1.655 um.
     - low
     - The notes are corrected. inv_1's widest mp (1.645 um, from 2.2 um) is inside it and was drawn clean.
     - tests/cells.test (the inv_1 limit), and the drawn extremes in doc/design.rst.
   * - 11
     - The Icarus test at every k over 1024 clks is eight times the budget's ring events.
     - low
     - k = 0 to 5 over 64 clks, k = 6 and 7 over 1024.
     - The Icarus test, with ringcount.

Review of the first routed block
--------------------------------

The platform, ringcount's first part and the ring bench added a port
(``present``), three ORFS hooks and an SDC of our own, so one reviewer
with no part in them read the design, the change and what a run left
under build/, and ran altered ring decks in ngspice, the tapcell rule
over core sizes up to 1500 sites by 30 rows, and the block's input check
on emptied sources. It did not run CTS on a block with a ring-driven
clock.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - The stage calculation shares the deck, models and corner with the ring, so a wrong corner passes: the ss deck run at 25 C and 1.80 V read 301.8 MHz against 245.3 MHz with the same ratio 0.979, and ten times the wire caps in both gave 0.967.
     - medium
     - Each corner's deck is checked against ``jisync::corner`` for its model section, temperature and supply. A reference outside the deck (the kit's inv_1 on the same bench) comes with the characteriser's datasheet rows.
     - tests/ring.test (ring-deck-corners, ring-deck-ss); doc/datasheet.md sets our inv_1 beside the kit's inv_1 on the same benches.
   * - 2
     - The 0.90 to 1.10 band passes a ring with every R and C removed (ratio 1.036, f_ring 5.8% high).
     - low
     - No change to the band, which was fixed before the first run and is there for a factor of 2 or a period timed between opposite edges. Narrowing it to the one ratio seen would tune it on one run. A missing D_NET stops the bench, and the wire caps written into the deck are checked against the case SPEF.
     - tests/ring.test (ring-net-missing, ring-deck-tt).
   * - 3
     - The tapcell comment said the tap width gave the margin. The first tap of a row sits one distance, floored to sites, from its start, and the worst diffusion there is 14.06 um from a tap.
     - low
     - The comment gives tapcell's placement as the reviewer found it, and the distance, one site under the latch-up figure, is ``jisync::tap_distance``.
     - tests/rules.test (tap-distance-kit, tap-distance-least); signoff routed runs Magic's latch-up rules on the block.
   * - 4
     - A core of 31 sites (14.26 um) or narrower gets no tap at all.
     - low
     - tapcell.tcl stops with a message when the core is no wider than the tap distance.
     - No block that narrow is run. signoff routed would fail one on Magic's latch-up rules.
   * - 5
     - When the flops bring a clock, no_clock.tcl steps aside and ``clock_tree_synthesis`` stops on a buffer with no ``max_capacitance``, which only the characteriser writes. CTS may also edit the dont_touch ring nets once the ring clocks the divider.
     - medium
     - The Liberty now carries ``max_capacitance``. The CTS of ring nets is not built yet, and the divider's row in signoff/pending carries it.
     - The routed block with the divider.
   * - 6
     - ``set_max_transition 1.5`` is loose for a ring clock of 369 MHz, whose high phase is about 1.36 ns.
     - low
     - The ring clock gets a limit of its own from the characterised flop's CLK pin, with the divider.
     - The routed block with the divider.
   * - 7
     - An empty SDC or config.mk passed the input check, although the notes said an empty input stops the block.
     - medium
     - The block's config.mk must set its DESIGN_NAME, and its SDC must hold a constraint.
     - tests/block.test (block-empty-sdc, block-comment-sdc, block-empty-config, block-config-other-design).
   * - 8
     - A text file passed as a cell's GDS and any text as the technology LEF, and the Liberty checked was tt's whatever JISYNC_CORNER said.
     - low
     - A GDS must open with a HEADER record, the technology LEF must define SITE jisync12t, and the Liberty checked is the corner's. The kit's RC rules, the KLayout technology and the track file are left to ORFS, which stops on a missing one, and the emptied folder leaves no GDS.
     - tests/block.test (block-text-cell-gds, block-real-gds-header, block-lef-without-site, block-corner-liberty).
   * - 9
     - The notes gave no ring figures, and counts of repeated runs with no record of the runs.
     - low
     - The notes carry the ring bench's table and its run, and the repeated runs are ``study/block_repeat/run.sh``, whose output the notes quote.
     - doc/design.rst.

Review of the flops
-------------------

dfrtp_1 and sync2rtp_1 are the first cells with a register, a stage
procedure shared between cells and implant holes, so one reviewer with no
part in them read the drawing, the views, the tests and the notes, drew
both flops at eleven vectors through ``signoff run --only
drc,lvs,abutment``, and ran their extracted netlists in ngspice. Its tau
figures come from a bench of its own (the loop broken at m or s, a
transient from the balance point, growth timed from 0.1 to 10 mV), not
from the tau benches, which are not built.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - The master's tau is set mostly by devices outside the width vector: at ss_125C_1v60 it was 174 ps against the kit master's 153 ps, and fb 0.36 to 0.72 gave 123 ps, the feedback's hvt pull-ups at 0.84 um 128 ps, while mp 1.2 gave 172 ps and mn 0.9 170 ps. The slave keeper at 0.84 um took the slave from 162 to 103 ps. tau_eff over the kit's was about 0.84 at tt_025C_1v80 and 0.94 at ss_125C_1v60.
     - medium
     - None in this change. The vector is the architecture's (mn, mp, fb, lvt, smn, smp), and widening the feedback's pull-ups costs the step pitch and moves RESET_B's contact on T8. The tau benches judge the binding rows, and where a row is not met the feedback pFETs and the keeper join the vector in a change to the architecture, with its own review. After the m and mb change below, the same bench gave 163.6 ps against 154.2 ps at ss_125C_1v60 and 61.3 ps against 79.1 ps at tt_025C_1v80 for the master (one run each).
     - The tau benches' tau_vs_kit rows, which stand in signoff/pending.
   * - 2
     - m and mb ran on met1 T5 and T6 side by side for 2.1 um of each stage, 0.38 fF between them, and m carried 2.36 fF of wiring against 1.28 fF on the kit's master node. Removing only that coupling took the master from 174 to 146 ps at ss_125C_1v60.
     - medium
     - m runs on li1 from the pair's gate to its strap and on T2 over the nFETs to the slave's input, away from mb. The coupling is now 0.16 fF (the kit's 0.21 fF); the totals, 2.28 fF on m and 1.68 fF on mb, stay above the kit's because each node's li1 strap crosses every track.
     - The tau benches; the notes' figures come from one count of the extracted netlist.
   * - 3
     - A master latch that ignores RESET_B passed the latency check and signoff's logic check: with the master feedback's reset devices taken out of the extracted dfrtp_1, Q returned to 1.80 V when RESET_B rose while CLK was high. CI ran the latency check on the kit's flop only.
     - medium
     - The latency stimulus pulses RESET_B a second time inside CLK's high phase with Q at 1, and its expected sequence comes from a model of the stages. CI runs it on both flops and on the netlist with the master's reset taken out, which must fail.
     - tests/latency.test (latency-mid-reset, latency-own-flops, latency-master-reset-cut).
   * - 4
     - sync2rtp_1's one clock buffer was sized for one stage: at ss_125C_1v60, CLK to clkp took 471 ps against 276 ps in dfrtp_1, and the window between clkn falling and clkp rising was 340 ps against 186 ps.
     - medium
     - The buffer's widths go by the number of stages, 0.6 and 1.28 um for two, which the pad on T3 and the contact column beside it allow. A third stage gets its own sizing with sync3rtp_1, and no size is given for it now.
     - tests/flops.test (flop-clock-buffer); clock-to-Q and hold of both flops in doc/datasheet.md, checked by signoff arcs.
   * - 5
     - ``lvt 0.998`` was snapped to the grid and taken as 1.
     - low
     - A choice must equal 0 or 1 before any snapping.
     - tests/vector.test (draw-partial-nearone).
   * - 6
     - sync2rtp_1's definition looped with a variable that resolved to the global one of jisync.tcl's source loop.
     - low
     - The shared entries are copied inside a procedure of their own.
     - Read; no test.
   * - 7
     - Both flops declared one site against 22 and 40 drawn.
     - low
     - They declare 22 and 40.
     - tests/flops.test (flop-sites-dfrtp, flop-sites-sync2).
   * - 8
     - The notes gave a stage as 8.0 um long against 7.87 um, said the slave input never fights the keeper because of the reset where the two work on opposite clock phases anyway, and a test comment still called the flops undrawn.
     - low
     - Corrected.
     - doc/design.rst, tests/vector.test.

Review of the characteriser
---------------------------

One reviewer with no part in the characteriser read tcl/measure.tcl, the
Liberty, Verilog and datasheet writers, tests/measure.test and the notes,
measured dfrtp_1 and the kit's flop at tt_025C_1v80 in a clone of its own
(which reproduced the committed results exactly), and ran its own checks
through the project's procedures with their bodies changed in a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - At reltol 1e-4 and ngspice's default trtol, constraints carried up to 23 ps of solver error: dfrtp_1's hold of a falling D at the middle point was -122.6 ps against -110.2 ps at reltol 1e-6, trtol 0.15 and 1 ps steps, -327.0 against -307.4 ps at 1.5 ns slews, and -88.0 against -77.5 ps at ss_125C_1v60, so the Liberty was optimistic.
     - medium
     - Every bench runs at trtol 0.15, which came within 1.5 ps of the tight run. The recheck test then found the setup of a rising D at ss_125C_1v60 2.1 ps above the tight run, so the constraint benches also run at reltol 1e-5, which came within 0.4 ps. Together they made each constraint search about 1.7 times as long, and wider first windows at the grid's edges, where the seeded windows had missed at ss_125C_1v60 and cost ten more runs, took some of that back.
     - tests/measure.test (constraint-recheck-dfrtp_1-tt_025C_1v80, constraint-recheck-dfrtp_1-ss_125C_1v60), which failed on the earlier values.
   * - 2
     - The CLK to Q arc energy held the clock's own switching, and the CLK pin had its own internal power too, which OpenSTA adds to every arc: the Liberty summed over a period with D toggling gave 125.9 fJ against 106.6 fJ from the bench.
     - medium
     - The arc's energy is the clock edge's less CLK's own rising energy at the same slew, as in the kit's flop. signoff's arcs check passes either way.
     - tests/measure.test (liberty-energy-sum), within 5% with D toggling and with D steady.
   * - 3
     - The energy test recomputed energy from the raw points and never called ``cell_figures``, so steady and toggling swapped and doubled in the datasheet's code passed every test.
     - medium
     - The energy sum test takes every figure through ``cell_figures``.
     - tests/measure.test (liberty-energy-sum).
   * - 4
     - The 50-point memory test passed with ``save`` and ``destroy all`` both removed (76 to 79 MB against 150 MB), because the plots of this netlist are too small to show in 50 points.
     - low
     - The memory bound stays, and a test now checks every family's deck for a ``save`` after each ``reset`` and a ``destroy all`` after each run.
     - tests/measure.test (memory-50-points, decks-save-destroy).
   * - 5
     - No test compared the specify blocks with the Liberty, so rise and fall swapped would pass signoff's range check, and ``$recrem`` was checked by nothing.
     - low
     - The blocks are still written from the same figures as the Liberty, and a test reads each of them back from the committed tt Liberty at the stated point, ``$recrem`` included.
     - tests/measure.test (specify-from-liberty).
   * - 6
     - The budget took 120 CPU minutes as 60 wall minutes on 2 cores, but the 2-core run kept 1.85 cores busy, and the projection priced two-input gates like inv_1 and left out the constraint fix.
     - low
     - The README budgets at the measured core use of the 2-core run, with the constraint fix and the two-input gates in the projection.
     - .ci/run's stage table on 2 cores.

The reviewer did not get to a 2-core CI run, a signoff run, sync2rtp_1's
own families, the 121 MB leakage process or the accuracy of the delay
tables' slews. The kit Liberty's CLK to Q fall energy (4.5 fJ) is far
below what our bench measured on the kit's flop before the fix in case 2
(38.7 fJ), which that fix brings closer; the rest of the gap was not
looked into.

Seventh review
--------------

One reviewer with no part in the tau benches read tcl/tau.tcl, its tests
and the design notes' section on resolution against the plan, worked
synthetic tails in tclsh, and ran copies of the decks in ngspice one at a
time. The fit's window rule changed while the review ran, and a fault it
showed against the earlier rule (a synthetic cold tail left one usable
point) did not hold against the later one.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 1
     - dfrtp_1's master at ss_n40C_1v60 gave no fit: its knee reached down to about 0.05 ps, its sides resolved alike at 5.6e-4 ps, and the five quarter-decade points between the knee and ten times that floor were too few. A 1 ps step, and vntol 1e-10 with abstol 1e-16, gave the same verdict at 5.6e-4 ps, so the cause of the cold floor was not found.
     - high
     - Where the hold phase takes the long step (the cold corner), the tail is taken at eighth decades, and the half-decade slope of the knee rule spans four of them. That did not give a fit: the sides' split starts to move near 7e-3 ps, so nothing below 0.07 ps is kept, where the slope still bends (1910 to 2081 ps a half decade). The window must now reach the deepest kept point and span a decade, so the master gives no fit rather than a tau from the knee. The cause of the floor is left open, and the row stays in signoff/pending.
     - ``make corners``, whose page lists the latch with no fit and its reason and which then fails; tests/tau.test (tau-fit-decade).
   * - 2
     - The tau_ss sweep of 500 steps placed the balance 44 uV off in a and 0.54 mV off in b, half the loop estimate's millivolt, and moved the estimate from 62.3 to 60.9 ps on dfrtp_1's master at tt_025C_1v80.
     - medium
     - A second sweep a hundred times finer over two steps of the first places the balance.
     - tests/tau.test (tau-loop-master-tt_025C_1v80 and the other three loop cases).
   * - 3
     - The copies of the small-signal deck left Q unloaded, where the slave's bench loads it with 2.16 fF. On the kit flop's slave at tt_025C_1v80, tau_ss fell from 90.8 to 84.3 ps and the loop estimate from 93.0 to 87.2 ps with the load, against 86.9 ps from the fit.
     - medium
     - Each copy carries the benches' load on its output.
     - tests/tau.test (tau-loop-slave-tt_025C_1v80, tau-loop-slave-ss_125C_1v60).
   * - 4
     - Nothing checked tau_s: the loop test read the master alone, so a factor of 2 in the slave's bench, which the kit's slave shares, passed every test.
     - medium
     - The slave's fit is held to its own loop estimate, within 10%, at both CI corners.
     - tests/tau.test (tau-loop-slave-*).
   * - 5
     - A run that ngspice abandoned with "Timestep too small" went on to the next command with exit status 0, and its verdict was read from the part it had run.
     - medium
     - Each run compares its last time point with its end. A tail run that stops short prints "short" for its time, which fails the results, and the bisection counts its short runs, which fail the figures.
     - tests/tau.test (tau-short-run).
   * - 6
     - A loop estimate of 0 (both measures failed) or nan, and a balance of -1 (a failed sweep), reached the figures with no error.
     - low
     - ``tau_figures`` requires a and b inside the supply and tau_ss and the loop estimate finite and positive, and solves tau_ss again from G and C.
     - tests/tau.test (tau-figures-loop-zero, tau-figures-loop-nan, tau-figures-balance-outside, tau-figures-tau-ss-mismatch).
   * - 7
     - The reuse key hashed the source of the benches but not the cells' loop nodes: swapping the kit flop's master nodes changed the deck and left the key.
     - low
     - The key of a register also hashes the text of its tau decks, less the netlist's path.
     - tests/tau.test (tau-key-loops).
   * - 8
     - On the kit's slave at ss_125C_1v60 the floor showed as steeper slopes (217, 220, 225, 234 ps against 214) with no point alike and none under half the median, so the window ran to 3.16e-4 ps with an rms of 2.96 ps.
     - low
     - The floor also lies where the sides' split, steady over three steps, moves by more than a tenth of the median slope, which is where the balance's error shows.
     - tests/tau.test (tau-fit-split-floor).
   * - 9
     - The loop tests read build/measure without its key, so they passed on results of older code.
     - low
     - The tests compare each result's key with the key of the code that runs them.
     - tests/tau.test (``fresh_tau``).
   * - 10
     - The design notes held a placeholder for the run of their table, and gave the bisection's resolution as the balance's precision, which the floors of the tails do not bear out.
     - low
     - The run is named, and the notes give the floors that the tails show.
     - Reading.

The reviewer did not find the cause of the cold floor, and did not run
sync2rtp_1 or the kit flop at the cold corner, a signoff run, the CPU
budget, the plot's generator beyond its input checks, or the wrong-Q
check at ss_125C_1v60.

Third review of the plan
------------------------

One reviewer with no part in the change to the resolving loops read it
against the requirements, the plan and the drawn stage (findings 22 to 26),
and two more findings came from the tau measurements (27 and 28). The
characteriser's figures for the kit's inv_1, buf_2 and dfrtp_1 at
tt_025C_1v80 were set against the kit's Liberty. Timing definitions, edges
and senses agreed and no table was off by a factor of 2, and the four
faults in energy and leakage are rows 29 to 32. A row whose part is not
built names the issue that carries it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 22
     - With the feedback and keeper pFETs svt and the reset and input pFETs beside them hvt, the gaps between gate edges are 0.28 to 0.33 um, against 0.36 um for hvtp.3 and hvtp.4, and an lvt feedback stack would break lvtn.3 and lvtn.2.
     - high
     - Every device of the four loop gates is svt, the reset pFET in the feedback gate included, one hole a run of svt gates, and lvt stays on ``mn`` alone.
     - ``study/loop_widths/signoff.sh``: signoff's drc, lvs, abutment and lef on both flops at the least and widest vectors with lvt 0 and 1, two mixes and the user's call (study/loop_widths/signoff.md); tests/flops.test, flop-hvtp-holes.
   * - 23
     - ``energy tt`` as no larger than the draw's rejects every widening of ``fb``, ``fbp``, ``kn`` and ``kp``, which each hold a clocked device.
     - high
     - ``energy tt`` allows the area's growth to energy per clock with D toggling at tt_025C_1v80, unless ``energy_pct`` is given.
     - The tune issue: a test in which a +0.1 um ``fb`` move from the committed draw is not rejected for energy. Not built yet.
   * - 24
     - With the master's round first, ``-iters 40`` is spent before ``kn`` and ``kp`` are tried.
     - medium
     - A slave round follows each master round at every step size.
     - The tune issue: stubbed evaluations that never gain, under which every slave name is tried. Not built yet.
   * - 25
     - lvt over the feedback stack needs ``fb`` at 0.42 um, so the lvt move was always rejected, and a committed vector with lvt 1 made the user's call with ``fb 0.36`` fail.
     - medium
     - lvt stays on the nFET of the master's inverter.
     - tests/vector.test, draw-over-committed-lvt (the user's call over a committed vector with lvt 1, tests/cases/widths_lvt1). The lvt move comes with the tune issue and is not built yet.
   * - 26
     - The tune budget treated every corner alike, where the cold corner resolves 20 to 30 times later and sync2rtp_1 costs three times dfrtp_1.
     - medium
     - The search scores by the loop estimate, and the full bench runs on the draw and the chosen vector only.
     - The tune issue's budget from one measured evaluation. Not built yet.
   * - 27
     - A bisection judged by Q at the end of its window put the balance 7e-4 ps off on dfrtp_1 at ss_125C_1v60, and the fit came out 5% high.
     - high
     - The verdict is the way the master's loop nodes resolve.
     - tests/tau.test (the fit on synthetic tails with the balance 3 fs off either way) and the tau benches' residuals at ss_125C_1v60 in doc/datasheet.md.
   * - 28
     - At ss_n40C_1v60 a D source that switched again within the window scattered the tail by a factor of three.
     - medium
     - D is held from its edge to the end of the window at every corner, and the window follows the corner's tau_ss.
     - ``make corners`` with dfrtp_1, outside CI. Since the loops are svt, every latch gives a fit there; the corner stands in signoff/pending until ``jisync::tune`` takes it as a tuning corner.
   * - 29
     - Leakage ran at ngspice's default gmin of 1e-12 S, whose 1.8 pA a junction decided several states (inv_1 with A low read 1.914 pA, of which 1.800 pA was gmin).
     - medium
     - The operating points run at a gmin of 1e-18 S, a thousandth of which moves no state of any cell or kit cell at either CI corner by more than 0.02%.
     - tests/measure.test (gmin-inv_1, gmin-dfrtp_1, and gmin-default, which shows the default failing); study/leakage_gmin.
   * - 30
     - All of C V^2 of the load came off the rising edge, where the kit's Liberty takes half off each edge.
     - medium
     - Half on each edge of every arc, the clear arc included.
     - tests/measure.test (booking-inv-fall, booking-sum, booking-energy-per-clock, liberty-energy-sum).
   * - 31
     - The clear arc's energy came from whichever side state was slowest, so neighbouring points jumped by up to 14 fJ, and it kept RESET_B's own energy, which the pin's table holds too.
     - medium
     - The energy comes from RESET_B falling with CLK and D low at every point, less RESET_B's own falling energy, measured in the same state.
     - tests/measure.test (clear-energy-most, clear-energy-least, clear-energy-own-above, clear-energy-own-below).
   * - 32
     - D's pin energy was measured with CLK low only, while the master follows D.
     - low
     - D has an internal power group for each clock state, each measured in its state.
     - tests/measure.test (pin-energy-states, pin-energy-liberty, pin-energy-missing); signoff's liberty check.

Rising outputs of every cell were 10 to 31% slower than the kit's Liberty,
but the kit's own inv_1 netlist without parasitics gave the same figures
as ours in ngspice, so that difference lies between the models and the
kit's Liberty, not in our benches. The reviewer did not get to the
small-signal estimate with series stacks, or to dfrtp_mh_1 beyond its
width caps.

Review of the svt loops
-----------------------

One reviewer with no part in the drawing read the redrawn stage and its
limits (``tcl/cells/dfrtp_1.tcl``), the widths, the schematics, LEF,
Liberty, Verilog and datasheet written from them, the design notes from
"Cells" to "Resolution", study/loop_widths and the changed tests. The
reviewer recomputed the limits and placements, summed the extracted
capacitors by net, drew fbp, kn and kp one grid step past their limits,
ran the study's scripts with three more vectors and the full bench on
one, the power family at tt_025C_1v80 on every vector's netlist, and
single devices held off at ss_125C_1v60. No loop device is left hvt, and
no hole breaks hvtp.1 to hvtp.4 at any vector the stage can hold. The
reviewer did not get to the setup, hold and leakage states of an lvt
vector, the clock buffer's share of the setup growth, R and C extraction,
sync2rtp_1's second stage or the CI budget.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 33
     - The study's eight vectors left out every name at its widest with lvt on the master's inverter (mn 1.005 um), which gave a worst-corner tau_eff of 0.467 of the kit's on the full bench against all_widest's 0.495, and 296 against 361 ps for the master's loop estimate at ss_n40C_1v60.
     - medium
     - None in this change: the eight were fixed before they ran, and the choice keeps to them. doc/design.rst, "Loop widths", gives the figure, and the lvt move is the first that ``jisync::tune`` will try from the committed widths.
     - The tune issue. The review's runs in its own folder; study/loop_widths/signoff.md signs the vector off in layout (widest_lvt).
   * - 34
     - The committed mn of 1.36 um is past the lvt pair's limit of 1.005 um, so ``draw dfrtp_1 -w {lvt 1}`` fails, and the plan's lvt move, which raises mn to 0.42 um, would be refused at every step.
     - medium
     - The draw's refusal is right and tested. The lvt move must set mn to the lvt limit where mn is wider, which doc/design.rst states for the tune issue.
     - tests/vector.test, draw-lvt-committed-wide. A tune test of the lvt move from the committed widths, with the tune issue. Not built yet.
   * - 35
     - The study ranked tau alone: all_widest raised energy per clock with D toggling at tt_025C_1v80 by 17.8% over the drawing of 5d2d54e, past the 14% that ``energy tt`` will allow a tuned vector, and sync2rtp_1 to 2.48 kit flops against the stretch row's 2.0.
     - medium
     - The notes state the growth and that the study's rule accepts it. ``jisync::tune`` weighs energy from the committed widths.
     - doc/design.rst, "Loop widths" and "Before and after", from the review's power runs and the ``make library`` run of this change; signoff's sync2_energy_goal prints the stretch row.
   * - 36
     - The notes said the leakage was not traced. Single devices held off give it: P10 at kp 0.65 um alone gives the lowest state's 4.25 nW at ss_125C_1v60, and MP, P12 and P11 the highest's 17.7 nW. The datasheet prints leakage at tt_025C_1v80 only, where ss_125C_1v60 is 78 times the kit flop's.
     - medium
     - The tracing is in doc/design.rst, "Before and after". Narrower kp, mp and smp under a leakage limit are for the tune issue, and leakage at ss_125C_1v60 stays in that corner's Liberty, not the datasheet, in this change.
     - The review's device runs. The tune issue's limits. Not built yet.
   * - 37
     - Figures and a cause in the notes were off: CLK to Q falling grew 54 ps at ss_125C_1v60, not only the 30 ps of tt_025C_1v80; RESET_B's capacitance rose to 5.42 and 11.8 fF and was not stated; and CLK to Q rising was put on the slave NAND's series nFETs, which tripled while it stayed at 529 ps.
     - low
     - Mended in doc/design.rst. The cause of the slow rising edge is given as the review's reading (P7 and P8, which charge s), not run.
     - doc/design.rst, "Before and after" and "Against the kit", against doc/datasheet.md.
   * - 38
     - The first-stage check runs the stated constraint again and allows no push-out past 10%. A bisection to 0.5 ps leaves its figure at the boundary, so solver noise can fail it at any corner, as sync2rtp_1's hold at tt_025C_1v80 does by 0.002%.
     - medium
     - None in this change. Moving the probe by the bisection's step would ease a gate, so the case stays in as a listed miss and the check is left as it is.
     - signoff/pending, miss:test:first-stage-sync2rtp_1-tt_025C_1v80; tests/measure.test.
   * - 39
     - CI draws only the committed vector, every name's widest, so the narrow rows at C5, C10, C3 and C8 and the hole test ran only outside CI.
     - low
     - The hole test now runs over every vector of study/loop_widths/signoff_vectors.tcl on both flops, with the stand-in for Magic. The one-step-past DRC stays a one-off run, recorded in the notes.
     - tests/flops.test, flop-hvtp-holes-CELL-VECTOR; study/loop_widths/signoff.sh.
   * - 40
     - dfrtp_1 now meets dfrtp_mh_1's stretch row (0.495 against 0.5) with every name at the stage's widest, so a larger vector on the same stage cannot set dfrtp_mh_1 apart.
     - low
     - None in this change: dfrtp_mh_1 needs wider columns or a second finger, which its own issue must plan.
     - signoff/pending, todo:cell:dfrtp_mh_1.
   * - 41
     - The study's area limit was applied by hand, and its ranking would have named a vector over the limit.
     - low
     - ``loop::area_ok`` keeps a vector out of the ranking past 14% over 22 sites.
     - tests/loop_widths.test, loop-area-at, loop-area-past, loop-area-garbled.

Documents against the code
--------------------------

A reading of the datasheet and the block's notes against the code found
two statements that misled a user.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - 54
     - The datasheet gave the flops' load as 9.35 fF, but constraints are searched with 2.16 fF on Q. The ring clock's 1.6 ns was called the ring's period at ff_n40C_1v95, never simulated.
     - low
     - Both restated.
     - tests/measure.test, datasheet-constraint-load; signoff rebuilt.
