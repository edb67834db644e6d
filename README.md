# omslope

omslope is a library of slew-controlled 3.3 V output drivers for the two lines of a USB low-speed port, on the IHP SG13G2 process. The cells are built from the kit's `sg13_hv_nmos` and `sg13_hv_pmos` devices as double-height row cells (7.56 um, two 3.78 um rows) on a site of their own, `oms_hv_site`, with VSS on both outer rails and VDD on the middle one. Every layout is drawn by a KLayout Ruby macro, extracted, and characterised with ngspice by the project's own Python drivers. The datasheet is `doc/datasheet.rst`.

## Cells

The following table lists the cells and their state in this release.

| Cell | Function | State |
|------|----------|-------|
| `oms_bias` | Unit current and reference voltages for up to two transmitters, with CNTR from a buffer | laid out; its drawn checks, bench rows and mirror matching pass; Liberty (leakage by BIAS_EN_N) and a Verilog model |
| `oms_fill_1`, `oms_fill_4` | Fillers that carry rails, taps and wells | laid out; Liberty and Verilog models |
| `oms_lsbuf_integrator` | Reference LSBUF, capacitor-feedback integrator | laid out; its drawn checks, mirror matching, Liberty and arcs, and its edge-time (the edges into and out of SE0 included, with one or two transmitters on a BIAS), rise/fall matching, J to K crossover, clamp, level, high-impedance and paired-jitter rows pass at tt, ss and ff; the K to J crossover at 50 pF, the skew and the jitter to the next transition miss until the pull-up compensation and the kicker (later work) |
| `oms_lsbuf_starved`, `oms_lsbuf_segmented` | Rival LSBUF topologies | not built yet |
| `oms_predrv` | Enable decoder of both lines | laid out; its drawn checks, logic, Liberty and arcs pass, and the transmitter's truth-table rows pass |

Everything that is not built or not met yet is listed, with its reason, in `signoff/pending`.

## Tools

The flow needs KLayout, ngspice, Magic, Netgen, OpenROAD with OpenSTA, Icarus Verilog and Yosys, Python 3, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`, the sign-off tool that judges the views (`signoff help`). The library is signed off only where the last line of `signoff run signoff/omslope.toml` reads `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

The Python packages that the project imports (pytest and the `klayout` module) are listed in `requirements.txt`. Both commands below check for them first and install them with `pip` into the Python that `PYTHON` names (default `python3`) where one is missing. `.ci/run` installs the system packages, then runs both commands exactly as they are given here.

## Use

The first command builds every view from source: GDS from the Ruby macros, LEF from the GDS, the extracted netlists, the Liberty files and the routed block.

```
make
```

The second command runs the tests and then `signoff run signoff/omslope.toml`.

```
make check
```

`make views` copies the rebuilt LEF and Liberty files over the committed ones in `lef/` and `lib/`, and the rebuilt Verilog models over those in `cells/`. `python3 -m omslope.specify` writes the `specify` delays of PREDRV and the LSBUF and the driver delays of the LSBUF from the Liberty tables, and `make verilog` copies the other models as they are. Every model has the supply ports `VDD` and `VSS` under `` `ifdef USE_POWER_PINS ``, which the block netlist `block/omslope_block.v` connects. The PREDRV model carries its delays in `specify` paths alone, which iverilog applies only with `-gspecify`, so the block is simulated with `iverilog -gspecify -DUSE_POWER_PINS`. `tests/test_verilog.py` runs the block and one LSBUF in iverilog and compares each PAD change with the Liberty tables. `make study` runs the BIAS corner study that writes `doc/bias_study.md`, and `python3 -m omslope.study_corners` the study of the LSBUF's rise/fall ratio over the corners that writes `doc/corner_study.md`. The LSBUF sizing benches run on the schematic through `python3 -m pytest tests/test_sizing.py`, and `doc/lsbuf_sizing.md` gives their figures. `python3 -m omslope.study_mismatch` shifts each parameter of each MOS device of the transmitter by one sigma of the kit's mismatch model at tt into 100 pF and writes `doc/mismatch_study.md` (353 ngspice runs). `python3 -m omslope.current_density FOLDER` writes the routed block's current-density report from a run of `bench/current.sp` in FOLDER; `signoff` runs it at every corner as the row `block_current_density`. The mirror-matching deck runs on one cell with `klayout -b -r rules/mirror_matching.rb -rd gds=build/gds/oms_bias.gds -rd schematic=cells/oms_bias.spice`, prints `mirror_violations = N` and writes a marker database to `build/mirror/`; `signoff` runs it on BIAS, the LSBUF and the routed block.

## Layout of the repository

| Folder | Contents |
|--------|----------|
| `cells/` | Schematics and Verilog models |
| `layout/` | Ruby layout macros, shared code in `layout/lib/` |
| `lef/`, `lib/` | Committed LEF and Liberty |
| `bench/` | ngspice benches |
| `omslope/` | Python drivers for ngspice, the LEF and Liberty writers, and the studies |
| `block/` | Netlist and scripts of the routed block `omslope_block` |
| `rules/` | The mirror-matching deck `rules/mirror_matching.rb` |
| `signoff/` | Sign-off configuration, limits and the pending list |
| `tests/` | Tests of the project's own code, their inputs in `tests/cases/`, and deliberate test-bug patches in `tests/faults/` |
| `doc/` | Datasheet, studies and the design review |
