# Review table

Each finding of the design review of the plan is listed with the test or run that closes it. A finding stays open until that test or run exists and passes, and the part that will close it is named.

| id | finding | state | closed by |
|---|---|---|---|
| R1 | gain step judged only at tt | open | the rows `gain_step` (every corner) and `gain_step_mismatch` (30 samples at tt) of `signoff/pga.toml`, run on the schematic and on the extracted PGA |
| R2 | wake figure could pass an unsettled output | open | the `wake` bench of the PGA, with final values from an operating point in the same deck, a run of at least 3 us and no figure unless the last tenth lies in both bands |
| R3 | gain-code drive level set the step | open | the inverter buffers on `g0` to `g2` in the PGA schematic, and the study run with the pins driven from 3.0 V at a supply of 3.6 V |
| R4 | crossings run with a bench that sees no miss | open | the corners `slow_cold` and `fast_hot_low` are in the locked PGA limits already; the crossing study of the PGA is still to be run |
| R5 | missing dummy or open ring could pass | closed | ring part: `tests/test_layout_check.py` (a closed ring passes, each side deleted fails, a missing ring fails, a device outside the ring fails, a missing and a garbled GDS fail) and the planted fault `guard_ring_side_deleted`, caught in `signoff run signoff/primitives.toml`. Dummy part: `tests/test_layout_dummies.py` (the left and the right dummy removed fail for a MOS and a resistor row, a dummy of another W or L fails, fingers that differ fail in both orders, a dummy not tied to its rail fails, a missing and a garbled GDS fail). `make check-layout` passes on every catalogue cell, and the pairs, mirrors and strings state their dummy rows |
| R6 | bank mismatch not sized | open | the hand sizing of the PGA's unit segment area and the row `gain_step_mismatch` |
| R7 | a ringed primitive had two substrate ports | closed | a p+ ring around a switch-resistor segment is labelled `b` and adds no port (`tests/test_ports.py`), and `sr_medium_pring` passes LVS in `signoff run signoff/primitives.toml`; the n-well ring of `sr_medium_nring` is on its own net and keeps the port `ring` |
| R8 | primitives did not fit the PGA | primitive half closed, PGA half open | the pair keeps `sa` and `sb` apart and the mirror has the gate port `g` when its diode connection is off (`tests/test_pair.py`, `tests/test_mirror.py`, and LVS of `cc_*` and `cm_large` in `signoff run signoff/primitives.toml`). Open: the PGA schematic and layout built from these cells |
| R9 | CACE grid did not fit a 2-core session | open | the CACE datasheet run in one chunk for each MOS corner, each chunk committed as it finishes |
| R10 | sizing gave only bandwidth a corner margin | open | the PGA hand sizing at every locked corner, held against simulation at `tt` and `slow_hot` |
| R11 | the primitives configuration had no specification row | closed | the `segment` bench of `signoff/primitives.toml` with its resistance and switch-share rows at every corner, derived in the primitive reference, and `tests/test_segment.py`, which holds the tt figure against the hand calculation from the kit's sheet resistance |

## Second review of the plan

These cases came from a second reading of the plan and the specification. Each is kept here with its state.

| case | finding | state |
|---|---|---|
| 1 | THD is simulated only on the balanced circuit, so the second harmonic that the input pair's offset causes is never seen. An offset acts as a DC input, and for a cubic transfer the second harmonic is 6D/A times the third (D the output offset, A the signal peak), so 40 mV of offset beside 100 mV of signal lifts a -62 dB third harmonic to a second harmonic near -54 dB, past the -60 dB limit. | not built yet. The `thd` bench of the PGA must also run at every corner and code with the pair's three-sigma input-referred offset applied as a differential DC input, held to the same limit. The rule stands in the pending row `ganlay:pga:schematic` until the bench exists |
