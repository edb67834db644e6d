==========================================
omslope design review, first release
==========================================

1. Findings
===========

The design review of the first-release plan raised the findings below. The table restates each finding in the project's terms: the failing case, its severity, the fix taken (or the reason there is none), and the test or run that covers it. A row whose test does not exist yet says so, and the gap is a row of ``signoff/pending``. Findings 11 to 14 concern the kicker, the pull-up compensation and rival B, and are entered with those parts.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - K to J at 50 pF on D-: the 1.5 kOhm pull-up raises D- on a 68 ns time constant before the loop acts, so the crossover exceeds 2.0 V, the skew exceeds 10 ns and tr/tf on D- falls under 0.8 at ss.
     - serious
     - None in this release. The rows stay binding, and the misses stay on the pending list until the pull-up compensation (guide section 2.4.2.2) is built.
     - ``bench/edges.sp`` rows ``crossover_kj``, ``skew`` and ``match_dm`` at 50, 100 and 350 pF, at tt, ss and ss at -40 C. They miss as predicted, and each miss is a row of ``signoff/pending`` with its value.
   * - 2
     - Skew at ss into 200 and 350 pF: the pull-up edge of D- starts at once, while the other edges wait 20 to 50 ns for SUM and the output gate.
     - serious
     - None in this release. The skew row stays binding until the kicker (guide section 2.4.1) is built.
     - ``bench/edges.sp`` rows ``skew`` and ``skew_cold`` (this library's 10 ns share of the 25 ns jitter to the next transition) and the dead-time figures of ``omslope.edges``, and the rows ``jitter_next`` and ``jitter_next_cold`` of ``bench/jitter.sp``, which miss at 50 pF with the same values. The driven edges take 60 to 128 ns to reach 10%, longer than the 20 to 50 ns estimated, and the skew misses at every load (pending, with values).
   * - 3
     - BIAS_EN_N high on the guide's BIAS: PBIAS1 floats to CNTR and BP3 conducts, so the disabled cell draws more current than the enabled one.
     - serious
     - BIAS pulls PBIAS1 to VDD (BP5) and NBIAS1 to VSS (BN2), opens the resistor string with BN5, and the CBIAS branch follows the mirrors off.
     - ``bench/bias.sp`` rows ``bias_off_current`` (1 uA) and ``bias_settle`` at tt, ss and ss at -40 C.
   * - 4
     - CI time: counting the LSBUF transients of Liberty, the sign-off logic and arc runs, the edge rows and the truth table gives more than CI's 60 minutes on two cores.
     - serious
     - The budget is counted in runs, not guessed. The first LSBUF issue measures one extracted transient and recounts, cutting grid points and loads before any check. See also case B1 below.
     - CI prints the ngspice runs that the project's own driver records in ``build/runs/ledger.tsv`` (those of the Liberty writer under ``make``; the tests keep theirs apart, and ``signoff`` runs its own), their total time and the cores used. The recount from the extracted LSBUF is in section 9.3 of the datasheet.
   * - 5
     - P_EN and N_EN_N swapped at an LSBUF show only in the high-impedance row, where P1 and N1 cancel in SUM and the pad can sit at a level that looks idle.
     - moderate
     - The high-impedance row is entered from J and from K, the pad is forced to 0 and to VDD and its current is measured. The fault patch swaps schematic and layout macro together.
     - The ``[[fault]]`` ``tests/faults/swap_enables.patch`` on the row ``hiz_leakage`` of ``bench/truth_table.sp``. ``signoff run`` catches it with about 25 mA of pad current, while the levels of the J, K and SE0 rows stay as they were.
   * - 6
     - A rival's stretch row cannot fail, so a void measurement passes CI.
     - moderate
     - Every rival figure also gets a binding row with wide physical bounds.
     - Added with each rival. Not built yet (pending ``plan:oms_lsbuf_starved`` and ``plan:oms_lsbuf_segmented``).
   * - 7
     - HV thresholds fall when hot, so an rppd string gives its slowest edge at ss and -40 C, not at 125 C.
     - moderate
     - The ss edge rows and the BIAS rows also run at -40 C, and the BIAS study compares rppd and rhigh at the four process and temperature extremes.
     - ``doc/bias_study.md`` (``make study``), and the ``*_cold`` rows of ``bench/bias.sp``.
   * - 8
     - 3.6 V puts more than the process specification's 3.3 V rating across the gates of the output stage and PREDRV.
     - moderate
     - The library is specified to 3.6 V as the kit's 3.3 V IO cells are, and the datasheet states that this lies above the rating.
     - The study's table of the largest device voltages at 3.6 V. Not built yet (pending ``plan:study``).
   * - 9
     - At ss and 3.0 V the drop across R1 and R4 falls to about 0.4 V, leaving the load device P11 a few millivolts behind its cascode.
     - moderate
     - P10 and N10 are sized for the ss case, cold and hot.
     - ``bench/headroom.sp`` on the schematic at ss, -40 C and 125 C, held above zero by ``tests/test_sizing.py`` (186 mV or more). The bench reads VDSAT by instance name, so its extracted version is pending (``plan:lsbuf_bench_extracted``).
   * - 10
     - The current-density rating is given at 105 C while ss runs at 125 C, and a contact carries only 0.3 mA and a via 0.4 mA.
     - moderate
     - The PAD path and the rail feeds carry enough cuts for the worst DC state, and the study reports densities and cut currents.
     - The LSBUF layout gives one contact and one via per finger on the PAD path and Metal4 rail buses (datasheet section 5.5, from the layout macro's wiring). The study's table from a run is pending (``plan:study``).
   * - 15
     - PAD current at ff: the edge takes about 105 ns, so 350 pF draws about 9.2 mA, 2.9 mA/um on a 3.2 um wire against 2 mA/um, and more for a driver whose current peaks late in the edge.
     - serious
     - DP and DM leave the block on 6.36 um of Metal3: the LSBUF's two PAD buses end in an exit bar across both halves, and the block pin lies over it. The block's power grid lands TopMetal1 straps on Metal5 straps over every LSBUF Metal4 bus. The block's current-density report takes the largest current of the transient, which is 9.35 mA at tt because the output current rings during the edge, not the 6.2 mA of the mean slope.
     - The row ``block_current_density`` of ``bench/current.sp`` with ``omslope.current_density`` at tt, ss and ff (datasheet section 7.4), with a hand calculation in ``tests/test_current_density.py``. At ff the PAD current peaks at 13.26 mA and the LSBUF's Metal3 PAD buses carry 1.18 times their rating, so the row is pending there.

2. Cases from the second reading of the plan
============================================

A second reading of the plan raised the cases below. Each is recorded with what was found and what was done.

B1. The CI budget is off by a factor of two
-------------------------------------------

The plan counts 134 LSBUF transients at 60 s each and states 67 minutes of one core, or 35 on two. The count gives 134 minutes of one core and 67 minutes on two, which exceeds CI's 60 minutes before layout, extraction, DRC, LVS and tests are added. The case holds. The edge and truth-table benches also simulate two LSBUF cells in each run, so the 60 s for one cell is itself optimistic.

A C-only extraction leaves every finger a device of its own, and that dominates the run time. The edges bench with two LSBUF cells of the first sizing (1,734 fingers each, every finger a device) and BIAS did not finish one transient at tt into 350 pF within 15 minutes of one core; it was stopped there. The same deck with each device as one multi-finger instance finished in 4.2 s. The netlist that ``signoff`` simulates is therefore the extraction with each group of equal parallel fingers merged into one device of ``m`` fingers (``python3 -m omslope.merge``, set as ``extracted`` in the configuration). Because the extraction holds no resistance, the fingers of a group share all four nets, and the merge keeps every capacitor. ``tests/test_merge.py`` runs the BIAS bench on the finger-level and the merged extraction and holds the currents, CNTR and the settling time within 0.5%; they agree within 0.01%. At first the Liberty of the LSBUF cells was to be characterised outside CI. It is now characterised inside CI: ``make liberty`` writes PREDRV and the reference LSBUF at tt, ss and ff from 123 ngspice runs on the merged netlists, ``signoff``'s ``liberty``, ``arcs`` and ``rebuilt`` checks compare the result with the committed files and with their own simulations, and the Liberty of the rival LSBUF cells comes with those cells (``plan:liberty_lsbuf``). No check is dropped to make the budget close. With the merged netlists, one edges transient of the extracted transmitter takes about 4 s, and section 9.3 of the datasheet gives the count and the measured CI time.

B2. Y symmetry lets a placer mirror an LSBUF against its BIAS
-------------------------------------------------------------

Mirror units on NBIAS1 and PBIAS1 are split between BIAS and the LSBUF cells. With a site of SYMMETRY X Y, a placer may flip one cell left to right, and with vertical gates its mirror units then have their sources on the other side from those of BIAS. Each cell still passes alone. The case holds.

The fix: every transistor is drawn with a vertical gate, ``oms_hv_site`` declares SYMMETRY X only, and every cell with mirror units (``oms_bias`` now, each LSBUF later) declares SYMMETRY X, so the only flip left is about the x axis, which keeps gate direction and source side. Fillers keep SYMMETRY X Y. ``tests/test_views.py`` holds the committed LEFs to this. The block's placement script ``block/block.tcl`` places every cell fixed in the orientations R0 and MX only.
