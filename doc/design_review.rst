Design review
=============

The plan was reviewed for faults in ordinary operation, in limits, errors and mode
changes, and in budgets. Each finding below is fixed in the design, and the table
names the test or run in this project that covers it. Findings whose part is not
built yet are marked so and stand on ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 8 8 42 42

   * - id
     - severity
     - fix
     - covered by
   * - DR-1
     - high
     - The data pulse is the pointwise minimum or maximum of its two ramps with
       strictly increasing PWL times, so both crossings stay at t_c - s and t_c + h. A
       pair with s + h <= 0 fails without simulation. The deck checks the order of every
       PWL time and measures each pulse back, and any ngspice warning fails the deck.
     - ``tests/deck.test``: direct runs at the kit pairs (620.7, -185.8) ps and
       (243.5, -517.8) ps, crossings checked to 0.01 ps, the second not simulated.
       ``tests/spice.test``: a log with a warning, an error or "timestep too small"
       fails.
   * - DR-2
     - high
     - Final level from ``meas find at=``, which cannot fail. Each point is classed in
       the deck, no crossing is a failing class, and Tcl reads every number with
       ``string is double -strict``. A passing class without a positive clock-to-Q is
       refused.
     - ``tests/spice.test``: records with an empty value, the word ``failed``, and
       ``class=0 cq=-1`` fail. ``tests/deck.test``: a run at setup 20 ps classes as
       wrong.
   * - DR-3
     - high
     - Stop at 0.25 ps, limit ceil(log2(W0 / 0.25 ps)) + 4 probes for the growth from a
       seed and for the narrowing, seeds from the neighbouring slew pair and from the
       trend of two traced rays, a bracketing secant on a log-scaled margin with the
       probe nudged past the root, and bisection where a point is wrong or the secant
       does not halve the bracket. A search whose failing end was never simulated fails
       by name.
     - ``tests/deck.test``: a synthetic cell with its setup boundary at 37.3 ps
       converges from the full bracket, one that always captures fails with
       ``no-failing-point``, a search that needs exactly its limit converges and one
       probe fewer fails, growth from a seed 400 ps off fails at a limit of four, and a
       seed 2 ps from the team cell's s0 closes in four probes. The committed contours
       take 5.88 probes per traced point over both cells, against 10.81 before.
   * - DR-4
     - high
     - The whole trace of a contour runs in the deck's ``.control`` loop, one ngspice
       process per contour.
     - The timing record of the CI sample in ``doc/method.rst``.
   * - DR-5
     - high
     - Contours are keyed by pin, edge pair and side state, and the setup edge selects
       the table. Whether Q must change or stay follows from the cell's next_state in
       each side state, and a must-stay point passes while Q keeps its rail.
     - ``tests/deck.test``: ``rise_fall`` maps to setup ``rise_constraint`` and hold
       ``fall_constraint``. ``tests/sides.test``: the DE high pulse that stores a 0
       lands in ``rise_constraint`` (``joint-table-edges``), both DE low side states
       must leave Q alone, and the DE low search on a synthetic enable flop passes only
       at points that keep Q. The scan flop's SCE waits for its cell (pending).
   * - DR-6
     - medium
     - Relaxed time from the slews (full data ramp plus 1 ns, doubled until clock-to-Q
       moves under 0.1%, three doublings at most), transient length from the slews.
     - ``tests/deck.test``: the relaxed time at a 5 ns data slew. The ss corner run
       waits for the next release (pending).
   * - DR-7
     - high
     - Between-point check at every interval middle and cell centre, one search along
       45 degrees a pair with a direct run at it, and grid refinement in
       ``dogwatch characterise`` up to five slews an axis. On both cells the written
       knee pairs stay outside the contour between points even on 5 x 5 grids, so every
       setup and hold arc is left out of the written libraries and stands on
       ``signoff/pending`` with its margin.
     - ``tests/between.test``: 16 pairs on a 3 x 3 grid, the bilinear value of a
       data-first table, a pair 0.01 ps outside is optimistic and 0.01 ps inside is
       safe, a concave table gains its two data middles and a safe one gains none, and
       the search agrees with a traced contour within 0.03 ps. The kit report and the
       reports on the written libraries list every pair.
   * - DR-8
     - high
     - ``[models] differs`` for setup and hold with the reason, while the libraries
       hold setup and hold tables (the configurations drop it while every such arc is
       left out, because ``signoff`` refuses an entry that meets no table). Each
       written pair must pass in a direct run and fail 2 ps plus the guard inside it,
       else the arc is left out.
     - The tightness pair of every contour deck of every characterisation, in CI on
       the sample.
       ``tests/characterise.test``: the inward pair lies exactly the guard plus 2 ps
       inside, a pair late by 0.01 ps is not written, and a pair that still passes
       inside is not tight.
   * - DR-9
     - medium
     - Yosys maps a small counter with each written library and the kit's gates, and
       OpenSTA times one fixed path, which ngspice plays back on the same netlist,
       within 10%. OpenSTA writes SDF and reads it back, and any warning or error of
       Yosys, ABC or OpenSTA fails the step.
     - The CI step "mapping, timing, SDF and the timed path" (``dogwatch path`` on both
       written libraries), and the fault ``clock_to_q_rise_doubled`` of the team
       configuration, which doubles a written clock-to-Q table and must fail that
       check. ``tests/path.test``: the comparison just past 10% of either sign, the
       SDC and path case readers, the mapping and link checks. ``tests/netlist.test``:
       a missing cell, an unknown pin and a garbled netlist each fail by name.
   * - DR-10
     - medium
     - Output transitions are judged at loads up to max_capacitance, and the writer
       states max_capacitance.
     - ``tests/check.test``: an entry past max_transition beyond max_capacitance is not
       flagged, one within it is, and the value interpolated at max_capacitance is
       judged.
   * - DR-11
     - medium
     - Budget with the model load, contours counted per pin, edge pair, side state and
       slew pair, writer faults rebuilt from ``build/`` records.
     - The step times that CI prints, kept in ``doc/method.rst`` with the run that made
       them.

Second review
-------------

These cases came from a second reading of the plan. Each is entered with what was
done.

.. list-table::
   :header-rows: 1
   :widths: 6 44 12 38

   * - case
     - what the case showed
     - state
     - where
   * - 1
     - Writing the knee of the "worse" select-pin contour can give a pair that fails in
       the other side state once the two contours cross.
     - fixed for the enable flop, not built for the scan flop
     - A pin with two side states is written at the knee of the intersection of both
       pass regions, moved out by the larger guard, and the tightness run takes place
       in both states. ``dogwatch check`` holds every pair against each side state's
       contour and names the state that fails. ``tests/sides.test``: the joint knee of
       two crossing contours lies on their outer envelope in either order, and the
       tightness verdict needs a pass in both states. ``tests/check.test``: a pair
       inside one crossing contour and outside the other is named with that state, in
       either order of the states. ``tests/carry.test`` (``report-joint-*``): a grid
       pair loose in one state and tight in the other is tight, in either order, and
       one loose in both or failing in one is not. The characterisation of both
       committed enable-flop libraries of 2026-12-23, in which every grid pair is tight,
       each DE pair over its two side states (81 of 81 grid pairs of dw_edfxtp_1, 70 of 70 of
       the kit cell; ``doc/method.rst``, Enable flops), ``dogwatch check -own`` on both
       libraries, which names no finding, and the kit report
       ``reports/tt_025C_1v80/sky130_fd_sc_hd__edfxtp_1.md``. The SCE pin of the scan flop
       waits for that cell (``dog-watch:rule:select_pins``).
   * - 2
     - A glitch of almost half the supply on Q, where Q must stay or has already
       switched, passes a rule of "never crosses back".
     - fixed for the flops built, not built for the latch
     - The pass rule fails a point whose Q leaves its new rail by more than 10% of VDD
       after reaching it. ``tests/deck.test`` plants a dip to 67% of VDD after the
       capture in a synthetic cell and gets a wrong point. Where Q must stay (the DE
       low pulse of the enable flop), a point fails once Q leaves its preload rail by
       more than 10% of VDD at any time after the preload has settled.
       ``tests/sides.test`` plants a glitch of 11% of VDD on a synthetic enable flop,
       which fails, and one of 9%, which passes. The latch waits for its cell
       (pending).
   * - 3
     - Five points per axis cannot remove a 20 ps loss in the last interval.
     - fixed
     - An edge pair still optimistic between its points once both axes hold five
       slews is left out of the written library with its worst margin
       (``tests/between.test``: an axis at five points adds nothing and leaves the pair
       unresolved).
   * - 4
     - Cell centres of a table are never checked, where the losses of both axes add.
     - fixed
     - Every cell centre is one of the between-point pairs, and an optimistic centre
       refines both axes (``tests/between.test``).
   * - 5
     - CI never held six of the eight committed libraries against their contours.
     - fixed
     - CI runs ``dogwatch check -own`` on every committed library against its
       committed contours, with no new simulation for safe pairs. The check refuses a
       library that names another netlist than its contours or other conventions.

Review of the changes after the first landing
---------------------------------------------

A second review read the plan again after the first cells landed and reported five
findings, DR-12 to DR-16. Those whose part is not built yet stand on
``signoff/pending`` under the rule they change.

.. list-table::
   :header-rows: 1
   :widths: 8 8 42 42

   * - id
     - severity
     - fix
     - covered by
   * - DR-12
     - high
     - max_transition on Q from the header's default_max_transition, and
       max_capacitance where the written transition tables, read by the checker's own
       interpolation, stay at or below max_transition less 1 ps, rounded down to
       0.01 fF and confirmed by one more transient at that load.
     - ``tests/writer.test``: the load search on tables that cross 1.499 ns in their
       last interval and on tables that never reach it, one step above the load
       breaking the rule, and a confirm run past the limit, off the table by a factor
       of 2, missing or garbled, each refused. ``tests/delay.test``
       (``spice-confirm``): the confirm transient repeats the table value. The
       characterisation of the CI sample in every CI run, whose two libraries
       ``dogwatch check -own -record`` then finds free of dog nodes.
   * - DR-13
     - high
     - A preload for every side state, the glitch window after it, and the must-stay
       relaxed-time rule. The deck checks Q after the preload, and a search whose only
       failing points have s + h <= 0 fails by name.
     - ``tests/sides.test``: the preload of each side state of the enable flop (the
       select pin at 1 and D at the old value), a DE low search on a synthetic enable
       flop whose passing points all keep Q, a cell whose Q is high after the preload
       failing a side state with Q = 0 by name, and a search that saw only s + h <= 0
       failures failing by name. A plain deck of the test's own at one must-stay point
       and one DE high point of dw_edfxtp_1 gives the excursion and clock-to-Q of the
       contour deck's direct runs. The characterisation of both committed enable-flop
       libraries of 2026-12-22, whose preload checks all passed and whose must-stay
       contours all traced (50 of dw_edfxtp_1, 30 of the kit cell).
   * - DR-14
     - high
     - The sign-off record holds every input checksum and the verdict of each library,
       and CI recomputes them.
     - ``tests/release.test``, on a copy: an edited netlist, deck, code file, device
       model, extraction or between-point results file fails, a recorded SIGNOFF FAIL
       fails, and an OPEN whose pending row was removed fails. The CI step "release
       record matches its inputs" on ``reports/signoff.md``, which records the four
       committed libraries of both release configurations (``doc/method.rst``, Release
       sign-off).
   * - DR-15
     - medium
     - Unseen rays outside each outer ray (4.5 and 85.5 degrees), between each outer
       ray and its neighbour (7.5 and 82.5 degrees), and one interior ray in turn from
       15, 27, 40, 50, 62 and 75 degrees. The fit became a spline of r in ln tan a and
       gained traced rays at 5 and 85 degrees, where direct searches showed the old
       form up to 161 ps off.
     - ``tests/deck.test`` (``plan-unseen``, ``plan-turn``): the plan of every contour.
       ``tests/fit.test`` (``outer-ramp-low``, ``outer-ramp-high``, ``outer-turning``):
       the continuation past the outer rays. The contour bench of ``signoff`` in every
       CI run, over five unseen points a contour, and the per-angle figures in
       ``doc/method.rst``.
   * - DR-16
     - medium
     - The tightness pair runs in the contour's own deck. After its searches the deck
       calls ``dogwatch pair`` through the ngspice shell, loads the written and the
       inward pair of its own fit, and runs them as two direct points, so the model
       load is paid once a contour.
     - ``tests/deck.test`` (``pair-in-deck``): one ngspice process traces a contour
       and runs the pair, which Tcl matches against its own fit.
       ``tests/characterise.test``: a pair 0.01 ps off the fit's is refused, and a
       missing or garbled search file gives no pair. The characterisation of the CI
       sample in every CI run, with its decks counted in ``doc/method.rst``.

Review of the changes after the between-point work
--------------------------------------------------

A third review read the plan after the between-point check left every dfxtp setup and
hold arc out and reported five findings, DR-17 to DR-21. DR-19 to DR-21 belong to the
carry of the written pair, which the dfxtp libraries use since their setup and hold arcs
are written.

.. list-table::
   :header-rows: 1
   :widths: 8 8 42 42

   * - id
     - severity
     - fix
     - covered by
   * - DR-17
     - high
     - An unseen ray that misses the fit by more than 1.5 ps joins the traced rays of
       its contour, and two new unseen rays bisect the intervals beside it. A ray that
       joins outside an outer ray becomes the outer ray, and its new unseen rays lie
       half a degree further out and halfway back. Two insertions a contour at most,
       and a contour still more than 2 ps off is not written and leaves its arc out.
     - ``tests/deck.test`` (``insert-inner``, ``insert-outer-low``,
       ``insert-outer-high``, ``insert-below``, ``insert-above``, ``insert-count``,
       ``insert-worst``): misses of 1.49 and 1.51 ps, both outer sides and a third
       insertion refused by count. ``tests/characterise.test`` (``adapt-*``,
       ``collect-past-limit``, ``collect-within-limit``). The dw_edfxtp_1 contour that
       missed by 2.54 ps, traced alone by ``dogwatch trace`` and searched again by the
       contour bench, and the insertion counts of the CI sample in ``doc/method.rst``.
   * - DR-18
     - high
     - Each contour row records its role (s0, h0, traced, unseen, tightness) as the
       trace decided it. The deck prints the role of each search from its plan, and
       the fit, the contour bench, the checker and the writer take it from the row.
     - ``tests/contours.test`` (``model-role-traced``, ``model-role-zero``,
       ``model-role-tightness``, ``read-roles``): a row at 4.5 degrees with the role
       traced enters the fit, one at 0 degrees with the role traced is refused rather
       than taken as s0. ``tests/deck.test`` (``insert-fixed-angle``): after 4.5 and
       7.5 degrees join, 6.25 and 8.75 degrees are the unseen rays.
   * - DR-19
     - high
     - The tightness run takes place after the carry, on pairs read back from the
       written library, in the between-point decks of each pin, edge pair and side
       state. The cell must pass at each written grid pair and fail at the pair moved
       inwards by its carry on both entries and then along 45 degrees by its guard
       plus 2 ps. ``dogwatch check -own`` runs it again on the library it checks, with
       the carry and guard of the committed between-point results.
     - ``tests/carry.test`` (``inward-pair``, ``tight-*``, ``judge-tight``,
       ``tight-failures``). The planted case ``tests/faults/setup_entry_doubled.patch``,
       a [[fault]] of ``signoff/team.toml`` caught by ``dogwatch check -own`` ("is
       not tight"). The tightness runs of the CI sample, in the written-library reports.
   * - DR-20
     - high
     - Between-point results are committed beside the contours as
       ``liberty/CORNER/CELL.between.csv``, one row a checked pair, under a digest of
       the small deck, the netlist and the model text with the project's and the PDK's
       folders written as names. ``dogwatch check`` takes a result whose digest
       matches and runs only the rest. The characterisation never reads them, and CI
       diffs the rebuilt file against the committed one.
     - ``tests/carry.test`` (``digest-two-folders``, ``digest-model-character``,
       ``digest-missing-model``, ``results-*``): one digest in two folders, another
       after one character of the model text, a missing and a garbled file refused. CI
       step "committed between-point results are the rebuilt ones".
   * - DR-21
     - medium
     - The carry is the larger of zero and the largest time to add among the checked
       points of the grid cells that touch the grid point, plus 0.25 ps. An arc with no
       optimistic pair carries nothing.
     - ``tests/carry.test`` (``carry-needs-both-signs``, ``carry-unequal-orders``,
       ``carry-far-edge``, ``carry-concave``, ``carry-safe-table``,
       ``carry-safe-arc``). ``tests/between.test`` (``refine-limit``): needs of 2.01,
       2.0 and 1.99 ps.

Found after the first release
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 44 12 38

   * - case
     - what the case showed
     - state
     - where
   * - 6
     - From a side state older than the relaxed time, three written DE pairs of the
       enable flops failed, by up to 3 ps.
     - fixed
     - DE traced at its worst age (``doc/method.rst``, Side-state ages), ``dogwatch
       ages`` in CI.
