# PGA datasheet

The PGA is a 3-bit IF programmable gain amplifier in the 3.3 V devices of IHP SG13G2, with gains from 0 to 18 dB in 6 dB steps and a power-down pin, for receivers that duty-cycle their IF strip.

`scripts/pga_datasheet.py` writes this datasheet from the extracted CACE results in `blocks/pga/cace/results/`, `signoff/pga.limits.toml`, `signoff/pga.toml`, `signoff/pending`, `blocks/pga/sizing.json`, `blocks/pga/pga.sym` and `views/pga.lef`, and `make docs` writes it again, so a change is made in those files and never in this one.

## Function

The amplifier is a fully differential, gm-boosted, source-degenerated pair. In each half the input follower M1 is held at constant current by the feedback device M2, which lowers the impedance at the source of M1, and the signal current of M2 is copied by a matched NMOS into the rhigh load resistor RL at the output. The degeneration bank sits between the sources of the two halves. The differential gain is alpha RL / R, where alpha is the gate-to-source gain of M1 and R is half the bank resistance. The block inverts: v(outp) - v(outn) falls when v(inp) - v(inn) rises, because the load of the `inp` half drives `outn` and that of the `inn` half drives `outp`. The gains in this datasheet are magnitudes.

The bank is built from eight identical units, each an rhigh resistor in series with two triode NMOS switches. R0 is one unit whose switches are always on, and the segments S1, S2 and S3 hold one, two and four units. The code is thermometer coded, so each step of the code doubles the units in parallel, halves the bank resistance and raises the gain by 6 dB. Because every path through the bank has the same composition, the ratio between the codes holds over temperature and process corners. The code pins are buffered inside the block by gates supplied from `vdd`, so every switch gate is driven to `vdd` or `vss` for a high level from 3.0 V up to `vdd` (the PGA study's `ac_drive` bench ran the pins at 3.0 V on a 3.6 V supply). A high level of 1.8 V or below, as from core logic, fails: the PMOS pair of each gate stays on against its NMOS, so the gates draw supply current. With a high level of 1.2 or 1.5 V, code 111 gives the gain of code 000 and the supply current passes the 400 uA limit (at tt and fast_hot_high, and at slow_cold with 1.2 V); at 1.8 V the gain is right, but the supply current still rises by tens of microamps. The same holds for `pd`: driven high at 1.8 V or below it powers the block down, but the block then draws microamps in place of nanoamps. No bench of the project runs these low levels.

The `pd` pin powers the block down (Power-down below).

## Pins

| pin | direction | function |
|---|---|---|
| `vdd` | inout | supply |
| `vss` | inout | ground |
| `inp` | input | positive input |
| `inn` | input | negative input |
| `outp` | output | positive output |
| `outn` | output | negative output |
| `g0` | input | gain code, lowest bit, switches S1 |
| `g1` | input | gain code, middle bit, switches S2 |
| `g2` | input | gain code, highest bit, switches S3 |
| `pd` | input | power-down, active high |
| `ibias` | input | bias reference current, sunk by the block |

## Gain code

The gain is set by `g2 g1 g0`. The four thermometer codes below are the codes that the specification and the benches cover.

| code g2 g1 g0 | segments on | units on | nominal gain (dB) | typical gain (dB) |
|---|---|---|---|---|
| 000 | R0 | 1 | 0 | 0.18 |
| 001 | R0, S1 | 2 | 6 | 6.18 |
| 011 | R0, S1, S2 | 4 | 12 | 12.18 |
| 111 | R0, S1, S2, S3 | 8 | 18 | 18.18 |

The typical gain is the differential gain that the ac bench reads (`gain_db`) at tt, typ, 3.3 V and 27 C on the extracted netlist, in the CACE run of that condition alone at commit `660fa25` (`extracted-point.csv`).

Other codes are legal and give gains between those of the listed codes. They are not simulated, and no specification row applies to them.

| code g2 g1 g0 | segments on | units on | nominal gain (dB) |
|---|---|---|---|
| 010 | R0, S2 | 3 | 9.5 |
| 100 | R0, S3 | 5 | 13.9 |
| 101 | R0, S1, S3 | 6 | 15.5 |
| 110 | R0, S2, S3 | 7 | 16.8 |

### Typical operating point

| figure | value | unit |
|---|---|---|
| output common mode | 2.824 | V |
| output resistance of each side at 1 kHz | 5.53 | kOhm |
| voltage of `ibias` at the reference current | 1.251 | V |
| supply current | 372.7 | uA |

The values cover the four codes at tt, typ, 3.3 V and 27 C on the extracted netlist, from the same run as the typical gain (commit `660fa25`). The output common mode sits at `vdd` less the drop across the load resistor, so it follows the supply.

## Operating conditions

| condition | value |
|---|---|
| supply, `vdd` to `vss` | 3.0 to 3.6 V |
| temperature | -40 to 125 C |
| MOS corners | tt, ss, ff, sf, fs |
| resistor and capacitor corners | typ, bcs, wcs |
| input common mode | 1.65 V, held within a few tens of millivolts: THD at hot corners falls steeply as it rises (at 1.70 V the code-000 THD at fast_hot_low read -60.86 dB on an earlier revision), a common mode 100 mV high misses the THD row at fast_hot_low, code 000, on the extracted netlist, and at 1.60 V the sources of the input pair fell below the headroom of M2 and MK at fast_hot_low on that revision |
| load | 150 fF from each output to `vss` |
| bias reference | 10 uA into `ibias` |
| logic levels | `vss` for 0, `vdd` for 1 |

The figures under Performance cover every combination of the corners, the supplies 3.0, 3.3 and 3.6 V and the temperatures -40, 27 and 125 C, 135 conditions in all. The inputs sit at the common mode with the signal split equally between them, and the logic pins are driven to the rails, as in every bench.

## Performance

Each row of the specification (`signoff/pga.limits.toml`) except `thd_mismatch` is judged on the netlist extracted from the layout, over the 135 conditions of the grid or, for the Monte Carlo row, over 30 samples of device mismatch at tt, typ, 3.3 V and 27 C. The netlist was extracted by Magic through signoff extract signoff/pga.toml pga, with the parasitics of signoff/pga.toml. CACE ran the grid at commit `16b7b8f` (chunk tt), `4c73d8a` (chunk ss), `fd36db4` (chunk ff), `be62cec` (chunk sf), `cb218e7` (chunk fs) and `fcb94c3` (chunk mismatch).

Typical is the value at tt, typ, 3.3 V and 27 C, the worst code where a row covers several, and the mean of the samples for the Monte Carlo row. A condition is written as MOS corner, resistor and capacitor corner, supply and temperature, followed by the code or the step. An item ending in `offset` is the THD with a differential DC input of 6.322 mV, the input pair's three-sigma offset.

| row | parameter | kind | min | typ | max | limit | result | worst at |
|---|---|---|---|---|---|---|---|---|
| `gain_step` | gain step between adjacent codes, at every corner | binding | 5.975 | 5.996 | 6.007 | 5.5 to 6.5 dB | no value at 3 of 405 | ss bcs 3.0 V 125 C, 011-111 |
| `gain_step_mismatch` | gain step between adjacent codes, in every one of 30 fixed-seed Monte Carlo samples | binding | 5.926 | 5.996 | 6.086 | 5.5 to 6.5 dB | met | seed 4, 000-001 |
| `bandwidth` | -3 dB bandwidth at every code, 150 fF on each output | binding | 85.96 | 106.3 | 170.1 | >= 80 MHz | no value at 4 of 540 | ss wcs 3.6 V 125 C, 111 |
| `thd` | THD at 10 MHz for 0.2 Vpp differential output at every code, coherent FFT | binding | -90.47 | -72.88 | -63.14 | <= -60 dB | no value at 8 of 1080 | ff bcs 3.6 V 125 C, 111 offset |
| `thd_mismatch` | THD as above, in every one of 30 fixed-seed Monte Carlo samples at fast_hot_high | binding |  |  |  | <= -60 dB | judged by the sign-off | not run by the grid |
| `supply_current` | supply current, enabled, every code | binding | 369.6 | 372.7 | 376 | <= 400 uA | no value at 4 of 540 | ff bcs 3.6 V -40 C, 000 |
| `noise` | input-referred noise at 10 MHz, lowest-gain code | binding | 32.13 | 42.52 | 59.8 | <= 80 nV/rtHz | no value at 1 of 135 | ss wcs 3.0 V 125 C, 000 |
| `wake` | enable to settled: gain within 0.2 dB and output common mode within 10 mV of final | binding | 190.8 | 226 | 243.3 | <= 1000 ns | no value at 4 of 540 | ss wcs 3.0 V 125 C, 011 |
| `bandwidth_stretch` | -3 dB bandwidth at every code, 150 fF on each output | stretch | 85.96 | 106.3 | 170.1 | >= 100 MHz | missed at 122 of 540, no value at 4 of 540 | ss wcs 3.6 V 125 C, 111 |
| `thd_stretch` | THD at 10 MHz for 0.2 Vpp differential output at every code, coherent FFT | stretch | -90.47 | -72.88 | -63.14 | <= -72 dB | missed at 184 of 1080, no value at 8 of 1080 | ff bcs 3.6 V 125 C, 111 offset |
| `noise_stretch` | input-referred noise at 10 MHz, lowest-gain code | stretch | 32.13 | 42.52 | 59.8 | <= 51 nV/rtHz | missed at 26 of 135, no value at 1 of 135 | ss wcs 3.0 V 125 C, 000 |
| `powerdown_current` | supply current with the power-down pin asserted | stretch | 0.0002362 | 0.009942 | 10.31 | <= 100 nA | no value at 4 of 540 | ff typ 3.6 V 125 C, 000 |
| `area` | area of the layout outline | stretch | 12217 | 12217 | 12217 | <= 10000 um2 | missed | LEF outline |
| `phase_margin` | phase margin of the p half's local loop, broken at the gate of its follower, at every code | project goal | 60.54 | 68.57 | 75.6 | >= 60 deg | no value at 4 of 540 | ff wcs 3.0 V -40 C, 111 |

The binding rows `gain_step`, `bandwidth`, `thd`, `supply_current`, `noise` and `wake` are not met. The row `thd_mismatch` (thd.thd_db in 30 samples of device mismatch at fast_hot_high) is judged outside the grid by `signoff run signoff/pga.toml`, because the grid runs its Monte Carlo samples only on the ac and op benches at tt, typ, 3.3 V and 27 C. This datasheet gives no result of it. The stretch rows `bandwidth_stretch`, `thd_stretch`, `noise_stretch`, `powerdown_current` and `area` are missed. `phase_margin` is the project's own goal, not a row of the specification, and is not met.

### Output offset

The differential output offset is v(outp) - v(outn) with both inputs at the common mode and no signal. The op bench reads it (`vod_mv`) at each code in the 30 Monte Carlo samples of device mismatch at tt, typ, 3.3 V and 27 C on the extracted netlist, in chunk mismatch at commit `fcb94c3` (`extracted-mismatch.csv`). Sigma is the standard deviation over the samples. No row of the specification limits the offset.

| code g2 g1 g0 | mean (mV) | sigma (mV) |
|---|---|---|
| 000 | 0.138 | 15.170 |
| 001 | 0.299 | 15.553 |
| 011 | 0.618 | 17.121 |
| 111 | 1.269 | 22.480 |

## Power-down

While `pd` is asserted every bias of the block is off and its internal nodes are tied to a rail. The bias lines and the follower, gate, source and cascode nodes of each half are pulled to `vdd` or `vss`, every switch of the bank is on, and the outputs are pulled to `vdd` through the load resistors. The code pins are ignored. The reference current into `ibias` must be switched off with the block, as it is in the benches.

The current from `vdd` with `pd` asserted and the reference off is 0.009942 nA typical and at most 10.31 nA over the grid (ff typ 3.6 V 125 C, 000). After `pd` falls, with the reference switched on at the same time, the output settles (as the `wake` row defines it) in 226 ns typical and at most 243.3 ns over the grid (ss wcs 3.0 V 125 C, 011).

## Layout

The outline of `views/pga.lef` is 66.29 um wide and 184.29 um high, 12217 um2. The pins are shapes on Metal3. The position is the centre of the shape, measured from the lower-left corner of the outline along x on the bottom and top edges and along y on the left and right edges, and the width is its extent along the edge.

| pin | layer | edge | position (um) | width (um) |
|---|---|---|---|---|
| `vdd` | Metal3 | top | 33.145 | 0.29 |
| `vss` | Metal3 | bottom | 41.145 | 0.29 |
| `inp` | Metal3 | left | 62.645 | 0.29 |
| `inn` | Metal3 | right | 62.645 | 0.29 |
| `outp` | Metal3 | right | 94.145 | 0.29 |
| `outn` | Metal3 | left | 94.145 | 0.29 |
| `g0` | Metal3 | bottom | 25.145 | 0.29 |
| `g1` | Metal3 | bottom | 29.145 | 0.29 |
| `g2` | Metal3 | bottom | 33.145 | 0.29 |
| `pd` | Metal3 | bottom | 37.145 | 0.29 |
| `ibias` | Metal3 | bottom | 21.145 | 0.29 |

## Views

### Symbol

`blocks/pga/pga.sym` is the xschem symbol of the subcircuit `pga`, with the pins in the order vdd vss inp inn outp outn g0 g1 g2 pd ibias. A schematic that places it is netlisted with the kit's xschemrc. The transistor netlist of the block is the subcircuit that `make netlist` writes from `blocks/pga/pga.sch` into `build/pga/pga.spice`.

### LEF

`views/pga.lef` is written by `make lef` from the GDS. It gives the outline and the pin shapes listed under Layout, and obstructions on GatPoly, Metal1, Metal2 and Metal3.

### Behavioural model

The Verilog-A model `views/pga.va` (module `pga_va`) is generated by `views/pga_model.py` from the tt condition of the extracted CACE results. `make model` compiles it with OpenVAF into `build/model/pga.osdi`, which ngspice loads with `osdi build/model/pga.osdi` in `.spiceinit` (or `pre_osdi` in a control block). `views/pga_model.spice` holds a subcircuit `pga` with the symbol's port order (vdd vss inp inn outp outn g0 g1 g2 pd ibias), so a testbench instantiates it exactly as it does the transistor netlist.

Per gain code, the model gives the differential gain with the block's sense (v(outp) - v(outn) falls when v(inp) - v(inn) rises), the dominant output pole into the external load (the output resistance of each side with an inner capacitance), the output common mode and the supply current. It also models `pd` with its wake time, the input-referred noise of code 000, which it keeps at every code, and a tanh whose third-order term reproduces the THD at 10 MHz, all at tt, 3.3 V and 27 C. Codes between the listed ones are interpolated in the logarithm of the units on. The model follows neither process corners nor temperature, and it has no input offset, so the second harmonic of the offset is missing from it. `tests/test_model.py` holds it to the extracted netlist at tt through the same benches: the sign of the gain at 1 kHz with 150 fF on each output, the gain within 0.1 dB and the -3 dB frequency within 10 % at each code, with 150 fF and with 300 fF on each output, and the supply current, output common mode, noise, wake time and THD without the offset.
