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
against twice the value, three doublings at most, else the contour fails by name. The
transient runs from the store edge through both data ramps and the relaxed time to
the output settling time (1 ns plus four reference clock-to-Q times).

Search
------

The whole trace of a contour runs in one ngspice process, inside the deck's
``.control`` loop, so the model load is paid once. The loop alters the two PWL
sources, runs the transient, classes the point and narrows a bracket between a
failing and a passing point.

- s0 is the least setup that passes with relaxed hold, and h0 the least hold that
  passes with relaxed setup.
- The boundary is then searched along seven rays from (s0, h0) at 45, 35, 55, 20, 70,
  10 and 80 degrees, a ray point being (s0 + r cos a, h0 + r sin a). The upper end of
  each ray bracket is where either coordinate reaches its relaxed value, which passes
  because the pass region is closed towards larger s and h.
- Two more searches, at 27 and 62 degrees, are never used by the fit.

A search starts from a seed where one exists: s0 and h0 from the neighbouring slew
pair, each ray from the product (s - s0)(h - h0) of the nearest ray already traced.
From the seed it steps outwards, doubling the step, until it has a bracket. It then
narrows the bracket with a secant on the push-out margin (Illinois variant) where both
ends have a margin, and by bisection where an end captured a wrong value. It stops
at 0.25 ps and fails by name after ceil(log2(W0 / 0.25 ps)) + 4 narrowing probes. A
search whose failing end was never simulated (the bracket closed on its assumed end)
fails as well. The contour point is the passing end of the bracket.

ngspice can abort a transient at a PWL corner with "timestep too small". The largest
time step is therefore set slightly off a round value (2.5 ps x 0.987654321), so that
no corner lands on the grid that ngspice steps along in quiet stretches. A deck that
still aborts is kept, and the trace is repeated once in a new deck at half the time
step. The record of the contour names the retried deck.

Fit
---

Where one product c = (s - s0)(h - h0) meets every traced ray within 0.5 ps, the
contour is the rectangular hyperbola with the mean c. Otherwise 1/r is interpolated in
angle by a natural cubic spline through the seven rays, and past the outer rays the
contour follows the hyperbola of the outer ray towards its asymptote. Along a straight
contour 1/r is a sum of sin a and cos a, and along a hyperbola it is smooth, so it bends
far less between rays than r or c do.

The form was chosen by comparing candidates on the 36 unseen points of the kit cell's
first trace at a 10 ps time step: a monotone (Fritsch-Carlson) interpolation of c
missed by up to 2.09 ps, of ln r by 2.18 ps, a natural spline of c by 2.98 ps and a
natural spline of 1/r by 1.19 ps. Those unseen points were therefore used to choose the
form. The contour bench of ``signoff`` searches the unseen rays again on its own
netlist and models.

Written pair
------------

The pair written to Liberty is the knee of the fitted contour, the point with the least
s + h, found on a 0.1 degree sweep. It is moved outwards along 45 degrees by the guard,
the worst unseen-point error of that contour plus 0.5 ps. Every pair inside the pass
region is safe for an analyser that checks setup and hold independently, and the knee
gives the narrowest data window of those pairs.

The written pair must be tight. Each contour gets a second deck with two direct runs:
the cell must pass at the written pair and fail at the pair moved inwards along 45
degrees by the guard plus 2 ps. An arc any of whose contours fails to trace, to fit or
this run is left out of the written library with the reason, and ``dogwatch write``
names it.

Time step
---------

The largest time step must be small enough that halving it moves no contour point by
more than 0.2 ps. ``tests/timestep.tcl`` traces chosen contours at the step and at half
of it and prints every move. On the kit cell, with CLK and D slews of 10 ps and 1.5 ns
and both edge pairs (44 points):

.. list-table::
   :header-rows: 1

   * - step
     - largest move at half the step
     - points past 0.2 ps
   * - 10 ps
     - 1.280 ps (rise_fall, 10 ps slews, 20 degrees)
     - most points of the 10 ps contours
   * - 2.5 ps
     - 0.266 ps (rise_fall, 1.5 ns slews, 10 degrees)
     - 3 of 44

At 10 ps the fast contours move by more than a picosecond, so the step is 2.5 ps. The
remaining misses lie on the contour with the slowest slews, where the search stop of
0.25 ps is of the same size as the move. The figure is not met and stands on
``signoff/pending``.

Runs
----

The committed libraries were made by ``dogwatch characterise`` with eight workers on an
eight-core machine that other runs shared, on 2026-12-20, with the code of the commit
that added them.

.. list-table::
   :header-rows: 1

   * - cell
     - contour decks
     - probes
     - probes per contour point
     - CPU seconds per contour
     - wall seconds
     - worst unseen-point error
   * - dw_dfxtp_1
     - 18 (+18 tightness, 4 clock-to-Q)
     - 1965
     - 9.9
     - 127
     - 688
     - 0.56 ps
   * - sky130_fd_sc_hd__dfxtp_1
     - 18 (+18 tightness, 4 clock-to-Q)
     - 2114
     - 10.7
     - 140
     - 694
     - 1.32 ps

A contour point costs ten probes on average, where the plan assumed eight, because the
searches for s0 and h0 start from a bracket of twice the relaxed time and narrow it by
bisection while the lower end captures a wrong value.

CI
--

The clean-clone run of ``.ci/run`` on commit 9be4e3e (2026-12-20, eight cores, empty
HOME) rebuilt both libraries byte for byte equal to the committed ones. Its sample
traced the same decks and probes as the table above, at 88 CPU seconds per contour for
dw_dfxtp_1 and 100 for the kit cell (466 and 495 s wall with eight workers).

.. list-table::
   :header-rows: 1

   * - step
     - seconds
   * - tools, pending list, ``signoff extract``
     - 2
   * - unit tests
     - 38
   * - characterise the CI sample (both cells)
     - 961
   * - ``dogwatch check`` on the rebuilt sample, the committed libraries and the kit
     - 13
   * - ``signoff run signoff/team.toml``
     - 326
   * - ``signoff run signoff/kit.toml`` (three faults)
     - 668
   * - whole run
     - 2008

The run used 87 CPU-minutes, so on two cores it cannot end within the 60 minutes that
the plan sets. The contour bench of that run found a worst unseen-point error of
1.142 ps on the kit cell and 0.664 ps on the team's, over 36 unseen points each.
