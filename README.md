# dog-watch

dog-watch tells a library designer which setup and hold entries of a Liberty file are unsafe, and why. For each flip-flop it traces the interdependent setup-hold contour in ngspice at a stated clock-to-Q push-out, holds every (setup, hold) pair of the Liberty file against that contour and names each optimistic pair together with the direct transistor-level run that proves it. The same runs write Liberty models of the team's own cells and of the shipped sky130_fd_sc_hd cells, which OpenSTA and Yosys read.

The first release covers the team's dw_dfxtp_1 and the kit's sky130_fd_sc_hd__dfxtp_1 at tt_025C_1v80. Everything else the specification names is listed, with its reason, in `signoff/pending`.

## Commands

Both commands do all set-up themselves on a fresh machine of this project's kind (Debian with the open PDK tools, ngspice and `signoff`).

| command | what it does |
|---|---|
| `make qa` | extracts the kit cell, traces its contours and writes `reports/tt_025C_1v80/sky130_fd_sc_hd__dfxtp_1.md`, the findings on the kit's dfxtp_1 tables (optimistic pairs at the grid points and between them, with the time to add to both entries, and dog nodes from the file's tables and from dog-watch's own measurement); CI rebuilds it byte for byte |
| `make check` | the test command: unit tests, the CI sample (both cells at tt), `dogwatch check` on every library, the counter mapped with each written library and its timed path against ngspice, and `signoff run` on both configurations |

`make library` rebuilds the committed libraries and contours in `liberty/`, refining each constraint grid where a pair between its points is optimistic, the kit report, and the reports on the written libraries in `reports/tt_025C_1v80/written/` with their final grids. `make verilog` writes the team's Verilog models in `cells/` from the written libraries, with a specify block. `make path` maps the counter in `tests/cases/` with Yosys, once with each written library and the kit's gates, times it in OpenSTA, writes and reads back SDF, and compares the arrival of one fixed path with an ngspice run of the same netlist (limit 10%). The command line is `bin/dogwatch` (`characterise`, `write`, `check`, `validate`, `verilog`, `path`); `tclsh bin/dogwatch` lists its options.

## Sign-off

The project needs the `signoff` tool on the machine. `signoff run signoff/team.toml` and `signoff run signoff/kit.toml` judge the written libraries against fresh ngspice runs and the kit's own tables, run the contour bench and plant the project's faults. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, and no release is cut while that list holds a row.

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
