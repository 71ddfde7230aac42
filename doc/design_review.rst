Design review findings
======================

Findings DR1 to DR12 come from the design review of the plan that preceded any design work, as
recorded with the plan. Cases R1 to R4 come from a second reading of the plan and the specification
(issue 8), in which nothing was simulated. Each finding is listed with its failing case, the fix taken
into the plan, and the test or run that covers it. Where the covering test belongs to a part that is
not built yet, the part is named and the item stands in signoff/pending.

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
     - tests/checks/test_readback.py, which reads every GDS with both readers in CI.
   * - DR12
     - major
     - A pending row keyed ``ag:`` for a cell not in the configuration names no real item, and
       signoff refuses the list.
     - Configurations list only built cells; rows for unbuilt parts use the prefix ``brief:``.
     - Every CI run, which passes only when signoff accepts signoff/pending.
   * - R1
     - critical
     - Slices 0 to 2 with BIT_CAL_P = 1 and slice 3 with BIT_CAL_P = 0, all BIT_CAL_N = 1: on a
       falling DATA_IN, slice 3's GATE_N rises at once while slices 0 to 2 are still raising GATE_P,
       and the shared pad joins PMOS 0 to 2 with NMOS 3. The interlock acts only within a slice.
       Found by reading the plan; nothing was simulated, because no slice exists yet.
     - Not chosen yet. One way is to gate every turn-on with the off signals of all four slices,
       combined in the block, and to measure leg-to-leg dead time with unequal codes.
     - Not built yet: the slice and the block study (``brief:review:cross_leg_overlap``).
   * - R2
     - major
     - GATE_N's delay on a falling DATA_IN includes charging GATE_P's 40 fF through the interlock,
       but the Liberty table is indexed by GATE_N's own load and the plan does not say what GATE_P
       carries; screening may also pick BIT_CAL_N = 0, where GATE_P never waits.
     - Not chosen yet. One way is to characterise each slice arc with the other output at its leg
       load and with both values of the other calibration bit, and to state these loads.
     - Not built yet: slice characterisation (``brief:review:slice_arc_loads``).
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
