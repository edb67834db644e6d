=================================
omslope datasheet
=================================

1. Library
==========

omslope drives the two lines of a USB low-speed port (1.5 Mb/s) with controlled edges from a 3.3 V supply on IHP SG13G2. The cells use only the kit's thick-oxide devices ``sg13_hv_nmos`` and ``sg13_hv_pmos``, with resistors in ``rppd`` and the feedback capacitor in ``cap_cmim``. A transmitter contains one PREDRV, two LSBUF cells (D+ and D-) and one BIAS cell. BIAS sets the unit current and the reference voltages of the LSBUF cells, and one BIAS can serve up to two transmitters (four LSBUF cells).

This release holds BIAS, PREDRV, the reference LSBUF, the fillers and a routed block of one transmitter. The two rival LSBUF variants are not built yet, and they are listed in ``signoff/pending``.

The following table lists the cells of this release.

.. list-table::
   :header-rows: 1

   * - Cell
     - Function
     - Width
     - Area
   * - ``oms_bias``
     - Unit current, CNTR, NBIAS1/2, PBIAS1/2, CBIAS_N/P
     - 432.48 um
     - 3269.5 um2
   * - ``oms_predrv``
     - Enable decoder of both lines, Table 1 of the guide
     - 14.88 um
     - 112.49 um2
   * - ``oms_lsbuf_integrator``
     - Reference LSBUF, capacitor-feedback integrator driving one line
     - 525.12 um
     - 3969.9 um2
   * - ``oms_fill_1``
     - Filler, one site
     - 0.48 um
     - 3.63 um2
   * - ``oms_fill_4``
     - Filler, four sites
     - 1.92 um
     - 14.52 um2

2. Operating conditions
=======================

The cells run from one supply of 3.0 to 3.6 V (3.3 V typical). The SG13G2 Process Specification (sections 2.4 and 2.5) rates the HV devices for 3.3 V between gate and source at 27 C. The library is specified to 3.6 V, as the kit's own 3.3 V IO cells are and as USB allows, so note that operation above 3.3 V lies above the process specification's rating. A disabled LSBUF also exceeds the rating while the far end drives its line (section 4.5).

The corners of sign-off are given in the next table. Device corners come from the kit's ``cornerMOShv``, ``cornerRES`` and ``cornerCAP`` libraries.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Resistors and capacitors
     - VDD
     - Temperature
   * - tt
     - ``mos_tt``
     - typ
     - 3.3 V
     - 25 C
   * - ss
     - ``mos_ss``
     - wcs
     - 3.0 V
     - 125 C, and -40 C for the rows marked cold
   * - ff
     - ``mos_ff``
     - bcs
     - 3.6 V
     - 125 C, and -40 C for the rows marked cold

3. Site and cell template
=========================

The library has its own site, ``oms_hv_site``, 0.48 by 7.56 um, CLASS CORE, SYMMETRY X. It spans two rows of the kit's 3.78 um pitch. Both outer rails carry VSS and the middle rail carries VDD, so rows of this site abut on VSS in either orientation and no 3.3 V NWell faces a neighbouring row. The site declares no Y symmetry, so a placer never mirrors a cell left to right, and mirror units in different cells keep one orientation. The kit's 1.2 V core cells never share these rows.

Every cell follows the template in the next table. Coordinates are given for the lower half, and the upper half is its mirror about y = 3.78 um.

.. list-table::
   :header-rows: 1

   * - Item
     - Geometry
   * - Height and width
     - 7.56 um, width a multiple of 0.48 um
   * - VSS rails
     - Metal1, 0.44 um, centred on y = 0 and y = 7.56 um, full width
   * - VDD rail
     - Metal1, 0.44 um, centred on y = 3.78 um, full width
   * - Substrate tie
     - Activ with pSD, y -0.15 to 0.15 um, full width, one contact per site under each VSS rail
   * - Well tie
     - Activ, y 3.63 to 3.93 um, full width, one contact per site under the VDD rail
   * - NWell
     - One band, y 1.60 to 5.96 um, 0.62 um past each cell edge
   * - ThickGateOx
     - Whole cell, 0.27 um past each edge and past the tie Activ
   * - NMOS lane
     - Activ y 0.58 to 0.98 um, finger width up to 0.40 um
   * - PMOS lane
     - Activ y 2.22 to 3.20 um, finger width up to 0.98 um
   * - Signal pins
     - Metal2, labelled in the top cell

The ties run edge to edge, so every cell ties its substrate and well and the library needs no tap cell. Wells, thick oxide and the tie implant reach past the cell edge and merge with the identical shapes of the neighbour. The HV spacing rules (NW.c1, NW.d1, pSD.i1, pSD.j1 and NW.e1 of the SG13G2 Layout Rules) leave 1.38 um of device width in each half, which the template splits into 0.40 um for NMOS fingers and 0.98 um for PMOS fingers, so wide devices are built from many fingers. Every transistor is drawn with a vertical gate.

The well ties are drawn as plain Activ and contact rather than with the kit's ``ntap1`` cell, because that cell also draws nBuLay.

4. BIAS
=======

4.1 Function
------------

BIAS follows Figure 2-3 of the design guide. Five reference diodes in each of BN1 and BP1 carry the current of a resistor string R1 to R4 in ``rppd``, so each reference device and each mirror unit on NBIAS1 or PBIAS1 carries one unit current. R1 and R4 drop about 0.5 V and set NBIAS2 and PBIAS2 for the cascodes, and R2 and R3 centre CNTR at VDD/2. The string lies on the substrate, where the NWell band is cut back over it, so the bodies of R1 to R4 are on VSS in the schematic and in the extracted netlist. In the first release they were tied to VDD in the schematic while about 91% of each body lay over the substrate. BN3 and BP3 each carry one unit through the diodes BN4 and BP4, which are replicas of the LSBUF clamps CN1 and CP1 (the same type, length and finger width, with three and 2.8 times their fingers). BN4 runs from CBIAS_N down to NBIAS2 and BP4 from PBIAS2 down to CBIAS_P, so CBIAS_N lies one NMOS gate voltage over NBIAS2 and CBIAS_P one PMOS gate voltage under PBIAS2. With SUM at CNTR each clamp then sits the R3 or R2 drop (about 0.25 V) below its replica's gate voltage at a third of its current density, and the thresholds cancel, so the clamp window stays centred on CNTR over process and temperature. The replicas take one unit out of the string at PBIAS2 and return it at NBIAS2. The midpoint of R2 and R3 is the internal node CMID, which nothing but R2, R3 and the gate of BN9 meets.

CNTR is not the string's midpoint itself. Between edges each LSBUF returns the unit current of its enabled side through RD (section 5.1), into CNTR while its line is driven low and out of CNTR while it is driven high. In J and K the two lines of a transmitter cancel, but in SE0 both return a unit into CNTR, and the string's source resistance of several kOhm would raise CNTR and slow every edge into SE0. A unity-gain amplifier therefore copies CMID to CNTR. Its first stage is the NMOS pair BN8 and BN9 on a tail of one unit (BN6) with the PMOS mirror BP6 and BP7 as its load. The second stage is the PMOS device BP8 against a sink of five units (BN7). CC (a ``cap_cmim``) and RZ (``rppd``) in series from the first stage's output DRIVE to CNTR compensate the loop. The sink holds CNTR with four units returned into it, the current of two transmitters in SE0, and leaves BP8 one unit. A third transmitter in SE0 would take more than the sink, so one BIAS serves at most two transmitters.

BIAS_EN_N high turns the whole cell off. The guide's enables BN2 and BP2 alone leave PBIAS1 floating towards CNTR with BP3 and the string conducting, so the cell also pulls PBIAS1 to VDD (BP5), opens the string (BN5) and holds NBIAS1 at VSS (BN2). Every mirror in BIAS and in the LSBUF cells is then off, and the CBIAS branch and the CNTR buffer carry no current. BP9 holds DRIVE at VDD, which turns BP8 off, and BP10 holds CNTR at VDD. An inverter inside the cell gives the active-high enable EN.

4.2 Ports
---------

The following table lists the ports of ``oms_bias``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``BIAS_EN_N``
     - input
     - Low enables the cell, high turns it off
   * - ``NBIAS1``
     - output
     - Gate voltage of the NMOS mirror units (one unit current each)
   * - ``NBIAS2``
     - output
     - Gate voltage of the NMOS cascodes
   * - ``PBIAS1``
     - output
     - Gate voltage of the PMOS mirror units (one unit current each)
   * - ``PBIAS2``
     - output
     - Gate voltage of the PMOS cascodes
   * - ``CNTR``
     - output
     - Virtual ground of the LSBUF SUM node, near VDD/2, from the buffer (up to four LSBUF cells)
   * - ``CBIAS_N``
     - output
     - Gate voltage of the NMOS clamp CN1
   * - ``CBIAS_P``
     - output
     - Gate voltage of the PMOS clamp CP1
   * - ``VDD``, ``VSS``
     - supply
     - Middle rail and both outer rails

4.3 Unit current
----------------

The guide's 20 uA was derived for another process and is recomputed here. C1 of the LSBUF is a ``cap_cmim`` of 6 by 115.55 um. At 1.5 fF/um2 over 693.3 um2 and 0.04 fF/um over its 243.1 um perimeter, it gives 1.050 pF at cap_typ (``bench/bias.sp`` measures 1.050 pF in its replica of C1 at tt). A 150 ns edge over the 2.64 V of a 10-90% swing at 3.3 V needs a slope of 17.6 V/us, so iCAP = C1 x 17.6 V/us = 18.5 uA. With the guide's 10% allowance for predriver losses the unit current is 20.3 uA. C1 was 1.0 pF in the first release, for a unit of 19.4 uA, and grew by 5% with the corner repair (section 5.6).

The string follows from iUNIT = (VDD - VGS(BN1) - VGS(BP1)) / (N R), with N = 5, and the replica references of section 4.1 take one unit out of R2 and R3, so R2 + R3 counts once less: iUNIT = (VDD - VGS(BN1) - VGS(BP1)) / (N R - R2 - R3). The mirror units (NMOS 8/2 um in 20 fingers, PMOS 31.36/2 um in 32 fingers) have VGS of 0.875 V and 0.930 V at tt (``bench/bias.sp`` on the schematic), which is about 0.32 V of overdrive. The string is built from rppd 1 um wide, with R1 = R4 = 20 um (5208 Ohm) and R2 = R3 = 10 um (2639 Ohm), 15.69 kOhm in all, so the hand calculation gives iUNIT = 1.494 V / (5 x 15.69 kOhm - 5.28 kOhm) = 20.4 uA. The bench measures 21.0 uA in an NMOS test unit and 20.0 uA in a PMOS test unit at tt, on the schematic (``python3 -m omslope.study_bias``, ``doc/bias_study.md``). The NMOS unit carries about 5% more than the PMOS unit because its drain sits higher above its gate. ``tests/test_bias_bench.py`` holds the bench to the hand calculation within 15%.

The edge that a unit current gives is t = 0.8 VDD C1 / (iUNIT / 1.1). The bench prints it for the lesser and the greater of the two test-unit currents, with C1 measured at the corner, and rows hold it to the 75 to 300 ns of USB 1.1, chapter 7.

4.4 String material
-------------------

The string was built in rppd and in rhigh and both were run on the schematic at tt, ss (-40 C and 125 C) and ff (-40 C and 125 C) by ``python3 -m omslope.study_bias``, which writes ``doc/bias_study.md``. The following table gives the extremes from that run.

.. list-table::
   :header-rows: 1

   * - String
     - Slowest edge
     - Fastest edge
     - Least margin
   * - rppd
     - 218.5 ns (ss, -40 C)
     - 103.7 ns (ff, -40 C)
     - 27.2%
   * - rhigh
     - 276.2 ns (ss, -40 C)
     - 77.8 ns (ff, 125 C)
     - 3.7%

The rppd string is used, because it meets both limits with a least margin of 27.2% against 3.7% for rhigh, whose wider process spread and negative temperature coefficient bring ss cold near 300 ns and ff hot near 75 ns.

4.5 Figures
-----------

The following table gives the bench figures of the extracted cell, from the run ``signoff run signoff/omslope.toml`` (bench ``bench/bias.sp``, on the merged netlist of section 9.2). The test units are one BN1 unit and one BP1 unit with their drains at VDD/2. The supply current with the cell on excludes the test units, and the off current includes them.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 3.3 V, 25 C
     - ss, 3.0 V, 125 C
     - ss, 3.0 V, -40 C
     - ff, 3.6 V, 125 C
     - ff, 3.6 V, -40 C
     - Limit
   * - Unit current, NMOS / PMOS test unit
     - 21.03 / 19.97 uA
     - 15.64 / 15.04 uA
     - 14.95 / 13.96 uA
     - 28.23 / 27.15 uA
     - 28.88 / 27.06 uA
     - ratio 0.9 to 1.1
   * - String current (R1)
     - 99.4 uA
     - 74.9 uA
     - 69.6 uA
     - 135.1 uA
     - 134.7 uA
     -
   * - CNTR
     - 1.641 V
     - 1.518 V
     - 1.468 V
     - 1.827 V
     - 1.772 V
     - VDD/2 within 100 mV
   * - NBIAS1 / NBIAS2
     - 0.875 / 1.430 V
     - 0.854 / 1.341 V
     - 0.881 / 1.305 V
     - 0.866 / 1.566 V
     - 0.861 / 1.517 V
     -
   * - PBIAS1 / PBIAS2
     - 2.370 / 1.852 V
     - 2.133 / 1.696 V
     - 2.025 / 1.630 V
     - 2.735 / 2.089 V
     - 2.654 / 2.027 V
     -
   * - CBIAS_N / CBIAS_P
     - 2.404 / 0.648 V
     - 2.298 / 0.567 V
     - 2.328 / 0.348 V
     - 2.473 / 1.003 V
     - 2.471 / 0.806 V
     -
   * - Net current into CMID
     - -0.0001 uA
     - -0.0000 uA
     - -0.0000 uA
     - -0.0001 uA
     - -0.0001 uA
     - 2 uA
   * - CNTR shift with four PMOS units into it
     - 3.8 mV
     - 4.4 mV
     - 2.7 mV
     - 6.0 mV
     - 3.7 mV
     - 10 mV
   * - Edge from the lesser / greater unit current
     - 152.6 / 145.0 ns
     - 202.5 / 194.8 ns
     - 218.2 / 203.6 ns
     - 110.4 / 106.1 ns
     - 110.7 / 103.7 ns
     - 75 to 300 ns
   * - Supply current, enabled
     - 244.2 uA
     - 183.0 uA
     - 171.5 uA
     - 330.7 uA
     - 333.0 uA
     -
   * - Supply current, BIAS_EN_N high
     - 1.1e-6 uA
     - 4.2e-4 uA
     - 4.4e-8 uA
     - 2.1e-3 uA
     - 1.3e-6 uA
     - 1 uA
   * - BIAS_EN_N falling to both units within 5% and CNTR within 10 mV
     - 27.7 ns
     - 37.3 ns
     - 31.7 ns
     - 24.6 ns
     - 21.1 ns
     - 667 ns

The limits of 75 to 300 ns are those of USB 1.1, chapter 7, applied to the edge that the unit current gives with C1. The others are this datasheet's: 1 uA of off current keeps a suspended device's budget, 667 ns is one bit time at 1.5 Mb/s, and the CNTR, CMID current and unit-ratio bounds keep the rise and fall currents within 10% of each other. The 10 mV bound on the CNTR shift under four units, the current of two transmitters in SE0, keeps the edges into SE0 within a few percent of the J and K edges. The enabled supply current holds the six units of the CNTR buffer (tail and sink), about half of the total. The extracted figures equal the schematic's within 0.01%, except the settling time, which is 11% longer at tt (27.7 against 24.9 ns), because of the wiring on NBIAS1, PBIAS1 and CNTR. Nothing but R2, R3 and the gate of BN9 meets CMID, so its net current is that of R2 less that of R3, and ``tests/test_bias_bench.py`` checks that the figure reads a current of 1 uA that a test source adds at CMID. It also holds the CNTR shift to a DC sweep of the same load source, and the settling time to the waveform of each unit and of CNTR, with each of the three made the latest once. The settling time is measured with one test unit on each line and no LSBUF on CNTR, and a block with several LSBUF cells settles more slowly.

With BIAS_EN_N high, PBIAS1, PBIAS2, NBIAS2, CNTR, CBIAS_N and CBIAS_P sit at VDD (within 10 mV) and NBIAS1 at VSS, on the schematic at tt. While the line is still, an LSBUF's RD then holds SUM at VDD with CNTR, and CN1 and CP1 are off, until the cell is enabled again. In suspend the far end still drives the line (resume and reset), and an edge that it drives couples through C1 and lifts SUM above VDD for tens of nanoseconds, because neither clamp is biased and RD returns SUM to CNTR only slowly (RD times C1 against the edge's slope). The devices on SUM (N1 from gate to drain, CP1 from drain to source, and the junctions on SUM) then exceed the 3.3 V rating of the SG13G2 Process Specification, at a 3.3 V supply too.

4.6 Views
---------

The cell is 432.48 um wide (901 sites) and 3269.5 um2 in area (``signoff`` figure ``oms_bias.area_um2``). The CNTR buffer takes the 136.8 um after the string, and two BN7 units sit after the BN1 units of the upper half. Its LEF declares SYMMETRY X. Signal pins are vertical Metal2 stubs on the 0.48 um grid, and wiring stays on Metal1 to Metal4, apart from CC. CC lies between Metal5 and TopMetal1 over cell x 276.2 to 328.8 um, centred in the cell's height as C1 of the LSBUF is, and is an obstruction in the LEF. The following table gives the BIAS_EN_N input capacitance that ``python3 -m omslope.liberty`` writes into the Liberty files, measured as charge over swing on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - BIAS_EN_N capacitance
   * - tt
     - 22.8 fF
   * - ss
     - 22.1 fF
   * - ff
     - 24.8 fF

``tests/test_liberty.py`` compares these values with the mean of two small-signal AC runs of the same netlist, with BIAS_EN_N at 0 and at VDD, and holds them within 30%. The Liberty gives BIAS a leakage for each state of BIAS_EN_N (806 uW enabled and 3.1 pW disabled at tt) and the input levels of section 7.5. The Verilog model ``cells/oms_bias.v`` has the cell's ports and leaves the bias outputs undriven, so that a block netlist elaborates.

Each mirror group spans both halves: BN1, BN3, BN6 and BN7 are twelve instances of one 8/2 um, 20-finger ``nmosHV`` cell, and BP1 and BP3 six instances of one 31.36/2 um, 32-finger ``pmosHV`` cell. None is rotated or mirrored left to right, and every unit's source is strapped to its rail. The units in the upper half take their source from the upper VSS or the shared VDD rail. The mirror-matching deck of section 9.4 holds these rules.

5. Reference LSBUF
==================

5.1 Function
------------

``oms_lsbuf_integrator`` drives one line of the port. It is the capacitor-feedback integrator of the design guide (Figures 2-2, 2-5, 2-6 and 2-7) on the kit's HV devices. While a side is enabled, P1 or N1 drives one unit current into SUM, and C1 (1.05 pF of ``cap_cmim`` between SUM and PAD) returns the pad slope into SUM. The tail-up amplifier (P5 to P9, load N10 and N11) drives NDRV and the tail-down amplifier (N5 to N9, load P10 and P11) drives PDRV until the pad slope carries the unit current through C1, so the edge rate follows iUNIT / C1 and not the load. CN1 and CP1 clamp SUM around CNTR, and RD (9.0 kOhm of ``rppd`` from SUM to CNTR) holds SUM near CNTR between edges and damps the loop through each edge. Once an edge is over, the unit of the enabled side no longer flows into C1 and returns through RD into CNTR, which the buffer of BIAS holds (section 4.1). N3 and P3 hold the output gates off while their side is disabled. This release has neither the kicker nor the pull-up compensation of the guide (sections 2.4.1 and 2.4.2.2).

The following table gives the function of the enables, as Table 1 of the guide gives it for each line.

.. list-table::
   :header-rows: 1

   * - P_EN
     - N_EN_N
     - PAD
   * - 1
     - 1
     - driven high
   * - 0
     - 0
     - driven low
   * - 0
     - 1
     - high impedance
   * - 1
     - 0
     - not a legal input

5.2 Ports
---------

The following table lists the ports of ``oms_lsbuf_integrator``.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``P_EN``, ``N_EN_N``
     - input
     - Enables from PREDRV
   * - ``PAD``
     - inout
     - Line output, Metal2 to Metal4 3.2 um wide at C1, and a Metal3 exit bar 6.36 um high at the right edge
   * - ``NBIAS1``, ``NBIAS2``, ``PBIAS1``, ``PBIAS2``, ``CNTR``, ``CBIAS_N``, ``CBIAS_P``
     - input
     - Bias from ``oms_bias``, one BIAS for up to two transmitters
   * - ``VDD``, ``VSS``
     - supply
     - Rails, and Metal4 buses over the output stage

5.3 Sizing
----------

The sizes follow the guide's cookbook redone for SG13G2, and ``doc/lsbuf_sizing.md`` gives every device, the benches and the commands. The mirror units are those of BIAS (8/2 um NMOS, 31.36/2 um PMOS). N4 (160/0.6 um, 400 fingers) sinks 10.3 mA at 0.3 V with its gate at 2.3 V at ss and 125 C (cookbook step 3.3), and P4 (401.8/0.5 um, 410 fingers) sources 10.2 mA under the same conditions (``bench/output_sizing.sp``). The USB DC limit alone (2.4 mA at 0.3 V) would need an N4 of 37 um. N4A (88/0.6 um) adds gate capacitance on NDRV so that NDRV and PDRV carry similar loads in the extracted cell, whose wiring loads NDRV more than PDRV. CN1 (6.4/0.6 um, 16 fingers) and CP1 (19.6/0.5 um, 20 fingers) have a third and 0.36 of the fingers of their replicas BN4 and BP4 in BIAS, which gives a clamp gap of 0.53 V at tt, 0.49 V at ss and 0.41 V at ss and -40 C, centred within 10 mV of CNTR at every corner (``bench/clamp.sp``). The gap is wider than the guide's 300 mV, and RD sets where SUM rests inside it (one unit times RD, 0.18 V at tt). The VDS margins of the tails P5 and N5 and the loads P11 and N11 over their saturation voltage stay at 201 mV or more at ss, hot and cold (``bench/headroom.sp``). These four benches read device operating points by instance name, so they run on the schematic (``tests/test_sizing.py`` holds their targets), and their extracted versions are pending.

5.4 Figures
-----------

The following table gives the edges of a transmitter (BIAS, PREDRV and two reference LSBUF cells) into each load, with the 1.5 kOhm pull-up on D- and 15 kOhm pull-downs on both lines, from the run ``signoff run signoff/omslope.toml`` on the extracted netlists (bench ``bench/edges.sp``, figures from ``python3 -m omslope.edges``). J is D+ low and D- high. Times are 10-90% of each line's settled swing, and the skew is the delay from PREDRV's data input to the crossover at J to K less that at K to J, in absolute value.

.. list-table::
   :header-rows: 1

   * - Corner
     - CL
     - D+ tr / tf
     - D- tr / tf
     - tr/tf D+ / D-
     - Crossover JK / KJ
     - Skew
   * - tt, 25 C
     - 50 pF
     - 141 / 144 ns
     - 138 / 152 ns
     - 0.98 / 0.90
     - 1.62 / 2.16 V
     - 34.0 ns
   * - tt, 25 C
     - 100 pF
     - 140 / 146 ns
     - 164 / 151 ns
     - 0.96 / 1.08
     - 1.61 / 1.78 V
     - 12.7 ns
   * - tt, 25 C
     - 350 pF
     - 144 / 149 ns
     - 153 / 152 ns
     - 0.97 / 1.01
     - 1.59 / 1.68 V
     - 7.0 ns
   * - ss, 125 C
     - 50 pF
     - 195 / 195 ns
     - 176 / 211 ns
     - 1.00 / 0.83
     - 1.48 / 2.13 V
     - 66.4 ns
   * - ss, 125 C
     - 100 pF
     - 195 / 197 ns
     - 221 / 210 ns
     - 0.99 / 1.06
     - 1.47 / 1.78 V
     - 34.1 ns
   * - ss, 125 C
     - 350 pF
     - 202 / 204 ns
     - 235 / 211 ns
     - 0.99 / 1.11
     - 1.46 / 1.55 V
     - 12.4 ns
   * - ss, -40 C
     - 50 pF
     - 202 / 202 ns
     - 173 / 212 ns
     - 1.00 / 0.82
     - 1.44 / 2.13 V
     - 64.3 ns
   * - ss, -40 C
     - 350 pF
     - 202 / 207 ns
     - 224 / 211 ns
     - 0.98 / 1.07
     - 1.42 / 1.52 V
     - 11.4 ns
   * - ff, 125 C
     - 50 pF
     - 103 / 107 ns
     - 112 / 114 ns
     - 0.96 / 0.98
     - 1.78 / 2.15 V
     - 18.3 ns
   * - ff, 125 C
     - 100 pF
     - 103 / 108 ns
     - 124 / 113 ns
     - 0.95 / 1.10
     - 1.77 / 1.91 V
     - 8.4 ns
   * - ff, 125 C
     - 350 pF
     - 109 / 114 ns
     - 116 / 116 ns
     - 0.96 / 1.00
     - 1.76 / 1.84 V
     - 4.8 ns
   * - ff, -40 C
     - 50 pF
     - 99 / 105 ns
     - 107 / 109 ns
     - 0.94 / 0.98
     - 1.76 / 2.09 V
     - 15.3 ns
   * - ff, -40 C
     - 350 pF
     - 101 / 107 ns
     - 102 / 108 ns
     - 0.94 / 0.95
     - 1.73 / 1.82 V
     - 4.3 ns

The edges follow the unit current: at tt, 2.64 V over iUNIT / C1 (20.5 uA over 1.050 pF) gives 135 ns, against the 138 to 164 ns measured. The edge spread (slowest over fastest 10-90% time of one edge from 50 to 350 pF) is at most 1.07 for the edges of D+ and 1.34 for the rise of D- (ss, 125 C), which the pull-up speeds at light loads.

The following table gives the edges into and out of SE0 from the same run (bench ``bench/se0.sp``, figures from ``python3 -m omslope.se0``). The transmitter goes from J through SE0 SE0 J (an end of packet), K, SE0 SE0 and back to K, with each state held for whole bits of 667 ns. J to SE0 and SE0 to J move D-, and K to SE0 and SE0 to K move D+. Times are 10-90% of the settled swing of the line that moves.

.. list-table::
   :header-rows: 1

   * - Corner
     - CL
     - D- fall, J to SE0
     - D- rise, SE0 to J
     - D+ fall, K to SE0
     - D+ rise, SE0 to K
   * - tt, 25 C
     - 50 pF
     - 152 ns
     - 137 ns
     - 146 ns
     - 141 ns
   * - tt, 25 C
     - 100 pF
     - 151 ns
     - 163 ns
     - 146 ns
     - 140 ns
   * - tt, 25 C
     - 350 pF
     - 151 ns
     - 152 ns
     - 148 ns
     - 144 ns
   * - ss, 125 C
     - 50 pF
     - 210 ns
     - 176 ns
     - 197 ns
     - 195 ns
   * - ss, 125 C
     - 100 pF
     - 209 ns
     - 221 ns
     - 197 ns
     - 194 ns
   * - ss, 125 C
     - 350 pF
     - 211 ns
     - 234 ns
     - 204 ns
     - 201 ns
   * - ss, -40 C
     - 50 pF
     - 212 ns
     - 173 ns
     - 204 ns
     - 202 ns
   * - ss, -40 C
     - 100 pF
     - 211 ns
     - 219 ns
     - 205 ns
     - 201 ns
   * - ss, -40 C
     - 350 pF
     - 210 ns
     - 223 ns
     - 206 ns
     - 202 ns
   * - ff, 125 C
     - 50 pF
     - 113 ns
     - 112 ns
     - 107 ns
     - 103 ns
   * - ff, 125 C
     - 100 pF
     - 113 ns
     - 123 ns
     - 108 ns
     - 103 ns
   * - ff, 125 C
     - 350 pF
     - 116 ns
     - 116 ns
     - 113 ns
     - 109 ns
   * - ff, -40 C
     - 50 pF
     - 108 ns
     - 106 ns
     - 106 ns
     - 99 ns
   * - ff, -40 C
     - 100 pF
     - 108 ns
     - 113 ns
     - 106 ns
     - 98 ns
   * - ff, -40 C
     - 350 pF
     - 108 ns
     - 102 ns
     - 106 ns
     - 100 ns

Every 10-90% time lies within the 75 to 300 ns of USB 1.1, chapter 7, at every corner and load, the edges into and out of SE0 included: the J and K edges take 99 to 235 ns and the edges into and out of SE0 98 to 234 ns. ``bench/se0_shared.sp`` repeats the SE0 run with a second transmitter on the same BIAS, which holds SE0 into a load of its own (CL on each line, 15 kOhm to VSS on both and 1.5 kOhm to VDD on its D-), as a hub port in reset does. At 50 and 350 pF and every corner, hot and cold, its edges take 99 to 234 ns and differ from those of the lone transmitter by at most 0.3 ns. One BIAS can therefore serve two transmitters, and the sink of its CNTR buffer limits it to two (section 4.1).

The rise/fall ratios lie between 0.82 and 1.11 on both lines and the J to K crossing between 1.42 and 1.78 V at every corner, hot and cold, and every load, so the matching and J to K crossover rows pass. Section 5.6 gives the repair that brought them there. The K to J crossover (2.09 to 2.16 V at 50 pF at every corner) and the skew (up to 66.4 ns at ss, 125 C and 50 pF, and 12.7 ns at tt and 100 pF) miss in the cases the design review predicts (findings 1 and 2). The D- pull-up starts the K to J edge at once, while the driven edges take 34 to 109 ns to reach their 10% point, as ``omslope.edges`` reports in its dead-time figures. Each miss is a row of ``signoff/pending`` with its value and reason, to be cleared by the pull-up compensation and the kicker. Before BIAS drove CNTR through its buffer, the skew at tt and 100 pF read 9.8 ns: during each K to J edge the current that D- returned through RD raised the string's CNTR and delayed the D+ fall, which took about 3 ns off the skew there.

The skew row holds 10 ns as this library's own limit. USB 1.1, chapter 7, limits the low-speed source's jitter to the next transition to 25 ns and its jitter for paired transitions to 10 ns. The 25 ns includes the clock's own jitter and frequency tolerance, so the driver is given 10 ns of it as skew. ``bench/jitter.sp`` drives the transmitter through the bits J K J K K J J J K after an idle J and back to J, so that runs of one, two and three bits come before transitions of both senses. ``python3 -m omslope.jitter`` takes the delay from each data transition to the crossover that it causes. The error of each bit width between consecutive crossovers is the difference of the delays at its two ends, and the error of each interval between crossovers two transitions apart (two transitions of one sense) is the difference of the delays two transitions apart. The rows ``jitter_next`` (25 ns) and ``jitter_paired`` (10 ns) hold the largest of each. The following table gives the figures on the extracted netlists, from the run ``signoff run signoff/omslope.toml``.

.. list-table::
   :header-rows: 1

   * - Corner
     - CL
     - Jitter to the next transition
     - Jitter for paired transitions
     - Delay to the crossover
   * - tt, 25 C
     - 50 / 100 / 350 pF
     - 34.0 / 12.8 / 7.0 ns
     - 0.010 / 0.015 / 0.013 ns
     - 91 to 142 ns
   * - ss, 125 C
     - 50 / 100 / 350 pF
     - 66.4 / 34.1 / 12.4 ns
     - 0.020 / 0.010 / 0.016 ns
     - 109 to 204 ns
   * - ss, -40 C
     - 50 / 350 pF
     - 64.3 / 11.4 ns
     - 0.039 / 0.043 ns
     - 110 to 191 ns
   * - ff, 125 C
     - 50 / 100 / 350 pF
     - 18.3 / 8.4 / 4.8 ns
     - 0.004 / 0.009 / 0.011 ns
     - 77 to 114 ns
   * - ff, -40 C
     - 50 / 350 pF
     - 15.3 / 4.3 ns
     - 0.021 / 0.019 ns
     - 73 to 100 ns

The jitter to the next transition equals the skew of ``bench/edges.sp`` at every corner and load within 0.1 ns, and it misses at 50 pF at tt and ss, hot and cold, and at 100 pF at ss for the reasons of findings 1 and 2. The two benches are separate decks and runs, one of nine bits and one of a single J to K and K to J pair, but they share their method: ``omslope.jitter`` finds the crossovers with the crossing code of ``omslope.edges`` and defines the delay the same way, from the data edge to the crossing of D+ and D-. The agreement therefore shows that the run lengths before a transition leave no trace in its delay, and it is no second measurement of the skew. ``tests/test_jitter.py`` holds the bits of ``bench/jitter.sp`` to the pattern that the jitter rows of ``signoff/omslope.limits.toml`` name (J K J K K J J J K). At ff it passes at every load. The paired intervals keep their nominal length within 0.06 ns, so the run lengths before a transition leave no history in its delay, and the paired rows pass.

Driven low against 1.5 kOhm to 3.6 V, PAD sits at 0.034 V at tt, 0.057 V at ss and 0.043 V at ff, and driven high against 15 kOhm to VSS at 3.297 V, 2.995 V and 3.596 V (``bench/levels.sp``, limits 0.3 V and 2.8 V from USB 1.1, chapter 7). With P_EN low and N_EN_N high, the pad current with PAD forced to VSS or VDD is below 10 nA at tt and ss and below 50 nA at ff (``bench/hiz.sp``, limit 10 uA). Both benches are run by ``signoff run signoff/omslope.toml`` on one LSBUF and BIAS, and the transmitter's own rows through PREDRV wait for that cell.

5.5 Views
---------

The cell is 525.12 um wide (1094 sites) and 3969.9 um2 in area (``signoff`` figure ``oms_lsbuf_integrator.area_um2``), against the 400 to 450 um the plan expected. C1 (116.75 um of plate along x) ends at the PAD pin, and the output stage of 205 P4 fingers a half follows it, so the width is the length of C1 and its island plus the output stage. C1 lies over the cell between Metal5 and TopMetal1 and is an obstruction in the LEF. PAD is one pin, 3.2 um wide on Metal2, Metal3 and Metal4 at the left end of the output stage, where C1's bottom plate lands, with a Metal3 PAD bus 2.8 um high over each half and a Metal3 exit bar 1 um wide and 6.36 um high across both buses at the cell's right edge, where a block takes the line out. Every drain of N4 and P4 reaches the buses through at least one contact and one via per finger. The 0.44 um Metal1 rails cannot carry the output stage's current, so the cell brings VSS and VDD up to Metal4 buses over x 332.2 to 525.0 um, which a block feeds from above (section 7.3). At 2.4 mA of DC current (D- low against the pull-up) and 6.2 mA of charging current, a contact carries at most 12 uA and 31 uA and a via 12 uA and 32 uA, against ratings of 0.3 mA and 0.4 mA (figures from the layout macro's wiring, not from a run). The charging current peaks higher than the mean slope gives, at 10.33 mA at ff (section 7.4), which scales those figures to 52 uA a contact and 54 uA a via. Section 9.5 gives the cell's Liberty and Verilog timing.

5.6 Corners and the SUM clamp
-----------------------------

The rise/fall ratio at the corner extremes was set by the SUM clamp in the first release, and the repair of this release removes that cause. ``python3 -m omslope.study_corners`` runs ``bench/edge_currents.sp`` on the schematics of the first release and of the repair at tt, ss and ff, hot and cold, reads the currents at SUM of the D+ cell over each edge, and writes ``doc/corner_study.md``. The pad slope follows the current left at SUM over C1 (the unit of the enabled side, plus or minus the clamp currents and the current through RD) within 0.21 uA, under 1% of the C1 current.

In the first release each clamp gate was set by a reference diode of the other type. CBIAS_N was CNTR plus the source-gate voltage of the PMOS diode BP4, and CBIAS_P was CNTR less the gate-source voltage of the NMOS diode BN4. The window moved with the difference of an NMOS and a PMOS threshold, and with SUM near CNTR one clamp conducted during every edge. At ff and 125 C (tr/tf 0.61 at 350 pF) CP1 drew about 8 uA of P1's 24 uA away from SUM during the fall, and at ff and -40 C (tr/tf 1.23) CN1 fed 4.7 uA back against N1 during the rise. At tt and at ss and -40 C the same CN1 current set a ratio above 1. The output devices took no part: the one that works against an edge carried under 0.04 uA.

The repair has three parts, and ``doc/lsbuf_sizing.md`` (sections 3 and 4) gives the runs that chose each.

- BN4 and BP4 of BIAS are replicas of CN1 and CP1 (section 4.1), so each clamp sits the R3 or R2 drop below its replica's gate voltage and the thresholds cancel. With SUM at CNTR, CN1 carries at most 0.56% and CP1 at most 0.50% of its unit on the extracted netlists (rows ``clamp_cn1`` and ``clamp_cp1`` of ``bench/clamp_leak.sp``, limit 1%), and the clamp window stays within 10 mV of CNTR at every corner on the schematic (``bench/clamp.sp``).
- RD, 9.0 kOhm of ``rppd`` from SUM to CNTR, damps the loop of the output gate and the pad. In the first release the clamp current near CNTR gave that damping, and a first trial of the replica references without RD raised the peak PAD current into 350 pF from 9.0 to 12.4 mA at tt on the schematic. During an edge RD carries the current of the few millivolts by which the amplifier holds SUM off CNTR, up to 13% of the unit at ss and 125 C in the corner study, which ran on the schematics before the CNTR buffer of BIAS. Between edges it carries the whole unit of the enabled side into or out of CNTR, which the buffer of BIAS takes (section 4.1). C1 grew from 1.0 to 1.05 pF, which keeps the peak PAD current at ff within the PAD buses' rating (section 7.4).
- N4A is 88 um instead of 176 um, because the extracted cell loads NDRV with more wiring than PDRV, which put the N-side dead time about 20 ns behind and the J to K crossing above 2.0 V at ff and 350 pF (2.03 V in the sign-off run before the change).

With the repair the unit currents set the ratio at tt and ff, and RD at ss, on the schematic (tr/tf 0.894 to 1.066 at 350 pF, with CNTR taken from the string as it then was). When BIAS came to drive CNTR through its buffer (section 4.1), P2 grew from 16 to 40 fingers, because the string-fed CNTR had hidden a deficit of 7% in P1's unit (``doc/lsbuf_sizing.md``, section 5). After extraction every rise/fall ratio lies between 0.82 and 1.11 and the J to K crossing between 1.42 and 1.78 V at tt, ss and ff, hot and cold, from 50 to 350 pF (section 5.4). In 300 mismatch samples at tt into 350 pF (``signoff sim signoff/omslope.toml edges --corner tt --at cload=350p --samples 300``, seeds 1 to 300) tr/tf ranged from 0.858 to 1.072 on D+ and from 0.900 to 1.124 on D-, and the J to K crossing from 1.47 to 1.73 V, all inside their limits. In 300 samples at tt into 100 pF (the same command at ``cload=100p`` with ``--seed 20261221``) D- tr/tf ranged from 0.970 to 1.193 about a mean of 1.077 with a sigma of 0.036, so no sample passed 1.2. Before the buffer, the same draw had given a sigma of 0.051 and two samples over 1.2 (1.213 and 1.249). The skew exceeded 10 ns in 44 of the 300 samples at 350 pF (up to 15.9 ns, sigma 2.73 ns) and in 268 of the 300 at 100 pF (up to 19.1 ns, sigma 2.26 ns), which ``signoff/pending`` lists with the skew row's reasons. No row of sign-off runs mismatch samples yet.

The kit's rppd model logs "voltage greater than specified by vmax" on the string resistors of BIAS in some operating-point sweeps of the first release (``bench/amplifier.sp`` at tt, ``bench/clamp.sp`` at ff and -40 C). The model card sets no vmax, so the model's default of 9.9e9 V applies, and the largest terminal-to-body voltage at any solution is 2.75 V. The study found that the voltage that trips the warning lies between 9.9e9 V and 1e20 V, so the warnings come from evaluations that ngspice makes before it reaches the solution, and moving the resistor bodies to VSS did not remove them. The model is used inside its range. With the repaired cells and the benches that now take CNTR through a buffer, none of the scanned runs logs the warning (``doc/corner_study.md``, section 7), and neither does any run log of the sign-off run on the repaired cells.

6. PREDRV
=========

``oms_predrv`` turns the line data and the output enable into the enables of both LSBUF cells. For each line, P_EN = DAT AND NOT OE_N and N_EN_N = DAT OR OE_N, so OE_N high gives P_EN = 0 and N_EN_N = 1 on both lines, the high-impedance state. It is static CMOS of 26 HV devices: an inverter for OE_N, and for each line a NAND2 and an inverter for P_EN and a NOR2 and an inverter for N_EN_N. The logic gates use 0.4/0.6 um NMOS and 0.98/0.5 um PMOS, and the output inverters 1.2/0.6 um and 2.94/0.5 um in three fingers. The D+ line lies in the lower half and the D- line in the upper half. The cell is 14.88 um wide (31 sites), 112.49 um2, with SYMMETRY X Y.

The following table lists its ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ``DAT_P``, ``DAT_M``
     - input
     - Line data for D+ and D-
   * - ``OE_N``
     - input
     - Output enable, active low
   * - ``P_EN_P``, ``N_EN_N_P``
     - output
     - Enables of the D+ LSBUF
   * - ``P_EN_M``, ``N_EN_N_M``
     - output
     - Enables of the D- LSBUF
   * - ``VDD``, ``VSS``
     - supply
     - Rails

Into 0.3 pF at ss and 125 C, an output edge takes about 3.1 ns (10-90%) on the extracted netlist, and DAT_P to P_EN_P takes 2.0 ns (ngspice runs of the extracted cell outside sign-off). ``signoff``'s logic check passes every input vector at tt, ss and ff. Section 9.5 gives the cell's Liberty and Verilog timing.

7. Transmitter
==============

7.1 Truth table
---------------

``bench/truth_table.sp`` runs one transmitter (BIAS, PREDRV and two reference LSBUF cells, 50 pF on each line) through the rows of Table 1 in one transient: J, the high-impedance row entered from J, K, the high-impedance row entered from K, and SE0. In each driven row a low line sees 1.5 kOhm to 3.6 V and a high line 15 kOhm to VSS. In each high-impedance row both pads are released, then forced to VSS and to VDD through switches while their currents are measured. ``python3 -m omslope.truth_table`` reads the waveforms and reports every row and the worst values. The following table gives the worst values from the run ``signoff run signoff/omslope.toml`` on the extracted netlists.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - Limit (USB 1.1, chapter 7)
   * - Highest low level (VOL)
     - 0.034 V
     - 0.057 V
     - 0.3 V max
   * - Lowest high level (VOH)
     - 3.297 V
     - 2.995 V
     - 2.8 V min
   * - Largest pad current, high impedance
     - 0.027 uA
     - 0.066 uA
     - 10 uA max

With BIAS_EN_N and OE_N high, the transmitter draws 0.00006 uA at tt, 0.013 uA at ss and 0.090 uA at ff, and 0.0000001 uA at ss and 0.00026 uA at ff at -40 C (``bench/supply.sp`` on the extracted netlists, ``signoff sim signoff/omslope.toml supply``, this datasheet's limit of 1 uA). In the first release the operating point of that bench at ss and -40 C converged only through ngspice's transient operating point and read 6.3 uA, so the row ran at 125 C alone. With the repaired cells the operating point converges by gmin stepping at every corner (the run logs show no transient operating point), so the row ``transmitter_off_cold`` holds the cold cases too.

7.2 The swapped-enable fault
----------------------------

``tests/faults/swap_enables.patch`` is a deliberate test bug that swaps P_EN and N_EN_N inside the reference LSBUF, in its schematic and its layout macro together, so that LVS still matches. In the J, K and SE0 rows P_EN equals N_EN_N, so the levels do not change. In the high-impedance row both halves of the faulty LSBUF turn on. ``signoff run`` plants it in a copy, rebuilds the LSBUF's GDS and netlists with ``make build/merged/oms_lsbuf_integrator.spice``, and the row ``hiz_leakage`` then fails with about 25 mA at tt and ss, so the fault is caught.

7.3 Routed block
----------------

``omslope_block`` shows that the cells abut and route on their own site. Its netlist ``block/omslope_block.v`` holds one transmitter: BIAS, PREDRV and the reference LSBUF for D+ and for D-. ``openroad -exit block/block.tcl`` makes a floorplan of three rows of ``oms_hv_site`` (535.68 by 37.80 um of die), places the D+ LSBUF in the first row, BIAS and PREDRV in the second and the D- LSBUF in the third, all fixed and only in the orientations R0 and MX, so no cell is mirrored left to right, and fills the gaps with ``oms_fill_4`` and ``oms_fill_1``. The signals are routed on Metal2 to Metal4. ``python3 block/block_gds.py`` writes the block's GDS from the routed DEF with the cells' own GDS. ``signoff``'s routed check passes its DRC and LVS in the run ``signoff run signoff/omslope.toml``.

The power grid has two parts. Metal1 stripes on the 7.56 um row pitch (VSS on the outer rails, VDD on the middle one) run out to a ring of Metal1 and Metal2, which joins the rails of every row. The LSBUF's output stage draws its current from the cell's Metal4 buses (section 5.5), so the block feeds those buses from above. A Metal5 strap lies on every bus with a Via4 array along its whole length (401 columns of 3 or 7 cuts). Eight TopMetal1 straps, 5 um wide, four of VSS and four of VDD interleaved, cross all three rows over x 347.0 to 520.7 um. Each lands on every Metal5 strap of its own net through a TopVia1 array (10 cuts on a VSS bus, 20 on the VDD bus) and on the ring's Metal1 segment of its net through a stack of Via1 to TopVia1 in the margin. The TopMetal1 straps are the block's VDD and VSS pins, and they stay more than 9 um clear of C1, which occupies Metal5 and TopMetal1 to the left of the buses. ``block/block.tcl`` draws this part through OpenROAD's database after ``pdngen`` and before routing, with the bus positions read from the LSBUF LEF.

DP and DM leave the block on Metal3 6.36 um wide. The LSBUF's two Metal3 PAD buses end in a Metal3 exit bar across both halves at the cell's right edge, and each block pin is a Metal3 box of 6.42 by 6.36 um from the die edge over that bar, so no routed wire lies on the PAD path.

7.4 Current density
-------------------

``python3 -m omslope.current_density`` writes the block's current-density report. It runs as the post script of ``bench/current.sp``, which drives one transmitter (BIAS, PREDRV and two LSBUF cells) through J, K and J into 350 pF with the 1.5 kOhm pull-up to VDD, as ``bench/edges.sp`` does, and measures each LSBUF's VDD, VSS and PAD current through 0 V sources. Two states are reported. The DC state takes the largest current averaged over the 20 ns before each data edge and at the end (D- held low against the pull-up in K), and the charging state takes the largest current of the transient. The script reads the routed DEF and the LSBUF LEF and lists every element on the path from the TopMetal1 pins to each LSBUF bus and from each LSBUF's PAD buses to its block pin, with its current, its width or cut count, and its rating from the SG13G2 Process Specification, section 2.15 (11 years at 105 C): 2 mA/um on Metal2 to Metal5, 15 mA/um on TopMetal1, 0.4 mA a Via4 cut and 1.4 mA a TopVia1 cut. The row ``block_current_density`` holds the largest current over its rating to 1 at every sign-off corner. The report goes to ``current_density.md`` in the run folder.

The process specification gives these ratings for 11 years at 105 C only (its section 2.15 and the measurement note A.v). It gives no rating and no derating at 125 C, the temperature of the ss and ff corners, so the rows at ss and ff are held to the 105 C ratings, and the report says so in its first line. The ratio of 0.922 at ff is therefore a ratio to the 105 C rating, not to a rating at 125 C, which the specification does not give.

The script fails, and the row with it, when the waveform ends more than 1 ps before the stop time of the ``tran`` line in ``bench/current.sp``, when the mean of any of the six currents moves by more than 0.02 mA between the last two 20 ns windows (the line has not settled at the end), or when the block's LSBUF cells do not drive one each of DP and DM. ``tests/test_current_density.py`` holds each of these just past its limit, including a waveform cut at 1175 ns, which the first version of the script read as a pass with a ratio of 0.089.

The currents are divided by the following rules, which the report states and which ``tests/test_current_density.py`` compares with hand calculations on a small block (``tests/cases/current_block.py`` and ``tests/cases/current/lsbuf.lef``).

- An LSBUF's VSS current divides equally between its two VSS buses, because N4 has 200 fingers in each half. The VDD current flows in the one VDD bus.
- A bus draws its current evenly along its length, because the output fingers are spread evenly under it. Each TopVia1 landing takes the part of the bus nearer to it than to any other landing of its net, and that share passes the landing's TopVia1 array and the Via4 cuts in its part of the bus.
- The Metal5 strap beside a landing carries the longer of the two sides of the landing's part. The Metal4 bus under it, which carries current in parallel, is not counted.
- A TopMetal1 strap carries the sum of its landings on both LSBUF cells, all of it from one end. In the charging state this sums the peaks of both cells, which do not coincide.
- The two Metal3 PAD buses carry half of the PAD current each, because N4 and P4 are split evenly between the halves, and the exit bar and the block pin carry all of it. The PAD path from the buses to the block pin is Metal3 alone, with no via.

The following table gives the figures of ``bench/current.sp`` and the report from ``signoff run signoff/omslope.toml`` on the repaired cells. Each current is the larger of the two LSBUF cells.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DC current of VSS (D- low against the pull-up)
     - 2.22 mA
     - 2.00 mA
     - 2.43 mA
   * - DC current of VDD
     - 0.26 mA
     - 0.23 mA
     - 0.30 mA
   * - Peak PAD current while charging 350 pF
     - 7.68 mA
     - 5.24 mA
     - 10.33 mA
   * - Peak VDD and VSS current
     - 7.77 and 7.49 mA
     - 4.59 and 5.29 mA
     - 10.42 and 10.12 mA
   * - Worst element: one LSBUF Metal3 PAD bus (2.8 um), half the PAD current
     - 3.84 mA of 5.6 mA (0.686)
     - 2.62 mA of 5.6 mA (0.468)
     - 5.16 mA of 5.6 mA (0.922)
   * - Block pin (6.36 um of Metal3)
     - 7.68 mA of 12.72 mA (0.604)
     - 5.24 mA of 12.72 mA (0.412)
     - 10.33 mA of 12.72 mA (0.812)
   * - Worst Metal5 strap (1.61 um, VSS)
     - 0.70 mA of 3.22 mA (0.218)
     - 0.50 mA of 3.22 mA (0.154)
     - 0.95 mA of 3.22 mA (0.294)
   * - Worst TopMetal1 strap (5 um)
     - 4.60 mA of 75 mA
     - 3.01 mA of 75 mA
     - 6.20 mA of 75 mA

The DC current of VSS is that of the pull-up, 3.3 V over 1.5 kOhm (2.2 mA) at tt, 3.0 V over 1.5 kOhm (2.0 mA) at ss and 3.6 V over 1.5 kOhm (2.4 mA) at ff, with the LSBUF's own bias current on top. The mean charging current that the edges give at tt is 0.8 of 3.3 V into 350 pF over their 10-90% times of 144 to 153 ns (``bench/edges.sp`` in the same run), 6.0 to 6.4 mA, so the peak is about 1.2 to 1.3 times the mean. The report holds the peak to the ratings, which are given for DC. In the first release the output current rang higher after each dead time, and the peak into 350 pF was 9.35 mA at tt and 13.26 mA at ff, which put the PAD buses 1.18 times over their rating at ff. The damping resistor RD of the repair (section 5.6) lowered it to 9.98 mA at ff, and the CNTR buffer of BIAS and P2 of 40 fingers raised it to the figures above. The row passes at every corner.

The report does not model the Metal1 rails and the ring, which lie in parallel with the Metal4 buses through the LSBUF's own feed columns and through the ring stacks. Their share of an LSBUF's current is taken as none.

7.5 Integration in a block
--------------------------

A transmitter is one ``oms_bias``, one ``oms_predrv`` and two ``oms_lsbuf_integrator`` cells on rows of ``oms_hv_site``, wired as ``block/omslope_block.v`` shows. A second transmitter can take its bias ports from the same BIAS, and a third needs a BIAS of its own, because the sink of the CNTR buffer holds the currents of two transmitters in SE0 and no more (sections 4.1 and 5.4). This section gives the rules that a block designer must follow when the transmitter is placed in a block of their own.

**Supply.** VDD of every omslope cell is the 3.3 V supply (3.0 to 3.6 V), and VSS is ground. The kit's core cells run from 1.2 V. A global connection by pin name, such as OpenROAD's ``add_global_connection -net VDD -pin_pattern {^VDD$}``, joins the VDD pins of every instance in the block, core cells included, so it must not be used where the core supply is also called VDD. The 3.3 V supply gets a net of its own, connected with ``-inst_pattern`` restricted to the omslope instances. The Liberty names VDD and VSS as the related power and ground pin of every signal pin, and the Verilog models have the supply ports ``VDD`` and ``VSS`` under ``USE_POWER_PINS``.

**Input levels.** DAT_P, DAT_M, OE_N and BIAS_EN_N are 3.3 V CMOS inputs. The library has no level shifter. A core flip-flop that drives one of these inputs directly with its 1.2 V level leaves it below the input threshold, and the line is driven to the wrong state while a timing report shows the path met, so every input must be driven from a 3.3 V source or through a level shifter of the designer's own. The Liberty gives the inputs of PREDRV and BIAS the levels ``cmos_3v3`` (VIL 0.3 VDD, VIH 0.7 VDD), and the enables of the LSBUF, which PREDRV drives from rail to rail, the levels ``rail_3v3`` (VIL 0.1 VDD, VIH 0.9 VDD). ``python3 -m omslope.liberty`` measures the threshold of every input at each corner by a DC sweep of the extracted netlist and stops when a threshold lies outside its levels. The following table gives the thresholds from the runs of ``make liberty`` at commit 88b61d1, and those of the LSBUF from the runs on the present cells, whose CNTR buffer and P2 of 40 fingers moved them by up to 52 mV. PREDRV reads each data input through a NAND (to P_EN) and a NOR (to N_EN_N), and OE_N through an inverter and the NAND and through the NOR, so each input has two thresholds.

.. list-table::
   :header-rows: 1

   * - Input, path
     - tt (3.3 V)
     - ss (3.0 V)
     - ff (3.6 V)
   * - DAT_P, DAT_M through the NAND
     - 1.626 V
     - 1.513 V
     - 1.838 V
   * - DAT_P, DAT_M through the NOR
     - 1.602 V
     - 1.492 V
     - 1.793 V
   * - OE_N through the inverter and the NAND
     - 1.611 V
     - 1.499 V
     - 1.808 V
   * - OE_N through the NOR
     - 1.486 V
     - 1.389 V
     - 1.655 V
   * - BIAS_EN_N, at NBIAS1 and PBIAS1
     - 1.621 to 1.630 V
     - 1.506 to 1.513 V
     - 1.839 to 1.849 V
   * - LSBUF P_EN, at PAD
     - 2.441 V
     - 2.234 V
     - 2.842 V
   * - LSBUF N_EN_N, at PAD
     - 0.846 V
     - 0.813 V
     - 0.810 V

``tests/test_characterise.py`` compares the tt thresholds of PREDRV with a square-law estimate from the device sizes of ``cells/oms_predrv.spice`` and holds them within 60 mV.

**Nets kept from repair.** OpenROAD does not honour ``USE ANALOG`` on the LEF pins of the bias outputs, and its repair steps insert the kit's 1.2 V buffers wherever a wire is long. On the routed block, ``repair_design -max_wire_length 60`` put 22 of the kit's buffers into seven nets, among them NBIAS1, PBIAS1, DAT_P, DAT_M and OE_N (the run of ``tests/test_block_repair.py`` without the rule, at commit 4b5fbbc). Every net of the transmitter must therefore be marked ``set_dont_touch`` before any repair step: the inputs, the four enables, NBIAS1, NBIAS2, PBIAS1, PBIAS2, CNTR, CBIAS_N, CBIAS_P, DP and DM. ``block/dont_touch.tcl`` does this for the project's block, and ``block/block.tcl`` sources it. ``tests/test_block_repair.py`` runs ``repair_design`` on the routed block with the kit's Liberty and the omslope Liberty at tt, and holds it to no buffer with the nets kept (as built, and with only ``block/dont_touch.tcl``), while the same run without the rule buffers NBIAS1, PBIAS1 and the inputs.

**PAD wire.** PAD carries the pull-up's DC current and the charging current of the line. The following table gives, from the run ``signoff run signoff/omslope.toml`` of section 7.4, the largest PAD current of one LSBUF and the metal that it needs at the ratings of the SG13G2 Process Specification, section 2.15 (2 mA/um on Metal2 to Metal5 and 0.4 mA a Via1 to Via4 cut, given for 105 C; section 7.4 says how the 125 C corners are held to them).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - DC PAD current (D- low against the pull-up)
     - 2.18 mA
     - 1.97 mA
     - 2.37 mA
   * - Peak PAD current while charging 350 pF
     - 7.68 mA
     - 5.24 mA
     - 10.33 mA
   * - Metal2 to Metal5 width for the peak
     - 3.9 um
     - 2.7 um
     - 5.2 um
   * - Cuts for the peak, on each via layer
     - 20
     - 14
     - 26

The wire from each LSBUF's PAD to the block's pad must therefore be at least 5.2 um of one metal from Metal2 to Metal5, or the same width spread over several metals joined by via arrays of 26 cuts or more. A signal router does not know this. In a trial of the third review, OpenROAD routed DP to a block pin of its own with 72 um of 0.2 um Metal3 and single Via2 and Via3 cuts, which carry about 0.4 mA. The project's block avoids the routed wire altogether: each block pin is a Metal3 box of 6.42 by 6.36 um placed by ``block/block.tcl`` over the LSBUF's PAD exit bar (section 7.3), and ``omslope.current_density`` holds it to its rating. A block that takes the line further routes it as a special or pre-routed net of that width.

**Timing and power.** The Liberty tables cover input slews up to 3 ns and PAD loads from 50 to 350 pF. PAD has a ``max_capacitance`` of 350 pF, and the inputs a ``max_transition`` of 3 ns, so OpenSTA reports a load or slew outside the tables as a violation and does not extrapolate silently. Loads below 50 pF lie outside the USB low-speed range, and the tables extrapolate there. OpenSTA's ``report_power`` reads every power table. The following table gives its figures for one transmitter at tt, with 100 pF on each line, DAT_P and DAT_M toggling at 1.5 million transitions a second with 0.2 ns edges and the block held in J for leakage, from the functions of ``tests/test_power.py`` run on the present views, with the hand figure that the test computes for each part. The internal power of an LSBUF is each event's energy (from the tables of its enable input) times the edge rate, the switching power is C V^2 f of the set load, and the leakage is each cell's supply current in an ngspice operating point of the transmitter in J times VDD. The test holds each part within 25%.

.. list-table::
   :header-rows: 1

   * - Instance
     - Internal, STA / hand
     - Switching, STA / hand
     - Leakage, STA / hand
   * - ``bias``
     - 0 / 0
     - 0 / 0
     - 806.0 / 807.2 uW
   * - ``predrv``
     - 0.673 / 0.673 uW
     - 5.97 / 5.97 uW
     - 3.2 / 3.2 pW
   * - ``lsbuf_p`` (DP)
     - 17.8 / 17.8 uW
     - 830.5 / 816.7 uW
     - 138.0 / 137.9 uW
   * - ``lsbuf_m`` (DM)
     - 17.8 / 17.8 uW
     - 830.5 / 816.7 uW
     - 195.2 / 195.2 uW

The Liberty gives the LSBUF's leakage without BIAS, whose own leakage depends on BIAS_EN_N (806 uW enabled and 3.1 pW disabled at tt), so a block that holds several LSBUF cells and one BIAS counts the bias current once.

**Simulation.** The Verilog models simulate a user's block in iverilog with ``-gspecify -DUSE_POWER_PINS``. The LSBUF model drives PAD through one gate for each side, so a J to K or K to J change takes the Liberty's enable delay (about 119 ns at tt into 100 pF) even when the two enables arrive 0.1 ns apart, as they do through PREDRV. The model ignores its bias inputs, and the BIAS model leaves its outputs undriven, so a simulation with BIAS_EN_N high still drives the lines.

8. Fillers
==========

``oms_fill_1`` and ``oms_fill_4`` carry the rails, ties, NWell and ThickGateOx across one and four empty sites. They hold no device. Their LEF class is CORE SPACER, with SYMMETRY X Y.

9. Verification
===============

9.1 Sign-off
------------

``signoff run signoff/omslope.toml`` judges DRC, abutment, LVS, extraction, LEF, originality, Liberty, logic, the specification rows and the planted faults. For BIAS, PREDRV, the reference LSBUF and both fillers, DRC, abutment (all five cells, every pair and flip), LVS, extraction, LEF and originality pass. The BIAS rows, the edge-time, rise/fall matching, J to K crossover, clamp-current, level and high-impedance rows of the LSBUF, the rows of the edges into and out of SE0 (with one transmitter and with two on one BIAS), and the truth-table and supply rows of the transmitter pass at tt, ss and ff, and the rows that also run at -40 C pass there. The mirror-matching rows of BIAS, the LSBUF and the block pass (section 9.4), and the swapped-enable and rotated-unit faults are caught. PREDRV passes logic at tt, ss and ff. BIAS has no logic, so its bench rows stand in for the logic and arc checks.

The logic check of the LSBUF passes every driven vector and fails the high-impedance ones, against both the Verilog model and the Liberty function. It judges a floating output by a pull of about 4.3 MOhm, sized for a 2 fF load, which moves PAD's own capacitance (1.69 pF at tt in Liberty) too little within a vector of 1.5 us, so PAD stays near its last level (0.29 to 0.31 V at tt after a driven low). Giving PAD its capacitance in Liberty did not change the pull. The rows of ``bench/hiz.sp`` stand in: they force PAD to VSS and to VDD with both halves off and hold its current under 10 uA. The item is a ``tool:`` row of ``signoff/pending``.

The routed block passes DRC and LVS, and its current-density row passes at tt, ss and ff (section 7.4). Liberty and arcs pass for every cell at tt, ss and ff (section 9.5). The run ends in SIGNOFF OPEN, not PASS. The high-impedance items of the LSBUF's logic check, and the K to J crossover, skew and jitter rows that the pull-up compensation and the kicker are to clear, stay open, and each of them is a row of ``signoff/pending`` with its reason, as are the cells and parts of the plan that are not built yet.

9.2 Simulated netlists
----------------------

``signoff extract`` gives a C-only netlist in which every finger is a device of its own: 1,684 devices for the LSBUF and 667 for BIAS. ``python3 -m omslope.merge`` turns each group of equal parallel fingers into one device of ``m`` fingers (27 devices each), which is exact for a C-only extraction because the fingers of a group share all four nets, and keeps every capacitor. This merged netlist is the one that ``signoff`` simulates (``extracted`` in the configuration) and that the Liberty files are characterised on. ``tests/test_merge.py`` runs the BIAS bench on both netlists and holds the currents, CNTR and the settling time within 0.5% of each other, and in its runs they agreed within 0.01%.

9.3 CI budget
-------------

The CI time is counted in simulation runs and measured. With the merged netlists of section 9.2, one transient of ``bench/edges.sp`` (two extracted LSBUF cells and BIAS, 1.83 us) took 4.1 s of one core at tt into 350 pF and 4.4 s at ss, -40 C, into 50 pF (``python3 -m omslope.spice`` runs of the bench on the extracted netlists). The finger-level netlist of the same transmitter did not finish one such transient in 15 minutes. The following table counts the LSBUF runs of one CI run and gives their time.

.. list-table::
   :header-rows: 1

   * - Item
     - Runs
     - Time of one run
   * - Edge rows (tt, ss and ff at 50, 100 and 350 pF, ss and ff at -40 C at 50 and 350 pF)
     - 13 transients
     - about 4 s
   * - Logic of the LSBUF (36 vectors of 1.5 us, tt, ss and ff)
     - 3 transients
     - about 50 s
   * - Levels, high-impedance and supply rows
     - 10 operating points
     - under 2 s
   * - Truth table (tt, ss and ff)
     - 3 transients of 5.4 us
     - about 14 s
   * - Swapped-enable fault (rebuild and the leakage row)
     - 2 transients
     - 42 s in all
   * - Mirror-matching deck (BIAS, LSBUF and block, and the rotated-unit fault)
     - none, one KLayout run each, at no corner
     - 7 to 12 s
   * - Jitter rows (tt, ss and ff at 50, 100 and 350 pF, ss and ff at -40 C at 50 and 350 pF)
     - 13 transients of 7.2 us
     - about 40 s, from the file times of one ``signoff sim`` run with other runs beside it
   * - Edges into and out of SE0 (tt, ss and ff, and ss and ff at -40 C, at 50, 100 and 350 pF)
     - 15 transients of 5.2 us
     - about 20 s of one core each on the slower machine of the run at 294f466 below (``signoff sim signoff/omslope.toml se0``, 296 s of core time for the 15)
   * - Edges into and out of SE0 with a second transmitter on the same BIAS (the same corners at 50 and 350 pF)
     - 10 transients of 5.2 us
     - about 39 s of one core each on the same machine (``signoff sim signoff/omslope.toml se0_shared``, 390 s of core time for the 10)
   * - Block current density and clamp currents (tt, ss and ff)
     - 3 transients and 3 operating points
     - not timed alone; the same circuit and transient as the edge rows
   * - Routed block (OpenROAD placement, power straps and routing)
     - none
     - about 105 s
   * - Liberty of PREDRV and the LSBUF (``make liberty``, tt, ss and ff)
     - 47 runs a corner, 141 in all (8 PREDRV transients, 15 LSBUF transients, 7 capacitance, 13 leakage and 4 threshold runs a corner)
     - 624 s for all three corners in the two-core CI run at commit 6641df7, of which the 8 PREDRV transients of a corner take about four fifths

``.ci/run`` on a clean clone with the routed block took 557 s on this machine restricted to two cores (``taskset -c 0,1``), of which the tests took 54 s and ``signoff run`` about 330 s, with its abutment (313 s), spec and logic checks running side by side. With the mirror-matching deck, its rows, its fault and its tests, ``.ci/run`` on a clean clone with an empty HOME took 844 s restricted to two cores (``taskset -c 0,1``). The tests took 345 s of that, up from 54 s, because ``tests/test_mirror_matching.py`` runs KLayout about 60 times at 4 to 7 s each, one after another. With the block's power straps, its current-density row and the LSBUF's PAD exit bar, ``.ci/run`` on a clean clone with an empty HOME, started with a ``python3`` that lacked pytest (which ``make`` then installed), took 832 s restricted to two cores, of which the tests took 316 s. With the jitter rows (8 transients of 7.2 us), the merge, ledger and edge repairs and their tests, ``.ci/run`` on a clean clone with an empty HOME took 969 s restricted to two cores, of which the tests took 340 s. With ff in sign-off (13 edge and 13 jitter transients in place of 8 and 8, a third Liberty corner, and the clamp-current rows), ``.ci/run`` on a clean clone took 1219 s restricted to two cores, of which the tests took 424 s, while a second CI run used the other cores of the machine. With the corner repair of the reference LSBUF (replica clamp references, RD, C1 of 1.05 pF and N4A of 88 um, at commit 094f6f3), ``.ci/run`` on a clean clone with an empty HOME took 606 s restricted to two cores (``taskset -c 0,1``) with no other run beside it, of which the tests took 191 s and ``signoff run`` its spec check 279 s. With the Liberty of PREDRV and the LSBUF, their specify blocks and the arcs check (at commit c42908d), ``.ci/run`` on a clean clone with an empty HOME took 1659 s restricted to two cores (``taskset -c 0,1``) with no other run beside it. ``make liberty`` made 123 ngspice runs there with 1019 s of ngspice time in all (the ledger that ``.ci/run`` prints), the tests took 223 s, and ``signoff run``'s arcs check 144 s beside its other checks. With the views of the third review's repairs (commit 983e7ba), ``.ci/run`` on a clean clone with an empty HOME took 2002 s restricted to two cores (``taskset -c 0,1``) with no other run beside it. Its Liberty step alone took 1237 s, because every corner ran its ngspice decks one at a time: the pool of ``omslope.spice`` took the cores that the load average left free, and after the build steps the load average of a two-core machine stood near 1. The Makefile now sets ``OMS_JOBS`` to the cores that ``make`` may use for the Liberty runs, which ``omslope.spice`` then takes whatever the load, and ``tests/test_mirror_matching.py`` runs its drawn cases side by side. No check, grid point or load was cut. After these changes (commit 6641df7) the same run took 1403 s. The following table gives the split of both runs, from the time stamps of their output lines. ``signoff run`` runs its checks side by side, so the time of each check overlaps the others, and the sign-off line gives the whole run.

.. list-table::
   :header-rows: 1

   * - Step
     - 983e7ba
     - 6641df7
   * - Packages and tools
     - 6 s
     - 5 s
   * - Layout, LEF, extraction and merge
     - 41 s
     - 34 s
   * - Liberty, 141 ngspice runs
     - 1237 s
     - 624 s
   * - Verilog models and routed block
     - 76 s
     - 88 s
   * - Tests
     - 316 s (941 passed, 2 listed misses)
     - 279 s (948 passed, 2 listed misses)
   * - ``signoff run``, whole
     - 332 s
     - 373 s
   * - Checks of ``signoff run`` (each beside the others)
     - spec 294, abutment 196, arcs 161, logic 140, routed 111, drc 45, faults 36, lvs 22, pex 22 s
     - spec 328, arcs 175, abutment 170, logic 165, routed 131, drc 88, faults 44, lvs 22, pex 21 s
   * - Total
     - 2002 s
     - 1403 s

Both runs end in SIGNOFF OPEN with every open item on the pending list. The two rivals, the kicker and the pull-up compensation will add to this. The following table projects their cost on two cores from the run at 6641df7, taking each rival's LSBUF to cost what the reference does, and the block to grow to three transmitters. The sign-off part assumes that the checks keep overlapping as they do now, where the run took 0.32 of the sum of its check times, and the last row gives the bound without that overlap.

.. list-table::
   :header-rows: 1

   * - Addition
     - Basis
     - Two-core time
   * - Liberty of two rival LSBUF cells
     - 15 arc, 3 capacitance, 3 leakage and 2 threshold runs a corner, about 60 s of ngspice a corner each
     - about 180 s
   * - Layout, extraction and a block of three transmitters
     - two more cells; OpenROAD on the block took 85 s for one transmitter
     - about 160 s
   * - Tests of the rivals
     - a fifth more tests
     - about 60 s
   * - Sign-off of the rivals
     - spec, logic and arcs of two more LSBUF cells (about 900 s of check time), abutment of 7 cells instead of 5 (2.6 times the pairs), a larger routed block and two more cells' DRC and LVS (about 1420 s of check time in all)
     - about 455 s
   * - Kicker and compensation
     - one small cell, the kick and compensation benches at every corner
     - about 60 s
   * - Projection
     - 1403 s and the rows above
     - about 2330 s (39 minutes), or about 2590 s (43 minutes) if the added checks do not overlap

The projection stays under 45 minutes, so the Liberty grids keep their points. A comparison of the committed PREDRV tables with tables reduced by one load point (0.2 or 0.3 pF) interpolated the dropped points within 2% for delays, slews and energies at every corner, while a grid of 16 points interpolated delays within 1.8% and energies only within 5.6%, which the arcs check would not see, because it samples one grid point and the sharp bends. That comparison was a scratch script on the committed tables and is not part of the tests. A reduced grid, with a test that holds it to the full tables within 2%, is the next cut if the rivals' measured time exceeds the projection.

With the CNTR buffer of BIAS, P2 of 40 fingers and the benches of the edges into and out of SE0 (commit 294f466), ``.ci/run`` on a clean clone with an empty HOME took 2614 s restricted to two cores (``taskset -c 0,1``) with no other run beside it. The machine of that session was slower than the one above: the same run at the commit before the change (29aa79c) took 2363 s there, 1.68 times the 1403 s of 6641df7. The following table gives the split of both runs on that machine, from the file times of their build steps and the times that pytest and ``signoff run`` print.

.. list-table::
   :header-rows: 1

   * - Step
     - 29aa79c
     - 294f466
   * - Packages and tools
     - 11 s
     - 12 s
   * - Layout, LEF, extraction and merge
     - 43 s
     - 45 s
   * - Liberty, 141 ngspice runs
     - 1007 s
     - 937 s
   * - Verilog models and routed block
     - 178 s
     - 165 s
   * - Tests
     - 471 s (948 passed, 2 listed misses)
     - 486 s (964 passed, 2 listed misses)
   * - ``signoff run``, whole
     - about 650 s
     - about 965 s
   * - Checks of ``signoff run`` (each beside the others)
     - spec 570, arcs 339, logic 314, abutment 306, routed 208, lvs 193, pex 192, drc 172, faults 78 s
     - spec 892, arcs 346, abutment 301, logic 292, routed 231, drc 214, faults 73, lvs 22, pex 22 s
   * - Total
     - 2363 s
     - 2614 s

The change added about 250 s, all of it in the spec check: the 25 transients of the two SE0 benches, and BIAS's buffer in every transmitter bench, which made a transient of ``bench/edges.sp`` about a quarter longer (13.1 against 16.2 s of one core for the runs at tt, 350 pF and at ss, -40 C, 50 pF, with the schematic of BIAS before and after the change and the same extracted LSBUF). Both runs end in SIGNOFF OPEN. Scaled by 1.68 to this machine, the additions of the projection above give about 4170 s from 2614 s, which exceeds CI's 60 minutes, so on such a machine the rivals need the reduced Liberty grid that this section names, and fewer sign-off runs, before they are added.

9.4 Mirror matching
-------------------

The design guide (section 3.1.3) asks that the BIAS reference devices and the mirrors they drive be identical units, laid parallel with source and drain the same way round, on the same supply rail. No check of ``signoff`` judges this, so ``rules/mirror_matching.rb``, a KLayout Ruby deck, does. It runs the kit's own LVS deck in its net-only mode, flat and without simplification, so that every finger is a device of its own, and reads the devices, their nets and their terminal shapes from that extraction. It judges the supply rails on the drawn metal, as described after the table of rules. The MOS fingers whose gate net is NBIAS1 form one group and those on PBIAS1 another. A unit is the set of a group's fingers on one island of Activ, which is one ``nmosHV`` or ``pmosHV`` cell in this library.

The following table gives the rules and the name under which the deck prints a breach of each.

.. list-table::
   :header-rows: 1

   * - Rule
     - Name
   * - Every unit of a group has the same W, L, finger count, finger pitch and source and drain areas and perimeters, finger by finger
     - ``identical``
   * - Every unit has the same gate direction
     - ``direction``
   * - Every finger at the same place in its unit has its source on the same side of its gate
     - ``source_side``
   * - Each finger has one side, its source, on the group's rail (VSS for NBIAS1, VDD for PBIAS1) or on a series switch of the same kind whose other side is on that rail (N2 under N1, P2 over P1)
     - ``source_rail``
   * - Each contact of a finger's source stands on a piece of the group's rail through Metal1 alone, or, for a finger behind a series switch, each rail-side contact of every switch finger does
     - ``source_join``
   * - In the block, the drawn metal joins the rail piece of every unit of a group to the piece that holds the most units
     - ``rail_joined``
   * - Every device on the group's gate is ``sg13_hv_nmos`` (NBIAS1) or ``sg13_hv_pmos`` (PBIAS1)
     - ``kind``
   * - The units found equal the mirror devices of the schematic (the sum of ``m`` over its MOS devices on NBIAS1 or PBIAS1), and the fingers found in the cell, or in each placement of it in the block, equal those of the netlist that ``signoff`` simulates
     - ``count``

A rail piece is a Metal1 shape, together with all the Metal1 that touches it, that carries a label of the group's rail on the kit's Metal1 text layer (8/25). The deck finds the pieces and the joins between them on a flat copy of the layout, with a connectivity of its own that holds only the contacts, Metal1 to TopMetal2 and the vias between them (a TopVia1 on the MIM excepted, as in the kit's deck). The kit's extraction cannot serve here, because it takes the substrate through every ptap and makes one net of the two outer VSS rails, and a label names a piece but never joins two of them. Inside a cell, the units of a group lie in both lanes, on the lower and upper VSS rails or on the shared VDD rail, and the cell does not join its two VSS rails. Each unit's sources must therefore reach a rail piece through Metal1 alone, as the Metal1 straps to the lane's own rail do for every unit in BIAS and the LSBUF, or through the series switch, whose rail side must reach a rail piece in the same way. A unit whose sources are gathered on a Metal2 bar that reaches the rail through one Via1 is a ``source_join`` breach. A unit of a cell on a separate rail piece with the same label is drawn like a unit of the upper lane, so it is judged in the block. When the schematic is a Verilog file, the deck takes the layout for a block, in which the grid joins the rails of the rows, and also applies ``rail_joined``. The joined pieces that hold the most units of a group are the reference, and a tie goes to those of the unit furthest left and then lowest. Every unit that stands on other pieces is a breach.

The units are compared with the most common unit of their group. Where two kinds of unit are equally common, the reference is chosen by the units' content and never by the order in which they were drawn, so the count of breaches does not depend on that order. The deck writes a marker database (``mirror_matching.lyrdb``) with one item for each breach, prints each breach as a line that starts with ``violation``, and prints ``mirror_violations = N`` last. A missing or unreadable GDS, a schematic or netlist line that it cannot parse, an empty ``-rd netlist=`` argument, a cell in which no NBIAS1 or PBIAS1 group is found, or a crash stop it with a message and a non-zero exit, which ``signoff`` counts as a failed row. Without any ``-rd netlist`` argument the deck leaves the finger count out. Most of the tests run it so, and every ``signoff`` bench passes the argument.

The two counts check the deck's own grouping against sources that do not depend on it. The unit count compares it with the schematic, and the finger count with the extraction that ``signoff`` made by Magic, so a group found twice or in half, or a layout other than the one signed off, is a breach. ``tests/test_mirror_matching.py`` runs the deck on 34 small layouts that ``tests/cases/mirror_units.rb`` draws with the kit's PCells, one or more per rule, with each odd unit drawn first and last. Among them are a unit whose sources reach the rail through a Metal2 bar and one Via1, a switch whose rail side does the same, a unit of three fingers among units of two, and a unit of two fingers with its source in the middle. The tests also build blocks of two or three placements of one of these layouts, whose rails a Metal2 strap joins, and leave one placement off the strap below or above the others, or one of two, to check ``rail_joined``. Damaged schematics, netlists, Verilog and GDS, and an empty ``-rd netlist=`` argument, must stop the deck.

``signoff`` runs the deck as the benches ``mirror_bias``, ``mirror_lsbuf_integrator`` and ``mirror_block``, and the rows of the same names hold ``mirror_violations`` to zero. The block is no cell of the library, so its bench names the LSBUF cell, whose sign-off netlist every LSBUF placement in the block must match finger for finger, while the unit counts of the whole block come from ``block/omslope_block.v`` and the schematics of its cells. The following table gives the deck's figures from ``signoff sim signoff/omslope.toml`` on each of the three benches.

.. list-table::
   :header-rows: 1

   * - Layout
     - NBIAS1 units (schematic)
     - NBIAS1 fingers
     - PBIAS1 units (schematic)
     - PBIAS1 fingers
     - Breaches
   * - ``oms_bias``
     - 12 (12)
     - 240
     - 6 (6)
     - 192
     - 0
   * - ``oms_lsbuf_integrator``
     - 4 (4)
     - 80
     - 4 (4)
     - 128
     - 0
   * - ``omslope_block``
     - 20 (20)
     - 400
     - 14 (14)
     - 448
     - 0

A half-turn of a unit with an even number of fingers and its sources at both ends draws the same unit again, so the deck cannot see it, and it need not, because no finger changes. The fault ``tests/faults/rotated_mirror_unit.patch`` is a deliberate test bug that therefore turns the current of one unit: the middle BN1 unit of the lower NMOS lane of BIAS takes its drains on the even diffusion columns and its sources on the odd ones, which reverses every one of its 20 fingers, as a half-turn does to a unit whose two ends differ. The schematic is unchanged and ``signoff``'s DRC and LVS of the patched BIAS pass. ``signoff run signoff/omslope.toml --only faults`` plants it in a copy, rebuilds BIAS with ``make build/gds/oms_bias.gds``, and the row ``mirror_bias`` then reads 2 (``source_side`` and ``identical``, because the turned unit's source and drain areas also trade places), so the fault is caught.

The deck does not judge the placement of units against each other (interdigitation or a common centroid), nor the width of the Metal1 between a source and its rail, nor which rail piece of a cell a source reaches. It knows the mirror gates, and which side of a finger is its source, by the net names of the kit's extraction (NBIAS1, PBIAS1, VSS and VDD), and a rail piece by its label. Whether a source reaches a rail piece, and whether two pieces are joined, it judges on the drawn metal alone. Because a block is recognised by its Verilog schematic, ``rail_joined`` never runs on a cell. The kit's KLayout LVS deck cannot compare these cells as a whole, because its schematic reader makes devices of ``M``, ``R``, ``C``, ``D``, ``Q`` and ``L`` lines while this library's schematics call every device by an ``X`` line, and because it does not extract ``rppd`` under ThickGateOx, so ``signoff``'s LVS stays the comparison of record, and the deck takes only the kit's MOS extraction from it.

9.5 Timing views
----------------

``python3 -m omslope.liberty`` writes PREDRV and the reference LSBUF into ``lib/omslope_tt.lib``, ``lib/omslope_ss.lib`` and ``lib/omslope_ff.lib`` from ngspice runs of the merged extracted netlists (section 9.2) that ``signoff`` simulates. The LSBUF runs with the BIAS fixture of the sign-off configuration on its bias ports. The fixture feeds BIAS from VDD_BIAS, a voltage-controlled copy of VDD (``ebias VDD_BIAS 0 VDD 0 1``), so that the current of the LSBUF's own VDD, which the leakage and energy figures take, holds no current of BIAS, and ``signoff``'s arcs check measures the same. ``omslope/characterise.py`` builds the decks, and every run goes through the project's process pool with one thread. The input is a straight ramp of slew / 0.8 from 0 to VDD, and the library's thresholds apply (10% and 90% for slews, 50% for delays). ``make liberty`` made 47 runs a corner, 141 in all: the arcs, capacitances and leakage states, and a DC sweep of every signal input for its threshold (section 7.5).

The following table gives the grids and what each cell's entry holds.

.. list-table::
   :header-rows: 1

   * - Cell
     - Input slew (ns)
     - Output load (pF)
     - Arcs
   * - ``oms_predrv``
     - 0.05, 0.2, 0.6, 1.5, 3
     - 0.02, 0.06, 0.12, 0.2, 0.3, 0.45
     - DAT_P and OE_N to P_EN_P and N_EN_N_P, DAT_M and OE_N to P_EN_M and N_EN_N_M, combinational, each at the slowest of its side states (the other line's data at either level)
   * - ``oms_lsbuf_integrator``
     - 0.4, 1.2, 3
     - 50, 100, 150, 250, 350
     - P_EN to PAD (three-state enable high, disable from high) and N_EN_N to PAD (three-state enable low, disable from low), into a plain capacitor

PAD is a three-state pin with function ``P_EN`` and three_state ``(!P_EN & N_EN_N)``, which agree with ``cells/oms_lsbuf_integrator.v`` over the legal inputs (``!(P_EN & !N_EN_N)``). With legal single-input changes every PAD transition is an enable or a disable. One transient a grid point steps through disable low, enable high from VSS, disable high and enable low from VDD. The enable delays run from the input's 50% point to PAD's, so they hold the dead time of the output gate. A disabled PAD into a plain capacitor does not move, so the disable arcs are timed at the output gate that turns off (PDRV or NDRV), and ``signoff`` does not simulate them. The PREDRV loads span the LSBUF's input capacitances (0.21 pF on P_EN and 0.16 pF on N_EN_N at tt). PAD's capacitance is measured with both halves off: 1.69 pF at tt, 1.80 pF at ss and 1.59 pF at ff, mostly C1 and the drains of N4 and P4. The LSBUF's leakage states exclude BIAS: at tt they are 195 uW driven low, 138 uW driven high and 27 nW in the high-impedance state, the currents of the LSBUF's own tails and mirrors. BIAS has its own leakage by the state of BIAS_EN_N, 806 uW enabled and 3.1 pW disabled at tt.

Each LSBUF event's energy is the internal power of the input whose edge it is: P_EN's rise is the enable high and its fall the disable from high, and N_EN_N's fall the enable low and its rise the disable from low. On PAD, an inout pin, OpenSTA would count the energy twice, once as the output's internal power shared among the related inputs and again as the inout's input power, which read 1.53 times the hand figure in ``tests/test_power.py``. An input's table has no load axis, so it takes the energy at 100 pF, and the energy of an event moves by up to a fifth between 50 and 350 pF. ``signoff``'s arcs check notes that no allowed input sequence shows an input's own energy and does not simulate these tables, so the second simulation below stands in for it.

Every signal pin names VDD and VSS as its related power and ground pins and its input or output levels (section 7.5). PAD has a ``max_capacitance`` of 350 pF and the PREDRV outputs of 0.45 pF, the largest characterised loads, and the inputs of PREDRV and the LSBUF a ``max_transition`` of 3 ns, the largest characterised slew. BIAS_EN_N has no arc and so no ``max_transition``.

``python3 -m omslope.specify`` writes the ``specify`` block of each Verilog model from the tt tables at one reference point (0.2 ns and 0.2 pF for PREDRV, 1.2 ns and 100 pF for the LSBUF), ``make verilog`` writes the result into ``build/verilog/``, and ``make views`` copies it into ``cells/``. Each model's banner names the command. ``signoff``'s liberty check holds each specify delay within its tables' range, and a ``[[rebuilt]]`` entry holds ``cells/*.v`` equal to the rebuilt models, the untimed models of BIAS and the fillers included.

Through PREDRV, the two enables of an LSBUF arrive about 0.1 ns apart, so a model whose specify paths alone carry the delays gives a J to K or K to J change the first enable's disable time (about 2 ns) in a Verilog simulator, and a model with state-conditioned paths does the same. The LSBUF model therefore drives PAD through a ``bufif1`` to 1 on P_EN and a ``bufif0`` to 0 on N_EN_N, whose rise, fall and turn-off delays are the enable and disable delays of the tables at the reference point, which the writer sets as ``localparam`` values. The specify paths stay, with a turn-off value, so that iverilog with ``-gspecify`` keeps the short high-impedance interval between the two levels. ``tests/test_verilog.py`` runs the block netlist and one LSBUF in iverilog through Z, J, K, SE0, J and Z, with the enables of the lone LSBUF changing at once and 0.1 ns apart in both orders, and holds every PAD change within 1 ns of the delay that it reads from the Liberty, never from the model. In its run on the present views, K to J through PREDRV put DP in high impedance at 2.40 ns and low at 119.16 ns after the data edge, and DM high at 120.15 ns. A copy of the model patched to drive at the disable time fails the test, as do the comparator's cases just past 1 ns. The PREDRV model carries its delays in specify paths alone, so without ``-gspecify`` the block's changes come 0.85 to 1.13 ns early, which the test lists as a miss.

``tests/test_second_opinion.py`` compares the tables with other measurements. The following table gives the LSBUF at tt and 100 pF (Liberty row at 1.2 ns of input slew) against ``bench/edges.sp`` on the extracted netlists, whose delays run from the data edge and so include about 1 ns of PREDRV, and against the hand calculation 0.8 VDD C1 / iCAP with C1 = 1.05 pF and iCAP the unit current of the NMOS or PMOS test unit of ``bench/bias.sp`` (21.03 and 19.97 uA). The test holds slews within 8% and delays within 15% of the bench, each Liberty slew nearer its own edge than the other, and the hand figure within 15%.

.. list-table::
   :header-rows: 1

   * - Figure
     - Liberty
     - ``bench/edges.sp``
     - Hand calculation
   * - PAD rise transition
     - 139.7 ns
     - 140.5 ns
     - 131.8 ns
   * - PAD fall transition
     - 146.9 ns
     - 145.9 ns
     - 138.8 ns
   * - PAD rise delay
     - 119.2 ns
     - 130.9 ns
     -
   * - PAD fall delay
     - 118.1 ns
     - 123.3 ns
     -

For PREDRV, the fall transition of N_EN_N_P from DAT_P grows by 0.964 ns between 0.3 and 0.45 pF in the tt table, and integrating C dV / I over the output NMOS's current from 90% to 10% of VDD gives 0.970 ns. The test allows 15%. ``tests/test_characterise.py`` holds the writer to its limits (delays, slews and leakage above zero, finite table values, every grid point present, the specify point on the grid), takes the worst side state in both orders, and fails on a missing netlist, a failed or garbled ngspice run and a corner named ``nokit``. ``signoff``'s arcs check compares the PREDRV energies and the leakage states that its operating points keep within a factor of 1.35, and it notes two kinds of LSBUF figure that it does not simulate: the disable arcs, which are timed at the output gate, and the energies of P_EN and N_EN_N. ``tests/test_second_opinion.py`` compares both once with a bench of its own, in which PREDRV drives the D+ LSBUF with the sign-off fixture through steps of OE_N and DAT_P so that each enable moves alone. The bench takes each event's energy from the charge drawn from VDD over its slot, less the quiescent current and the load's C V^2, and each disable time and gate slew at the output gate as the characteriser defines them. The following table gives its figures at tt into 100 pF, from a run of the test's functions on the present views, against the tables read at the bench's own input slews (1.05 to 1.40 ns). The test holds energies within 10% or 0.5 pJ and times within 10%, and eight faults written into a copy of the Liberty (twice or half an energy, rise and fall swapped, related pins swapped, a disable sense flipped, a disable edge swapped, twice a delay and half a gate slew) each fail it.

.. list-table::
   :header-rows: 1

   * - Event
     - Energy, bench / table
     - Disable delay, bench / table
     - Gate slew, bench / table
   * - Enable high (P_EN rises)
     - 14.73 / 14.71 pJ
     -
     -
   * - Disable from high (P_EN falls)
     - 4.24 / 4.23 pJ
     - 1.308 / 1.251 ns
     - 2.021 / 1.980 ns
   * - Enable low (N_EN_N falls)
     - 4.27 / 4.29 pJ
     -
     -
   * - Disable from low (N_EN_N rises)
     - 0.52 / 0.55 pJ
     - 1.331 / 1.288 ns
     - 2.012 / 2.002 ns

``tests/test_power.py`` holds OpenSTA's internal, switching and leakage power of each instance of the block to its own hand figure (section 7.5), and ``tests/test_liberty.py`` holds BIAS's leakage to draw more enabled than disabled and the LSBUF's high-impedance leakage to hold no BIAS current. The disable energy from low rings for microseconds after the event at about 26 MHz, with about 20 uA in the supply and 32 mV on an inner node of the amplifier, so its figure depends on the window, and its 0.5 pJ floor does not catch a factor of 2 in it.
