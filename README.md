# jisync

jisync is a SKY130 standard-cell library around synchroniser flip-flops, drawn on a 12-track row of our own (jisync12t, 0.46 by 4.08 um). It is a Tcl package that runs inside Magic: every cell is a Tcl procedure that paints its layout from a width vector, and the same package writes the cell's schematic, LEF, Verilog and Liberty. The library serves the timing owner of a test chip that counts free-running ring oscillators against a slow clock.

The central cells are drawn and signed off in layout: the flip-flop dfrtp_1 and the two-stage synchroniser sync2rtp_1, with inv_1, buf_2, tapvpwrvgnd_1, fill_1 and conb_1. They are placed and routed in the test block ringcount, a ring of 31 inv_1 that clocks the divider's first flop, through OpenROAD-flow-scripts on our own platform, and the routed ring is simulated in ngspice. Every cell with an input is characterised in ngspice on its extracted netlist, and the kit cell nearest in function is measured by the same benches for the datasheet. Each flop's master and slave latch is measured for tau, the time constant in which it resolves from its balance point, beside the kit's sky130_fd_sc_hd__dfrtp_1 on the same benches, and signoff judges the specification's tau rows from those figures. Everything not built or not met yet is listed in [signoff/pending](signoff/pending).

## Building and testing

On a fresh machine of the project's kind, two commands do everything, set-up included:

    make          # the main job: the row template, every cell drawn and characterised, and the views, under build/
    make test     # the build, the routed block and its ring, the project's tests, and signoff run on the library

`make test` ends with `signoff run signoff/jisync.toml`. The project needs `signoff`, the sign-off command installed on the machine, and only its last line SIGNOFF PASS means the library is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending. The tests end with a line of the form `N passed, N failed`.

The build uses the machine's Magic, Netgen, KLayout, ngspice, Yosys, OpenROAD and ORFS (under `FLOW_HOME`, default /opt/orfs/flow), the sky130A kit under `PDK_ROOT` (default /opt/pdk), and Debian's `make`, `tcl` and `time`, which `make` installs when they are missing. CI runs `.ci/run`, which installs those packages, runs `make test` with an empty HOME, and prints the wall and CPU minutes of each stage and the pending list.

`make block` routes ringcount into build/block/ringcount/ and `make ring` simulates its ring. Both run inside `make test`.

## Using the package in Magic

Start Magic in the project's root, where `.magicrc` loads the kit's sky130A technology:

    magic -dnull -noconsole
    source jisync.tcl
    jisync::template row12
    jisync::draw inv_1 -w {mn 0.65 mp 1.0}
    jisync::draw sync2rtp_1 -w {mn 0.52 mp 0.84 fb 0.36}
    jisync::measure sync2rtp_1 -corners {tt_025C_1v80 ss_125C_1v60}
    jisync::views sync2rtp_1
    jisync::block ringcount

`jisync::block ringcount` runs Yosys, OpenROAD place and route and the GDS merge through ORFS, with a fixed seed, and leaves the routed database, GDS, netlist and parasitics in build/block/ringcount/. It checks first that the block's RTL and every cell's LEF, Liberty and GDS are there, and stops with no GDS and a message that names the call to run when one is missing or empty. As the flow runs, a line names each ORFS stage (synth, floorplan, place, cts, route and finish) as it starts, and the flow's whole output goes to build/block/ringcount/flow.log.

`jisync::measure` extracts the drawn cell with `signoff extract` and runs its benches in ngspice, one process a family of points, as many at once as there are cores, with the results in build/measure/CELL/CORNER/. It also takes a kit cell by its full name, such as `sky130_fd_sc_hd__dfrtp_1`. For a flop it adds the tau families: the small-signal estimate and loop estimate of both latches, then each latch's bisection to its balance point and the tail of resolution time that its tau is fitted to (tcl/tau.tcl, and doc/design.rst, section Resolution). `jisync::measure dfrtp_1 -corners {ss_n40C_1v60}` runs the tau families alone at the cold slow corner, where a latch takes several ns to resolve, and `make corners` runs them for both flops and the kit flop and writes doc/datasheet_corners.md. That is a developer's step, which CI does not run. `jisync::views` writes the Liberty, the Verilog specify blocks and the datasheet from those results, so every cell with an input must be measured at both CI corners before it runs, and `make library` measures them all with `jisync::measure_library`. `jisync::views sync2rtp_1` writes the cells it names from build/ and takes every other cell's entries from the committed views, in the library's order, and prints which cells came from where. A named cell needs its layout and, when it has an input, its own and its kit cell's results at both CI corners, and views names the call that writes whatever is missing.

`jisync::draw` checks the width vector before it paints anything. A vector names the widths it changes, and the cell's committed vector in widths/ gives the rest, so `jisync::draw inv_1 -w {mp 1.2}` keeps the committed mn and prints a line that says so. A vector with an unknown width, a width given twice or that is not a number, a width under its device's least width, or one the cell's drawing cannot hold fails with a message and writes no file. With lvt 1, every width that a cell lists in its lvt_widths must also reach the least width of nfet_01v8_lvt. A flop's vector names both gates of each latch's loop (`mn mp fb fbp lvt smn smp kn kp`, doc/design.rst, section The flops), and the committed widths come from study/loop_widths. `jisync::views` and the template's files also run in plain tclsh.

Every generator writes under build/. `make views`, which a developer runs and CI never does, copies build/views/ into the committed folders, and signoff's `rebuilt` check compares the two on every run, so a stale committed view fails.

## Budget

CI must end within 60 minutes on a machine of 2 cores. `.ci/run` prints each stage's wall and CPU minutes with the number of cores, and `jisync::measure` adds each family's ngspice runs and seconds (one thread each) to build/measure/costs.tsv. The table below is dfrtp_1 in the `make library` run whose views aa68e0d commits (8 cores, all busy), where the measure stage took 12.7 minutes of wall time and 83.3 CPU minutes for all seven cells at both corners, tau included. Each family's seconds include the 4 to 5 s in which its process loads the models. The constraint searches run at reltol 1e-5 and the tau runs at reltol 1e-6 with steps of at most 0.5 ps (doc/design.rst, Characterisation and Resolution).

| family | runs, tt_025C_1v80 | s, tt_025C_1v80 | runs, ss_125C_1v60 | s, ss_125C_1v60 |
|---|---|---|---|---|
| tables (CLK to Q) | 25 | 16.9 | 25 | 15.3 |
| reset_tables (RESET_B to Q, four side states a run) | 25 | 28.6 | 25 | 28.0 |
| setup, both D edges, 3 by 3 | 170 | 92.3 | 182 | 100.8 |
| hold, both D edges, 3 by 3 | 170 | 101.9 | 170 | 102.7 |
| recovery and removal, 3 by 3 | 175 | 64.3 | 195 | 71.1 |
| power (pin charge, input energy, energy per clock) | 5 | 16.0 | 5 | 15.7 |
| leakage (states, then three operating points) | 4 | 28.2 | 4 | 26.5 |
| tau_ss and loop estimates, both latches | 28 | 19.8 | 28 | 20.4 |
| tau of the master, bisection and tail | 66 | 93.5 | 66 | 149.5 |
| tau of the slave, bisection and tail | 66 | 105.5 | 66 | 157.2 |
| all | 734 | 567 | 766 | 687 |

The same run gave sync2rtp_1 1128 and 1303 s (414 and 600 s of them tau), the kit's dfrtp_1 516 and 571 s (204 and 258 s tau), and each of inv_1, buf_2 and their kit cells 23 to 31 s a corner. The tau families took 2022 of the stage's 4984 CPU seconds. The families that do not measure tau are the same work as in the run of 32a93a2, which took 36.2 CPU minutes in 5.3 minutes of wall time, against 49.4 here: with every core busy for twice as long, each run took about a third longer.

On 2 cores, CI keeps about 1.85 cores busy, so 60 minutes hold about 111 CPU minutes. `.ci/run` on a clean clone of d96835c took 47.3 minutes of wall time and 88.1 CPU minutes of stages under `taskset -c 0,1` (`nproc` gave 2), with the measure stage at 39.8 and 77.7, and 18.7 and 92.6 minutes on 8 cores for a6e95fa, so CI as it stands fits with 13 minutes to spare. The full library does not fit yet: sync3rtp_1 at about three times a flop and dfrtp_mh_1 at one, each with tau, and five logic cells with their kit cells add about 40 CPU minutes at this run's rates. The cuts to make, by run count and never by skipping a cell: the synchronisers' constraint and tau benches run on a netlist of two or three stages and cost twice or three times a flop's, the three leakage operating points of a flop could share one process, the tau tail's offsets below the floor that the bisection reaches (about 1e-4 ps) cost 4 of its 38 runs, and every family pays 4 to 5 s to load the models, 116 times a run now.

## Repository

| folder | contents |
|---|---|
| jisync.tcl, tcl/ | the package: row rules (tcl/rules.tcl), drawing primitives, schematics, the characteriser (tcl/measure.tcl) and its tau benches (tcl/tau.tcl), one file a view, template, and one procedure per cell in tcl/cells/ |
| scripts/ | the batch entries of the package, the stage timer, the copy of built views, and scripts/tau_plot.py, which `make plot` (a developer's step) runs in a venv of its own with matplotlib from PyPI to draw doc/tau_tt_025C_1v80.png from the committed points |
| widths/ | each cell's committed width vector |
| cells/, lef/, lib/, verilog/ | committed schematics, LEF, Liberty and Verilog models, written by the generators |
| platform/jisync/ | the ORFS platform of the row: config.mk, SITE, tracks, power grid, taps, dont_touch and RC settings; point PLATFORM_DIR at it after `make library` |
| blocks/ | the test block ringcount: RTL, SDC and ORFS configuration |
| signoff/ | signoff's configuration, the locked specification limits, and the pending list; the benches meta_dfrtp and meta_sync2 are `jisync::spec_bench` |
| tests/ | the tcltest suite (`tests/all.tcl`), its own inputs in tests/cases/, files taken from runs of the flow in tests/fixtures/, and in tests/faults/ the deliberate test bugs that signoff's faults check applies to a copy of the project |
| study/ | short studies behind design decisions |
| doc/ | the design notes, the design review table, the datasheet with its page of the cold corner, and the master tails at tt_025C_1v80 as points (doc/tau_tt_025C_1v80.tsv) and as a plot |
