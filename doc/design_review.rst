==========================================
omslope design review, first release
==========================================

1. Findings
===========

The design reviews of the plan raised findings 1 to 15, and the review of the repairs that the third review asked for raised findings 16 to 20. The third review itself tried the views as a block designer would (rows V1 to V7) and fed crafted inputs to the project's own checks (rows C1 to C7). The table restates each finding in the project's terms: the failing case, its severity, the fix taken (or the reason there is none), and the test or run that covers it. A row whose test does not exist yet says so, and the gap is a row of ``signoff/pending``. Findings 11 to 14 concern the kicker, the pull-up compensation and rival B, and are entered with those parts.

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
     - The LSBUF layout gives one contact and one via per finger on the PAD path and Metal4 rail buses (datasheet section 5.5, from the layout macro's wiring). The study's table from a run is pending (``plan:study``). The process specification gives no rating and no derating at 125 C, so the rows at 125 C use the 105 C ratings and say so (row C4).
   * - 15
     - PAD current at ff: the edge takes about 105 ns, so 350 pF draws about 9.2 mA, 2.9 mA/um on a 3.2 um wire against 2 mA/um, and more for a driver whose current peaks late in the edge.
     - serious
     - DP and DM leave the block on 6.36 um of Metal3: the LSBUF's two PAD buses end in an exit bar across both halves, and the block pin lies over it. The block's power grid lands TopMetal1 straps on Metal5 straps over every LSBUF Metal4 bus. The block's current-density report takes the largest current of the transient, which is 9.35 mA at tt because the output current rings during the edge, not the 6.2 mA of the mean slope.
     - The row ``block_current_density`` of ``bench/current.sp`` with ``omslope.current_density`` at tt, ss and ff (datasheet section 7.4), with a hand calculation in ``tests/test_current_density.py``. In the first release the PAD current peaked at 13.26 mA at ff and the LSBUF's Metal3 PAD buses carried 1.18 times their rating. After the corner repair (RD and C1 of 1.05 pF) it peaks at 9.98 mA and the row passes at 0.891.
   * - V1
     - OpenSTA's ``report_power`` stops with "unsupported table axes" on any netlist that holds PREDRV or the LSBUF, because the power templates index by ``input_net_transition``.
     - serious
     - The power templates index by ``input_transition_time``. Each LSBUF event's energy is the internal power of its enable input, because OpenSTA counted energy on the inout PAD twice (1.53 times the hand figure).
     - ``tests/test_power.py`` runs ``report_power -instances`` on the block at tt and holds the internal, switching and leakage power of each instance to its own hand figure within 25% (datasheet section 7.5).
   * - V2
     - In a Verilog simulator a J to K change of the LSBUF model moves PAD 2.2 ns after the data edge, the first enable's disable time, because the enables arrive about 0.1 ns apart through PREDRV.
     - serious
     - The LSBUF model drives PAD through a ``bufif1`` to 1 on P_EN and a ``bufif0`` to 0 on N_EN_N with the Liberty's enable and disable delays, which ``python3 -m omslope.specify`` writes. The plain specify paths stay, with a turn-off value.
     - ``tests/test_verilog.py``: the block netlist through Z, J, K, SE0, J and Z, and one LSBUF with its enables at once and 0.1 ns apart in both orders, each PAD change within 1 ns of the Liberty tables; a model patched to drive at the disable time fails. Without ``-gspecify`` the PREDRV model has no delay, a listed miss.
   * - V3
     - iverilog and ``yosys hierarchy -check`` reject the block netlist: no model of ``oms_bias``, and no supply ports in the models.
     - serious
     - Models of BIAS and the fillers, and ``VDD`` and ``VSS`` ports under ``USE_POWER_PINS`` in every model. ``make verilog`` rebuilds all five, and ``[[rebuilt]]`` holds them.
     - ``tests/test_verilog.py``: the block elaborates in iverilog and Yosys with the define and fails without it or without the BIAS model; each model elaborates alone either way.
   * - V4
     - PREDRV switches at 1.63 V at tt, so a 1.2 V core flip-flop on DAT_P drives the line low, while STA shows the path met and no view states the 3.3 V levels.
     - serious
     - ``input_voltage`` and ``output_voltage`` groups on every signal pin, ``cmos_3v3`` (0.3 and 0.7 VDD) on the inputs of PREDRV and BIAS and ``rail_3v3`` (0.1 and 0.9 VDD) on the LSBUF's enables. The writer measures every input threshold at each corner and stops when one lies outside its levels. The datasheet says that the library has no level shifter.
     - ``tests/test_characterise.py`` and ``tests/test_liberty.py``: thresholds just past each level fail, a missing or garbled threshold fails, and the tt thresholds of PREDRV agree with a square-law estimate within 60 mV. Datasheet section 7.5 gives the thresholds.
   * - V5
     - Nothing tells a router that PAD carries milliamps: OpenROAD routed DP with 72 um of 0.2 um Metal3 and single cuts (about 0.4 mA) against a 9.98 mA peak.
     - serious
     - The datasheet gives the PAD wire that the peak current needs at each corner (5.2 um of Metal2 to Metal5 and 26 cuts a via layer at ff, after the CNTR buffer) and how the project's block meets it, with its pin over the LSBUF's exit bar.
     - ``signoff sim signoff/omslope.toml current`` at tt, ss and ff (datasheet section 7.5) and the row ``block_current_density``.
   * - V6
     - ``repair_design -max_wire_length 60`` puts chains of the kit's 1.2 V buffers into NBIAS1, PBIAS1 and the 3.3 V inputs, because OpenROAD does not honour USE ANALOG.
     - serious
     - ``block/dont_touch.tcl`` marks every net of the transmitter ``set_dont_touch``, ``block/block.tcl`` sources it, and the datasheet tells a designer to do the same.
     - ``tests/test_block_repair.py``: no buffer with the rule, as built and with the file alone; without it, 22 buffers into seven nets, among them NBIAS1 and PBIAS1.
   * - V7
     - PAD has no ``max_capacitance``, the inputs no ``max_transition``, the LSBUF's leakage holds BIAS's current while BIAS has none, BIAS's leakage ignores BIAS_EN_N, and signal pins name no related supply pins.
     - serious
     - ``max_capacitance`` at the largest characterised load, ``max_transition`` at the largest characterised slew, ``related_power_pin`` and ``related_ground_pin`` on every pin. The sign-off fixture feeds BIAS from a controlled copy of VDD, so that the LSBUF's leakage and ``signoff``'s arcs check exclude BIAS, and BIAS has two leakage states by BIAS_EN_N.
     - ``signoff run``'s liberty and arcs checks, and ``tests/test_liberty.py`` (limits present, BIAS enabled drawing more than disabled, no BIAS current in the LSBUF's high-impedance leakage). The arcs check does not compare the LSBUF's high-impedance state, which its operating point loses, nor the enables' energies; ``tests/test_second_opinion.py`` compares the energies with a bench.
   * - 16
     - A state-conditioned specify block still gives the first enable's disable time through PREDRV, and a testbench that drives both enables at once passes it.
     - serious
     - One gate a side, as in V2.
     - ``tests/test_verilog.py`` on the block netlist and with the enables 0.1 ns apart in both orders, with the expected delays read from the Liberty. In its run K to J put DP low at 127.27 ns and DM high at 126.17 ns after the data edge.
   * - 17
     - A Liberty whose LSBUF leakage excludes BIAS fails ``signoff``'s arcs check, whose fixture feeds BIAS from the same VDD.
     - serious
     - The fixture feeds BIAS from ``VDD_BIAS``, a voltage-controlled copy of VDD. Leakage is not put under ``differs``.
     - ``signoff run signoff/omslope.toml --only liberty,arcs``: arcs 154 of 154 at commit d1f124a.
   * - 18
     - A ``report_power`` total cannot see the energy tables, which give under 2% of it.
     - serious
     - The test compares each part of each instance.
     - ``tests/test_power.py``, with the comparator failing 26% off and passing 24% off for each part.
   * - 19
     - Supply ports under ``ifdef`` break the block netlist without the define, or the mirror deck when the block's own connections go under ``ifdef``.
     - serious
     - The block netlist keeps its supply connections and elaborates with the define.
     - ``tests/test_verilog.py`` and the ``mirror_block`` row, which reads the block netlist.
   * - C1
     - The mirror deck judged a unit's source rail by its net name: a unit whose sources reach VSS through a Metal2 bar and one Via1, or a unit on a separate rail piece with the same label, read 0 violations.
     - serious
     - The deck builds its own connectivity of the drawn shapes, in which a label names a rail piece and never joins two. Every source contact of a unit must reach a rail piece through Metal1 alone, or through the allowed series switch (``source_join``). In a block, every unit of a group must sit on rail pieces that the drawn metal joins (``rail_joined``).
     - ``tests/test_mirror_matching.py`` with the drawn cases of a bar and one via (NMOS, PMOS and behind a switch) and a block with one placement off the grid strap, below or above the others. BIAS, the LSBUF and the block keep 0, and the rotated-unit fault is still caught (datasheet section 9.4).
   * - C2
     - A three-finger unit among two-finger ones and a two-finger unit with source and drain swapped were caught, but no test held either, and an empty ``netlist=`` argument skipped the finger count.
     - moderate
     - Cases for both, each drawn first and last, and an empty ``netlist=`` stops the deck.
     - ``tests/test_mirror_matching.py``. With no ``netlist`` argument at all the deck still skips the finger count, which every ``signoff`` bench passes; the datasheet says so.
   * - C3
     - ``omslope.current_density`` read a waveform cut at 1175 ns of its 1834 ns as a pass with a ratio of 0.089 against 0.518, and a block that held only DP passed.
     - serious
     - The script fails when the waveform ends more than 1 ps before the stop of the deck's ``tran`` line, when any current's mean moves more than 0.02 mA between the last two 20 ns windows, or when the block's LSBUF cells do not drive one each of DP and DM.
     - ``tests/test_current_density.py``, each just past its limit, with the small test block now holding both lines.
   * - C4
     - The current-density ratings are those of the process specification at 105 C, while ss and ff run at 125 C.
     - moderate
     - The SG13G2 Process Specification (section 2.15 and the note A.v) rates metal and cuts for 11 years at 105 C and gives no rating and no derating at 125 C. The report and the datasheet say so, and the rows at ss and ff use the 105 C ratings.
     - The first line of ``current_density.md``, checked by ``tests/test_current_density.py``, and datasheet section 7.4.
   * - C5
     - The datasheet called the jitter and edge benches independent while ``omslope.jitter`` uses the crossing code of ``omslope.edges``, nothing tied the jitter bench's bits to the limits file, and the README and case B1 described misses and a Liberty plan that no longer held.
     - moderate
     - The jitter paragraph says what the benches share. The README's cell table and case B1 say what holds now.
     - ``tests/test_jitter.py`` holds the bits of ``bench/jitter.sp`` to the pattern that the jitter rows name, and sees a moved bit.
   * - 20
     - A rule of one connected rail shape flags the real cells, whose units of one group sit in both lanes on the two outer VSS rails that only the block joins.
     - serious
     - Inside a cell each unit's sources join their own lane's rail piece; the separate-rail case belongs to the block, as in C1.
     - ``tests/test_mirror_matching.py`` and the rows ``mirror_bias``, ``mirror_lsbuf_integrator`` and ``mirror_block`` at 0.
   * - M1
     - The nominal skew that keeps three sigma inside 10 ns is 2.8 ns (sigma 2.4 ns), not 3 ns.
     - moderate
     - The plan used 2.8 ns, as input to the kicker and the compensation. After the CNTR buffer the drawn sigma is 2.26 ns, and the pending row ``mismatch:skew:tt_100p`` gives 3.2 ns.
     - ``signoff/pending``; the later work measures it.
   * - M2
     - PREDRV reads each input through a NAND and a NOR with different thresholds, so VIL must lie below the lowest and VIH above the highest measured threshold.
     - moderate
     - The writer checks every threshold of an input against its levels, as in V4.
     - ``tests/test_characterise.py``. The data inputs' NAND and NOR thresholds lie only 21 to 45 mV apart, so the square-law comparison cannot tell a swap of those two, while it does for OE_N.
   * - C6
     - A draw of 300 mismatch samples at tt into 100 pF put D- tr/tf over 1.2 in 2 samples (1.213 and 1.249, mean 1.071, sigma 0.051) and the skew over 10 ns in 145; the nominal D- ratio leaves 2.5 sigma to the limit.
     - serious
     - Both survivors and the skew count are rows of ``signoff/pending`` with the command, seed, samples and values. ``python3 -m omslope.study_mismatch`` shifts each mismatch parameter of each of the 88 MOS devices by one sigma and ranks them; BN1 of BIAS and the amplifier inputs N6, N7, P6 and P7 lead, and a nominal within 0.953 to 1.047 keeps 3 sigma inside the limits. The kicker and the compensation take these figures.
     - ``doc/mismatch_study.md`` and section 8 of ``doc/lsbuf_sizing.md``; the root sum of squares of the sensitivities predicts 0.0517 and 2.47 ns against the drawn 0.051 and 2.4 ns. The kit's width and length offsets draw one value for a merged group of fingers and hold 46.5% of the predicted variance, so the draw on merged netlists may overstate the spread; no finger-level draw was run. ``tests/test_study_mismatch.py`` holds the study's reader and ranking.
   * - C7
     - The two-core CI took 1659 s with one LSBUF variant, of which the Liberty's 123 runs took 1019 s of ngspice time, so two rivals with their Liberty, benches and abutment pairs would put it near its 60 minutes.
     - serious
     - A two-core CI on a clean clone at commit 983e7ba took 2002 s, 1237 s of it in the Liberty step, whose pool ran one deck at a time because it took the cores that the load average left free. The Makefile now gives the Liberty runs every core that ``make`` may use, and the mirror deck's drawn cases run side by side. No check, grid point or load was cut.
     - The two-core CI at commit 6641df7 took 1403 s, and the projection for two rivals, the kicker and the compensation is about 2330 s, or 2590 s without overlap of the added checks (datasheet section 9.3). ``tests/test_spice.py`` holds the pool to OMS_JOBS whatever the load, and to the load average without it.
   * - M3
     - The arcs check samples one grid point and the sharp bends, so a table with fewer points needs a test that the reduced table interpolates the full one within 2% at the dropped points.
     - moderate
     - No points were dropped, because the projection stays under 45 minutes. A scratch comparison of the committed PREDRV tables found that dropping one load point keeps delays, slews and energies within 2%, and a grid of 16 points keeps delays within 1.8% and energies within 5.6%.
     - Datasheet section 9.3. The test comes with a reduced grid, if one is needed.
   * - 21
     - Falls into SE0 took 315 ns at ss, because resting currents returned through RD moved the string's CNTR.
     - serious
     - BIAS drives CNTR through a buffer, and P2 has 40 fingers.
     - The ``se0``, ``se0_shared`` and ``bias_cntr_load`` rows.
   * - 22
     - The datasheet had a disabled LSBUF's SUM held at VDD, while each edge the far end drives lifts it above VDD through C1.
     - serious
     - Sections 2 and 4.5 and the row ``plan:study`` say so.
     - Not measured yet (``plan:study``).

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
