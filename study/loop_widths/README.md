# Loop widths of the redrawn flop

This study chooses the committed widths of dfrtp_1's redrawn loops. Each vector in `vectors.tcl` is drawn in Magic, extracted by `signoff extract` and measured with the tau_ss family, which gives the loop estimate of the master and of the slave at tt_025C_1v80 and ss_125C_1v60, the two CI corners. The kit's sky130_fd_sc_hd__dfrtp_1 is extracted and measured the same way in the same run. We rank the vectors by their loop tau_eff = 2 / (1/loop_m + 1/loop_s) over the kit flop's at the same corner, taking the worst corner's ratio (the largest, never a mean), and then run the full tau bench on the two best.

The study is kept short. It takes at most eight vectors, and they are written into `vectors.tcl` before they are run, each with a comment line giving its reason. A vector names only the widths it changes, as in `jisync::draw dfrtp_1 -w VECTOR`, and takes the others from widths/dfrtp_1.tcl. The scripts take the names from the vectors and never list them, so they serve whatever names the cell's drawing takes.

## Running it

The script can be started from any folder:

    study/loop_widths/run.sh                       # every vector of vectors.tcl, ranked
    study/loop_widths/run.sh --full LABEL LABEL    # the full tau bench on two of them

| option | effect |
|---|---|
| `--jobs N` | at most N folders at once, from 1 to `nproc` (default `nproc`) |
| `--commit REV` | copies the tracked files of commit REV rather than those of the working tree |
| `--write` | writes the table into this folder |
| `--full LABEL...` | the full tau bench (`jisync::run_tau`, then `jisync::tau_figures`) on the named vectors and the kit flop |

Each vector and the kit flop get a folder of their own, build/study/loop_widths/LABEL and build/study/loop_widths/kit (under build/study/loop_widths/full/ for `--full`), holding a fresh copy of the project's tracked files. All copies are made before the first worker starts. Without `--commit` they hold the working tree's versions, uncommitted edits included, and the table's footer says how many tracked files differed from HEAD. The draw, the extraction and the benches run inside the copy and leave draw.log, extract.log and measure.log there.

The folders run side by side, one worker a folder, and a worker runs one ngspice process at a time. A `--full` run starts up to `--jobs` folders at once and shares the jobs among them, so that each folder's bench can run its latches and corners side by side. A failed draw, extraction or ngspice run, or a loop estimate or tau that is missing or is not a positive number, stops the run with a message naming the folder. No vector is skipped.

## Results

The run prints one table. For each vector it gives the whole vector drawn, the cell's sites and area (read from the LEF that the draw wrote), each latch's loop estimate, the loop tau_eff and its ratio to the kit flop's at both corners, and the worst corner's ratio. The kit flop's own row follows. The table is followed by the two best labels by least worst-corner ratio (equal ratios keep the order of `vectors.tcl`), and by the run's wall and CPU minutes with `nproc`. The `--full` table gives tau_m, tau_s, tau_eff from the tail fits and tau_eff over the kit's at each corner, beside the loop tau_eff of the same run.

With `--write` the loop table goes to study/loop_widths/table.md and the full bench's to study/loop_widths/full.md. Without it they stay under build/study/loop_widths.

The ranking procedures are in `loop.tcl`, and tests/loop_widths.test checks them with `tclsh tests/all.tcl`. It reads each folder's results, LEF and drawn widths with the package's own readers (`jisync::tau_ss_points`, `jisync::tau_figures`, `jisync::lef_sizes`, `jisync::drawn_vector`). `workers.sh`, which both scripts source, reads the vectors files and runs the folders side by side.

table.md and full.md hold the study's runs. table.md was written again, with the same rows, once the area limit went into `loop.tcl`. Every vector has the 22 sites of the drawn dfrtp_1 of 5d2d54e, all_widest had the least worst-corner ratio in both, and widths/ commits it for both flops. doc/design.rst, sections "Loop widths" and "Before and after", gives the figures and what the widths cost in energy and leakage.

## Sign-off of the drawn vectors

    study/loop_widths/signoff.sh [--jobs N] [--write]

draws the row template and every library cell in a copy of the tracked files, with both flops at each vector of `signoff_vectors.tcl` (every name at its least and widest, with lvt 0 and 1, two mixes, and the user's call over the committed vector), and runs `signoff run signoff/jisync.toml --only drc,lvs,abutment,lef` there. A check that does not pass stops it. The table of verdicts goes to build/study/loop_widths/signoff/signoff.md, and with `--write` to signoff.md here.
