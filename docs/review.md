# Review table

Each finding of the design review of the plan is listed with the test or run that closes it. A finding stays open until that test or run exists and passes, and the part that will close it is named.

| id | finding | state | closed by |
|---|---|---|---|
| R1 | gain step judged only at tt | closed | the rows `gain_step` (every corner) and `gain_step_mismatch` (30 samples at tt) of `signoff/pga.toml` are met on the schematic (5.978 dB worst corner, 5.886 dB worst sample, run of 985fba4) and on the extracted layout (5.978 dB and 5.925 dB, `signoff run signoff/pga.toml` on a53ba7e), and the study met the gain step at its 20 corners on the extracted layout (5.978 dB, `docs/pga.md`, Study) |
| R2 | wake figure could pass an unsettled output | closed | the `wake` bench takes its final values from an operating point with `pd` low in the same deck, runs 3 us from the powered-down state (its first sample is checked against the power-down operating point), prints no figure unless the last tenth lies in both bands, and refuses a gmin or source-stepping fallback, and `pd` pulls every internal node to a rail. The wake row is met on the schematic (170 ns worst, run of 985fba4) and on the extracted layout at every corner (206 ns worst, run of a53ba7e) and at the 20 study corners (224 ns) |
| R3 | gain-code drive level set the step | closed on the schematic | each code pin drives a NOR with `pd` and an inverter supplied from `vdd` in `blocks/pga/pga.sch`. The study ran the `ac_drive` bench with the pins at 3.0 V and `vdd` at 3.6 V at 14 corners, and every step and bandwidth equalled that with the pins at `vdd` (switch gates at most 1.3 uV below `vdd`). With the buffers bypassed in an edited copy of the netlist the 000 to 001 step read 5.39 dB, so the bench sees the hazard (`docs/pga.md`, Study) |
| R4 | crossings run with a bench that sees no miss | closed on the schematic | `slow_cold` and `fast_hot_low` are locked corners run in CI. Every bench ran once at the 16 sf and fs crossings and at ss and ff at 3.6 V and 125 C (`signoff/pga-study.toml`), with no binding row missed. The worst THD corner of the study is kept in `signoff/pga.toml` as `fast_hot_high` (`docs/pga.md`, Study) |
| R5 | missing dummy or open ring could pass | closed | ring part: `tests/test_layout_check.py` (a closed ring passes, each side deleted fails, a missing ring fails, a device outside the ring fails, a missing and a garbled GDS fail) and the planted fault `guard_ring_side_deleted`, caught in `signoff run signoff/primitives.toml`. Dummy part: `tests/test_layout_dummies.py` (the left and the right dummy removed fail for a MOS and a resistor row, a dummy of another W or L fails, fingers that differ fail in both orders, a dummy not tied to its rail fails, a missing and a garbled GDS fail). `make check-layout` passes on every catalogue cell, and the pairs, mirrors and strings state their dummy rows |
| R6 | bank mismatch not sized | closed | `blocks/pga/sizing.py` sets the unit area from the kit's mismatch data so that three sigma plus the systematic error of each step stays within 0.35 dB (0.202 dB worst, least unit width 1.25 um, 2 um drawn), and `gain_step_mismatch` is met over 30 samples on the schematic (5.886 to 6.081 dB) and on the extracted layout (5.925 to 6.071 dB, sigma 0.044 dB at the 000 to 001 step, run of a53ba7e) |
| R7 | a ringed primitive had two substrate ports | closed | a p+ ring around a switch-resistor segment is labelled `b` and adds no port (`tests/test_ports.py`), and `sr_medium_pring` passes LVS in `signoff run signoff/primitives.toml`; the n-well ring of `sr_medium_nring` is on its own net and keeps the port `ring` |
| R8 | primitives did not fit the PGA | closed | the pair keeps `sa` and `sb` apart and the mirror has the gate port `g` when its diode connection is off (`tests/test_pair.py`, `tests/test_mirror.py`, and LVS of `cc_*` and `cm_large` in `signoff run signoff/primitives.toml`). The PGA layout is built from `mos_row`, `common_centroid_pair`, `segment_bank` and `resistor_string`, and passes DRC and LVS in `signoff run signoff/pga.toml` on a53ba7e |
| R9 | CACE grid did not fit a 2-core session | closed | `make datasheet` runs `scripts/cace_grid.py` for one chunk at a time (one MOS corner of 27 conditions, or the 30 Monte Carlo samples at tt) and each chunk writes its own table in `blocks/pga/cace/results/`. The grid on 91032f6 was committed chunk by chunk as each finished (about 2.5 to 5 minutes a chunk with seven jobs on eight cores; `tests/test_cace.py` runs the tt condition in CI) |
| R10 | sizing gave only bandwidth a corner margin | closed on the schematic | `blocks/pga/sizing.py` evaluates noise, supply current, bandwidth and gain at all seven locked corners and sizes to the worst, and `tests/test_sizing.py` holds the hand gain, pole, noise and supply current against simulation at `tt` and `slow_hot` within tolerances that catch a factor of 2 |
| R11 | the primitives configuration had no specification row | closed | the `segment` bench of `signoff/primitives.toml` with its resistance and switch-share rows at every corner, derived in the primitive reference, and `tests/test_segment.py`, which holds the tt figure against the hand calculation from the kit's sheet resistance |

## Second review of the plan

These cases came from a second reading of the plan and the specification. Each is kept here with its state.

| case | finding | state |
|---|---|---|
| 1 | THD is simulated only on the balanced circuit, so the second harmonic that the input pair's offset causes is never seen. An offset acts as a DC input, and for a cubic transfer the second harmonic is 6D/A times the third (D the output offset, A the signal peak), so 40 mV of offset beside 100 mV of signal lifts a -62 dB third harmonic to a second harmonic near -54 dB, past the -60 dB limit. | fixed. The `thd` bench runs every corner and code a second time with a differential DC input of 7.9 mV, the three-sigma input offset of the M1 pair from the hand sizing, and prints those values under the same figure, so the `thd` row holds both. The offset costs up to 9 dB at code 111 (-79.7 dB centred, -70.6 dB with the offset at tt), and the worst value, -62.8 dB at `fast_hot_low`, meets the limit (`signoff run signoff/pga.toml` on commit c7fed53) |

## Layout, extraction, grid and views

The findings R12 to R17 came from a reading of the specification, the PGA design document and the work that follows the schematic, and from a run of the kit's KLayout LVS deck on the catalogue.

| id | finding | state | closed by |
|---|---|---|---|
| R12 | the primitives matched in netgen but not in the kit's KLayout LVS deck | closed for every cell with a device | substrate and well ties are drawn from plain layers with no `sub!` or `well` text, no ThickGateOx lies over an rhigh or rppd body, and `build/cdl/{cell}.cdl` leaves out the dummies that the deck drops (`tests/test_kit_views.py`). On commit e3aefd5 `make kit-lvs` matched the 17 catalogue cells that hold devices and, on the draws of seeds 41 and 59, the 12 and 24 drawn cells that hold devices. The bare rings differ, because the deck extracts no circuit from a cell without a device, and they are listed in `signoff/pending` (primitive reference, section Kit LVS deck) |
| R13 | the nets that the benches start from lose their names after extraction | closed | every net of the block carries a Metal2 text label with its schematic name; `tests/test_pga_layout.py` holds every `xdut.` net of `benches/pga/` against the labels of the built GDS, and the extracted netlist of the run on commit 18412a9 keeps the names |
| R14 | `switch_length_doubled` stops testing the circuit once a layout exists | closed | `segment_bank` draws each unit's switches at the unit's own size, the fault's build remakes the sizing, the netlist and the layout, LVS passes in its copy, and the gain-step row on the extracted netlist catches it (steps down to 3.63 dB, `signoff run signoff/pga.toml --only faults` of the bank change, and caught again in the run of a53ba7e) |
| R15 | the THD row is judged with a fixed offset | closed | `blocks/pga/sizing.py` writes the three-sigma offset of the M1 pair into `benches/pga/thd_offset.inc`, which the thd bench includes, and `tests/test_sizing.py` holds the include equal to `sizing.json` (an include 1 uV off in either direction fails, as do a missing or garbled include or sizing) |
| R16 | the behavioural model has no transistor figure to be held to | closed | the guesses are one include generated for an instance path, `benches/pga/nodeset_xdut.inc` (`blocks/pga/sizing.py --nodeset-only --instance NAME`), which the sign-off decks and the CACE testbenches, whose instance is also `Xdut`, include on the schematic and the extracted netlist alike, with tests of the generator and of the committed file. The model runs the same decks with the empty `benches/pga/nodeset_model.inc`, the ac bench prints each code's gain and the op bench the output common mode, and `tests/test_model.py` holds the model to these figures of the extracted netlist at tt (PGA reference, Behavioural model) |
| R17 | the sign-off time of the PGA grows with every item | open | the closure after extraction added the `stability` bench and no corner. On a clean clone with two cores (`taskset -c 0,1`) the spec group of `signoff run signoff/pga.toml` took 342 s for six benches at eight corners and 30 samples on the extracted netlist, and the whole `.ci/run` 9 min 6 s (commit e29c2cd). With the pull-downs of the bank units (commit 21ad007) these were 454 s and 12 min 18 s. In the study on the extracted layout one corner of all six benches took about 82 s of one core at the medians (thd 27 s and wake 37 s). The row stays open until the CACE grid and the views have their times recorded. With the corner `typical_low_cold` added (nine corners), the `.ci/run` of a clean clone of 19eca65 with an empty HOME, CI=true and two cores (`taskset -c 0,1`) passed in 546 s, with the spec group of `signoff run signoff/pga.toml` in 269 s and pytest in 176 s, the CACE test at tt included. With the row `thd_mismatch` (30 samples of the thd bench at `fast_hot_high`) and the kept design of the linearity work, the `.ci/run` of a clean clone of 83e8951 (`env -i`, empty HOME, CI=true, eight cores shared with two other flow runs) passed in 708 s, with the spec group of `signoff run signoff/pga.toml` in 368 s and pytest in 255 s (1189 passed, 2 xfailed) |

## Revision B

The findings R18 to R24 came from a reading of the specification and the plan's Revision B before its work items were handed out, with two runs made at the same review (R18 and R19).

| id | finding | state | closed by |
|---|---|---|---|
| R18 | the PGA fails the kit's KLayout LVS deck in its default mode | closed | `blocks/pga/layout.py` removes every text from the placed primitive cells after routing and keeps the top cell's labels, and `make netlist` writes `build/cdl/pga.cdl`. On aef9d54 the deck's default mode reported "Comparison mode: PASS (netlists match)" on `pga` (PGA reference, Kit LVS deck). `tests/test_pga_layout.py` fails on a text left in a primitive of the built layout, and `tests/test_kit_views.py` holds the CDL view to xschem's netlist. Deep mode still differs on eight dummies, listed as `ganlay:kit-lvs:pga_deep` |
| R19 | one grid condition falls back from Newton iteration | closed | the nodeset include raises the Newton iteration limit to 400, since about 180 iterations are needed at tt, 3.0 V, -40 C (commit 7f03277), and the condition is the corner `typical_low_cold` of `signoff/pga.toml`. Every bench refuses a gmin, source-stepping or transient-op fallback: ac, op and noise through `benches/pga/newton.py`, thd and wake through their posts, and the stability command exits with an error (commit 4429902). `tests/test_pga_benches.py` plants a gmin note in a real run of each bench and holds it to an error. `signoff sim` of the six benches at `typical_low_cold` on the extracted layout of 4429902 converged by plain Newton iteration (PGA reference, Operating points) |
| R20 | top-cell labels on inner nets were expected to fail the deck's strict port check | closed | the default-mode run of R18 kept all 36 top-cell labels, inner nets such as `sp` included, and matched, so the finding does not hold |
| R21 | a floorplan judged on "c" can lose the top step on "rc" | open | to be built by the compact floorplan: each floorplan is also judged by the ac bench on "rc" at `tt` with its samples and at `fast_hot_high`, and none is kept whose least step falls below the present layout's |
| R22 | a shorter wake run undoes R2 | open | to be built by the wire-resistance sign-off: the wake bench keeps at least 3 us, the final values from an operating point and the last tenth in both bands, and saves time by step control alone |
| R23 | the THD bench comparison was looser than the THD margin | open | to be built by the wire-resistance sign-off: a one-sided comparison of the revised thd bench with the present one, at most 0.1 dB better and 0.3 dB worse, at `fast_hot_high` (code 111, with the offset) and at `tt` |
| R24 | the bench comparison on "rc" cannot run within the pytest budget | open | to be built by the wire-resistance sign-off: the CI test compares the decks on "c", and the "rc" comparison is run once outside CI and recorded |

## Third landing

The findings R25 and R26 came from two runs made at the review of the third landing, on a clean clone of 21a866e. R27 and R28 came from runs beside the extracted netlist: of the model, and of the code pins and the input common mode away from their documented levels.

| id | finding | state | closed by |
|---|---|---|---|
| R25 | CI's clean clone had no Tk for the CACE runner | closed | `.ci/run` installs python3-tk with the other Debian packages, and the README names it. The clean-clone run of `.ci/run` (`env -i` with `PATH=/usr/local/bin:/usr/bin:/bin` and an empty HOME, on a machine whose system Python had no tkinter) covers it |
| R26 | THD was judged only with an applied three-sigma offset, which does not bound THD under full mismatch | closed | the locked row `thd_mismatch` holds THD to -60 dB in every one of 30 fixed-seed samples at `fast_hot_high`, where `benches/pga/thd.py` judges only the centred cases, since a sample carries the pair's own offset (a test holds both ways and a garbled `SIGNOFF_SEED`). On the first design `signoff run signoff/pga.toml` read a worst of -56.73 dB (sample 8), with 6 of 30 samples missing. The diagnosis put 79 to 95 % of the differential HD2 power on the threshold mismatch of M2 and its copy M3. The revised design (M2 and M3 at 1 um, a 5:4 copy, wider M1, MK and ML) met the row in all 30 samples, worst -61.83 dB, in the SIGNOFF PASS run of d95e8d2 (PGA reference, section Linearity under mismatch). The plan's target of -66 dB is missed and listed as `ganlay:pga:target:thd_mismatch` |
| R27 | the behavioural model did not invert as the block does | closed | `views/pga_model.py` takes the gain's sign from `gain_re` of the ac bench, and `tests/test_model.py` holds the model's signed gain to the extracted netlist's at tt at each code |
| R28 | documents allowed any code-pin high level and no common-mode tolerance | closed | the datasheet and the PGA reference give a 3.0 V high level up to `vdd`, failure at 1.8 V and below, and a common mode within tens of millivolts |
