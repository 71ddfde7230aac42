Design review findings
======================

Findings DR1 to DR12 come from the design review of the plan that preceded any design work,
DR13 to DR17 from its review after the first cells, DR18 to DR22 from its review for the slice's
speed limits, as recorded with the plan, DR23 from the review of the slice's load index, and DR24
from a fault found in the slice's enable tables.
Cases R1 to R4 come from a second reading of the plan and the specification, in which nothing was
simulated. Each finding is listed with its failing case, the fix taken into the plan, and the test
or run that covers it. Where the covering test belongs to a part that is not built yet, the part is named and
the item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - critical
     - A slice relying on stack depth for break-before-make gave -33 to -76 ps of pull-up dead time
       with 40 fF on GATE_P and 16 fF on GATE_N, and -107 to -268 ps with a 2.5 ns DATA_IN ramp.
     - The slice interlocks its outputs through skewed sensing inverters, with a direct path for
       termination. Dead time is measured from 80 % (off) to 20 % (on) of VDD.
     - The locked dead-time rows of signoff/ag.limits.toml and benches/pdslice_deadtime.sp. Comes
       with ag_pdslice_2; pending as ``ag:spec:dead_time_pullup`` and ``ag:spec:dead_time_pulldown``.
   * - DR2
     - critical
     - Narrowing GATE_P's turn-off pull-up cut peak current by 14 % and drove the pull-up dead time
       from +38 ps to -1.3 ps, and the loop took the step.
     - A slice trial measures both dead times at tt and ff and is infeasible below the limit plus 2 ps.
     - A loop test with a recorded low-J trial at 2 ps dead time that must be rejected. Comes with
       ``aglo size`` (``brief:view:sizing``).
   * - DR3
     - critical
     - Generators writing straight into committed folders made ``[[rebuilt]]`` compare a file with
       itself and let a clean build overwrite a stale view.
     - Every view is written under build/views; ``make views`` copies them into lef/ and cdl/.
     - ``signoff run signoff/ag.toml`` (check rebuilt, lef and cdl today) and the empty
       ``git status --porcelain`` at the end of ``make check``.
   * - DR4
     - critical
     - A command fault relying on its build step failed in the clean copy, and a copied build/
       ran the original tree's code through absolute paths in the CMake cache.
     - Fault builds configure a fresh CMake folder inside the copy; ``make aglo`` removes a build
       folder whose cache names another tree.
     - ``signoff run signoff/ag.toml --only faults`` with the ``gds_unit`` fault, built by
       ``make draw`` in the copy.
   * - DR5
     - critical
     - 84 arc states at 7 × 7 points and three corners made 12,348 transients, 28 to 52 minutes on
       two cores against 10 budgeted.
     - Side states are screened at two points and only the slowest state of each arc gets the full
       grid, seven loads per deck; 15 minutes budgeted.
     - CI's printed step times. Comes with ``aglo characterise`` (``brief:study:characterise``).
   * - DR6
     - major
     - dls.toml listed only the slice but pointed at Liberty holding all eleven cells, and signoff
       failed Liberty on ten unlisted cells per corner.
     - ``aglo characterise`` also writes a slice-only dls_CORNER.lib.
     - ``signoff run signoff/dls.toml --only liberty``. Comes with the slice Liberty
       (``brief:view:dls_liberty``, ``brief:config:dls``).
   * - DR7
     - major
     - Each C++ fault needs builds in a clean and a patched copy, 10 to 18 minutes on two cores.
     - ccache with CCACHE_BASEDIR at the copy's root (set by the Makefile), single-target builds.
     - CI's printed time for ``signoff run``, faults included.
   * - DR8
     - major
     - A loop that read signoff's exit status scored crashes as infeasible trials and could end at
       its start point with both acceptance tests passing.
     - The loop reads report.json, stops on any error and needs a feasible start and feasible trials
       beyond it.
     - Loop tests with a stubbed error status and with a real violation at a bound. Comes with
       ``aglo size``.
   * - DR9
     - major
     - An edge window opening at the input's 50 % crossing measured C·VDD/2 on the ideal ramp bench,
       and the VSS source's sense was unchecked.
     - The window opens when the input leaves its rail by 1 % of VDD; each source's sense is
       converted by its own rule.
     - The hand-calculation bench on both rails and a unit waveform with current before the 50 %
       crossing. Comes with ``aglo measure`` (``brief:study:measure``).
   * - DR10
     - minor
     - 130 KiB of waveform per grid point, 1.5 GiB under build/, copied into every fault copy.
     - Waveforms are deleted once measured unless a debug option keeps them.
     - ``du -sh build`` printed by ``make check``. Waveforms come with ``aglo measure``.
   * - DR11
     - minor
     - A fresh virtual environment could not import klayout, so the readback check could not run.
     - The Makefile installs klayout 0.30.12, gdstk 1.0.2 and pytest 9.2.0 into build/venv.
     - tests/checks/test_readback.py, which reads the GDS of every cell listed in signoff/ag.toml
       with both readers in CI. A listed cell without its GDS or dump fails, as do the generated
       cases of tests/cases/bad_gds.py (a missing contact, a database unit off by 1000).
   * - DR12
     - major
     - A pending row keyed ``ag:`` for a cell not in the configuration names no real item, and
       signoff refuses the list.
     - Configurations list only built cells; rows for unbuilt parts use the prefix ``brief:``.
     - Every CI run, which passes only when signoff accepts signoff/pending.
   * - DR13
     - critical
     - A replica sized for the nominal 40 fF let slice 3's GATE_N rise 87 ps (tt) before slice 0's
       GATE_P, carrying 17 fF more wire, reached 80 %, at codes 0001/1000.
     - The slice states a maximum load of 60 fF on GATE_P and 24 fF on GATE_N, and its replicas
       cover that maximum. Slice 0 of the cross-leg bench carries it.
     - The cross-leg rows at codes 24 and 129 (benches/pdslice_crossleg.sp), met on the schematic
       (doc/pdslice.md); on the extracted slice once it is drawn (``ag:spec:cross_leg_*``).
   * - DR14
     - major
     - On the 2.5 ns edge 1 mV of threshold offset between slices costs 3.5 ps, and identical
       extracted slices on one ideal source show no offset at all.
     - The replica wait carries a margin for the offset, and two locked rows repeat the worst
       pairs over 30 mismatch samples at tt.
     - cross_leg_dead_time_pullup_mismatch and cross_leg_dead_time_pulldown_mismatch, run on the
       schematic by ``signoff sim signoff/slice_schematic.toml crossleg --schematic``.
   * - DR15
     - major
     - Weakening GATE_P's turn-off by 25 % delays it about 68 ps at tt, which a trial judged on the
       single-slice bench alone would accept.
     - Replica devices follow their drivers by fixed ratios in src/cells/pdslice.cpp, and a slice
       trial runs the cross-leg bench too.
     - The ratios: ``slice_replicas_follow_the_drivers`` in tests/unit/test_cells.cpp. The loop
       test comes with ``aglo size`` (``brief:review:sizing_cross_leg``).
   * - DR16
     - major
     - sg13g2_o21ai_1 is drawn at L = 0.15 um, so four of them are about 22 % weaker in the pull-up
       than ag_o21ai_4 at equal width.
     - Equal drive means equal on-current; the descriptions record the kit cell's gate length.
     - ``kit_reference_read`` and ``make equal-drive`` (doc/cells.md), where ag_o21ai_4 is sized
       for equal on-current.
   * - DR17
     - minor
     - Replicas driven by DATA_IN alone switch two stages in every slice in receive mode.
     - The replicas are gated by run (GLOBAL_EN & !ODT_EN), and their gated state reads "other
       side on".
     - benches/pdslice_receive.sp at tt (doc/pdslice.md); the block study's receive-mode row later.
   * - DR18
     - critical
     - One NAND of DATA_IN and run ahead of the two skewed input stages gives a 199 to 413 ps edge
       at ff on the 2.5 ns ramp, so a 50 mV skew behind it buys 13 to 25 ps against a mismatch
       spread of 54 ps.
     - The skewed stages are themselves the gating gates (DATA_IN with run), the calibration bits
       act after them, and each replica takes its input from the stage of the side it copies.
     - The locked fast-corner mismatch rows on the 2.5 ns edge and the block study's receive-mode
       peak current. Comes with the next slice circuit; the current slice has no skewed stages
       (``brief:review:skewed_stages``).
   * - DR19
     - major
     - A slice at 40 fF waiting for a replica of the turn-off at 60 fF loses 121 ps at ss, and with
       sensing and drive to 20 % about 138 ps of the window before any margin.
     - The dead-time maximum is 150 ps and the turn-on maximum 400 ps on the fast edge, with the
       maximum load kept at 60 fF and 24 fF.
     - The locked rows turn_on_pullup, turn_on_pulldown, dead_time_pullup_max,
       dead_time_pulldown_max and their cross-leg twins, printed by benches/pdslice_deadtime.sp and
       benches/pdslice_crossleg.sp and run by ``signoff run signoff/ag.toml`` at every corner. The
       current slice misses them (``ag:spec:*`` rows in signoff/pending).
   * - DR20
     - critical
     - The fast-corner mismatch rows add 180 runs of four slices, about 38 minutes on two cores at
       the first slice's cost with a 1 ps step ceiling.
     - The decks take breakpoints at the ramp's corners in place of the step ceiling and end their
       windows once the last gate has settled, checked against 1 ps runs.
     - The comparison with 1 ps runs in doc/pdslice.md, the step times that ``make check`` prints,
       and the clean-clone run on two cores in the closing note of each slice issue
       (``brief:ci:total_time`` while the line is missed).
   * - DR21
     - major
     - A trial at 198 ps of turn-on at tt, inside a 10 % delay allowance, is about 315 ps at ss, and
       the loop ran no ss bench, so it could buy a gentler turn-on past the maximum.
     - A slice trial also runs the single-slice bench at ss and the cross-leg bench at 255, 24 and
       129 at tt, ff and ss, and a trial above a maximum less 2 ps is infeasible.
     - A loop test that rejects a recorded trial above the maximum. Comes with ``aglo size``
       (``brief:review:sizing_speed_rows``).
   * - DR22
     - major
     - In every mismatch run of the first slice the least pull-up dead time fell at 1111/1111,
       which the fast-corner rows did not run.
     - The fast-corner mismatch rows run all codes set and the worst unequal pair.
     - cross_leg_dead_time_pullup_mismatch_fast and cross_leg_dead_time_pulldown_mismatch_fast in
       signoff/ag.limits.toml, run by ``signoff run signoff/ag.toml`` in CI.
   * - DR23
     - major
     - Tables indexed beyond a 40/16 fF fixture: OpenSTA 347 ps, ngspice 259 ps. Review: held
       nominal load optimistic; index-point checks cannot fail.
     - Total pin load; other output at its greatest.
     - slice_liberty rows at off-index points; a ``tool:`` row.
   * - DR24
     - minor
     - GLOBAL_EN to GATE_N fall_transition held the slowest-delay state: 428.0 ps against 452.2 ps
       with BIT_CAL_P low (typ, 16 fF).
     - Fewest states near the greatest delay and transition of both edges.
     - slice_enable row; screening unit cases.
   * - R1
     - critical
     - Slices 0 to 2 with BIT_CAL_P = 1 and slice 3 with BIT_CAL_P = 0, all BIT_CAL_N = 1: on a
       falling DATA_IN, slice 3's GATE_N rises at once while slices 0 to 2 are still raising GATE_P,
       and the shared pad joins PMOS 0 to 2 with NMOS 3. The interlock acts only within a slice.
       Found by reading the plan; nothing was simulated, because no slice exists yet.
     - Each turn-on also waits for a gated replica of the other side's turn-off in the slowest
       slice (DR13, DR14), because the slice's ports cannot carry another slice's state.
     - Closed by the cross-leg rows of signoff/ag.limits.toml (benches/pdslice_crossleg.sp),
       met on the schematic; they stand pending until the slice is drawn and extracted.
   * - R2
     - major
     - GATE_N's delay on a falling DATA_IN includes charging GATE_P's 40 fF through the interlock,
       but the Liberty table is indexed by GATE_N's own load and the plan does not say what GATE_P
       carries; screening may also pick BIT_CAL_N = 0, where GATE_P never waits.
     - Each slice arc runs with the other output at its greatest leg load and with both values of
       the other calibration bit, and the Liberty header states the loads.
     - doc/characterise.md, The slice, and the bench slice_liberty of signoff/ag.toml.
   * - R3
     - major
     - The kit copy of the block maps only the slice's function, with no interlock, so our block is
       slower to GATE_N by construction and the pending row for that figure could never clear
       without removing the break-before-make that the specification requires.
     - Not chosen yet. One way is to build the kit copy with the same interlock from kit gates and
       hold it to the same dead-time rows.
     - Not built yet: the kit copy and the block study (``brief:review:kit_copy_interlock``).
   * - R4
     - major
     - ag_nand3_4 against one sg13g2_nand3_1 at the same load compares four times the device width
       with one: ours looks far faster and far noisier than four kit cells in parallel would.
     - The comparison is with kit cells of the same function paralleled to the same total drive;
       cells/ag_nand3_4.json states it as ``kit_reference`` (four sg13g2_nand3_1).
     - Not built yet: the score bench (``brief:review:equal_drive``).

Review of the drawn cells
-------------------------

Findings R5 to R10 come from a design review of the four drawn cells and of the changes they make to
the plan's layout style (doc/cells.md), made from the requirements and the changed plan alone.
OpenROAD's ``pin_access`` was run on the committed LEF, ngspice at tt and ff on capacitance-only Magic
extractions of the built GDS against the kit's netlists, and ``aglo draw`` over every sizing
parameter. The electromigration and resistance figures were reasoned, not run. The decks and logs of
those ngspice runs were not kept, so the current figures of R6 and R8 cannot be rerun as written.
Those of R6 were measured again with benches/equal_drive.py, which is committed (doc/cells.md).

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R5
     - critical
     - ag_a21oi_4, drawn with a shared PMOS node, had input rows 0.16 um tall. A Via1 needs a
       Metal1 landing of 0.21 by 0.29 um, and ``pin_access`` stopped with DRT-0073 (no access point)
       on A1 and A2 in every orientation. The pin test only counted covered track points, so it
       passed.
     - ag_a21oi_4 splits its pull-up and has 0.21 um rows. The pin test now requires a Via1 landing
       centred on a Metal2 track in some RECT of every signal pin, and ag_nand3_4 places its devices
       so that its C landing holds one.
     - tests/checks/test_pins.py (``test_signal_pins_take_a_via`` and its window cases) and
       tests/checks/test_pin_access.py, which runs ``pin_access`` on every listed cell in rows facing
       north and flipped. Given the earlier ag_a21oi_4 LEF (tests/cases/ag_a21oi_4_r5.lef) both fail:
       ``test_r5_lef_fails`` sees DRT-0073 on A1 and ``test_r5_lef_has_no_landing`` finds no landing
       on A1 and A2.
   * - R6
     - major
     - ag_o21ai_4's split pull-down doubles B1: 9.0 um of PMOS against 4.48 um for four
       sg13g2_o21ai_1 (which are drawn at L = 0.15 um). With B1 falling and A1 = A2 = 1 at tt the
       peak VDD current was 1.94 mA against 0.83 mA, and B1 takes 37.4 fC per edge against A1's
       18.0 fC. ag_a21oi_4's split now doubles B1 the same way.
     - B1's fingers where B1 alone joins Y to the rail carry drive 4 under a diffusion notch
       (0.30 um NMOS in ag_a21oi_4, 0.37 um PMOS in ag_o21ai_4), and B1's widths are sizing
       parameters of their own (``b1_shunt_um``, ``b1_series_um``). Those arcs now match the kit
       reference within 2 %. The states with both A inputs on stay 1.42 and 1.47 times noisier
       (doc/cells.md), and B1's input capacitance 1.6 to 2.0 times.
     - ``make equal-drive`` (benches/equal_drive.py, reports/equal_drive.md); unit tests
       ``cdl_shunt_widths``, ``drawn_finger_widths``, ``contacts_clear_of_notches`` and
       ``narrow_shunt_refused``. The remaining figures stand as ``brief:review:b1_doubled`` and
       ``brief:review:b1_input_cap``.
   * - R7
     - major
     - The sizing ranges in cells/*.json could not be drawn: ag_nand3_4 failed at wn_um 0.66 and
       wp_um 0.68 inside its declared ranges, and the five-finger cells could not move wn_um at all.
       A failed draw is neither a DRC marker nor a mismatch, so the plan's loop would stop or never
       move.
     - Ranges are set to what the generators draw. The first fix tested only the ends of each
       range, and ag_nand3_4 still failed at (wn_um, wp_um) = (0.70, 0.72), (0.70, 0.74) and
       (0.72, 0.72), with an internal error instead of a sizing message. Its wp_um now starts at
       0.76 um, and the generator names both parameters when the VDD contacts have no room. The
       loop's handling of a failed draw is left to ``aglo size``.
     - tests/unit/test_cells.cpp ``every_grid_point_draws`` (every point of every declared grid)
       and the refusal tests one 5 nm step past each limit; the loop comes with ``aglo size``.
   * - R8
     - major
     - ag_a21oi_4 with a shared node needed a 1.03 um PMOS finger, 15 % over four times the kit's
       drive-1 cell, and gave 14 to 27 % more peak VDD current than two sg13g2_a21oi_2 for at most
       7 % less delay.
     - The split pull-up of R5 brings the A1 and A2 PMOS to 4.5 um per input (1.0 times), but it
       doubles B1 in the pull-up, which is R6.
     - Reopened under ``brief:review:b1_doubled``: the split cell's B1 falling with A1 = A2 = 0 is
       1.47 times the reference's peak (``make equal-drive``).
   * - R9
     - minor
     - The drive definition has no tolerance: ag_nand3_4's PMOS is 3.6 % short of four times the
       kit's, ag_nor3_4's NMOS 4 % over, and the kit's o21ai_1 is drawn at L = 0.15 um, so equal
       widths at 0.13 um are not equal strength.
     - Not fixed yet. A tolerance measured on current, not width, belongs in the plan.
     - ``brief:review:drive_tolerance``.
   * - R10
     - minor
     - ``kit_reference`` in the descriptions is read by nothing, so a wrong cell name or parallel
       count would pass the build.
     - ``aglo`` reads ``kit_reference`` with the kit cell's gate length and refuses a missing or
       non-positive entry; the equal-drive bench builds its reference from it.
     - tests/unit/test_cells.cpp ``kit_reference_read`` (each reference is a kit cell whose drive
       times the count is the cell's) and ``kit_reference_refused``. The score bench for the
       other cells stays ``brief:review:equal_drive``.

Repairs after the first cells
-----------------------------

Findings R11 to R15 come from a reading of the landed checks and documents after the four cells
were drawn. Each was confirmed by running the check on a bad input before it was repaired.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R11
     - major
     - The readback, template and pin access checks had only seen good input, and readback read
       whatever GDS lay in build/gds, so a listed cell whose GDS was missing passed.
     - Each check is a function that returns its findings, and runs over the cells listed in
       signoff/ag.toml. A missing GDS, dump or LEF is a finding.
     - Generated bad cases in tests/cases (``bad_gds.py``: a missing contact, a unit off by 1000, a
       cut file; ``template_edge.py``: each template edge moved by 10 nm), the R5 LEF, and the
       tests that assert a failure on each in tests/checks.
   * - R12
     - minor
     - Refusal tests sat far past the limits (ag_nand3_4's wp_um refused at 1.085 um but was
       tested at 1.24 um), so a limit could drift without a test noticing.
     - Each refusal test gives the last value that draws and the first that does not, one 5 nm
       step apart.
     - tests/unit/test_cells.cpp ``wide_pmos_refused``, ``wide_nmos_refused``,
       ``narrow_pmos_refused``, ``nor_too_wide_refused``, ``narrow_shunt_refused`` and the range
       tests of the descriptions.
   * - R13
     - minor
     - Checks that take the greatest or least of several shapes (pin extents, band edges, the
       narrowest finger beside a contact) were never given unequal values in both orders.
     - Tests give each such reduction unequal values in both orders.
     - tests/checks/test_pins.py (two-RECT pins in both orders), test_template.py
       (``test_nearest_bottom``, ``test_nearest_top``), tests/unit/test_cells.cpp
       (``contacts_clear_of_notches``, ``drawn_finger_widths``).
   * - R14
     - minor
     - The rail and tap heights of doc/template.md could change without a test noticing, and the
       row height and site were typed into the code.
     - The template check compares every edge of every item with doc/template.md, and the row
       height and site are read from the kit's CoreSite.
     - tests/checks/test_template.py (``test_moved_table_number_fails``,
       ``test_moved_cell_edge_fails``); tests/unit/test_kit.cpp and test_layout.cpp for the
       CoreSite.
   * - R15
     - minor
     - doc/template.md said its numbers hold for 63 of the kit's 78 logic cells, with no script or
       run behind the figure. The committed survey counts 50 cells that match every band and 67
       whose bands sit at the table's heights.
     - doc/template.md states both counts and the command that made them.
     - ``test_survey_counts_in_document`` in tests/checks/test_template.py.

Review of the slice at schematic level
--------------------------------------

Findings S1 to S12 come from a design review of ag_pdslice_2's schematic and of a proposed layout
style, made from the requirements, the plan and the project's files alone. ngspice was run on the
schematic with the project's slice benches, with mismatch seeds set by ``.option seed``, and the
kit's DRC deck on test columns of the proposed layout; OpenROAD was run with a copy of
block/flow.tcl on a stand-in slice LEF. Those decks and scripts were not kept. The figures of S1
after its fix, and of S2, come from the commands named.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - S1
     - critical
     - The replicas were a quarter of the driver into a capacitor that also scaled with the
       driver, so their delay did not follow the driver's. At gp_wp 2.0, gn_wn 0.8, gp_wn 2.8 and
       gn_wp 3.2 um, inside the declared ranges, the cross-leg pull-down at code 129 on the 2.5 ns
       edge was -72.7 ps at ff and -35.0 ps at tt.
     - Each replica is a quarter copy of its driver's turn-off, the opposing stack included, into
       a fixed capacitor of a quarter of the stated maximum load. With a 15 fF capacitor (before S3) and the same sizing, the least
       cross-leg dead times became 75.6 ps (pull-up) and 95.5 ps (pull-down) at ff
       (``signoff sim signoff/slice_schematic.toml crossleg --schematic --samples 0`` on a copy
       with that sizing file, codes 24 and 129, both slews, three corners).
     - ``slice_replicas_follow_the_drivers`` in tests/unit/test_cells.cpp; the sizing loop's
       cross-leg trials (``brief:review:sizing_cross_leg``).
   * - S2
     - critical
     - The locked mismatch rows run at tt only. At ff over 30 samples on the 2.5 ns edge, the
       earlier replica gave a least pull-down of -6.0 ps (code 129, seed 15).
     - Not fixed in the locked rows, which only the lock's owner can change. The ff mismatch
       figure of the present schematic is in doc/pdslice.md.
     - ``brief:review:ff_mismatch``.
   * - S3
     - major
     - Outside the three corners, ff at 1.32 V and 125 C gave the least pull-up of 49.4 ps
       (code 24, 2.5 ns edge) with the first replica. With the quarter-copy replica of S1 and a
       15 fF capacitor, 30 mismatch samples each of codes 126 and 129 there gave -24.8 ps, and 4 of
       60 fell below 5 ps.
     - GATE_P's replica capacitor is 2.2 um (about 21 fF), some 35 % over a quarter of 60 fF. The
       same samples then gave at least 55.4 ps pull-up and 66.7 ps pull-down; the pad crowbar
       still reads about 8 fC there, mostly leakage (S7).
     - ``signoff sim signoff/slice_schematic.toml crossleg --schematic --corner fast_1p32V_125C
       --samples 30 --at codes=126,129 --at data_slew=2.5074n`` (a corner of that configuration
       only); no locked row covers it.
   * - S4
     - minor
     - Leaving termination with DATA_IN low dips GATE_N to 7 % of VDD for 210 to 278 ps at tt,
       because the force terms release before the gated replicas let the drive terms through.
     - Not fixed yet: hold each force term until its interlock has released.
     - ``brief:review:mode_change_glitch``.
   * - S5
     - minor
     - In receive mode a DATA_IN edge still draws a peak supply current through the gate overlap
       of the drivers' DATA_IN devices (134 uA at tt with 100 ps edges, benches/pdslice_receive.sp).
     - Not fixed yet: gate DATA_IN with run ahead of the drivers, on the data path.
     - ``brief:review:receive_current``.
   * - S6
     - minor
     - Mode changes pass through the 0.42 and 0.60 um static devices: GATE_P reaches 80 % 684 ps
       after GLOBAL_EN falls at tt, against 196 ps after a data edge.
     - Not fixed yet; the static stages can be widened once the layout's width is known.
     - ``brief:review:mode_change_speed``.
   * - S7
     - minor
     - The crowbar measure counts the off device's leakage: 1.4 fC at tt, 1.32 V and 125 C with
       dead times of at least 49 ps. At the locked corners it stays at or below 0.16 fC.
     - Not fixed yet: subtract the leakage floor measured before the edge.
     - ``brief:review:crowbar_leakage``.
   * - S8
     - critical
     - The proposed layout (all nets on Metal1 channel tracks between the device rows, poly output
       straps) needs 6 to 7 tracks at the best stage order found, and two more for the strap ends.
       The row holds r tracks only for NMOS plus PMOS finger heights up to 2.72 - 0.34 r um.
     - Not drawn. The plan that followed, with Metal2 inside the slice, was withdrawn after its
       own review (L1 to L7).
     - ``brief:review:slice_layout_style``.
   * - S9
     - major
     - At full finger height the start-point sizing needs 44 gate columns, at least 22.4 um at
       the 0.51 um pitch, against the plan's 13 to 15 um, and so the block's 16 to 18 um.
     - The slice's width and the block's follow from the layout once drawn.
     - ``brief:cell:ag_pdslice_2``, ``brief:block:driver_logic_segmented``.
   * - S10
     - major
     - A poly output strap at the 0.51 um gate pitch breaks Gat.b (18 markers), still 8 at 0.395 um
       from each gate centre; it is clean at 0.48 um, so each output column costs 0.45 um. A
       through track on a strap's end row merges with the drain's Metal1, a short only LVS sees.
     - No poly straps in the next plan.
     - ``brief:review:slice_layout_style``.
   * - S11
     - minor
     - Two full-width horizontal Metal2 lines across a stand-in slice in four rows still routed with
       no violation, but a Metal2 line 0.39 um from a pin row stopped the router with DRT-0073.
       Fourteen vertical Metal2 jumpers as OBS routed cleanly.
     - Any Metal2 in a cell keeps at least 0.41 um from a pin's Via1 landing.
     - ``brief:review:slice_layout_style``.
   * - S12
     - informational
     - A poly strap of 103 to 140 ohm would add 1 to 2 ps to GATE_P's rise.
     - None needed.
     - None.

The review also reported ag_a21oi_4's GDS as 11.52 um wide. That is the extent of its NWell, which
stands 0.24 um past each side of the 11.04 um cell boundary (doc/template.md), not a wrong width.

Review of the slice's layout plan
---------------------------------

Findings L1 to L7 come from a design review of the layout plan in doc/pdslice.md, made from the
requirements and the project's files alone. The kit's DRC deck (run_drc.py without density) was run
on generated test strips and via cases, every order of the slice's stages was searched for track
density, and OpenROAD was run with a copy of block/flow.tcl on a stand-in slice LEF in four rows.
Those scripts were not kept.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - critical
     - Four channel tracks on the 0.42 um Metal1 grid do not fit 0.56 um NMOS and 0.80 um PMOS
       fingers (Cnt.j, Gat.c and Gat.f markers); the finger budget is 2.80 - 0.42 r um, so four
       tracks leave 1.12 um. Three tracks with 0.56 and 0.80 um, or four with 0.56 and 0.56 um,
       were clean.
     - The plan is withdrawn; the next plan states its budget with this formula.
     - ``brief:review:slice_layout_style``.
   * - L2
     - critical
     - Four tracks cannot carry the nets: the best stage order needs 4 between stages with pins
       left free, 5 with pins at the ends, and 6 counting the nets inside gate_p and gate_n.
     - Another style (L6), or at least six tracks.
     - ``brief:review:slice_layout_style``.
   * - L3
     - major
     - Via1 and Metal2 limit an in-cell router: a Via1 landing beside a track at 0.34 um pitch breaks
       M1.b, vias of two nets in one column on neighbouring tracks break M2.b, a Metal2 jumper
       between neighbouring tracks breaks M2.d, and 0.16 by 0.26 um pads break M1.d.
     - The router keeps the 0.42 um pitch, Metal2 segments of at least 0.72 um, and Metal1 pads of
       at least 0.09 um2.
     - ``brief:review:slice_layout_style``.
   * - L4
     - major
     - Drains at the 0.51 um gate pitch drift against 0.48 um Metal2 columns; 9 of 16 offsets
       are too far off a column for a via on a 0.26 um pad.
     - Internal Metal2 on the gate grid, the 0.48 um grid for pins only.
     - ``brief:review:slice_layout_style``.
   * - L5
     - major
     - A 42.24 um stand-in slice routed in the four-row block with no violation, but the die was
       48.48 um wide against the plan's 16 to 18 um, and OUT became a daisy chain of 7.5 to 20.1 um
       to the four rows.
     - Pre-route the OUT corridor and fix the slices; state the block's real width.
     - ``brief:block:driver_logic_segmented``.
   * - L6
     - major
     - A static section and a driver section in one row need 5 and 9 tracks.
     - Not measured: static gates and drivers as separate template cells wired by the block router,
       as the kit-gate copy will be.
     - ``brief:review:slice_layout_style``.
   * - L7
     - minor
     - The plan's 66 columns do not follow from its rule: shared gates make gate_p 16 columns and
       gate_n 12, about 68 in all, some 34.7 um before diffusion breaks.
     - The next plan states its counting rule.
     - ``brief:review:slice_layout_style``.

Review of the slice's leaf layout
---------------------------------

Findings P1 to P8 come from a design review of the third layout plan (leaves joined on Metal2 and
Metal3), made from the requirements, the plan and the project's files while the generator was being
written. The kit's DRC deck (run_drc.py without density) was run on generated leaf strips and via
cases, and leaf orders were searched for Metal3 track density on a model of the plan's leaves. The
review did not run OpenROAD, LVS, PEX or ngspice, and did not build the generator. Its scripts were
not kept. P9 was found by the routed check in library_block and P10 by the sizing test that came
with the generator.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - P1
     - major
     - In the best modelled order only 27 of 101 Metal2 tracks crossed the row free of stubs, and
       GLOBAL_EN and BIT_CAL_N had no Metal1 landing with a free Metal2 path to a row edge.
     - Every port keeps one landing on the block's Metal2 grid with no Metal2 of the slice within
       0.41 um over the whole row height.
     - test_pins.py (a landing on a Metal2 track on every signal pin), test_pin_access.py
       (OpenROAD's pin access on the slice's LEF), and the routed check of library_block.
   * - P2
     - major
     - The plan's 44 um did not follow from its own rules, which give about 49 um; the first gate of
       each leaf stands 0.39 um from the output column.
     - The size is stated as drawn (57.12 um at the start point) with its counting in doc/pdslice.md.
       Mirroring leaves to share rail diffusions is not done.
     - ``brief:review:slice_width``.
   * - P3
     - major
     - sp_wn up to 1.0 um was one NMOS finger over 0.96 um, and the p_replica leaf needed 1.60 um of
       fingers at gp_wn 2.8 and gp_wp 3.6 against 1.55 um for three gate rows.
     - sp_wn's greatest value is 0.8 um; p_replica is two leaves.
     - test_slice_layout.cpp, slice_draws_at_sizing_extremes.
   * - P4
     - minor
     - A one-column gate row (0.26 by 0.21 um) breaks M1.d and, with a via, V1.c1; an NMOS-only leaf
       has no bus a Via1 fits on.
     - Gate rows grow to 0.43 um and around each landing; every leaf with an output draws a PMOS bus.
     - drc on the drawn slice (`signoff run`).
   * - P5
     - minor
     - The stub rule "extents in y overlap" misses two stubs in one column less than 0.21 um apart
       in y, and a Metal3 segment of 0.70 um breaks M3.d.
     - Stubs keep 0.41 um in x where their extents come within Mn.b in y; segments are at least
       0.72 um long.
     - drc on the drawn slice.
   * - P6
     - minor
     - A hand-written leaf order needs 10 Metal3 tracks; searched orders need 7 to 8.
     - The leaf order in the description was found by a search; a net that finds no track stops
       the generator.
     - test_slice_layout.cpp, nine_nets_across_need_a_ninth_track and eight_nets_across_fit.
   * - P7
     - minor
     - The circuit changes add 1.0 and 1.2 um of gate to run and run_b and 1.2 um to p_force, and
       the split PMOS chains hold GATE_P high through two 0.6 um devices in series when BIT_CAL_P is
       low, about 40 % weaker by estimate. Not simulated in the review.
     - The schematic benches are rerun on the changed schematic (doc/pdslice.md). No bench swings the
       pad in receive mode yet.
     - ``brief:review:hold_strength``.
   * - P8
     - informational
     - The budget formula, one-row fingers, the via stack and chain copies off the 5 nm grid held;
       doc/template.md still said that no Metal2 is used inside cells.
     - doc/template.md names the slice's Metal2 and Metal3.
     - None.
   * - P9
     - major
     - library_block's routed check failed with four M2.b errors: the power grid's via stack on a
       rail has a Metal2 pad 0.145 um into the row, and slice stubs ended 0.275 um (one 0.21 um)
       from the row's edges.
     - All Metal2 of the slice keeps 0.355 um from the row's edges; the Metal3 tracks move off the
       0.42 um grid to fit eight between those clearances, the outermost reached on side-capped pads.
     - The routed check of library_block in `signoff run signoff/ag.toml`.
   * - P10
     - major
     - At gn_wn 0.8 um the quarter-scale n_replica NMOS finger is 0.2 um, too narrow for a contact
       beside it; at sp_wp 1.4 um p_sense's PMOS did not fit two gate rows with its NMOS.
     - gn_wn's least value is 1.2 um; p_sense's parallel PMOS devices are two fingers each.
     - test_slice_layout.cpp, slice_draws_at_sizing_extremes.
