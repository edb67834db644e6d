# LSBUF sizing note

## 1. Design

`oms_lsbuf_integrator` is the capacitor-feedback integrator of the design guide (Figures 2-2, 2-5, 2-6 and 2-7) on SG13G2 HV devices. P1 or N1 drives one unit of current into SUM, C1 (1.0 pF of `cap_cmim`) returns the pad slope into SUM, and the tail-up amplifier (P5 to P9, load N10/N11) or the tail-down amplifier (N5 to N9, load P10/P11) moves NDRV or PDRV until the pad slope carries the unit current through C1. CN1 and CP1 clamp SUM around CNTR between edges. N3 and P3 hold the output gates off while their side is disabled. The first release has neither the kicker (N12/N13, P12/P13) nor the pull-up compensation (N14/N15, N3A, P9A).

The mirror units are the units of BIAS and are not sized here. N1, N11 and each unit of N5 are `sg13_hv_nmos` 8/2 um with 20 fingers, and P1, P11 and each unit of P5 are `sg13_hv_pmos` 31.36/2 um with 32 fingers. Every device uses the widest finger of its layout lane (0.40 um for NMOS, 0.98 um for PMOS).

## 2. Device sizes

The following table lists every device of `cells/oms_lsbuf_integrator.spice`. Widths are totals over the fingers, and `m` is the only multiplier that LVS sees.

| Device | Model | w (um) | l (um) | ng | m | Fingers | Role |
|---|---|---|---|---|---|---|---|
| `XCN1` | nmos | 3.2 | 1 | 8 | 1 | 8 | SUM clamp, equal to BN4 |
| `XCP1` | pmos | 27.44 | 0.5 | 28 | 1 | 28 | SUM clamp, equal to BP4 |
| `XP1` | pmos | 31.36 | 2 | 32 | 1 | 32 | unit source into SUM |
| `XP2` | pmos | 15.68 | 0.5 | 16 | 1 | 16 | P1 switch |
| `XN1` | nmos | 8 | 2 | 20 | 1 | 20 | unit sink from SUM |
| `XN2` | nmos | 16 | 0.6 | 40 | 1 | 40 | N1 switch |
| `XP5` | pmos | 31.36 | 2 | 32 | 2 | 64 | tail-up amplifier tail |
| `XP6`, `XP7` | pmos | 62.72 | 0.5 | 64 | 1 | 64 each | tail-up input pair |
| `XP8`, `XP9` | pmos | 7.84 | 0.5 | 8 | 1 | 8 each | tail-up amplifier switches |
| `XN10` | nmos | 16 | 0.6 | 40 | 1 | 40 | NDRV load cascode |
| `XN11` | nmos | 8 | 2 | 20 | 1 | 20 | NDRV load |
| `XN3` | nmos | 3.2 | 0.6 | 8 | 1 | 8 | holds NDRV low |
| `XN5` | nmos | 8 | 2 | 20 | 2 | 40 | tail-down amplifier tail |
| `XN6`, `XN7` | nmos | 16 | 0.6 | 40 | 1 | 40 each | tail-down input pair |
| `XN8`, `XN9` | nmos | 3.2 | 0.6 | 8 | 1 | 8 each | tail-down amplifier switches |
| `XP10` | pmos | 31.36 | 0.5 | 32 | 1 | 32 | PDRV load cascode |
| `XP11` | pmos | 31.36 | 2 | 32 | 1 | 32 | PDRV load |
| `XP3` | pmos | 7.84 | 0.5 | 8 | 1 | 8 | holds PDRV high |
| `XN4` | nmos | 160 | 0.6 | 400 | 1 | 400 | output pull-down |
| `XN4A` | nmos | 176 | 0.6 | 440 | 1 | 440 | NDRV balance capacitance |
| `XP4` | pmos | 401.8 | 0.5 | 410 | 1 | 410 | output pull-up |
| `XC1` | `cap_cmim` | 6 | 110.05 | | | | feedback capacitor, top plate on SUM |

C1 is drawn 6 um wide rather than 6.2 um with the same 660.3 um2 of area, because a 6.2 um plate in a cell of 7.56 um comes within the Metal5 and TopMetal1 spacings (M5.b, TM1.b) of the same plate in the row above. The cell holds 1112 NMOS and 766 PMOS fingers, of which N4, N4A and P4 take 1250. Every device that can see the full supply has at least L = 0.6 um (NMOS) or 0.5 um (PMOS).

## 3. Output pair

N4 and P4 follow cookbook step 3.3. `bench/output_sizing.sp` forces the output gate to VDD - 0.7 V from its source rail and the pad to 0.3 V from that rail, and prints the current of each device. The following table gives its figures.

| Corner | `n4_ma` | `p4_ma` | `n4_usb_um` |
|---|---|---|---|
| ss, 3.0 V, 125 C | 10.30 | 10.24 | 37.3 |
| ss, 3.0 V, -40 C | 19.01 | 14.45 | 20.2 |
| tt, 3.3 V, 25 C | 18.16 | 16.85 | 21.2 |

N4 meets 10 mA at ss and 125 C with 400 fingers, and P4 matches it at that corner with 410. The USB DC load alone (2.4 mA at 0.3 V) would need 37.3 um of N4, so the capacitive load sets the size. P4 is 24% weaker than N4 at ss and -40 C, which lengthens the PDRV dead time at that corner (section 7).

N4A is kept at 176 um. The small-signal capacitance of NDRV and PDRV in an enabled cell, with the pad held, is equal within 4% for a gate drive up to 0.6 V, where the dead time is spent, and NDRV is 17% to 22% larger once the output device is on (0.54 against 0.56 pF at 0.3 V, 1.01 against 0.83 pF at 1.5 V, tt). A larger N4A (264 um) changed tr/tf and the crossover by less than 0.05 in the scratch edge runs, so it was not worth its width.

## 4. Clamp

`bench/clamp.sp` disables the cell, forces SUM from CNTR - 0.3 V to CNTR + 0.3 V in 1 mV steps, and reads the currents of CN1 and CP1 from the operating point of the kit's inner devices. One unit is the current of a BN1 unit for CN1 and of a BP1 unit for CP1, because CP1 absorbs P1 and CN1 feeds N1 between edges. The following table gives its figures with the committed sizes.

| Corner | `gap_v` | `gap_centre_mv` | `icn1_ua` | `icp1_ua` |
|---|---|---|---|---|
| tt, 3.3 V, 25 C | 0.414 | -3.8 | 1.22 | 0.06 |
| ss, 3.0 V, 125 C | 0.435 | -58.8 | 0.46 | 0.51 |
| ss, 3.0 V, -40 C | 0.430 | +58.2 | 0.61 | 0.00 |
| ff, 3.6 V, 125 C (study) | 0.398 | -98.1 | 1.82 | 5.66 |
| ff, 3.6 V, -40 C (study) | 0.384 | +33.8 | 3.76 | 0.01 |

CN1 and CP1 keep the sizes of BN4 and BP4. The gap is 0.41 V at tt against the guide's 300 mV, because CN1 and CP1 carry their sources at SUM while BN4 and BP4 carry theirs at CBIAS_P and CBIAS_N, and the larger body bias raises both clamp thresholds. Breaking the same-size rule was tried both ways in scratch runs of the edge transient. Doubling both clamp devices (which moves the gap towards 300 mV) raised the current they take from the unit near CNTR and moved tr/tf of D+ at tt and 50 pF from 1.09 to 1.24. Weaker clamps lower that current but push a unit-current point outside the +/-0.3 V window of the bench at ss (CN1 of 2.4 um puts it at -0.32 V at ss and 125 C), deepen the SUM excursion in each dead time, and leave the spread over temperature as it was.

That spread is the main limit of the clamp. The window moves by about -59 mV at 125 C and +58 mV at -40 C (ss), and by -98 mV at ff and 125 C, because the reference pairs of BIAS set a strongly inverted NMOS (BN4) against a weakly inverted PMOS (BP4), and their gate voltages have different temperature coefficients. Wider CN1 and narrower CP1 reduce the drift of their side, but only by moving the window off centre at tt. Near the window edge a clamp device takes part of the unit current through an edge, and the starting point of SUM sets how far it must travel before the amplifier turns, so both tr/tf and the crossover follow the drift (section 7). Removing the drift needs a change in BIAS.

### 4.1 Replica references (trial, not adopted)

A repair of the window drift was built and run through sign-off, and is not in this release. Each clamp took its gate from a replica of its own type, finger and length: BN4 became an NMOS diode fed by the BP3 unit from CBIAS_N down to NBIAS2, and BP4 a PMOS diode pulled by the BN3 unit from PBIAS2 down to CBIAS_P, with six and three times the fingers of CN1 and CP1. With SUM at CNTR each clamp then sits the R3 or R2 drop (about 0.25 V) under its replica's gate voltage, at a sixth or a third of the replica's current density. The scratch runs on the schematic (`bench/clamp.sp` with its sweep widened to +/-0.6 V, and the transient of `bench/edges.sp`, through `omslope.study_bias.deck`) gave the following figures.

| Corner | `gap_v` | `gap_centre_mv` | `icn1_ua` | `icp1_ua` |
|---|---|---|---|---|
| tt, 3.3 V, 25 C | 0.636 | -51.4 | 0.005 | 0.006 |
| ss, 3.0 V, 125 C | 0.603 | -61.2 | 0.056 | 0.056 |
| ss, 3.0 V, -40 C | 0.484 | -32.2 | 0.003 | 0.004 |
| ff, 3.6 V, 125 C | 0.820 | -79.3 | 0.019 | 0.015 |
| ff, 3.6 V, -40 C | 0.705 | -45.1 | 0.000 | 0.000 |

The clamps carried 0.4% of a unit at most, and the rise/fall ratios and the J to K crossing came inside their limits at every corner on the schematic, as the following table of the runs at 50, 100 and 350 pF shows.

| Corner | CL (pF) | D+ tr/tf | D- tr/tf | Crossing J to K (V) | Crossing K to J (V) |
|---|---|---|---|---|---|
| tt 25 C | 50 | 0.912 | 0.951 | 1.73 | 2.18 |
| tt 25 C | 100 | 0.904 | 1.073 | 1.67 | 1.92 |
| tt 25 C | 350 | 0.873 | 0.903 | 1.67 | 1.83 |
| ss 125 C | 50 | 0.953 | 0.896 | 1.64 | 2.08 |
| ss 125 C | 100 | 0.906 | 1.005 | 1.63 | 1.78 |
| ss 125 C | 350 | 0.889 | 0.998 | 1.59 | 1.73 |
| ss -40 C | 50 | 0.944 | 0.854 | 1.50 | 2.10 |
| ss -40 C | 100 | 0.904 | 0.997 | 1.59 | 1.75 |
| ss -40 C | 350 | 0.894 | 0.982 | 1.51 | 1.67 |
| ff 125 C | 50 | 0.934 | 1.027 | 1.82 | 2.15 |
| ff 125 C | 100 | 0.863 | 1.119 | 1.83 | 2.03 |
| ff 125 C | 350 | 0.898 | 0.946 | 1.92 | 2.01 |
| ff -40 C | 50 | 0.918 | 0.954 | 1.92 | 2.08 |
| ff -40 C | 100 | 0.841 | 0.997 | 1.74 | 2.01 |
| ff -40 C | 350 | 0.843 | 0.876 | 1.80 | 1.93 |

The wider gap has a cost that decided against the change. SUM starts further from CNTR, so each amplifier charges its output gate at full tail current for longer before the pad moves, and the overshoot of section 7 grows. The peak PAD current into 350 pF on the schematic (`bench/current.sp`) rose from 9.0 mA to 14.5 mA at tt and from 13.0 mA to 19.6 mA at ff and 125 C, and with replicas of two and three times it still rose to 12.0 and 13.1 mA at tt. After layout and extraction (BIAS 332.16 um wide, clean in DRC and LVS), the sign-off run of the trial cleared the cold misses (`match_dp_cold`, `match_dm_cold`, `crossover_jk_cold`) but failed `block_current_density` at tt (1.31, a row that passes in this release) and at ff (1.78), and put both crossings at ff and 350 pF above 2.0 V (2.22 and 2.34 V). A second scratch variant kept the gap near that of the first release. CN1 became 19.2/0.6 um in 48 fingers and CP1 54.88/0.5 um in 56 fingers, each in moderate inversion at its unit, with replicas of twice their fingers. With SUM at CNTR the clamps then carried 0.09 uA at most (0.6% of a unit, ss and 125 C), the gap was 0.36 to 0.58 V with its centre within 10 mV of CNTR at every corner, and tr/tf stayed between 0.87 and 1.02 at 350 pF. The peak PAD current into 350 pF still rose from 9.0 to 12.4 mA at tt and to 20.3 mA at ff and -40 C. The clamp current that the first release draws near CNTR thus also damps the loop of section 7, and removing it lets the output current ring higher whatever the gap. Two quick remedies on that variant did not help. A resistor of 20 or 60 kOhm in series with C1 delayed the feedback and raised the peak to 16.7 and 22.5 mA at tt, and tails of one unit instead of two left D- unsettled at the end of its bit. Whatever sets the window must therefore come with the kicker, which starts each gate near its threshold and removes the overshoot, or with other damping of the loop or a wider PAD bus in the LSBUF. The trials' layouts and runs are not committed.

## 5. Amplifiers

`bench/amplifier.sp` drives SUM at CNTR plus an offset swept over +/-0.3 V with the pad held, and reads the output of each amplifier into its output gate. A second pair of cells with the output gates held at VDD/2 gives the split of the tail between the inputs. The following table gives its figures (gain is the largest slope of the DC transfer, and steer is the SUM span over which the SUM input goes from 90% to 10% of the tail, or back).

| Corner | `gain_n` | `gain_p` | NDRV range (V) | PDRV range (V) | `steer_n_mv` | `steer_p_mv` |
|---|---|---|---|---|---|---|
| tt | 472 | 400 | 0.00 to 2.78 | 0.56 to 3.30 | 256 | 232 |
| ss, 125 C | 468 | 371 | 0.00 to 2.57 | 0.48 to 3.00 | 303 | 291 |
| ss, -40 C | 577 | 482 | 0.00 to 2.66 | 0.35 to 3.00 | 203 | 165 |

The input offsets are -3 to -6 mV. The input pairs are twice the width of a mirror unit at a quarter of its length, so that the tail is steered within +/-0.15 V of CNTR at every corner of sign-off. The first pairs (31.36/1 um and 8/1 um) needed +/-0.23 V at ss and 125 C, more than the upper clamp level there (+0.16 V), so the tail-up amplifier did not turn fully. The wider pairs moved tr/tf of D- at 100 pF from 1.24 to 1.17 (tt) and from 1.28 to 1.23 (ss, -40 C), and lifted the J to K crossover at ss and -40 C by 0.03 to 0.06 V.

The switches N2 and P2 sit between the mirror source and its rail, so their drop degenerates N1 and P1. With 3.2/0.6 um and 7.84/0.5 um they took 8% to 12% off the unit in the cell. N2 is now 16/0.6 um, and N1 runs 2% under a BN1 unit through an edge at ss and -40 C. P2 is 15.68/0.5 um, which leaves P1 7% under a BP1 unit there. This offsets the current that CN1 takes from N1 near CNTR at tt and at -40 C. In the runs with the first input pairs, P2 of 15.68 um in place of 39.2 um moved tr/tf of D+ from 1.21 to 1.23 down to 1.16 to 1.18 at ss and -40 C, and from 0.91 to 0.95 down to 0.89 to 0.91 at ss and 125 C.

## 6. Headroom

`bench/headroom.sp` holds SUM at CNTR through a buffer, holds NDRV at 1.2 V and PDRV at VDD - 1.2 V (the drive that an edge at ss holds), and prints VDS less VDSAT for P5, N5, P11 and N11. VDSAT is the PSP output `vdss` of the kit's inner device (`@n.xn.xp5.nsg13_hv_pmos[vdss]`), which is reachable on the schematic. The following table gives the margins in mV.

| Corner | P5 | N5 | P11 | N11 |
|---|---|---|---|---|
| tt, 3.3 V, 25 C | 498 | 544 | 278 | 325 |
| ss, 3.0 V, 125 C | 376 | 405 | 186 | 227 |
| ss, 3.0 V, -40 C | 377 | 406 | 210 | 241 |

P10 (31.36/0.5 um) and N10 (16/0.6 um) run at low overdrive, so P11 keeps 186 mV at ss and 125 C and 210 mV at -40 C.

## 7. Edges on the schematic

A scratch transient with the arrangement of `bench/edges.sp` (BIAS, a D+ and a D- cell, CL on each line, 1.5 kOhm from D- to VDD and 15 kOhm from each line to VSS) gives the following figures. The enables follow Table 1 of the guide, so J is D+ low and D- high, and the run goes from J to K at 1 us and back at 2.5 us. Edge times are 10% to 90% of each line's settled swing. The skew is the delay from the enable step to the crossing for J to K less that for K to J. Peak slope is the fastest 10 ns slope inside the 10-90% span over the mean slope of the edge, taken over the four edges.

| Corner | CL (pF) | D+ tr (ns) | D+ tf (ns) | D+ tr/tf | D- tr (ns) | D- tf (ns) | D- tr/tf | Crossing J to K (V) | Crossing K to J (V) | Skew (ns) | Peak slope |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50 | 145.1 | 133.3 | 1.09 | 134.8 | 136.6 | 0.99 | 1.53 | 2.13 | 32.4 | 1.97 |
| tt | 100 | 144.4 | 134.9 | 1.07 | 161.1 | 137.3 | 1.17 | 1.53 | 1.71 | 11.5 | 1.70 |
| tt | 350 | 145.0 | 137.5 | 1.05 | 148.9 | 138.2 | 1.08 | 1.49 | 1.62 | 8.2 | 1.39 |
| ss 125 C | 50 | 176.4 | 192.4 | 0.92 | 156.3 | 197.2 | 0.79 | 1.65 | 2.13 | 51.6 | 2.30 |
| ss 125 C | 100 | 173.2 | 193.5 | 0.90 | 189.8 | 197.7 | 0.96 | 1.67 | 1.83 | 16.9 | 1.88 |
| ss 125 C | 350 | 175.2 | 197.7 | 0.89 | 187.9 | 199.6 | 0.94 | 1.65 | 1.77 | 14.2 | 1.52 |
| ss -40 C | 50 | 205.1 | 177.3 | 1.16 | 183.5 | 183.7 | 1.00 | 1.23 | 2.02 | 70.3 | 2.83 |
| ss -40 C | 100 | 203.5 | 178.1 | 1.14 | 223.7 | 182.6 | 1.23 | 1.24 | 1.65 | 38.5 | 2.54 |
| ss -40 C | 350 | 201.6 | 178.3 | 1.13 | 225.7 | 179.1 | 1.26 | 1.18 | 1.35 | 12.1 | 1.92 |

Every edge lies between 133 and 226 ns, inside the 75 to 300 ns limits. The following figures miss the specification's limits.

- The K to J crossing is above 2.0 V at 50 pF (2.13 V at tt and at 125 C, 2.02 V at -40 C), and D- tr/tf is 0.79 at ss, 125 C and 50 pF. D- rises on the pull-up before the loop acts. Finding 1 of the design review predicts these misses, and the pull-up compensation is the remedy.
- The paired skew exceeds 10 ns at 50 and 100 pF at every corner and at 350 pF at ss (14.2 ns at 125 C, 12.1 ns at -40 C). The edges driven by the amplifiers reach their 10% point 48 to 105 ns after the enable step, because one unit of current must first charge 0.5 to 1 pF of output gate to threshold, while the D- rise reaches it after 10 to 58 ns on the pull-up. Finding 2 predicts this, and the kicker is the remedy.
- The J to K crossing is below 1.3 V at ss and -40 C (1.18 to 1.24 V), a miss that neither finding names. At that corner P4 is 24% weaker than N4 (section 3) and the clamp window sits 58 mV high (section 4), so SUM travels 0.27 V from the upper clamp before the tail-down amplifier turns, against 0.16 V for the other side. PDRV then starts later and must fall further than NDRV must rise, and D- falls before D+ rises.
- D- tr/tf is 1.23 and 1.26 at ss, -40 C, 100 and 350 pF. The 10% point of the D- rise is reached on the pull-up during the PDRV dead time, so the rise time holds part of the dead time.
- The output stage slews beyond the loop after each dead time. While SUM sits at the far clamp the amplifier charges the output gate at its full tail current, and when the pad starts to move the gate has overshot, so the pad runs up to 2.8 times its mean slope for 10 to 30 ns and SUM rings once or twice. The loop of two integrators (the output gate and the load) has little damping, because the gate-drain capacitance of N4 and P4 is small next to the gate node (0.03 and 0.07 pF against 0.54 and 0.56 pF below threshold, tt) and the clamp conducts little near CNTR. The overshoot falls with load (1.4 to 1.9 at 350 pF). The kicker, which starts each gate near its threshold, removes most of the overshoot.

The fast corner is outside sign-off, but the same runs at ff show how far the window drift reaches. At 3.6 V and 125 C, D+ tr/tf is 0.61 to 0.65 and the crossings are 2.36 to 2.51 V, because CP1 conducts 5.7 uA at CNTR and takes up to half of P1 through a falling edge, and the tail-up amplifier cannot turn fully below the upper clamp level of +0.10 V. At 3.6 V and -40 C, D+ tr/tf is 1.23 to 1.29, with CN1 at 3.8 uA near CNTR. These corners need BIAS to place the clamp references so that the window tracks CNTR over temperature.

## 8. Commands

The sizing benches run on a scratch configuration that lists `oms_bias` and `oms_lsbuf_integrator` with `layout = ""` and the corners of `build/scratch/bias/bias.toml`. Each figure above comes from one of the following commands, with `--corner tt`, `ss`, `ss_cold`, `ff_cold` or `ff_hot`.

| Figures | Command |
|---|---|
| Section 3, output pair | `signoff sim build/scratch/lsbuf/lsbuf.toml output_sizing --schematic --corner ss` |
| Section 3, gate capacitance | `signoff sim build/scratch/lsbuf/lsbuf.toml gatecap --schematic --corner tt` (scratch deck `build/scratch/lsbuf/gatecap.sp`) |
| Section 4, clamp | `signoff sim build/scratch/lsbuf/lsbuf.toml clamp --schematic --corner ss` |
| Section 4, clamp alternatives | `python3 build/scratch/lsbuf/clampscan.py` and `build/scratch/lsbuf/batch.sh` on variant schematics in `build/scratch/lsbuf/var/` |
| Section 5, amplifiers | `signoff sim build/scratch/lsbuf/lsbuf.toml amplifier --schematic --corner ss` |
| Section 5, switch and pair alternatives | `build/scratch/lsbuf/batch.sh` and `python3 build/scratch/lsbuf/grid.py` on variant schematics, and `python3 build/scratch/lsbuf/wave.py` on the edge waveform for the unit currents in the cell |
| Section 6, headroom | `signoff sim build/scratch/lsbuf/lsbuf.toml headroom --schematic --corner ss_cold` |
| Section 7, gate-drain capacitance | `signoff sim build/scratch/lsbuf/lsbuf.toml gatecap --schematic --corner tt` |
| Section 7, edges | `signoff sim build/scratch/lsbuf/lsbuf.toml edges_scratch --schematic --corner ss_cold --at cl=50p,100p,350p` (scratch deck `build/scratch/lsbuf/edges_scratch.sp`) and `python3 build/scratch/lsbuf/slope.py` on its waveform |
