Method
======

dog-watch traces the setup-hold contour of a flip-flop in ngspice and holds the
Liberty (setup, hold) pairs against it. This note gives the conventions, the search,
the fit and the guard, and the figures of the runs that made the committed files.

Conventions
-----------

Every threshold comes from the header of a Liberty file. ``dogwatch check`` traces and
compares with the header of the file it checks, and ``dogwatch characterise`` with
``liberty/header.lib``, which states the team's conventions.

.. list-table::
   :header-rows: 1

   * - quantity
     - definition
   * - delay
     - from the related pin crossing ``input_threshold_pct_rise/fall`` to the output
       crossing ``output_threshold_pct_rise/fall``
   * - slew
     - time between the lower and upper slew thresholds, divided by
       ``slew_derate_from_library``
   * - input ramp for a table slew T
     - a straight ramp of full swing T x derate / ((upper - lower) / 100)
   * - push-out limit p
     - ``violation_delay_degrade_pct`` of the checked file (library level, else the
       constraint arcs, which must agree), else ``-pushout`` (default 10%)
   * - load for constraints
     - the second point of the delay table's load index (1.31 fF)

A trace refuses contours whose thresholds, derate or push-out differ from the checked
file, a library whose corner differs from the contours', and a library that names
another netlist in its first comment than the contours were traced on.

Stimulus
--------

Each point is one transient. A first clock edge stores the old value with the data
pin at its base level. The data pin then leaves its base on the setup edge, whose
threshold crossing lies at t_c - s, and returns on the hold edge, crossing at t_c + h,
where t_c is the threshold crossing of the capture edge. The pulse is the pointwise
minimum (high pulse) or maximum (low pulse) of the two ramps. Where the ramps overlap,
the PWL source has one point at their intersection, so both crossings stay exactly at
t_c - s and t_c + h and a short pulse peaks below the rail. Every PWL time must
increase, a pair with s + h <= 0 is a failing point without simulation, and every
simulated pulse is measured back: a crossing more than 0.01 ps from its target fails
the deck.

The edge pair ``rise_fall`` is a high pulse that must store a 1 (setup
``rise_constraint``, hold ``fall_constraint``), and ``fall_rise`` the low pulse that
must store a 0.

A point is classed in the deck:

.. list-table::
   :header-rows: 1

   * - class
     - condition
   * - pass
     - Q starts within 10% of its old rail, reaches within 10% of its new rail, stays
       there to the end, and crosses its output threshold no later than (1 + p) times
       the reference clock-to-Q
   * - late
     - as pass, but the crossing is later than the limit
   * - wrong
     - Q never reaches its new rail, or leaves it again by more than 10% of VDD
   * - mid-rail
     - Q ends between 10% and 90% of VDD

The rule that Q must stay within 10% of its new rail once it reached it is the glitch
limit. It is stricter than "never crosses back", which would pass a dip to 51%.

The reference clock-to-Q is taken with setup and hold both relaxed to the full data
ramp plus 1 ns. The relaxed time is doubled until clock-to-Q moves less than 0.1%
against twice the value, three doublings at most, else the contour fails by name.

Each probe simulates only what decides its class. The storing clock pulse has 10 ps
edges whatever the table slews and stays high for 1 ns, because it only has to store
the old value. The capture edge starts 1 ns after the pulse, or later where the probe's
own setup and data ramp need the room, so a probe near the knee never waits out the
relaxed time. The run ends 200 ps plus twice the reference clock-to-Q after the latest
of the hold edge, the end of the capture ramp and the push-out limit. The reference
runs and the s0 and h0 searches still carry the relaxed time of the other pin, which
places their hold edge or setup edge far out.

Both cells keep settling long after the storing pulse, so the time between that pulse
and the capture edge is a convention of the stimulus, and the 1 ns above is ours.
``tests/settling.tcl`` prints the clock-to-Q of one point against the pulse's high time,
the clock's low time before the capture edge and a pad that delays the capture edge
further. At the written pair of D rise_fall at 10 ps slews (run of 2026-12-20 on the
committed contours):

.. list-table::
   :header-rows: 1

   * - cell
     - high time 0.5 to 8 ns
     - low time 0.2 ns against 1 ns
     - pad of 1, 3, 6 and 12 ns
   * - dw_dfxtp_1
     - +0.66 ps, about 0.16 ps for each doubling
     - -0.56 ps
     - +0.003 to +0.025 ps
   * - sky130_fd_sc_hd__dfxtp_1
     - +0.08 ps
     - +40.4 ps
     - +0.019 to +0.35 ps

A low time of 200 ps leaves the kit cell far from settled, so the capture edge never
comes sooner than 1 ns after the pulse. The slow drift that remains is the same within
0.02 ps on the kit cell with reltol 1e-3 and trtol 7, with reltol 1e-5, with gear
integration and with a 0.5 ps step (the same script with ``-options`` and ``-step``),
so it belongs to the cells and not to the simulator.

``tests/deck.test`` holds the short window against a long one at 10 ps and at 1.5 ns
slews. The long window moves the capture edge and the end of the run out by the
relaxed time plus the full data ramp. At points 0.2 ps outside both ends of the
committed s0 and 45 degree brackets of dw_dfxtp_1, every point classes alike in both.

Side states
-----------

A cell with a select pin is traced with its other inputs held in a side state, so that
the pulse must change Q or must leave it alone. The enable flop has these:

.. list-table::
   :header-rows: 1

   * - pin
     - pulse
     - side states
     - Q
   * - D
     - high, low
     - DE = 1
     - changes
   * - DE
     - high (``rise_fall``, selects D)
     - D = 1 with Q = 0 (``D1-Q0``), D = 0 with Q = 1 (``D0-Q1``)
     - changes
   * - DE
     - low (``fall_rise``, keeps Q)
     - ``D1-Q0``, ``D0-Q1``
     - must stay

``config/edfxtp.tcl`` lists them by pin, and a contour is keyed by pin, edge pair, side
state and slew pair. Whether the pulse must change Q or leave it follows from the
cell's next_state: with the side levels and the stored value, the pulse's peak and its
base must give different next states, one of them the stored value, else the side
state has no boundary and is refused by name. The setup edge selects the table
whatever value is captured, so a DE high pulse that stores a 0 is still setup
``rise_constraint``.

Each side state starts from a preload. The storing clock pulse runs with the select
pins at the level that takes D (DE = 1) and D at the old value, so it stores the value
that the side state names. Half the store hold after that pulse, the deck checks that
Q sits within 10% of VDD of that value, and a point where it does not fails the whole
trace by name (``preload``). The side pins then move to their side levels with 10 ps
edges, and the data pin to its base level. D with DE = 1 moves nothing and is traced as
on the D flip-flop.

Side-state ages
~~~~~~~~~~~~~~~

With DE low, the series stacks of both enable flops' input muxes leave internal nodes
floating, and those nodes settle by leakage for about a millisecond after the side
move. The DE edge works through them, so the DE timing depends on how long the side
state has stood. In dw_edfxtp_1, side state D0-Q1, the node between the data and select
pull-ups and the keep and deselect pull-ups sits at 0.83 V 1 ns after the side move,
0.71 V at 10 ns, 0.55 V at 1 us and 0.48 V from 100 us on, while the node between the
data and select pull-downs recovers from 0.41 V below ground over the same time. A
side state that moves a pin is therefore traced at its worst age, and a written pair
must hold at every age.

One aging run for each pin, edge pair and side state (``decks/aging.sp``) simulates the
preload and the side move exactly as the contour deck places them and then waits 3 ms,
with its largest step at 1% of its length, and a DC solution starts from its last state
so that the latches keep the stored value. A deck that starts from an aged state sets
every node of the cell and Q to that state's voltages with ``.ic``, holds the side pins
at their side levels and the data pin at its base from the start, and gates the clock
off until a quarter of the clock's low time after the storing pulse would have ended,
so nothing stores again. Every later time of the stimulus is that of the contour deck,
so the setup edge comes 1.6 to 2.1 ns after the aged state. The age grid is the
relaxed side move itself, 10 ns to 3 ms after the side move in half decades, and DC.

At the first slew pair of its grid (CLK and DE 0.01 ns) each side state is traced from
every age of the grid (s0, h0 and the 45 degree ray), and the age whose 45 degree point
has the largest setup plus hold is its age, the younger of two alike. Every contour of
that pin, edge pair and side state, its between-point searches, its tightness runs and
every direct run at it start from the state at that age, and the contour file gives the
age in its column ``age`` (``none`` where the side state moves nothing). The contour
bench takes the age from the file and runs the aging on the netlist and models that
``signoff`` hands it.

``dogwatch ages`` holds written pairs against every age: at each case of
``tests/cases/side_ages.csv`` (DE of both enable flops, both edge pairs and side states,
CLK and DE at 0.01 and 0.5 ns) it searches along 45 degrees through the written pair
from the state at every age of the grid and makes the direct run at the pair. The
margin is the time that can be taken off both setup and hold, and a negative margin
fails. CI runs it on both committed enable-flop libraries.

A start from an aged state agrees with the contour deck's own stimulus made as old by
a pad: dw_edfxtp_1, DE ``rise_fall``, D0-Q1, at (198.0, -48.0) ps and 10 ps slews gave a
clock-to-Q of 233.57 ps from the state 10 ns after the side move and 233.54 ps from the
padded long transient (``tests/ages.test``).

A must-stay point has no clock-to-Q. It passes while Q stays within 10% of VDD of its
preload value from the side move to the end of the run, which ends 2 ns after the
latest edge. A point where Q leaves that band and comes back is a glitch, a failing
class, and one where Q ends at the other rail is wrong. The search works on the
margin of Q's largest excursion against the band instead of the clock-to-Q push-out.
The relaxed time of a must-stay contour is doubled until Q's largest excursion moves
by less than 1% of VDD. A search that converges although every failing point it saw
had s + h <= 0 fails by name (``no-simulated-failure``), because the cell then never
showed the boundary that it searches for.

The excursion margin is in volts and has no slope along the ray, so a must-stay search
takes no step from the margin of one end, as a clock-to-Q search does (under Search).
It grows from its seed and narrows by the secant between both ends or by bisection.
The deck of 3014310 took such steps wherever the passing excursion lay between 10%
and 100% of the band, and moved by a hundredth of a ps a probe on a synthetic cell
whose passing points lift Q by 90% of the band: ``tests/sides.test``
keep-search-margin ran out of probes on it, and with this deck it reaches the 21.1 ps
boundary from a seed 40 ps out in 12 probes.

Where a pin has two side states, each contour is traced on its own and neither is worse
everywhere once they cross. The written pair is the knee of the intersection of both
pass regions: the setups of both contours' points are scanned for the least setup plus
the larger of the two holds, and the best is narrowed by golden section. It is moved
out along 45 degrees by the larger of the two guards. The tightness run then takes
place after both contours are traced, one deck per side state with both pairs: the
cell must pass at the written pair in both states and fail at the inward pair in at
least one. ``dogwatch check`` holds every pair, at the grid points and between them,
against each side state's contour and names the state that fails.

Two planted faults guard this part in both sign-off configurations, each a patch that
``tests/sides.test`` must fail: ``joint_pair_one_state`` takes the joint pair from the
first side state's contour alone, and ``must_stay_glitch_passed`` passes a must-stay
point whenever Q ends at its preload rail, so that a glitch which comes back is never
failed.

Device models
-------------

Every deck of a cell reads a trimmed copy of the kit's models, because loading the
whole corner section of ``$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`` costs
about 4 s of every deck. ``dogwatch::models`` reads the section with every file that it
includes (119 files at tt), keeps every statement that is not a subcircuit or a model
card, and keeps the subcircuits and model cards that the netlist reaches through X and
M lines, directly or through other kept subcircuits, with the bins of each model, whole
and in their order. The result is ``build/models/CORNER/NETLIST.lib``, whose first
lines name the generator and every source file. The kit's hd cells reach nfet_01v8,
pfet_01v8_hvt and special_nfet_01v8, the team's cells the first two. A netlist that
reaches a device which the section does not define, a missing include and a garbled
section fail by name.

Before a deck reads the trimmed file, one transient of the cell runs with the full
section and with the trimmed file (``decks/models.sp``). It gives four clock edges,
holds each other input high for its own time so that the flop stores a 1 and a 0, and
reads Q 20, 40, 80 and 150 ps after each edge and the supply charge of each clock
period, 20 figures in all, at 15 digits from a 1 ps grid because ``meas`` rounds to
seven. Every figure must agree to 1e-6 relative, else the run stops by name. The
figures and both load times are kept as ``build/models/CORNER/NETLIST.check``. The
contour bench cuts its own file from the model lines of the header that ``signoff``
hands it and compares it with that header in the same way. ``dogwatch path`` reads the
whole section, because its netlist is a whole design that runs once.

On 2026-12-22 the characterisation of the CI sample (under Runs), the contour bench's
search of one dw_edfxtp_1 contour (under Enable flops) and a first run of the generator
on the kit's enable flop found, each beside other runs:

.. list-table::
   :header-rows: 1

   * - netlist
     - lines of the trimmed file
     - largest relative difference
     - model load, full section (s)
     - model load, trimmed (s)
   * - ``cells/dw_dfxtp_1.spice``
     - 12798
     - 0
     - 4.01
     - 0.077
   * - ``cells/dw_edfxtp_1.spice``
     - 12798
     - 0
     - 4.44
     - 0.080
   * - ``build/extracted/sky130_fd_sc_hd__dfxtp_1.spice``
     - 13344
     - 0
     - 3.97
     - 0.076
   * - ``build/extracted/sky130_fd_sc_hd__edfxtp_1.spice``
     - 13344
     - 0
     - 3.38
     - 0.098

The load is ngspice's own netlist loading time (``rusage netloadtime``). The trimmed
files hold the very cards of the section, so every figure was equal to the last digit.

Search
------

The whole trace of a contour runs in one ngspice process, inside the deck's
``.control`` loop, so the model load is paid once. The loop alters the two PWL
sources, runs the transient, classes the point and narrows a bracket between a
failing and a passing point.

- s0 is the least setup that passes with relaxed hold, and h0 the least hold that
  passes with relaxed setup.
- The boundary is then searched along ten rays from (s0, h0) at 45, 35, 55, 20, 27.5,
  70, 10, 80, 5 and 85 degrees, a ray point being (s0 + r cos a, h0 + r sin a). The
  upper end of each ray bracket is where either coordinate reaches its relaxed value,
  which passes because the pass region is closed towards larger s and h.
- Five more searches are never used by the fit. One lies outside each outer ray (4.5
  and 85.5 degrees), one between each outer ray and its neighbour (7.5 and 82.5
  degrees), and one inside, taken in turn from 15, 23.75, 31.25, 40, 50, 62 and 75
  degrees, one for each interval between the inner rays. The turn counts the contours
  of a pin and edge pair from the slowest data slew, so the nine contours of a 3 x 3
  grid validate every inner interval, the six of the two slower data slews all but the
  last.

Each search carries its role (s0, h0, traced or unseen) from the plan into the deck's
result line and from there into the contour file, and the fit, the contour bench, the
checker and the writer take the role from the row, never from the angle.

Where an unseen ray misses the fit by more than 1.5 ps, three quarters of the 2 ps
limit, it joins the traced rays of that contour. One more deck then searches two new
unseen rays, which bisect the intervals between the joined ray and its traced
neighbours, and runs the tightness pair of the new fit. Its searches are seeded at the
new fit with a first step of 1 ps, and the deck is given s0, h0 and the reference of
the first one. A ray that joins outside an outer ray becomes the outer ray, and its new
unseen rays lie half a degree further out and halfway back to the old outer ray, so
the contour keeps an unseen ray outside each outer ray. The worst unseen ray joins
first, and a contour takes at most two such insertions. A contour whose unseen rays
still miss by more than 2 ps is not written, and its arc is left out with the angle and
the miss. A ray that joins costs one deck of two searches and two direct points, on
that contour alone, where a fixed ray costs a search on every contour.

The ray at 27.5 degrees was added where an unseen ray missed. With nine traced rays,
the characterisation of this change found the unseen ray at 27 degrees 2.14 ps off the
fit on the kit cell's fall_rise contour at CLK 0.5 ns and D 1.0 ns, one that refinement
added, where r falls from 393 ps at 20 degrees to 345 ps at 35 and stays flat to 55. A
spline of ln c in x missed the same point by 2.24 ps and a spline of r in the angle by
2.53 ps, so the form stayed and the interval gained a ray. That point chose the ray, so
it is not held out for that choice.

A search starts from a seed where one exists: s0 and h0 from the neighbouring slew
pair, each ray from the product (s - s0)(h - h0) of the nearest ray already traced.
Where that ray was itself seeded from a traced ray, the product is carried along the
trend of ln(product) against ln(cos a sin a) between the two, except for rays whose
ln(cos a sin a) differs by 0.2 or less, as near 45 degrees.

The search works on the push-out margin (Q's crossing time less the limit) kept as
m' = p ln(1 + m / p), with p the push-out times the reference clock-to-Q, which is
close to linear in the probe position on both sides of the root. A passing margin at
or below 0.9 p below zero has saturated and says nothing about the distance.

- Growth. From the seed the search steps towards the boundary. The first step is sized
  from the seed's margin where it has one, at 1.3 ps of margin per ps, else it is
  5 ps (or 2% of the data ramp) on the axes and a tenth of the seed on a ray, growing
  threefold. Two probes on one side with margins extrapolate to the root.
- Narrowing. With a margin at both ends the next probe is the secant root (Illinois
  variant), nudged 0.3 of the stop past it towards the end that the last probe did not
  move, so that the last two probes straddle the root. A bisection follows two secant
  probes that did not halve the bracket, and is used wherever the failing end captured
  a wrong value and no estimate lands inside the bracket. A bracket of two stops or less
  closes with one probe within a stop of both ends.
- Limits. The search stops at 0.25 ps. Growth and narrowing each fail by name after
  ceil(log2(W0 / 0.25 ps)) + 4 probes, W0 being the whole bracket of the search. A
  search whose failing end was never simulated fails as well.

A contour whose neighbour failed to trace is traced from the full brackets, and its
result names that neighbour under ``unseeded``; the characterisation of 3014310 left
such contours untraced. A failed job's reason is its own error line, such as the
deck's ``limit at search 5``, not the note that the child process exited.

The contour point is the passing end of the bracket. On the contours of the
committed libraries of 7bfa2c9 the old search (a secant only where it landed in the
middle half of the bracket, doubling steps of 5 ps) took 10.41 (dw_dfxtp_1) and 11.21
(sky130_fd_sc_hd__dfxtp_1) probes per traced point. The same cells traced with this
search, four workers each beside other runs, took 5.38 and 6.38, 5.88 over both,
and the figures of the committed contours are under Runs.

ngspice can abort a transient at a PWL corner with "timestep too small". The largest
time step is therefore set slightly off a round value (0.987654321 of the step), so that
no corner lands on the grid that ngspice steps along in quiet stretches. A deck that
still aborts is kept, and the trace is repeated once in a new deck at half the time
step. The record of the contour names the retried deck.

Fit
---

Where one product c = (s - s0)(h - h0) meets every traced ray within 0.5 ps, the
contour is the rectangular hyperbola with the mean c. Otherwise r is interpolated by a
natural cubic spline in x = ln tan a through the nine rays, and past the outer rays it
goes on straight in x with the spline's end slope. An end slope that would bring the
contour inwards is held flat. The traced angles are nearly evenly spaced in x, and
towards an axis a contour whose hold (or setup) need dies away grows roughly linearly
in x, where a hyperbola grows as the square root of cosh x.

The form and the ray set were chosen from direct searches at angles that no trace had
used. ``dogwatch validate`` searched 18 extra rays (2.5 to 87.5 degrees) on every committed
contour of commit 5f3bec3 (18 a cell), on copies of the contour files that
``tests/rays.tcl add`` wrote with the extra rays as unseen rows. ``tests/rays.tcl
errors`` then fitted each contour from its committed traced rows, with the direct
points at 5 and 85 degrees as traced rays in the last column. At 27 and 62 degrees the
direct points are the committed unseen rows, from the characterisation's own
searches, and the first column was made the same way with the fit code of 5f3bec3. The first form, a natural spline of 1/r in angle that
followed the hyperbola of the outer ray past it, met 27 and 62 degrees but missed
elsewhere. The table gives the worst distance from each fit to the direct point, over
both cells, in ps.

.. list-table::
   :header-rows: 1

   * - angle (degrees)
     - 1/r in a, rays 10 to 80
     - r in x, rays 10 to 80
     - r in x, rays 5 to 85
   * - 2.5
     - 407.35
     - 48.16
     - 20.70
   * - 4
     - 212.22
     - 22.42
     - 3.63
   * - 5
     - 144.09
     - 13.66
     - traced
   * - 7.5
     - 48.22
     - 3.67
     - 1.04
   * - 15
     - 2.07
     - 2.06
     - 1.25
   * - 27
     - 1.26
     - 1.44
     - 1.25
   * - 40
     - 0.79
     - 0.69
     - 0.67
   * - 50
     - 0.42
     - 0.38
     - 0.39
   * - 62
     - 1.00
     - 0.42
     - 0.51
   * - 75
     - 2.45
     - 0.43
     - 0.21
   * - 82.5
     - 54.34
     - 1.62
     - 0.57
   * - 85
     - 161.27
     - 6.77
     - traced
   * - 86
     - 237.43
     - 10.82
     - 1.93
   * - 87.5
     - 446.04
     - 22.31
     - 10.90

The spline of r in x fits the inner intervals, and with the rays at 5 and 85 degrees
every angle from 5 to 85 degrees is within 2 ps. Past the outer rays no continuation held: straight in x, straight
in a, and parabolas through the last three rays in a, x or 1/r all missed by more than
2.5 ps one degree out, with signs that differ between the two cells. The unseen ray
outside each outer ray therefore lies half a degree outside it, and a pair whose
contour point lies nearer an axis than 4.5 degrees is judged on a part of the fit that
no run validates. Those probe points chose the form and the rays, so they are not held
out for that choice. The characterisation's own unseen rays and the contour bench of
``signoff`` search again at the angles above, on their own runs.

The contour bench (``dogwatch validate``) starts each of its searches at the radius
that the characterisation found on that ray, and compares the radius it finds with the
fit. The search grows from its seed until a passing and a failing point straddle the
boundary of its own simulation and then closes on it, so the seed sets its cost only,
and a wrong fit costs it no extra probe. Until 3014310 it started at the fit, and the
planted fault that exchanges the fit's smallest and largest angle made it search from
far off: in the clean-clone run of 3014310 the kit cell's bench took 763 s and the
same bench under the fault 1050 s, and in the CI run of the same commit on record the
latter passed its 20 minutes and the fault was not judged. Run from the working tree
of the next change on 2026-12-21, seeded at the characterised radius but with the
first step of the contour search (5 ps on an axis, half the seed's radius on a ray),
four workers each and both at once on the eight cores, the kit cell's bench took
5 min 14 s and 1155.7 CPU seconds, and under the fault 5 min 14 s and 1162.8 CPU
seconds, with a worst unseen-point error of 1.448 ps against 104.230 ps.

A seed that close to the boundary makes a large first step wasteful where the margin
sets no step, as on a must-stay contour (under Side states), so the bench's first step
is four stops, 1 ps, and grows threefold from there. On six contours of the kit's
sky130_fd_sc_hd__edfxtp_1 traced in 3014310 (committed then beside its kit report, and
removed once the cell's own contours were committed in ``liberty/``; CLK and DE or
D 0.5 ns, one for each pin, edge pair and side state; two workers beside the
characterisation), the two must-stay contours took 61 and 64 probes for their five
unseen rays with the half-radius step and 27 each with the 1 ps step, the other four
16 or 17 either way; the six took 275.2 and 200.4 CPU seconds, with the same worst
error of 0.954 ps.

Written pair
------------

The pair written to Liberty is the knee of the fitted contour, the point with the least
s + h, found on a 0.1 degree sweep. It is moved outwards along 45 degrees by the guard,
the worst unseen-point error of that contour plus 0.5 ps. Every pair inside the pass
region is safe for an analyser that checks setup and hold independently, and the knee
gives the narrowest data window of those pairs.

The guard and the inward step of the tightness run below are lengths in the (s, h)
plane along 45 degrees, the same unit as the unseen-point error, which is a length
along its own ray. A guard g therefore adds g / sqrt(2) to both the setup and the hold
entry. The findings report gives its margins in the other unit, as the time that must
be added to both entries.

The written pair must be tight. The cell must pass at the written pair and fail at the
pair moved inwards along 45 degrees by the guard plus 2 ps. Both runs take place in
the contour's own deck, so they pay no second model load. Once its searches are done
the deck calls ``dogwatch pair`` through the ngspice shell. That command reads the
search lines, which the deck also appends to a side file because its log is not
flushed yet, fits the contour and writes both pairs as an ngspice raw file. The deck
loads the file and runs the two pairs as direct points. After the run, Tcl fits the
contour again from the log and refuses a deck whose pairs differ from its own by more
than 1e-5 of their value. An arc any of whose contours fails to trace, to fit or this
run is left out of the written library with the reason, and ``dogwatch write`` names
it.

Output limits
-------------

Q's max_transition is the header's default_max_transition (1.5 ns), the team's slew
target. max_capacitance is the largest load at which the written rise and fall
transition tables, read by the checker's own interpolation and worst over every input
slew, stay at or below max_transition less 1 ps. The load is rounded down to 0.01 fF,
and one step above it breaks the rule on some row. Where no row reaches the limit, it
is the largest load of the index, which the tables keep whole either way. Because the
rows are convex in load, a limit set where the measured curve itself reaches 1.5 ns
would read just past it in the checker.

The characterisation confirms the load with one more transient at it, at the input
slew and edge where the interpolated transition is worst. The writer refuses the cell
when that run's transition exceeds max_transition or differs from the interpolated
value by more than 5% (at least 2 ps), and ``dogwatch write`` runs no simulation.
The run that made the committed libraries found:

.. list-table::
   :header-rows: 1

   * - cell
     - max_capacitance (pF)
     - worst row
     - interpolated there (ns)
     - confirm transient (ns)
   * - dw_dfxtp_1
     - 0.15937
     - rise, CLK 0.01 ns
     - 1.498912
     - 1.49892
   * - sky130_fd_sc_hd__dfxtp_1
     - 0.14144
     - rise, CLK 0.650743 ns
     - 1.498975
     - 1.49895

Both used to be 0.162058 pF, the largest load of the index, with max_transition at the
largest table entry.

Findings
--------

``dogwatch check`` holds every (setup, hold) pair of the checked file against the
contour of its slew pair. The margin is the time that must be added to both entries to
reach the contour along 45 degrees, so a pair is optimistic when it is positive. A pair
with s + h <= 0 is optimistic without simulation, and every other optimistic pair gets
a direct run at the pair itself, in a deck named by the cell, pin, edge pair, slews and
pair, so that the report is the same on every run.

The dog-node rule holds each output transition against the pin's max_transition (else
default_max_transition) at loads up to its max_capacitance. It reads both the checked
file's tables and dog-watch's own measurement of the same cell at the same corner and
conventions, the record that ``-record`` names. Where max_capacitance lies between two
loads, the value there is interpolated and judged too, and loads past it are never
judged. A record of another cell, corner, netlist or convention, or one that is
garbled or lacks a transition table, fails the check by name. Where no characterisation
ran, ``-measured`` reads the same measurement back from the library that dog-watch wrote
of the cell: its first comment names the netlist and the corner, and its clock-to-Q
transition tables are those of the record. ``make qa`` checks the kit's Liberty this
way against the committed contours and library, and its report of
sky130_fd_sc_hd__dfxtp_1 is the committed one byte for byte.

Between grid points
-------------------

An analyser reads the setup and hold tables bilinearly between their points, so a
table whose entries are all safe can still give an optimistic pair between them.
``dogwatch check`` therefore interpolates the (setup, hold) pair of every edge pair at
the middle of every interval along each slew axis, on every grid line and in the last
interval too, and at the centre of every grid cell. The axes are read in the order the
table's template names them, and the setup and hold tables of a pair are interpolated
on the union of their grids. A 3 x 3 grid gives 16 pairs an edge pair.

Each pair gets one search along 45 degrees at the pair's slews, after the reference
clock-to-Q at those slews, as a contour deck finds it. The searches of one pin, edge
pair and side state share decks of up to four slew pairs. A shared deck loads the
models once and runs its slew pairs in turn, each with its own ramps, time step,
relaxed time and reference, and prints every line with the index of its slew pair.
Four is a fixed count rather than one deck a group, because one deck runs its searches
one after the other: the first round of a dfxtp cell has two groups of 16 searches,
which one deck a group would run on two workers. Being a count, it keeps the decks, and
so the results, the same whatever the number of workers.
The ray starts a lead behind the pair, (s + h) / 2 when that is positive plus 100 ps,
where s + h is not positive and the start fails by definition, and its seed puts the
first probe on the pair itself. The search stops at 0.25 ps like every other, and a
direct run at the pair follows it. The margin is the time that can be taken off both
entries before the pair reaches the contour, counted from the passing end of the
bracket, so a pair whose margin is negative is optimistic and needs that much more on
both. A search result is kept under the MD5 digest of the small deck that runs its pair
alone, with the netlist text and the SHA-256 digest of the model file that the deck
reads, and a later check whose small deck is the same takes it instead of running
ngspice again. The small deck is written beside the result, and it is the deck that a
finding names, so that a finding can still be run again by hand.

The search was compared with a traced contour at one point. At CLK 0.01 ns and D
0.5 ns (rise_fall) of the committed dw_dfxtp_1 contours of 7bfa2c9, a pair 10 ps inside
the knee along both axes has a margin of -10.00 ps on the fit and -9.97 ps by the
search (``tests/between.test``, search-against-trace).

The writer applies the same rule to its own tables before it writes them. ``dogwatch
characterise`` writes the library and contours of the current grids, reads them back
and checks every pair between their points. Where a pair needs more than 2 ps on both
entries it adds the slew of that interval middle to the grid of its pin and edge pair,
worst pair first, up to five slews an axis, and a cell centre adds both of its slews
unless the same round added either. The new contours are traced, seeded from the
nearest contour already traced, and the check is repeated on the new intervals. A pair
searched in an earlier round is not searched again. Both tables of an edge pair (for
rise_fall the setup rise_constraint and the hold fall_constraint) share its grid.

Once no slew is added, the written pairs carry the rest. An edge pair with an
optimistic pair moves each grid pair outwards on both entries by its carry: the larger
of zero and the largest time to add among the checked points of the grid cells that
touch it, plus the search's 0.25 ps stop. A checked point on an interval middle lies on
both cells beside it. Bilinear weights are never negative and a checked point reads
only corners of the cells it lies on, so every checked pair moves out by at least its
own need. Every checked point is then searched again on the carried tables, and an
edge pair that is still optimistic carries again, three rounds at most. One still
optimistic after that is left out of the written library with its worst margin. An
edge pair whose checked pairs are all safe carries nothing.

The tightness run follows, on the pairs read back from the written library, in the
between-point decks of each pin, edge pair and side state. The cell must pass at each
written grid pair and fail at the pair moved inwards by its carry on both entries, then
along 45 degrees by its guard plus 2 ps. The carry is a time on each entry and the guard
a length along 45 degrees, so they are never added as one figure. A pin with side
states must pass in every state and fail inwards in at least one. A grid pair that is
not tight leaves its edge pair out by name.

The results of the final round and of the tightness runs are committed beside the
contours as ``liberty/CORNER/CELL.between.csv``, one row a checked pair, with the
deck's own figures (the bracket, the direct runs, the reference) and the carry and guard
of each grid pair. Each row is keyed by the MD5 digest of its small deck, the netlist
text and the model text, with the project's folder and ``$PDK_ROOT`` written as names,
so a clone in another folder finds the same digests. ``dogwatch check`` takes a row
whose digest matches and runs ngspice only for the rest, and ``-own`` takes the carries
and guards of its tightness runs from the same file, which it needs for a library
with setup and hold tables. The characterisation never reads the file; CI searches its
sample from scratch and compares the rebuilt file with the committed one.

The writer's two faults of the specification are caught by the value they write. Each
``[[fault]]`` of both sample configurations rebuilds the library from the measurement
in ``build/`` with ``dogwatch write`` and runs ``dogwatch check -own`` on it, which must
name an optimistic pair. Swapping rise and fall on the setup arc also moves a table onto
the other edge pair's grid, whose slews that edge pair never traced, so the check names
those table pairs as uncovered, a finding that fails any check, and still names the
optimistic pairs at the traced slews (23 and 31 of them for dw_dfxtp_1 with the two
faults, in a check of a patched copy of the tree on 2026-12-22). A third planted case,
``tests/faults/setup_entry_doubled.patch``, doubles the first setup entry, which only
the tightness run can see ("is not tight").

The characterisation of the committed files (2026-12-22, code of c75ea05 with the test
fix of the commit that committed them, both cells at once with eight workers each on
eight cores) gave the grids and carries below. Each cell traced 40 contours. Refinement
took two rounds on dw_dfxtp_1 and four on the kit cell, whose last rounds found 41 and
42 of 86 checked pairs optimistic, none by more than 2 ps. One round of carry made
every checked pair safe (0 of 86 optimistic), and all 40 written grid pairs of each cell
passed their tightness run. The searches and tightness runs between grid points number
238 (61 decks) and 250 (65 decks).

.. list-table::
   :header-rows: 1

   * - cell, edges
     - final grid, CLK by D (ns)
     - largest carry
     - median carry
   * - dw_dfxtp_1, rise_fall
     - 0.01, 0.5, 1.5 by 0.01, 0.255, 0.5, 1.0, 1.5
     - 1.49 ps
     - 0.61 ps
   * - dw_dfxtp_1, fall_rise
     - 0.01, 0.255, 0.5, 1.0, 1.5 by 0.01, 0.255, 0.5, 1.0, 1.5
     - 1.77 ps
     - 1.26 ps
   * - sky130_fd_sc_hd__dfxtp_1, rise_fall
     - 0.01, 0.5, 1.5 by 0.01, 0.255, 0.5, 1.0, 1.5
     - 3.21 ps
     - 2.58 ps
   * - sky130_fd_sc_hd__dfxtp_1, fall_rise
     - 0.01, 0.5, 0.75, 1.0, 1.5 by 0.01, 0.255, 0.5, 1.0, 1.5
     - 3.74 ps
     - 2.20 ps

Before the carry, the same method left every arc out: after refinement to five slews an
axis on every optimistic pair, 23 to 28 of 56 checked pairs of each arc still needed
1.24 to 3.62 ps. The carry is the pessimism that a safe interpolation costs, and the
written-library reports in ``reports/tt_025C_1v80/written/`` give it at every grid
point. The run took 565 s (dw_dfxtp_1) and 726 s (kit cell) of wall time, at 34.9 and
39.8 CPU seconds a contour.

The written library names every arc it leaves out, with the reason, in a comment line
under its first one. ``dogwatch check -own`` lists such an arc as left out instead of
finding its constraint missing, and an arc that is missing without that line is still
a finding. Each left-out arc stands on ``signoff/pending`` by name with its margin.

Time step
---------

The largest time step must be small enough that halving it moves no contour point by
more than 0.2 ps. ``tests/timestep.tcl`` traces chosen contours at a step and at half
of it, with the same simulator options, and prints every move and the CPU time of the
decks. The candidates below were traced on the four contours of each CI sample cell
with the fastest and the slowest slews (D rise_fall and fall_rise, CLK and D both at
10 ps and both at 1.5 ns), 88 points in all. For the s0 and h0 searches only the
searched time counts, because the other time is the relaxed one.

.. list-table::
   :header-rows: 1

   * - largest step
     - options
     - largest move at half the step
     - points past 0.2 ps
     - CPU seconds per contour
     - CPU seconds per probe
   * - 2.5 ps
     - defaults (trap, reltol 1e-3, trtol 7)
     - 0.346 ps (dw_dfxtp_1 fall_rise, 10 ps slews, 10 degrees)
     - 5 of 88
     - 54.6
     - 0.490
   * - 2.5 ps
     - reltol 1e-4, trtol 1
     - 0.384 ps (dw_dfxtp_1 fall_rise, 10 ps slews, 10 degrees)
     - 3 of 88
     - 64.9
     - 0.583
   * - 5 ps
     - reltol 1e-4, trtol 1
     - 0.585 ps (kit fall_rise, 10 ps slews, 10 degrees)
     - 16 of 88
     - 43.8
     - 0.395
   * - 5 ps
     - reltol 1e-4, trtol 1, gear
     - 0.478 ps (kit fall_rise, 10 ps slews, 10 degrees)
     - 30 of 88
     - 41.0
     - 0.367
   * - 10 ps
     - defaults
     - 1.802 ps (dw_dfxtp_1 fall_rise, 10 ps slews, 10 degrees)
     - 62 of 88
     - 28.2
     - 0.255
   * - 20 ps
     - reltol 1e-4, trtol 1
     - 1.129 ps (dw_dfxtp_1 rise_fall, 1.5 ns slews, 80 degrees)
     - 61 of 88
     - 22.0
     - 0.199
   * - 2.5 ps halved to a tenth of the shortest ramp (1.25 ps at 10 ps slews)
     - reltol 1e-4, trtol 1
     - 0.192 ps (kit rise_fall, 1.5 ns slews, 80 degrees)
     - 0 of 88
     - 72.5
     - 0.649

The step is therefore 2.5 ps, halved while it exceeds a tenth of the shortest input
ramp, so a contour with a 10 ps slew on either pin runs at 1.25 ps, with reltol 1e-4 and
trtol 1. Halving 2.5 ps with the default tolerances moved points of the fast contours,
whose 16.7 ps ramps take only seven steps, and of the slow kit contour at its outer
rays. A larger step with tight tolerances is cheaper but moves points of the slow
contours by a picosecond or more, because the long ramps let ngspice take the largest
step through the window where the master decides.

Against a reference trace at 0.625 ps with the same tolerances, no point of the chosen
setting lay further off than 0.168 ps on dw_dfxtp_1 and 0.205 ps on the kit cell.
``tests/timestep.tcl`` without ``-step`` checks the chosen setting and exits non-zero
when a point moves by more than 0.2 ps.

The rows were made on 2026-12-20 by ``tests/timestep.tcl CELL tt_025C_1v80 -step STEP
-options OPTIONS -j 8`` on both cells, one row at a time with no other run on the
eight-core machine, with the code of the commit that added this note. The reference
distances come from a run of the chosen setting with ``-reference "0.625 {reltol 1e-4
trtol 1}"`` that shared the machine with the sign-off runs, so its CPU times are not in
the table.

Mapping and timed path
----------------------

The written libraries must also serve a flow. ``tests/cases/counter.v`` is an
eight-bit counter with a synchronous reset, a registered enable and a two-flop shift
path. ``sta/map.tcl`` maps it in Yosys with ``dfflibmap`` on the written library and
``abc`` on the kit's tt Liberty for the gates. ``sta/time.tcl`` times it in OpenSTA
with ``tests/cases/counter.sdc`` (4 ns clock, 0.1 ns transitions, 0.5 ns input and
output delays, 5 fF on every output), reports the worst setup and hold paths and
writes SDF, and a second OpenSTA run reads the SDF back. Any line of Yosys, ABC or
OpenSTA that holds "warning" or "error" fails the step.

Three things keep the tools quiet for a true reason:

* The kit's gates are read from a copy of the kit Liberty without the cells that the
  written libraries define. OpenSTA merges cells of one name across libraries and
  warns about every group that the written cell lacks (the kit's dfxtp_1 has a
  min_pulse_width group, which dog-watch does not write yet).
* The full and half adders are kept out of ``abc``, because ABC warns about
  multi-output cells.
* ``scorr`` is dropped from the ``abc`` script, because it warns about a network
  without flops, which is all that ``abc`` sees after ``dfflibmap``.

The mapped netlist must hold at least one written cell and no kit cell with an ff or
latch group. Both libraries map the counter to 11 written flops and 20 kit gates
(6 a21oi_1, 4 nor3_1, 4 o21a_1, 3 and3_1, and one each of and4_1, nor2_1 and
a41oi_1). With setup and hold written, every flop's D pin is a checked endpoint, and
the SDF that OpenSTA writes holds a SETUP and a HOLD entry for each edge of D (OpenSTA
3.1 writes no SETUPHOLD). The read-back must annotate them with no warning, and the
path step lists every negative limit in a SETUP or HOLD entry, because the SDF standard
(IEEE 1497) allows negative limits only in SETUPHOLD and some simulators refuse them
elsewhere. With dw_dfxtp_1 two HOLD entries of -0.0040 ns are listed (D falling); the
kit cell's written library gives none.

The fixed path starts at the flop of ``count[0]``, which rises at the ninth clock edge
as the count goes from 6 to 7, and runs through and4_1 and o21a_1 into the D pin of
the ``count[3]`` flop, which rises. OpenSTA times it with ``-rise_through`` the launch
Q and ``-rise_to`` the capture D as a setup and as a hold path, and reports the setup
and hold slack of that endpoint from the written tables (2026-12-22: 3.1918 and
0.6637 ns with dw_dfxtp_1, 3.1049 and 0.7782 ns with the kit cell's written library). A
capture D without a setup or hold check fails the step. The arrival after reading the
SDF back must agree within 1 ps. ``dogwatch path`` then writes the whole mapped netlist
as SPICE: the team's cells from ``cells/``, the kit's cells from ``signoff extract``
(Magic, C only), the clock and inputs as the SDC states them (ramps from the
20 to 80% transitions) and 5 fF on every output. The arrival in ngspice runs from the
clock's 50% crossing at the launching edge to the last 50% crossing of the capture D
before the next edge, and the capture D must change in that cycle. The error is the
OpenSTA arrival less the ngspice one, over the ngspice one, and must stay within 10%
either way.

The clean-clone CI run of commit 1642626 (2026-12-21, eight cores, empty HOME) gave
the figures below, the same as ``make path`` on the working tree before that commit.
Its step took 58 s with both libraries at once.

.. list-table::
   :header-rows: 1

   * - library
     - OpenSTA arrival (ns)
     - ngspice arrival (ns)
     - error
     - ngspice CPU seconds
   * - dw_dfxtp_1
     - 0.7123
     - 0.7470
     - -4.65%
     - 45
   * - sky130_fd_sc_hd__dfxtp_1 (written)
     - 0.8088
     - 0.8416
     - -3.90%
     - 47

The fault ``tests/faults/clock_to_q_rise_doubled.patch`` doubles the written
clock-to-Q cell_rise table of dw_dfxtp_1, and the same check then gives 1.0426 ns
against 0.7470 ns, +39.57%, and fails. ``signoff`` plants it as a fault of the team
configuration. The check covers one path and one transition, so it says nothing of
the falling arcs of the written flop.

The team's Verilog model ``cells/dw_dfxtp_1.v`` is generated by ``dogwatch verilog``
(``make verilog``) from the written library. Its specify block gives the CLK to Q
delay from the cell_rise and cell_fall tables at the middle grid point of both axes
(CLK 0.1225 ns, Q 0.0090 pF), rounded to 1 ps. A ``$setuphold`` comes from the setup
and hold tables at their middle grid point. CI generates the model again and compares it with the
committed one.

Runs
----

The committed libraries and contours were made by ``dogwatch characterise`` on
2026-12-21 on an eight-core machine, both cells at once with four workers each, with
the code of the commit that added them. ``dogwatch write`` prints the worst
unseen-point error at each angle, over the contours that searched it:

.. list-table::
   :header-rows: 1

   * - angle (degrees)
     - interval
     - dw_dfxtp_1 (ps)
     - contours
     - sky130_fd_sc_hd__dfxtp_1 (ps)
     - contours
   * - 4.5
     - outside the 5 degree ray
     - 1.372
     - 50
     - 1.448
     - 50
   * - 7.5
     - 5 to 10
     - 1.052
     - 50
     - 1.109
     - 50
   * - 15
     - 10 to 20
     - 0.408
     - 7
     - 0.433
     - 8
   * - 23.75
     - 20 to 27.5
     - 0.109
     - 9
     - 0.367
     - 9
   * - 31.25
     - 27.5 to 35
     - 0.144
     - 8
     - 0.201
     - 7
   * - 40
     - 35 to 45
     - 0.106
     - 7
     - 0.184
     - 6
   * - 50
     - 45 to 55
     - 0.146
     - 8
     - 0.116
     - 7
   * - 62
     - 55 to 70
     - 0.073
     - 5
     - 0.112
     - 6
   * - 75
     - 70 to 80
     - 0.053
     - 6
     - 0.116
     - 7
   * - 82.5
     - 80 to 85
     - 0.263
     - 50
     - 0.598
     - 50
   * - 85.5
     - outside the 85 degree ray
     - 0.335
     - 50
     - 0.727
     - 50

The characterisation counted the following. CPU seconds are those of the ngspice
processes that the kernel counts for each deck, model load included, and the probes
of a traced point are those of its search alone. The figures before the change are
those of the committed contours of 7bfa2c9, which its clean-clone CI run rebuilt byte
for byte, with 16 searches a contour and eight workers a cell.

.. list-table::
   :header-rows: 1

   * - cell
     - contours
     - probes per traced point, before
     - probes per traced point
     - CPU seconds per contour, before
     - CPU seconds per contour
     - searches between grid points
     - CPU seconds per search between
     - wall seconds
   * - dw_dfxtp_1
     - 50
     - 10.41
     - 5.25
     - 149.8
     - 73.2
     - 156
     - 14.1
     - 1785
   * - sky130_fd_sc_hd__dfxtp_1
     - 50
     - 11.21
     - 6.22
     - 143.2
     - 83.2
     - 150
     - 14.5
     - 1955

Over both cells a traced point took 5.73 probes, against 10.81 before. The kit cell's
searches for s0, h0 and the 45 degree ray start furthest from their boundary, because
their seeds come from the neighbouring slew pair.

The CI sample was characterised twice more on 2026-12-22, on one eight-core machine,
both cells at once with three workers each: first with the code of b6a9be4, then with
the trimmed models, the shared between-point decks and the adaptive rays of fbb521e and
its next commit. Both runs gave the same contours, libraries and reports byte for byte
(the contour rows now carry their roles), and the committed files are those of the
second run. No contour took an inserted ray, because the worst unseen miss of the
sample is 1.448 ps, under the 1.5 ps insertion limit. This machine runs the same code
about twice as fast as the one of the runs above.

.. list-table::
   :header-rows: 1

   * - figure
     - dw_dfxtp_1, b6a9be4
     - dw_dfxtp_1, trimmed and shared
     - sky130_fd_sc_hd__dfxtp_1, b6a9be4
     - sky130_fd_sc_hd__dfxtp_1, trimmed and shared
     - target
   * - CPU seconds per contour
     - 33.6
     - 31.4
     - 38.4
     - 35.3
     - 30
   * - CPU seconds per search between grid points
     - 7.4
     - 3.0
     - 7.3
     - 3.3
     - 8
   * - decks of the between-point searches
     - 156
     - 39
     - 150
     - 38
     -
   * - model load per deck (s)
     - 4.01
     - 0.077
     - 3.97
     - 0.076
     - under 1
   * - wall seconds of the characterisation
     - 1209
     - 811
     - 1315
     - 897
     -

Each cell traced 50 contours and searched 156 (dw_dfxtp_1) and 150 pairs between grid
points in both runs. The model loads are ngspice's netlist loading time of the full
section and of the trimmed file in the comparison run (under Device models); the first
run loaded the full section in every deck. A between-point search now costs less than
half, because its deck used to spend more on the model load than on its probes. A
contour saves its one load, about a tenth of its cost, and the rest are its 17
searches of about six probes each, so a contour still costs more than 30 CPU seconds,
which stands on ``signoff/pending``.

Enable flops
------------

Both enable flops are characterised with the method of the D flip-flops: the search,
refinement where a pair between grid points needs more than 2 ps, the carry, and the
tightness run after the carry, with the side states, the preload and the side-state
ages above. Each DE grid
pair is the knee of the intersection of both side states' pass regions, and its
tightness run passes in both states and fails inwards in at least one. The committed
libraries hold all eight constraint arcs of each cell (setup_rising and hold_rising,
rise_constraint and fall_constraint, for D and for DE), and none is left out.

The kit cell is characterised on the load grid of its own Liberty tables, which ends
at its max_capacitance of 0.171214 pF; the team's cell takes the grid of the D
flip-flops, which ends at 0.162058 pF.

Both cells were characterised on 2026-12-23 from 09:34 UTC by ``dogwatch characterise
CELL -j 8``, both at once on eight cores (16 processes), from the code of 4e3575b, so
the CPU seconds a contour are those of a shared machine. The kit cell ended at 11:15
UTC.

.. list-table::
   :header-rows: 1

   * - figure
     - dw_edfxtp_1
     - sky130_fd_sc_hd__edfxtp_1
   * - contours (contour decks)
     - 122
     - 100
   * - probes, CPU seconds a contour
     - 14653, 106.9
     - 13822, 146.2
   * - searches between grid points (decks), CPU seconds a search
     - 744 (193), 9.8
     - 590 (153), 10.1
   * - refinement rounds, pairs checked and optimistic in the last
     - 3; 264, 76, none over 2 ps
     - 4; 206, 59, none over 2 ps
   * - carry rounds, pairs optimistic after them
     - 1; 0 of 264
     - 1; 0 of 206
   * - contours that took an inserted ray
     - 4
     - 19
   * - worst unseen miss of the characterisation
     - 1.315 ps (DE fall_rise, D1-Q0, CLK 0.1325 ns, DE 1 ns)
     - 1.498 ps (DE fall_rise, D1-Q0, CLK 1.5 ns, DE 1 ns)
   * - tightness runs tight; grid pairs tight over their side states
     - 88 of 122; 81 of 81
     - 71 of 100; 70 of 70
   * - wall time
     - 6037 s
     - 6082 s

The age of each DE side state, and the setup plus hold of its 45 degree point at CLK
and DE 0.01 ns from the relaxed side move and from that age:

.. list-table::
   :header-rows: 1

   * - cell, edges, side state
     - age
     - 45 degree sum, relaxed (ps)
     - 45 degree sum at the age (ps)
   * - dw_edfxtp_1, rise_fall, D1-Q0
     - 3 us
     - 118.87
     - 119.57
   * - dw_edfxtp_1, rise_fall, D0-Q1
     - 30 us
     - 154.90
     - 161.32
   * - dw_edfxtp_1, fall_rise, D1-Q0
     - 300 us
     - 125.83
     - 126.30
   * - dw_edfxtp_1, fall_rise, D0-Q1
     - 300 us
     - 144.85
     - 147.78
   * - sky130_fd_sc_hd__edfxtp_1, rise_fall, D1-Q0
     - 10 us
     - 149.09
     - 149.70
   * - sky130_fd_sc_hd__edfxtp_1, rise_fall, D0-Q1
     - 3 us
     - 319.36
     - 321.43
   * - sky130_fd_sc_hd__edfxtp_1, fall_rise, D1-Q0
     - 1 ms
     - 303.39
     - 310.01
   * - sky130_fd_sc_hd__edfxtp_1, fall_rise, D0-Q1
     - 30 us
     - 188.34
     - 190.26

``dogwatch ages`` on both committed libraries (2026-12-23) finds no optimistic run in
112 of each, and
``reports/tt_025C_1v80/written/dw_edfxtp_1.ages.md`` and ``sky130_fd_sc_hd__edfxtp_1.ages.md``
give every run. The smallest margins are 0.85 ps (dw_edfxtp_1, DE fall_rise, D0-Q1,
0.01 ns, from 1 ms on) and 1.00 ps (kit, DE fall_rise, D1-Q0, 0.01 ns, from 1 ms on).

Every DE run that is loose in one side state belongs to a grid pair whose run in the
other state fails inwards, so each such grid pair is tight by the joint rule: the joint
pair follows the outer of the two contours, and the inner one then has room.

The final grids and carries, as the written-library reports
``reports/tt_025C_1v80/written/dw_edfxtp_1.md`` and ``sky130_fd_sc_hd__edfxtp_1.md`` give
them with the carry at every grid point:

.. list-table::
   :header-rows: 1

   * - cell, pin, edges
     - final grid, CLK by pin (ns)
     - largest carry
     - median carry
   * - dw_edfxtp_1, D, rise_fall
     - 0.01, 0.5, 1.5 by 0.01, 0.255, 0.5, 1, 1.5
     - 1.92 ps
     - 1.23 ps
   * - dw_edfxtp_1, D, fall_rise
     - 0.01, 0.255, 0.5, 1, 1.5 by 0.01, 0.255, 0.5, 1, 1.5
     - 2.50 ps
     - 1.75 ps
   * - dw_edfxtp_1, DE, rise_fall
     - 0.01, 0.255, 0.5, 1.5 by 0.01, 0.5, 1, 1.5
     - 1.89 ps
     - 1.58 ps
   * - dw_edfxtp_1, DE, fall_rise
     - 0.01, 0.1325, 0.255, 0.5, 1.5 by 0.01, 0.255, 0.5, 1, 1.5
     - 1.95 ps
     - 1.43 ps
   * - sky130_fd_sc_hd__edfxtp_1, D, rise_fall
     - 0.01, 0.1325, 0.255, 0.5, 1.5 by 0.01, 0.255, 0.5, 1, 1.5
     - 3.55 ps
     - 3.18 ps
   * - sky130_fd_sc_hd__edfxtp_1, D, fall_rise
     - 0.01, 0.5, 1.5 by 0.01, 0.5, 0.75, 1, 1.5
     - 1.39 ps
     - 1.22 ps
   * - sky130_fd_sc_hd__edfxtp_1, DE, rise_fall
     - 0.01, 0.5, 1.5 by 0.01, 0.5, 0.75, 1, 1.5
     - 0.94 ps
     - 0.54 ps
   * - sky130_fd_sc_hd__edfxtp_1, DE, fall_rise
     - 0.01, 0.5, 1.5 by 0.01, 0.5, 0.75, 1, 1.5
     - 1.10 ps
     - 1.09 ps

Per pin, edge pair and side state, the contours of dw_edfxtp_1 took these probes per
traced point (from the committed contour file's probe counts): D rise_fall 5.42 and
fall_rise 4.64 (DE1); DE rise_fall 5.25 (D1-Q0) and 5.15 (D0-Q1); DE fall_rise, where Q
must stay, 9.20 (D1-Q0) and 9.85 (D0-Q1). A must-stay search bisects on the excursion
margin (under Side states), so it needs about twice the probes of a clock-to-Q search.
The kit cell's took D rise_fall 7.08 and fall_rise 5.93; DE rise_fall 7.64 (D1-Q0) and
6.08 (D0-Q1); DE fall_rise 10.50 (D1-Q0) and 9.96 (D0-Q1). Its inserted rays were all at
4.5 degrees, on contours of the longest data slews, where the first fit missed by 1.57
to 2.01 ps.

``dogwatch check`` holds the kit's tt Liberty against the committed contours of
sky130_fd_sc_hd__edfxtp_1 in ``reports/tt_025C_1v80/sky130_fd_sc_hd__edfxtp_1.md``, every
pair at the traced slew pairs and between the kit's grid points, in every side state,
with dog nodes read from the record of the characterisation. The check of 2026-12-23
(``dogwatch check`` with ``-record``, two workers beside other runs) found 141 findings. All 100 rows at the traced slew pairs are
optimistic: 70 pairs of the file at the slew pairs that the characterisation traced (the
kit's 3 x 3 grid of each pin and edge pair and the slews that refinement added, read from
the file's tables as an analyser would), the 30 pairs of DE in both side states. So are
all 96 interpolated pairs between the kit's grid points. Every direct run at a DE low-pulse pair
shows Q leaving its preload rail and ending at the other rail, and every other one a
wrong value captured, except pairs whose setup plus hold is not positive, which are not
simulated. The largest time to add to both entries at a traced slew pair is 491.3 ps
(D ``fall_rise``, CLK and D 1.5 ns), 343.2 ps (D ``rise_fall``, CLK 0.01 ns, D 1.5 ns),
326.6 and 217.7 ps (DE ``rise_fall`` in D1-Q0 and D0-Q1, CLK and DE 1.5 ns) and 427.9 and
249.8 ps (DE ``fall_rise`` in D1-Q0 and D0-Q1, CLK and DE 1.5 ns). The kit's setup and
hold are each measured with the other relaxed, so a pair of both at once lies inside the
contour wherever the two interact. The dog-node rule finds Q's rise_transition, by
dog-watch's own measurement on the extracted netlist, at 1.813 ns at the kit's
max_capacitance of 0.171214 pF, past its max_transition of 1.503 ns, at all seven clock
slews; the kit's own table gives 1.498 to 1.503 ns there. The measured rise transitions
lie 6% (smallest load) to 21% (largest) above the kit's at every load, so the finding
stands on the extracted netlist and its device
models, which the reference check of the release configuration compares with the kit's
tables at a median of 5.91% over all delays and slews.

Release sign-off
----------------

The whole library is signed off by ``signoff/team-tt.toml`` (dw_dfxtp_1 and dw_edfxtp_1)
and ``signoff/kit-tt.toml`` (sky130_fd_sc_hd__dfxtp_1 and sky130_fd_sc_hd__edfxtp_1). The
cells have libraries at tt only, so both include the tt pair of locked limits, and the
locked release pair, with the contour rows at all three corners, waits for the ss and ff
libraries. Each configuration runs one contour bench over every committed contour of its
cells in one pool with a worker a core. Signoff sets OMP_NUM_THREADS=1 for its benches,
and the pool counts cores without that variable (``tests/pool.test``,
cores-thread-count).

``make release`` ran both on 2026-12-23 from 12:34 UTC on the code of 60e3718, one after
the other with the machine to themselves. team-tt ended SIGNOFF PASS with contour_error
1.372 ps over 814 unseen points (spec check 354 s). kit-tt ended SIGNOFF PASS with
contour_error 1.498 ps over 719 unseen points and a kit median error of 5.91% over both
cells' delays and slews on the extracted netlists (spec check 340 s). ``dogwatch release
record`` wrote ``reports/signoff.md`` from their reports, for the four committed
libraries.

CI
--

The clean-clone run of ``.ci/run`` on commit 1642626 (2026-12-21, eight cores, empty
HOME) rebuilt both libraries, their contours and the three reports byte for byte equal
to the committed ones, and so did the run of 769f146 for what it had. Both ran the two
sign-off configurations at once. The earlier runs below ran them one after the other,
and the two-core run of d3cca84 was held to two of the eight cores by
``taskset -c 0,1``. No two-core run was made of 769f146 or 1642626.

.. list-table::
   :header-rows: 1

   * - step
     - seconds, 8a54136, eight cores
     - seconds, d3cca84, two cores
     - seconds, 769f146, eight cores
     - seconds, 1642626, eight cores
     - seconds, 3014310, eight cores
     - seconds, 4af7d56, eight cores
     - seconds, 4bca5a2, eight cores
     - budget on eight cores
   * - tools, pending list, ``signoff extract``
     - 3
     - 2
     - 3
     - 2
     - 6
     - 3
     - 4
     - 60
   * - unit tests
     - 111
     - 79
     - 85
     - 85
     - 117
     - 56
     - 60
     - 120
   * - characterise the CI sample (both cells)
     - 615
     - 2102
     - 851
     - 1562
     - 1864
     - 716
     - 668
     - 900
   * - ``dogwatch check`` on the rebuilt sample, the committed libraries and the kit,
       and the comparison of the kit report
     - 24
     - 63
     - 20
     - 123
     - 137
     - 38
     - 139
     - 180
   * - Verilog models, mapping, timing, SDF and the timed path
     - not built
     - not built
     - not built
     - 58
     - 91
     - 33
     - 25
     - 120
   * - ``signoff run signoff/team.toml`` and ``signoff/kit.toml``
     - 956
     - 961
     - 1375
     - 1759
     - 1826
     - 620
     - 160
     - 900
   * - whole run
     - 1709
     - 3207
     - 2334
     - 3589
     - 4042
     - 1467
     - 1056
     - 2400

The run of 4bca5a2 (2026-12-22, a clean clone with an empty HOME, shared/ beside it, the
machine to itself) is the first with the enable flops committed: its checks of every
committed library take the enable flops' between-point and tightness runs from their
committed results (77 s for the four libraries), and its sign-off step took 160 s,
against 600 s and more before, because the contour bench's pool now has a worker a core
(under Release sign-off). Its first row includes the release record's check (2 s).

The budget is that of the plan, 40 minutes on eight cores for the whole run, which
leaves a third of the 60 minutes that CI allows for growth and for a shared machine.
The run of 4af7d56 (2026-12-22, a clean clone with an empty HOME, a run of the unit
tests at lower priority beside it for about a minute of its characterisation) is the
first with the trimmed models and the shared between-point decks. Its
unit-test step failed: two tests of ``tests/models.test`` read the check record of
``build/models`` while another test file, run at the same time, trimmed the same netlist
and had removed that record first. Each process now writes the file and its record under
a name of its own and renames them into place, and the models test keeps a folder of
its own. Every other step passed, both configurations ended SIGNOFF PASS, and the
characterisation took 716 s, within its 15 minutes, as did every step and the whole run.
The two-core budget of the earlier runs added up the steps. The run of 3014310 added the
release-record step to the first row (3 s of its 6) and the enable flop's sign-off
faults to the last but one; its whole run includes the time between steps. The CI run
of the same commit on record took 4351 s and failed in the sign-off step, because the
kit's contour bench under the fault that exchanges the fit's smallest and largest angle
had not finished after its 20 minutes (under Fit: the bench now starts at the
characterised radius).

The clean-clone run of 00d5016 failed its unit-test step: ngspice ended with a
segmentation fault in ``tests/sides.test`` keep-search. The synthetic cells of the deck
and side-state tests delayed their inputs with T lines, and under valgrind ngspice-45's
T line reads freed memory from the second transient of a run on: a deck of one PWL
source, one line and two transients does so, and the same deck with one transient, or
with a resistor in place of the line, does not. Whether that read crashes depends on
the memory layout, which the environment moves: the test's deck crashed on each of 160
runs with HOME at an empty folder, as CI sets it, and on none of 40 with HOME=/root,
and the two logs part at the second transient's time steps. The synthetic cells now
delay with lossless LTRA lines of the same delay and impedance, which read no freed
memory under valgrind, and the unit tests pass with HOME at a missing folder. The team
and kit netlists have no transmission line. Whether this was the unit-test failure of
7bfa2c9 in CI, whose test is not known, cannot be told from that log.

Both clean-clone runs of 2026-12-21 shared the machine with the enable flop's
characterisation, so their times are not in the table. The run of 00d5016 (the
characterisation at nice 19) took 2736 s, with 1485 s for the sample and 960 s for the
sign-off step, in which the kit's faults took 436 s; both configurations ended SIGNOFF
PASS. The run of 4d93bd1 (the characterisation at the same priority as CI, stopped for
the last six minutes of the sign-off step) passed all 13 steps in 4720 s, with 2302 s
for the sample and 1834 s for the sign-off step, in which the kit's faults took 859 s
and the run under the kit's contour fault 14 minutes 4 seconds (23:50:01 to 00:04:05
UTC) of its 20.

In the run of 1642626 the
characterisation held 100 contours and 306 searches between grid points (grid
refinement), the kit check its 32 between-point searches, and the sign-off step seven
faults, of which the kit's contour fault alone took 1075 s. ``signoff run
signoff/team.toml`` and ``signoff run signoff/kit.toml`` both ended SIGNOFF PASS, with
contour_error 1.367 and 1.459 ps over 250 unseen points each and a kit median error of
5.20%. The characterisation of the sample took 35 minutes on two cores in the run of
d3cca84, against its budget of 10, and 1562 s on eight in the run of 1642626, which
stands on ``signoff/pending``.

In the run of 769f146 the characterisation counted 136.9 (dw_dfxtp_1) and 138.7
(sky130_fd_sc_hd__dfxtp_1) CPU seconds a contour. ``signoff run signoff/team.toml``
ended SIGNOFF OPEN with its one open item on the pending list (the Verilog model's
specify block), and ``signoff run signoff/kit.toml`` ended SIGNOFF PASS. The contour
bench found a worst unseen-point error of 1.341 ps on dw_dfxtp_1 and 1.482 ps on the
kit cell, over 90 unseen points each, and every fault was caught. The bench and the
fault that exchanges the fit's smallest and largest angle searched five unseen rays a
contour, so the sign-off step took 44 % longer even with both configurations at once.
