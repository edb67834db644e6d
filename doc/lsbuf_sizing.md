# LSBUF sizing note

## 1. Design

`oms_lsbuf_integrator` is the capacitor-feedback integrator of the design guide (Figures 2-2, 2-5, 2-6 and 2-7) on SG13G2 HV devices. P1 or N1 drives one unit of current into SUM, C1 (1.0 pF of `cap_cmim`) returns the pad slope into SUM, and the tail-up amplifier (P5 to P9, load N10/N11) or the tail-down amplifier (N5 to N9, load P10/P11) moves NDRV or PDRV until the pad slope carries the unit current through C1. CN1 and CP1 clamp SUM around CNTR, and RD (9.0 kOhm of `rppd` from SUM to CNTR) holds SUM near CNTR between edges and damps the loop through each edge. N3 and P3 hold the output gates off while their side is disabled. The first release has neither the kicker (N12/N13, P12/P13) nor the pull-up compensation (N14/N15, N3A, P9A).

The mirror units are the units of BIAS and are not sized here. N1, N11 and each unit of N5 are `sg13_hv_nmos` 8/2 um with 20 fingers, and P1, P11 and each unit of P5 are `sg13_hv_pmos` 31.36/2 um with 32 fingers. Every device uses the widest finger of its layout lane (0.40 um for NMOS, 0.98 um for PMOS).

## 2. Device sizes

The following table lists every device of `cells/oms_lsbuf_integrator.spice`. Widths are totals over the fingers, and `m` is the only multiplier that LVS sees.

| Device | Model | w (um) | l (um) | ng | m | Fingers | Role |
|---|---|---|---|---|---|---|---|
| `XCN1` | nmos | 6.4 | 0.6 | 16 | 1 | 16 | SUM clamp, a third of BN4 |
| `XCP1` | pmos | 19.6 | 0.5 | 20 | 1 | 20 | SUM clamp, 20 of the 56 fingers of BP4 |
| `XP1` | pmos | 31.36 | 2 | 32 | 1 | 32 | unit source into SUM |
| `XP2` | pmos | 39.2 | 0.5 | 40 | 1 | 40 | P1 switch |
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
| `XN4A` | nmos | 88 | 0.6 | 220 | 1 | 220 | NDRV balance capacitance |
| `XP4` | pmos | 401.8 | 0.5 | 410 | 1 | 410 | output pull-up |
| `XRD` | `rppd` | 1 | 34.76 | | | | damping resistor from SUM to CNTR, 9.0 kOhm at res_typ, body on VSS |
| `XC1` | `cap_cmim` | 6 | 115.55 | | | | feedback capacitor, 1.05 pF at cap_typ, top plate on SUM |

C1 is drawn 6 um wide rather than 6.2 um with 693.3 um2 of area, because a 6.2 um plate in a cell of 7.56 um comes within the Metal5 and TopMetal1 spacings (M5.b, TM1.b) of the same plate in the row above. The cell holds 900 NMOS and 782 PMOS fingers, of which N4, N4A and P4 take 1250. Every device that can see the full supply has at least L = 0.6 um (NMOS) or 0.5 um (PMOS).

## 3. Output pair

N4 and P4 follow cookbook step 3.3. `bench/output_sizing.sp` forces the output gate to VDD - 0.7 V from its source rail and the pad to 0.3 V from that rail, and prints the current of each device. The following table gives its figures.

| Corner | `n4_ma` | `p4_ma` | `n4_usb_um` |
|---|---|---|---|
| ss, 3.0 V, 125 C | 10.30 | 10.24 | 37.3 |
| ss, 3.0 V, -40 C | 19.01 | 14.45 | 20.2 |
| tt, 3.3 V, 25 C | 18.16 | 16.85 | 21.2 |

N4 meets 10 mA at ss and 125 C with 400 fingers, and P4 matches it at that corner with 410. The USB DC load alone (2.4 mA at 0.3 V) would need 37.3 um of N4, so the capacitive load sets the size. P4 is 24% weaker than N4 at ss and -40 C, which lengthens the PDRV dead time at that corner (section 7).

N4A balances the capacitance of NDRV against that of PDRV, so that the dead times of the two output gates match. On the schematic, 176 um (440 fingers) made the small-signal capacitance of NDRV and PDRV in an enabled cell equal within 4% for a gate drive up to 0.6 V, where the dead time is spent. The extracted cell adds more wiring to NDRV than to PDRV (376 fF against 262 fF in the cell of 609.12 um), which made the N-side dead time 19 to 21 ns longer than on the schematic (tt and ff, 350 pF) and put the J to K crossing 0.14 to 0.26 V above the schematic's (2.03 V at ff, 125 C and 350 pF in that cell's sign-off run). Runs of `bench/edges.sp` on the merged extracted netlist with N4A at 440, 300, 220, 140 and 60 fingers gave a J to K crossing at ff, 125 C and 350 pF of 2.03, 1.91, 1.84, 1.77 and 1.69 V. N4A is therefore 88 um (220 fingers). The NMOS lanes then no longer set the cell width, which falls from 609.12 to 525.12 um, and the shorter NDRV wiring of the narrower cell is part of what the 220 fingers balance.

## 4. Clamp and damping resistor

### 4.1 Clamp window

`bench/clamp.sp` disables the cell, forces SUM from CNTR - 0.6 V to CNTR + 0.6 V in 1 mV steps, and reads the currents of CN1 and CP1 from the operating point of the kit's inner devices. The cell takes CNTR through a buffer, so that RD does not pull the string along with SUM. One unit is the current of a BN1 unit for CN1 and of a BP1 unit for CP1, because CP1 absorbs P1 and CN1 feeds N1 between edges. The following table gives its figures with the committed sizes.

| Corner | `gap_v` | `gap_centre_mv` | `icn1_ua` | `icp1_ua` |
|---|---|---|---|---|
| tt, 3.3 V, 25 C | 0.532 | +5.3 | 0.008 | 0.009 |
| ss, 3.0 V, 125 C | 0.487 | +0.6 | 0.082 | 0.074 |
| ss, 3.0 V, -40 C | 0.412 | +8.0 | 0.005 | 0.006 |
| ff, 3.6 V, 125 C | 0.670 | +1.3 | 0.025 | 0.022 |
| ff, 3.6 V, -40 C | 0.605 | +9.9 | 0.000 | 0.000 |

Each clamp takes its gate from a replica of its own type, length and finger width in BIAS. BN4 is an NMOS diode fed by the BP3 unit from CBIAS_N down to NBIAS2, and BP4 is a PMOS diode pulled by the BN3 unit from PBIAS2 down to CBIAS_P. With SUM at CNTR each clamp therefore sits the R3 or R2 drop (about 0.25 V) below the gate voltage of its replica, at a third (CN1, 16 of 48 fingers) or 0.36 (CP1, 20 of 56 fingers) of the replica's current density. Both threshold voltages then cancel, the window stays within 10 mV of CNTR at every corner, and no clamp carries more than 0.56% of its unit with SUM at CNTR (CN1 at ss and 125 C, from `bench/clamp_leak.sp` on the schematic). The rows `clamp_cn1` and `clamp_cp1` hold that figure after extraction.

The first release set each clamp against a reference of the other type (BN4 at CNTR set CBIAS_P for the PMOS CP1, BP4 set CBIAS_N for the NMOS CN1). Its window moved with the difference of two thresholds, by -59 mV at ss and 125 C, +58 mV at ss and -40 C and -98 mV at ff and 125 C, and with SUM at CNTR a clamp carried 3% to 22% of its unit. That current added to one edge's current through C1 and took from the other's, which set tr/tf at ff (0.61 to 0.70 at 125 C, 1.28 to 1.41 at -40 C) and the cold misses at ss (`doc/corner_study.md`).

### 4.2 Damping resistor

The loop of an edge holds two integrators, the output gate (charged by the amplifier's tail) and SUM (charged by the difference of the unit and the C1 current), and its damping comes from any conductance at SUM. In the first release the clamp current near CNTR gave that conductance by accident. With the replica references alone the clamps are off near CNTR, and the output current rang higher. A trial with these references and no other change (CN1 19.2/0.6 um in 48 fingers, CP1 54.88/0.5 um in 56 fingers, replicas of twice their fingers) met the matching and crossover rows on the schematic but raised the peak PAD current into 350 pF from 9.0 to 12.4 mA at tt and to 20.3 mA at ff and -40 C. A resistor of 20 or 60 kOhm in series with C1 made that worse, and tails of one unit instead of two left D- unsettled at the end of its bit.

RD restores the conductance without the offset. Through an edge the loop holds SUM within a few millivolts of CNTR, so RD takes little from either edge. Between edges it carries the enabled unit into CNTR (a line driven low) or out of it (a line driven high) and holds SUM at CNTR plus or minus one unit times RD (0.18 V at tt), inside the clamp window. BIAS drives CNTR from a buffer, so these currents do not move it (datasheet, section 4.1). The following table gives the scratch runs that chose it, all with N4A of 176 um and with the replica references of twice the clamp fingers and the clamps of the trial above, and an ideal resistor for RD, except the last line, which holds the committed clamps, replicas, RD and C1. Each run is the transient of `bench/edges.sp` on the schematic with a 0 V source in each PAD, and lists the least and greatest tr/tf of both lines over 50, 100 and 350 pF at the five corners of section 7, and the peak PAD current into 350 pF.

| RD (kOhm) | C1 (pF) | tr/tf, least | tr/tf, greatest | Peak PAD current, tt (mA) | Peak PAD current, ff 125 C (mA) |
|---|---|---|---|---|---|
| none | 1.0 | 0.838 | 1.111 | 12.36 | 16.49 |
| 20 | 1.0 | 0.822 | 1.047 | 9.73 | 13.37 |
| 10 | 1.0 | 0.875 | 1.108 | 7.86 | 11.17 |
| 7 | 1.0 | 0.874 | 1.193 | 7.66 | 10.26 |
| 5 | 1.0 | 0.874 | 1.330 | 7.53 | 9.88 |
| 9.0 (`rppd`) | 1.05 | 0.850 | 1.103 | 7.46 | 10.23 |

A smaller RD damps more, but the amplifier's input offset (-3 to -6 mV, section 5) then drives a larger share of the unit through RD in the same direction on both edges, which lengthens the D- rise at ss (tr/tf 1.33 at 5 kOhm). The block's PAD wires limit the peak current (the Metal3 PAD buses of the LSBUF carry 11.2 mA, section 7.4 of the datasheet), and the least current that an ideal edge at ff and 125 C draws into 350 pF is already about 10 mA. C1 therefore grew by 5% to 1.05 pF, which slows every edge by the same share and moves the tt edge to about 140 to 167 ns, near the middle of the 75 to 300 ns range, and RD is 9.0 kOhm.

The first-release clamps with the replica references (CN1 3.2/1 um and CP1 27.44/0.5 um, replicas of the same size) gave tr/tf up to 1.53 at ss and 125 C, because CN1 at L = 1 um no longer matched its replica. The committed clamps share the length and finger width of their replicas.

## 5. Amplifiers

`bench/amplifier.sp` drives SUM at CNTR plus an offset swept over +/-0.3 V with the pad held, and gives the cells CNTR through a buffer, because RD carries the offset, and reads the output of each amplifier into its output gate. A second pair of cells with the output gates held at VDD/2 gives the split of the tail between the inputs. The following table gives its figures (gain is the largest slope of the DC transfer, and steer is the SUM span over which the SUM input goes from 90% to 10% of the tail, or back).

| Corner | `gain_n` | `gain_p` | NDRV range (V) | PDRV range (V) | `steer_n_mv` | `steer_p_mv` |
|---|---|---|---|---|---|---|
| tt | 481 | 406 | 0.00 to 2.78 | 0.56 to 3.30 | 260 | 236 |
| ss, 125 C | 456 | 374 | 0.00 to 2.57 | 0.48 to 3.00 | 306 | 295 |
| ss, -40 C | 559 | 468 | 0.00 to 2.66 | 0.35 to 3.00 | 206 | 168 |
| ff, 125 C | 353 | 302 | 0.00 to 2.88 | 0.82 to 3.60 | 341 | 341 |
| ff, -40 C | 458 | 385 | 0.00 to 2.96 | 0.69 to 3.60 | 242 | 202 |

The input offsets are -1 to -6 mV. The input pairs are twice the width of a mirror unit at a quarter of its length, so that the tail is steered within +/-0.15 V of CNTR at every corner of sign-off. The first pairs (31.36/1 um and 8/1 um) needed +/-0.23 V at ss and 125 C, more than the upper clamp level there (+0.16 V), so the tail-up amplifier did not turn fully. The wider pairs moved tr/tf of D- at 100 pF from 1.24 to 1.17 (tt) and from 1.28 to 1.23 (ss, -40 C), and lifted the J to K crossover at ss and -40 C by 0.03 to 0.06 V.

The switches N2 and P2 sit between the mirror source and its rail, so their drop degenerates N1 and P1. With 3.2/0.6 um and 7.84/0.5 um they took 8% to 12% off the unit in the cell. N2 is now 16/0.6 um, and N1 runs 2% under a BN1 unit through an edge at ss and -40 C. P2 is 39.2/0.5 um (40 fingers). At 15.68/0.5 um (16 fingers) it left P1 7% under a BP1 unit at ss and -40 C. While CNTR was the midpoint of the BIAS string, the currents that the lines returned through RD moved CNTR during each K to J edge and hid that deficit. With CNTR driven by the buffer of BIAS, every fall ran slower than its rise, D+ tr/tf lay between 0.91 and 0.97 and D- tr/tf fell to 0.786 at ss, -40 C and 50 pF. Scratch runs of `bench/edges.sp` on the merged extracted LSBUF with the buffer schematic of BIAS, with P2 changed in the netlist to 24, 32, 40 and 48 fingers, gave a least D- tr/tf of 0.803, 0.812, 0.818 and 0.822 and a greatest of 1.091, 1.104, 1.112 and 1.118 over the corners and loads of sign-off. 40 fingers keeps both ends at least 0.018 inside the limits of 0.8 and 1.2. In the earlier runs with the first input pairs, P2 of 15.68 um in place of 39.2 um had moved tr/tf of D+ from 1.21 to 1.23 down to 1.16 to 1.18 at ss and -40 C.

## 6. Headroom

`bench/headroom.sp` holds SUM at CNTR through a buffer, holds NDRV at 1.2 V and PDRV at VDD - 1.2 V (the drive that an edge at ss holds), and prints VDS less VDSAT for P5, N5, P11 and N11. VDSAT is the PSP output `vdss` of the kit's inner device (`@n.xn.xp5.nsg13_hv_pmos[vdss]`), which is reachable on the schematic. The following table gives the margins in mV.

| Corner | P5 | N5 | P11 | N11 |
|---|---|---|---|---|
| tt, 3.3 V, 25 C | 490 | 537 | 297 | 348 |
| ss, 3.0 V, 125 C | 369 | 397 | 201 | 245 |
| ss, 3.0 V, -40 C | 371 | 401 | 224 | 259 |

P10 (31.36/0.5 um) and N10 (16/0.6 um) run at low overdrive, so P11 keeps 201 mV at ss and 125 C and 224 mV at -40 C.

## 7. Edges on the schematic

The figures of this section were made before the CNTR buffer of BIAS and the P2 of 40 fingers, and the extracted figures of the present cells are in section 5.4 of the datasheet. A scratch transient with the arrangement of `bench/edges.sp` (BIAS, a D+ and a D- cell, CL on each line, 1.5 kOhm from D- to VDD, 15 kOhm from each line to VSS, and a 0 V source in each PAD) gave the following figures for the sizes of that time. The enables follow Table 1 of the guide, so J is D+ low and D- high, and the run goes from J to K at 500 ns and back at 1167 ns. Edge times are 10% to 90% of each line's settled swing. The skew is the delay from the data step to the crossing for J to K less that for K to J, and the peak current is the largest PAD current of either line.

| Corner | CL (pF) | D+ tr (ns) | D+ tf (ns) | D+ tr/tf | D- tr (ns) | D- tf (ns) | D- tr/tf | Crossing J to K (V) | Crossing K to J (V) | Skew (ns) | Peak PAD current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 50 | 140 | 135 | 1.030 | 143 | 152 | 0.941 | 1.56 | 2.19 | 28.9 | 2.71 |
| tt | 100 | 139 | 142 | 0.979 | 167 | 152 | 1.096 | 1.54 | 1.72 | 10.9 | 3.48 |
| tt | 350 | 144 | 150 | 0.959 | 155 | 154 | 1.008 | 1.48 | 1.59 | 6.6 | 8.82 |
| ss 125 C | 50 | 194 | 176 | 1.101 | 187 | 205 | 0.909 | 1.38 | 2.19 | 53.9 | 2.20 |
| ss 125 C | 100 | 195 | 182 | 1.072 | 233 | 203 | 1.150 | 1.36 | 1.78 | 28.6 | 2.69 |
| ss 125 C | 350 | 205 | 193 | 1.066 | 239 | 202 | 1.188 | 1.28 | 1.43 | 12.4 | 5.32 |
| ss -40 C | 50 | 200 | 182 | 1.101 | 181 | 210 | 0.862 | 1.39 | 2.18 | 54.6 | 2.30 |
| ss -40 C | 100 | 199 | 195 | 1.021 | 224 | 210 | 1.069 | 1.38 | 1.76 | 27.2 | 2.80 |
| ss -40 C | 350 | 203 | 203 | 1.001 | 225 | 207 | 1.083 | 1.33 | 1.47 | 10.6 | 5.90 |
| ff 125 C | 50 | 102 | 104 | 0.983 | 116 | 115 | 1.014 | 1.70 | 2.16 | 16.3 | 3.15 |
| ff 125 C | 100 | 102 | 108 | 0.945 | 126 | 115 | 1.090 | 1.67 | 1.83 | 7.8 | 4.27 |
| ff 125 C | 350 | 110 | 114 | 0.969 | 119 | 117 | 1.019 | 1.57 | 1.68 | 4.8 | 10.08 |
| ff -40 C | 50 | 97 | 104 | 0.935 | 107 | 112 | 0.959 | 1.72 | 2.10 | 12.9 | 7.07 |
| ff -40 C | 100 | 97 | 109 | 0.886 | 114 | 113 | 1.011 | 1.70 | 1.87 | 5.9 | 9.49 |
| ff -40 C | 350 | 100 | 112 | 0.894 | 103 | 113 | 0.911 | 1.65 | 1.75 | 4.0 | 13.91 |

Every edge lies between 97 and 239 ns, inside the 75 to 300 ns limits, and tr/tf lies between 0.862 and 1.188 on both lines. The J to K crossing lies between 1.28 and 1.72 V. It falls below 1.3 V at ss, 125 C and 350 pF on the schematic alone, because N4A is sized for the extracted NDRV wiring (section 3), which the schematic lacks. After extraction the same case gives 1.45 V (datasheet, section 5.4). The following figures miss the specification's limits, and both misses are those of the later work.

- The K to J crossing is above 2.0 V at 50 pF at every corner (2.10 to 2.19 V). D- rises on the pull-up before the loop acts. Finding 1 of the design review predicts this miss, and the pull-up compensation is the remedy.
- The skew exceeds 10 ns at 50 and 100 pF at tt and ss, at 350 pF at ss (12.4 ns at 125 C, 10.6 ns at -40 C) and at 50 pF at ff (16.3 and 12.9 ns). The edges driven by the amplifiers reach their 10% point 26 to 108 ns after the data step, because one unit of current must first charge 0.5 to 1 pF of output gate to threshold, while the D- rise reaches it after 9 to 58 ns on the pull-up. Finding 2 predicts this, and the kicker is the remedy.

The first release, run the same way, missed tr/tf at ff (0.61 to 0.70 at 125 C and 1.23 to 1.37 at -40 C) and the J to K crossing at ss and -40 C (1.18 to 1.23 V), for the reason of section 4.1. Its peak PAD current into 350 pF was 9.00 mA at tt, 12.97 mA at ff and 125 C and 13.66 mA at ff and -40 C. With RD, C1 of 1.05 pF and N4A of 176 um they were 7.46, 10.23 and 12.65 mA (section 4.2), and with N4A of 88 um 8.82, 10.08 and 13.91 mA. The output stage still slews beyond the loop for a short time after each dead time, because the amplifier charges the output gate at its full tail current while SUM travels from its resting point, and the gate has overshot when the pad starts to move. The kicker, which starts each gate near its threshold, is to remove that part.

## 8. Mismatch of the D- rise/fall ratio

A draw of 300 mismatch samples at tt into 100 pF (`signoff sim signoff/omslope.toml edges --corner tt --at cload=100p --samples 300 --seed 20261221` on commit d551366, with the string-fed CNTR and P2 of 16 fingers) gave D- tr/tf a mean of 1.071 and a sigma of 0.051, and put it over 1.2 in 2 samples (1.213 and 1.249). The skew had a sigma of 2.4 ns about a nominal 9.86 ns. D+ tr/tf stayed within 0.828 to 1.079. The same draw on the present cells, with the CNTR buffer of BIAS and P2 of 40 fingers, gives D- tr/tf a mean of 1.077 and a sigma of 0.036, within 0.970 to 1.193, so no sample passes 1.2, and a skew sigma of 2.26 ns about a nominal 12.7 ns. The study below ran on the merged netlists of the earlier cells and has not been run again, so its ranking describes those cells. The lower sigma now suggests that part of the earlier spread came through the string-fed CNTR, which the study did not separate.

`python3 -m omslope.study_mismatch` finds the devices behind that spread. It runs the transient of `bench/edges.sp` at tt into 100 pF on the merged extracted netlists (`build/merged/`, the netlists that sign-off simulates) once at the nominal and once for each of the four mismatch parameters of the kit's model (threshold shift delvto, mobility factor factuo, width offset dw and length offset dl) of each of the 88 MOS devices of BIAS, PREDRV and both LSBUF cells. Each run shifts one parameter of one device by the one sigma that the kit's model gives that device, and reads the figures with `omslope.edges`. The study writes `doc/mismatch_study.md`, which gives the method, the sensitivities of every device and the rankings for D+ tr/tf and the skew. The root sum of squares of the 352 sensitivities predicts a sigma of 0.0517 for D- tr/tf and 2.47 ns for the skew, 1% and 3% above the drawn sigmas, so the linear one-device-at-a-time method agrees with the draw well within 25%. It predicts a sigma of 0.0448 for D+ tr/tf, for which the draw gave no sigma.

The following table gives the ten devices that move D- tr/tf most, ranked by the root sum of squares of their four sensitivities. Widths are those of one finger, and each parameter column gives the change of D- tr/tf for a shift of one sigma in that parameter.

| Cell | Device | Type | w (um) | l (um) | m | delvto sigma (mV) | delvto | factuo | dw | dl | Device sigma | Share of variance |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| BIAS | `XBN1` | nmos | 0.4 | 2 | 100 | 0.78 | -0.0154 | +0.0017 | +0.0239 | -0.0042 | 0.0288 | 30.9% |
| D- LSBUF | `XN6` | nmos | 0.4 | 0.6 | 40 | 2.26 | +0.0170 | -0.0007 | -0.0033 | +0.0042 | 0.0178 | 11.9% |
| D- LSBUF | `XN7` | nmos | 0.4 | 0.6 | 40 | 2.26 | -0.0163 | +0.0006 | +0.0029 | -0.0037 | 0.0170 | 10.8% |
| D- LSBUF | `XN11` | nmos | 0.4 | 2 | 20 | 1.75 | +0.0127 | -0.0014 | -0.0087 | +0.0015 | 0.0155 | 9.0% |
| D- LSBUF | `XN1` | nmos | 0.4 | 2 | 20 | 1.75 | +0.0109 | -0.0012 | -0.0071 | +0.0014 | 0.0132 | 6.5% |
| D- LSBUF | `XP6` | pmos | 0.98 | 0.5 | 64 | 0.80 | -0.0069 | +0.0004 | +0.0015 | -0.0103 | 0.0125 | 5.8% |
| D- LSBUF | `XP7` | pmos | 0.98 | 0.5 | 64 | 0.80 | +0.0069 | -0.0004 | -0.0014 | +0.0103 | 0.0125 | 5.8% |
| D- LSBUF | `XN5` | nmos | 0.4 | 2 | 40 | 1.24 | +0.0088 | -0.0009 | -0.0082 | +0.0015 | 0.0122 | 5.5% |
| BIAS | `XBP1` | pmos | 0.98 | 2 | 160 | 0.25 | +0.0053 | -0.0007 | -0.0085 | +0.0054 | 0.0114 | 4.8% |
| BIAS | `XBN3` | nmos | 0.4 | 2 | 20 | 1.75 | -0.0068 | +0.0008 | +0.0047 | -0.0008 | 0.0084 | 2.6% |

These ten devices hold 93.8% of the predicted variance. Two groups stand out. The NMOS mirror devices (BN1 and BN3 in BIAS, N1, N5 and N11 in the cell) and the PMOS reference BP1 set the NMOS units against the PMOS units. A higher threshold in BN1 raises every NMOS unit and lowers the ratio, and a higher threshold in N1 lowers the rise current and raises it. The input pairs N6/N7 and P6/P7 move the ratio by equal and opposite amounts, as an input offset of each amplifier does. The PMOS unit P1 and the PMOS mirrors P5 and P11 follow with a device sigma of 0.0046 to 0.0052 each. The clamps CN1 and CP1, the cascodes N10 and P10, the switches and the output devices each have a device sigma under 0.0012. The D+ LSBUF holds 3.0% of the variance, and every PREDRV change is under 0.00005 per sigma.

The kit's dw and dl terms have a sigma of 3 nm for every instance, whatever its size, while delvto and factuo shrink with the square root of the area. The merged netlist holds each group of equal fingers as one instance, so BN1 (100 fingers) and BP1 (160 fingers) draw one width offset for all their fingers. dw and dl hold 46.5% of the predicted D- variance, and BN1's dw alone holds 21%. With delvto and factuo alone the predicted sigma is 0.0379. A netlist with one instance per finger would draw a width offset for each finger, which averages over the fingers of a group, so its sigma is expected to lie nearer 0.0379. No run was made on such a netlist. The draw and this study both follow the merged netlist.

The limits of the row `match_dm` are 0.8 and 1.2, so a nominal ratio keeps 3 sigma inside them when it lies between 0.8 + 3 sigma and 1.2 - 3 sigma. The following table gives that window for each sigma, and the sigmas that the nominal ratio of 1.0706 leaves to the limit of 1.2.

| Sigma | Value | Least nominal | Greatest nominal | Sigmas left at 1.0706 |
|---|---|---|---|---|
| drawn | 0.051 | 0.953 | 1.047 | 2.54 |
| predicted | 0.0517 | 0.955 | 1.045 | 2.50 |
| predicted, delvto and factuo only | 0.0379 | 0.914 | 1.086 | 3.42 |

For the earlier cells, the kicker and the pull-up compensation (later work) had to bring the nominal D- ratio at tt into 100 pF to 1.047 or below with that spread, or lower the sigma to 0.0431 ((1.2 - 1.0706) / 3) with that nominal. The present cells meet the second: their sigma of 0.036 about a nominal of 1.0825 leaves 3.3 sigma to the limit of 1.2. The devices of the table are the ones that can lower the sigma. A larger area lowers their delvto and factuo sigmas, and only a wider finger lowers the share of the width that dw moves.

The study leaves out the mismatch of the `rppd` resistors and of C1, which the draw includes, and it assumes that the ratio is linear in each parameter over one sigma. The drawn sigma of 300 samples carries a relative standard error of about 4%.

## 9. Commands

Section 3 came from a scratch configuration that lists `oms_bias` and `oms_lsbuf_integrator` with `layout = ""` (not committed), run with `--corner tt`, `ss`, `ss_cold`, `ff_cold` or `ff_hot`. The figures of sections 4 to 7 come from the benches through `omslope.study_bias.deck`, which puts the corner's model sections, temperature and supply in front of the schematics, and those of section 8 from the study's own runs on the merged netlists. Each figure above comes from one of the following commands.

| Figures | Command |
|---|---|
| Section 3, output pair | `signoff sim build/scratch/lsbuf/lsbuf.toml output_sizing --schematic --corner ss` |
| Section 3, gate capacitance | `signoff sim build/scratch/lsbuf/lsbuf.toml gatecap --schematic --corner tt` (scratch deck `build/scratch/lsbuf/gatecap.sp`) |
| Section 4.1, clamp | `bench/clamp.sp` and `bench/clamp_leak.sp` through `omslope.study_bias.deck` at each corner, as `tests/test_sizing.py` runs them |
| Section 4.2, RD and C1 | a scratch script (not committed) that runs `bench/edges.sp` through `omslope.study_bias.deck` on variant schematics, with a 0 V source in each PAD |
| Section 5, amplifiers | `bench/amplifier.sp` through `omslope.study_bias.deck` at each corner |
| Section 5, switch and pair alternatives | `build/scratch/lsbuf/batch.sh` and `python3 build/scratch/lsbuf/grid.py` on variant schematics, and `python3 build/scratch/lsbuf/wave.py` on the edge waveform for the unit currents in the cell |
| Section 6, headroom | `bench/headroom.sp` through `omslope.study_bias.deck` at tt and at ss, 125 C and -40 C |
| Section 7, edges | the scratch script of section 4.2 on the committed schematics, with `omslope.edges` for the figures |
| Section 8, mismatch | `python3 -m omslope.study_mismatch`, which needs the merged netlists of `make merge` and writes `doc/mismatch_study.md` |
