# dog-watch

dog-watch tells a library designer which setup and hold entries of a Liberty file are unsafe, and why. For each flip-flop it traces the interdependent setup-hold contour in ngspice at a stated clock-to-Q push-out, holds every (setup, hold) pair of the Liberty file against that contour and names each optimistic pair together with the direct transistor-level run that proves it. The same runs write Liberty models of the team's own cells and of the shipped sky130_fd_sc_hd cells, which OpenSTA and Yosys read.

The first release covers the D flip-flops (the team's dw_dfxtp_1 and the kit's sky130_fd_sc_hd__dfxtp_1) and the enable flip-flops (dw_edfxtp_1 and sky130_fd_sc_hd__edfxtp_1) at tt_025C_1v80, each with a committed library, its contours and its between-point results. The enable flops' DE pin is traced in two side states, each from the state that it reaches at its worst age after the side move, and its low pulse must leave Q alone (`doc/method.rst`, Side states). The findings on the kit's own dfxtp_1 and edfxtp_1 tables are in `reports/tt_025C_1v80/`. Everything else the specification names is listed, with its reason, in `signoff/pending`.

## Commands

Both commands do all set-up themselves on a fresh machine of this project's kind (Debian with the open PDK tools, ngspice and `signoff`).

| command | what it does |
|---|---|
| `make qa` | checks the committed contours against today's netlists, code and device models (`dogwatch release verify`), then holds the kit's Liberty against the committed contours of each kit cell and writes `build/qa/tt_025C_1v80/CELL.md`: every pair at the grid points, safe or optimistic with its side state and the direct run at it, the optimistic pairs between the grid points with the time to add to both entries, and dog nodes from the file's tables and from dog-watch's own measurement, read back from the cell's committed library. It simulates only the direct runs and the searches between the grid points. A kit cell without committed contours is named, and `make contours` traces it |
| `make check` | the test command: unit tests, the CI sample (both cells at tt), `dogwatch check` on every library, the counter mapped with each written library and its timed path against ngspice, and `signoff run` on both configurations |

`make contours` traces the kit cells' contours again and writes the committed findings `reports/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.md` and `sky130_fd_sc_hd__edfxtp_1.md`; CI rebuilds the dfxtp_1 report byte for byte, and `make qa` writes the same reports from the committed contours. On 2026-12-22, on eight cores, `make qa` took 38 s for the dfxtp_1 cell alone with nothing kept from an earlier check (commit f47a74e), while tracing sky130_fd_sc_hd__dfxtp_1 took 897 s with three workers beside the team's cell (`doc/method.rst`, Runs) and its report 53 s more; tracing sky130_fd_sc_hd__edfxtp_1 took 6082 s on 2026-12-23 with eight workers beside the team's enable flop, its age scan included (`doc/method.rst`, Enable flops). `make library` (or `make library CELLS=dw_edfxtp_1` for one cell) rebuilds the committed libraries, contours and between-point results in `liberty/`, the kit report, and the reports on the written libraries in `reports/tt_025C_1v80/written/` with their final grids and carries. A constraint grid gains a slew where a pair between its points needs more than 2 ps, and the written pairs carry what is left (`doc/method.rst`, Between grid points). `dogwatch check` takes a result from `liberty/tt_025C_1v80/CELL.between.csv` beside the contours wherever the digest of its deck matches, so a check of a committed library runs ngspice only where something changed. `make ages` holds the written DE pairs of both enable flops against direct runs from the side state at every age from the relaxed time to the DC state, at the cases of `tests/cases/side_ages.csv`, and writes `build/ages/CELL.md`; the committed results are `reports/tt_025C_1v80/written/CELL.ages.md`. `make verilog` writes the team's Verilog models in `cells/` from the written libraries, with a specify block. `make path` maps the counter in `tests/cases/` with Yosys, once with each written library and the kit's gates, times it in OpenSTA, writes and reads back SDF, and compares the arrival of one fixed path with an ngspice run of the same netlist (limit 10%). `dogwatch trace CELL -pin PIN -edges EDGES -clock NS -data NS [-side STATE] [-age AGE]` traces one contour alone, with its adaptive rays, into `build/trace/`, a side state that moves a pin at the age of the committed contours unless `-age` names one. The command line is `bin/dogwatch` (`characterise`, `trace`, `write`, `check`, `validate`, `ages`, `verilog`, `path`, `release`); `tclsh bin/dogwatch` lists its options.

## Sign-off

The project needs the `signoff` tool on the machine. `signoff run signoff/team.toml` and `signoff run signoff/kit.toml` judge the written libraries against fresh ngspice runs and the kit's own tables, run the contour bench and plant the project's faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, and no release is cut while that list holds a row.

## Release sign-off

CI signs off only its fixed sample. The whole library is signed off by two configurations, `signoff/team-tt.toml` for the team's cells (dw_dfxtp_1 and dw_edfxtp_1) and `signoff/kit-tt.toml` for the kit cells (sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__edfxtp_1), which take every committed library of their cells. The cells have libraries at tt only, so both include the tt pair of locked limits; the locked `team-release.limits.toml` and `kit-release.limits.toml`, with the contour rows at all three corners, are included once every cell has its ss and ff libraries. Each runs one contour bench over every committed contour of all its cells: signoff hands the bench one netlist that holds every cell it names, and the locked contour rows judge the worst distance and the count over all of them. `make release`, run after `make library`, extracts the kit cells, runs `signoff run` on both configurations one after the other, each bench with a worker a core (logs in `build/signoff_team-tt.txt` and `build/signoff_kit-tt.txt`), and then `dogwatch release record`, which writes `reports/signoff.md`. A cell of a release configuration without a library fails the record by name, and so does a library that the last `signoff run` did not read as it now stands.

For every committed library the record holds the sha256 of the library, its contours and its between-point results, and of each input that makes it:

| input | file |
|---|---|
| netlist | cells/CELL.spice for a team cell, build/extracted/CELL.spice for a kit cell |
| description | the cell's file in config/, and config/corners.tcl |
| Liberty header | liberty/header.lib |
| decks and code | one digest each over decks/ and lib/dogwatch/, file names and contents |
| device models | $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice |
| device model sources | every file that the corner's section of the combined file reads through its includes, from which the trimmed model files are cut, digested together (each file's sha256 and its path from $PDK_ROOT, sorted) under the label `$PDK_ROOT/sky130A/libs.tech/combined sources of section tt` |
| simulator | the version line of `ngspice -v`, recorded as it reads |

It also holds each configuration's verdict, its contour_error and contour_points figures and the kit median error, each open item with the key of the row of `signoff/pending` that covers it, the commit (`git describe --always --dirty`) and the date.

The CI step "release record matches its inputs" extracts the kit cells again and runs `dogwatch release verify`. It fails on any input that differs from the record, on a committed library that is not recorded or a recorded one that is gone, on a verdict other than SIGNOFF PASS or SIGNOFF OPEN, on an open item whose row is no longer on `signoff/pending`, and on a record that is missing or cannot be read. A change to a netlist, a deck or the code therefore needs a new `make release`.

## Layout

| path | contents |
|---|---|
| bin/dogwatch | command line |
| lib/dogwatch/ | Tcl package: Liberty reader and writer, tables, decks and runs, contour search and fit, findings |
| decks/ | ngspice deck templates |
| cells/ | the team's SPICE netlists and Verilog models |
| config/ | cell descriptions and corners |
| liberty/ | committed libraries, contours and the team's header.lib |
| reports/ | committed findings |
| signoff/ | sign-off configurations, locked limits and the pending list |
| sta/ | Yosys and OpenSTA scripts of the mapped counter |
| tests/ | tcltest files, inputs in cases/, copied files in fixtures/, deliberate-bug patches in faults/ |
| doc/ | method.rst and design_review.rst |
