# IF programmable gain amplifier

The PGA is a fully differential, gm-boosted, source-degenerated pair with a 3-bit thermometer-coded degeneration bank, built from 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos, rhigh). It follows "Low-voltage low-power 100 MHz programmable gain amplifier in 0.35 um CMOS" (section Amplifier architecture), moved to SG13G2 at 3.3 V. This document covers the schematic and the layout.

## Design

In each half the input follower M1 (48/0.5 um) carries a constant 70 uA from the PMOS source MI1. The feedback device M2 is driven from M1's drain X through the follower MF, which holds the source node S at a few ohms. MC cascodes M1, so the loop gain is set by MI1's output resistance. MK cascodes M2, so M2's output conductance does not appear in parallel with the degeneration bank. M3 and its cascode ML copy M2's current into the rhigh load RL with a ratio k of 6 fingers to 5 (M2 6/1 um in five fingers, M3 7.2/1 um in six, MK and ML 40/0.5 um), so the output branch carries 84 uA. The MOS capacitors on X set the loop's phase margin (section Loop stability). The differential gain is alpha k RL / (R + Zs), with alpha the gate-to-source gain of M1, R half the bank resistance and Zs the impedance at S. The block inverts: v(outp) - v(outn) falls when v(inp) - v(inn) rises, because the output branch of the `inp` half, MLP into RLP, drives `outn`, and that of the `inn` half drives `outp`. The gains in this document are magnitudes. The ratio, the channel length of M2 and M3, the widths of M1, MK and ML and the follower bias of four units come from the linearity work (section Linearity under mismatch).

The bank holds eight identical units, each an rhigh body RU between two triode switches MSA and MSB. At tt the switches take half of the unit's 11.0 kohm (1.2 times the 9.2 kohm of the first design, with the copy ratio k), the sizing rule of the switch-resistor segment in the primitive reference. R0's switch gates are tied to `vdd`. Each switched unit also has a pull-down MHU (0.3/0.45) from its node between MSA and RU to `vss`, gated by the NOR output `z` of its code bit, so a unit whose switches are off is held at `vss` rather than floating on leakage. Each code pin drives a NOR with `pd` followed by an inverter, both supplied from `vdd`, so every switch gate sits at `vdd` or 0 for a high level from 3.0 V up to `vdd` (section Gain-code drive ran the pins at 3.0 V on a 3.6 V supply). A high level of 1.8 V or below, as from core logic, fails: the PMOS pair of each NOR sees `vdd` less the pin level and stays on against the NMOS, so `z` stays high, the gates draw supply current through both pairs. With a high level of 1.2 or 1.5 V, code 111 gives the gain of code 000 and the supply current passes the 400 uA limit (at tt and fast_hot_high, and at slow_cold with 1.2 V); at 1.8 V the gain is right, but the supply current still rises by tens of microamps. The same holds for `pd`: driven high at 1.8 V or below it powers the block down, but the block then draws microamps in place of nanoamps. No bench of the project runs these low levels. With `pd` asserted every switch is on, the bias lines and the X, gate, source and cascode nodes are pulled to a rail, and the outputs go to `vdd` through RL.

The input common mode is 1.65 V, and it must be held within a few tens of millivolts: THD at the hot corners falls steeply as it rises, and a common mode 100 mV high misses the THD row at fast_hot_low, code 000, while at 1.60 V S fell below the headroom of M2 and MK at fast_hot_low on an earlier revision (section Linearity under mismatch). It keeps M2 and MK saturated (S must stay above about 0.75 V) while limiting the switches' loss of overdrive at hot corners. In the first design, exploration runs (scratch decks, not committed) read a code-000 THD at fast_hot_low of -59.7 dB with a common mode of 2.0 V and -65.0 dB with 1.8 V. With the wider M1 of the revised design S sits 30 mV higher, and the common mode was lowered from 1.7 to 1.65 V, which moved the code-000 THD at fast_hot_low from -60.86 to -64.25 dB on a copy of the extracted netlist (section Linearity under mismatch). The output common mode is `vdd` - k I1 RL, about 0.47 V below `vdd` at tt. The PMOS sources IQ of the reference design were tried into the outputs and left out (section Linearity under mismatch).

Three devices go beyond the plan, each added to meet a row in the same exploration runs. Without MC the source impedance was 52 to 56 ohm, which compresses the top step. Without MK the 000 to 001 step read 5.78 dB. MF gives the headroom for MC. The code-switched compensation capacitors MCK1 and MCK2 were added later to hold the loop's phase margin at every code (section Loop stability).

## Loop stability

X is the only high-impedance node of the local loop of each half (X, MF, gp, M2, MK, S, M1, MC, back to X), so the loop is a single integrator set by the capacitance at X, with further poles at gp, S, ep and dp. The crossover frequency sets the loop gain at 10 MHz, which suppresses the distortion of Zs, and the further poles set the phase margin. The bank's conductance at S lowers the loop gain at the higher codes, so with one fixed capacitor the loop crossed over about 1.4 times higher at code 000 than at code 111. A capacitor large enough for code 000 would then cost code 111, the code of the worst THD, about 30 % of its loop gain.

The capacitance at X therefore follows the code. MCC (two 4.5/1 fingers) is always on. MCK1 (three fingers) has its source and drain on `k1` and MCK2 (three fingers) on `k2`, with the gate on X. While its `k` net is at 0 V, the channel of such a device is inverted and it adds its full gate capacitance. While `k` is at `vdd`, X (about 1.8 V) lies below the channel's potential and only the overlap and depletion capacitance remain. Codes 000 and 001 see MCC, MCK1 and MCK2, code 011 sees MCC and MCK2, and code 111 sees MCC alone. Both halves hang their capacitors on the same `k` nets, so the coupling of the differential signal into them cancels. With `pd` asserted `k1` and `k2` are at `vdd` and X is pulled to 0 V.

The follower MF (four 6/0.5 fingers on 20 uA from MIF) keeps the pole at gp high. The cascode MC is two fingers of 10/0.5, and MK and ML are four each. With M2 and M3 at 1 um the gate capacitance at gp doubled, and the layout of the revised design read 56.8 degrees at code 111 at fast_mos_high_res with one MCC finger, so MCC has two. The margin is measured by the `stability` bench (section Benches) at every code and corner, and held to at least 60 degrees by the `phase_margin` row of `signoff/pga.toml`. That row is the project's own goal and is not part of the specification.

## Ports

| pin | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 3.0 to 3.6 V |
| `inp`, `inn` | input | differential input, common mode 1.65 V held within a few tens of millivolts (section Design) |
| `outp`, `outn` | output | differential output, 150 fF load on each, common mode `vdd` - 0.3 to 0.7 V |
| `g0`, `g1`, `g2` | input | thermometer gain code, CMOS levels of `vdd`, buffered from `vdd` |
| `pd` | input | power-down, active high, CMOS levels of `vdd` |
| `ibias` | input | 10 uA sunk into the NMOS diode MB0, off while `pd` is high |

The subcircuit is `pga` with the ports in the order above, written by `make netlist` from `blocks/pga/pga.sch` through the kit's xschemrc into `build/pga/pga.spice`.

## Code table

| code g2 g1 g0 | segments on | units on | gain at tt, hand (dB) | gain at tt, simulated (dB) |
|---|---|---|---|---|
| 000 | R0 | 1 | 0.00 | 0.18 |
| 001 | R0, S1 | 2 | 6.02 | 6.18 |
| 011 | R0, S1, S2 | 4 | 12.03 | 12.18 |
| 111 | R0, S1, S2, S3 | 8 | 18.03 | 18.18 |

The simulated gains are those of the ac bench on the extracted netlist at tt in `signoff run signoff/pga.toml` on ab2633f. Other codes are legal and give gains between these. No specification row applies to them.

## Hand sizing

`python3 blocks/pga/sizing.py` sizes the block and writes `blocks/pga/sizing.json` and the w, l and ng of the 97 named instances in `pga.sch`. Both files say that they are generated. It takes each device's small-signal data from a short ngspice operating point of that device alone at the corner, biased at its estimated voltages, and computes

- alpha = gm1 / (gm1 + gmb1 + gds1),
- Zs = 1 / ((gm1 + gmb1)(1 + gm2 aF RX)), with aF the follower gain and RX the output resistance at X,
- the gain of each code from alpha k RL / (R + Zs), with k the copy ratio of M3 to M2,
- the output pole from RL and 150 fF plus ML's drain capacitance and RL's end capacitance,
- the input noise at code 000 from the bank, RL, M1, M2, M3 and MI1, with a channel-noise factor of 2/3, the terms of M3 and RL divided by k squared,
- the supply current from the device currents, the reference included,
- the sigma of each step from the kit's mismatch data (`ganlay/mismatch.py`).

rhigh is taken at the corner's sheet resistance and temperature coefficient and the switches at the corner's model and supply. The switch width is sized to a share of 0.5 at tt, RL to 0 dB at code 000 at tt, and the unit area from the step budget. The script exits 1 if a hand figure misses a limit.

| corner | alpha | Zs (ohm) | unit (ohm) | share | gain 000 (dB) | steps (dB) | pole (MHz) | noise (nV/rtHz) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.828 | 2.90 | 11029 | 0.499 | 0.00 | 6.016 / 6.011 / 6.002 | 172.7 | 36.7 | 368.1 |
| slow_hot | 0.818 | 5.84 | 15022 | 0.636 | -2.88 | 6.014 / 6.007 / 5.994 | 173.6 | 51.8 | 367.1 |
| fast_cold | 0.834 | 2.17 | 8464 | 0.428 | 1.22 | 6.016 / 6.012 / 6.003 | 197.9 | 27.7 | 368.7 |
| slow_mos_low_res | 0.818 | 5.84 | 12861 | 0.743 | -5.90 | 6.013 / 6.005 / 5.989 | 287.6 | 47.8 | 367.1 |
| fast_mos_high_res | 0.834 | 2.17 | 11629 | 0.312 | 2.83 | 6.017 / 6.014 / 6.008 | 119.4 | 35.4 | 368.7 |
| slow_cold | 0.829 | 2.53 | 12811 | 0.375 | 1.94 | 6.017 / 6.014 / 6.007 | 118.4 | 38.0 | 367.3 |
| fast_hot_low | 0.821 | 5.20 | 11917 | 0.723 | -5.20 | 6.013 / 6.005 / 5.990 | 288.3 | 45.2 | 368.0 |
| fast_hot_high | 0.821 | 4.46 | 10028 | 0.670 | -3.70 | 6.013 / 6.005 / 5.990 | 289.8 | 39.1 | 368.8 |

The table is `sizing.json` as committed on ab2633f. With identical units the 000 to 001 step has the largest sigma. Three sigma plus the systematic error of the three steps is 0.188, 0.135 and 0.096 dB at the worst corner against the budget of 0.35 dB. The least unit width that meets the budget is 1.25 um, and 2 um is drawn. The three-sigma input offset of the M1 pair is 6.322 mV. The script writes it into `benches/pga/thd_offset.inc`, which the thd bench includes, and a test in `tests/test_sizing.py` holds the two equal, so a resized pair moves the offset that the THD row is judged with.

The hand figures are held against ngspice on the xschem netlist in `tests/test_sizing.py`: the gain of each code within 2 dB, the pole against the simulated code-000 bandwidth and the noise within a factor of 1.5, and the supply current within 15 %, at tt and at slow_hot. Each of these tolerances fails a figure off by a factor of 2.

| figure | tt hand | tt simulated | slow_hot hand | slow_hot simulated |
|---|---|---|---|---|
| gain 000, 001, 011, 111 (dB) | 0.00, 6.02, 12.03, 18.03 | 0.18, 6.18, 12.18, 18.18 | -2.88, 3.13, 9.14, 15.13 | -2.70, 3.28, 9.26, 15.24 |
| output pole, bandwidth of code 000 (MHz) | 172.7 | 136.8 | 173.6 | 118.2 |
| noise at 10 MHz, code 000 (nV/rtHz) | 36.7 | 43.6 | 51.8 | 61.1 |
| supply current (uA) | 368.1 | 372.7 | 367.1 | 369.6 |

The simulated column comes from the decks of `tests/test_sizing.py`, run on the schematic of ab2633f by a scratch script that calls the test's own functions. The hand noise reads 15 % under simulation and the hand gains 0.11 to 0.18 dB under. The hand pole reads 26 % over the simulated bandwidth at tt and 47 % over at slow_hot, inside the test's factor of 1.5 but by only 2 % at slow_hot: with M2 and M3 at 1 um the local loop at code 000 no longer lies far above the output pole, and the pole of RL alone overstates the bandwidth. The section Noise gives the contributors beside the hand terms.

## Benches

The benches are ngspice decks in `benches/pga/`, run by `signoff` at every corner. Each deck instantiates the block once as `Xdut`, steps through the codes 000, 001, 011 and 111 with `alter`, and prints one value for each code under the figure's name. Every deck has a `post` script that reads the run's log with `ganlay/measure.py`. The ac, op and noise decks print their own figures, and their post (`benches/pga/newton.py`) only checks the log. The thd and wake posts also read the data files and print the figures. The `.control` block of each deck, which holds the measurement, is in `benches/pga/control/BENCH.inc`, which the deck includes where the block stood, so that a second runner (the CACE testbench) can include the same text. Each of these files begins with a label line, because ngspice skips the first line of an include when it looks for `.control` and then strips every `$word` of the block as a comment.

| pin | drive |
|---|---|
| `vdd` | the corner's supply |
| `inp`, `inn` | `vcm` (1.65 V) plus and minus half of one differential source |
| `g0`, `g1`, `g2`, `pd` | 0 or `vdd`, from sources controlled by `vdd` |
| `ibias` | 10 uA from `vdd` into the pin, less a current in proportion to `pd`, so that the reference is off while `pd` is at `vdd` |
| `outp`, `outn` | 150 fF to ground each |

| bench | figures | method |
|---|---|---|
| `ac` | `gain_db` (4), `step_db` (3), `bw_mhz` (4), `rout_kohm` (4) | AC from 1 kHz to 10 GHz at 50 points a decade. `gain_db` is each code's differential gain at 1 kHz, `step_db` each code's gain less that of the code below it, and `bw_mhz` the first frequency 3 dB below the 1 kHz gain. Then, with the input source's AC off, `Iout` drives 1 A of differential AC current into the outputs at 1 kHz, and `rout_kohm` is half the differential output voltage, the output resistance of each side. `gain_db` and `rout_kohm` have no limit and are read by the behavioural model. |
| `thd` | `thd_db` (8) | For each code an AC point at 10 MHz gives the gain, and the input is set for 0.2 Vpp at the differential output. A transient settles for 4 periods and records 4 more at 128 points a period, so the FFT has 512 points and harmonics 2 to 9 fall on bins 8 to 36. The four codes run centred and again with a differential DC input of `voffset_mv` (6.328 mV from `thd_offset.inc`), the three-sigma offset of the input pair, and all eight values are held to one limit in a nominal run. In a mismatch sample (`SIGNOFF_SEED` set by `signoff`) the circuit carries its own offset, so the post script prints `thd_db` for the centred codes only and names the offset cases without judging them, which the row `thd_mismatch` relies on. An empty `SIGNOFF_SEED` is a nominal run, and any value that is not a whole number of 1 or more stops the post with an error. |
| `op` | `idd_ua` (4), `vocm_v` (4), `vod_mv` (4), `vbias_v` (4), `ipd_na` (4) | Operating points with `pd` low and then high at each code. The supply current includes the reference. While the block is enabled the output common mode and the voltage of `ibias` are read too, as figures with no limit for the behavioural model, and so is `vod_mv`, the differential output v(outp) - v(outn) with zero input, which shows a sample's output offset. |
| `noise` | `vn_nv` (1) | Noise analysis at 10 MHz, code 000, referred to the differential source. |
| `wake` | `settle_ns` (4) | A 3 us transient from the powered-down state with `pd` falling at time zero and 10 mV of differential input. The final values are those of an operating point with `pd` low in the same run, and `settle_ns` is the last time at which the differential output is outside 0.2 dB, or the output common mode outside 10 mV, of them. |
| `stability` | `pm_deg` (4), `fc_mhz` (4) | The loop of the p half broken at the gate of its follower MFP. Tian's method: a series AC voltage and a shunt AC current injected in turn at the break, two AC runs from 1 kHz to 10 GHz for each code, the loop gain from both by Middlebrook's double-injection formula T = (Tv Ti - 1) / (Tv + Ti + 2). `pm_deg` is 180 degrees plus the phase of T where its magnitude crosses 1, the least over the crossings, and `fc_mhz` that frequency. |

A plain deck cannot cut a net inside the block, so `stability` is a command bench. `benches/pga/stability.py` copies the netlist that `signoff` simulates, moves the gate of every device with drain `vdd`, gate `xp` and source `gp` to a new net `xp_break` (one device on the schematic, one for each finger after extraction) and runs `benches/pga/stability.sp` on the copy, with the deck's includes written into it. The probe elements stand with the control block in `control/stability.inc`, and with wire resistance the probe joins the gate's own piece of `xp`; `control(gate)` in `stability.py` gives that text for a gate net, `xp` on the schematic. It stops with an error when it finds no such device, when the netlist already holds `xp_break`, or when a run or a record fails. Only the p half is broken, with the n loop closed, so a difference between the halves in the layout is not measured, and the 2.1 fF of extracted coupling between `xp` and `gp` (layout of a53ba7e) stays across the break. The reading of T and of the margin is in `ganlay/measure.py`, with tests on two-pole loops of known margin (45, 60 and 76 degrees within 0.5 degree, and 59.8 and 60.2 degrees on their own sides of 60). Once, at tt and code 000 on the schematic, `tests/test_stability.py` injects a 0.1 uA current step into `xp` with the loop closed and compares the response at `sp` with the two-pole model built from the bench's margin and crossover. The overshoot must agree within 5 points and the time to half the final value within 20 %, which a factor of 2 in the crossover or a phase read with the wrong sign fails. On 985fba4 the bench read 74.0 degrees at 286 MHz there. The model gives an overshoot of 0.1 % and 0.468 ns to half the final value, and the step 1.0 % and 0.412 ns. At this margin the overshoot is small in both and the time to half the final value carries the comparison.

A figure that can't be computed is never printed as a number. The post scripts stop with an error when a data file or a line of the log is missing or garbled, and a code of the wake bench whose last tenth is not inside both bands prints `settle_ns = unsettled`, which `signoff` reads as no value. Every bench also refuses a run whose log shows that ngspice reached an operating point only by gmin stepping, source stepping or a transient operating point (`measure.newton_log`). The post then exits with an error, so `signoff` fails the run whatever the deck printed, and the stability command exits with an error in place of its figures. The study's tables (`scripts/pga_study.py`, with `--codes` and `--drive` too) show such a run as `fallback` with no value and list it as a miss. Each bench's test plants a gmin stepping note in a real run at tt and holds the post to an error.

The FFT was compared once with ngspice's `fourier` on the same waveform and with a cubic of known harmonics (-45.88 dB calculated from its coefficients), within 0.02 dB (`tests/test_measure.py`), and a linear block in place of the PGA reads below -120 dB. The settling search is tested on hand-made waveforms of known settling time.

## Operating points

From zero volts, plain Newton iteration fails on the kit's PSP devices, even on a lone diode fed 10 uA, and ngspice then falls back to gmin stepping. Every PGA bench therefore includes `benches/pga/nodeset_xdut.inc`, which sets a `.nodeset` on 14 main nets: the bias nets ibias, pb, vc and vk, and xp/xn, dp/dn, sp/sn, gp/gn and outp/outn. When the block is enabled the values are the hand sizing's estimates at tt, rounded to 1 mV, except at the source nodes sp and sn, and when `pd` is asserted they are the rails that `pd` ties each net to. The source node moves most over the corners, and its guess is the mean of the hand estimates at the eight locked corners, 0.786 V on the first design and 0.783 V on the kept design (input common mode 1.65 V). With the kept design's guesses every operating point of the sign-off run of 67cf2a3, its 30 samples at `fast_hot_high` and at `tt`, and the study converged by plain Newton iteration. The file is generated: `python3 blocks/pga/sizing.py --nodeset-only` reads the committed `sizing.json`, characterises tt alone and writes it, `--instance NAME` and `--nodeset-include PATH` write it for the block at another instance path, and the full sizing writes it too. Tests hold the committed file to what the script writes and the estimates to the sizing's within 2 mV. The generated file moved two of the earlier hand-typed guesses by 1 mV (s from 0.78 to 0.779 V, load from 0.388 to 0.389 V). With it (commit e89ef4a) `signoff sim` reran the six benches at tt and thd and wake at fast_hot_high, each on the extracted layout and on the schematic, without a fallback. Only `settle_ns` at fast_hot_high on the extracted layout moved, by 0.01 ns at three codes (178.03 to 178.02 ns the worst), and with the earlier guesses written into the file, that run of thd and wake left every record unchanged. The other corners and the samples were not rerun then. With the guesses every operating point of the five benches converged by plain Newton iteration at all seven locked corners and in the 30 Monte Carlo samples (run below), and a run of the op deck without them falls back to gmin stepping and prints no figure (`tests/test_pga_benches.py`). The guesses have little margin. Random shifts of 50 mV on every guess converged in 4 of 4 trials, while one trial of 4 at 100 mV fell back at slow_cold, so an extracted netlist or a model update may need them revisited. The op and wake posts will refuse such a run.

The guesses were mended twice after the CACE grid. From the tt estimate of the source node (0.779 V), plain Newton iteration on the schematic at fs, wcs, 3.6 V and -40 C did not converge in 3000 iterations and ngspice fell back to gmin stepping, although the operating point there lies only 11 mV above that guess. Convergence from these guesses is erratic rather than graded. The op deck from source guesses of 0.770, 0.775, 0.785, 0.786, 0.790, 0.795, 0.800 and 0.810 V converged at that condition, and only 0.779 and 0.780 V failed. With 0.775, 0.786, 0.790 and 0.800 V the op deck converged by plain Newton iteration at all 120 extreme conditions of both netlists (the five MOS corners, the three resistor corners, 3.0 and 3.6 V, -40 and 125 C, a scratch sweep on 7320fc5), where 0.779 V failed at the one condition above and a deck with no guess at the source node failed at four. The mean of the corners' estimates was taken because it does not favour one corner, and the whole grid was run again with it.

The include also raises ngspice's limit of Newton iterations for an operating point (`itl1`) from 100 to 400. The CACE grid on the extracted layout of c2695c7 found that at tt, 3.0 V and -40 C every bench's operating point fell back to dynamic gmin stepping, at each of the three resistor corners, while every other condition of that chunk converged. From the guesses, plain Newton iteration needs 183 iterations there (`rusage totiter` on the op deck at code 000 and typ, with the source guess at 0.779 V and again at 0.786 V), so the default limit stopped it short, and a limit of 150 still fell back. With the limit at 400, `signoff sim` of all six benches at tt, 3.0 V and -40 C with each resistor corner (a scratch configuration with the three corners, on the include of commit 7f03277) converged by plain Newton iteration and met every binding row and the phase-margin row. The condition with typ resistors is now the corner `typical_low_cold` of `signoff/pga.toml`. A run that converged within 100 iterations takes the same iterations under the higher limit, so its figures do not move. With every bench refusing a fallback (commit 4429902), `signoff sim` of the six benches on the extracted layout at `typical_low_cold`, `fast_hot_high` and `tt` converged by plain Newton iteration, and every post passed. At `typical_low_cold` the steps were 6.001 to 6.006 dB and the worst other figures 126.2 MHz, -72.8 dB of THD (code 111 with the offset), 353.4 uA, 39.4 nV/rtHz, 189.7 ns of settling and a phase margin of 65.7 degrees (code 111).

The wake transient starts from the operating point with `pd` asserted and the reference off. The post script checks that the first sample lies within 1 mV of that operating point's differential output and common mode (0 V and `vdd`) before it searches for the settling time.

## Schematic results

`signoff sim signoff/pga.toml ac thd op noise wake stability --schematic -j 2` on commit ab2633f (2026-12-24, the circuit of 67cf2a3) gave the figures below on the schematic at the nine corners of `signoff/pga.toml`, tabulated by `python3 scripts/pga_study.py --codes`. Every binding row and the phase-margin row was met. The supply and wake columns give the largest value over the four codes.

| corner | steps (dB) | bandwidth 000 / 001 / 011 / 111 (MHz) | THD centred (dB) | THD with the offset (dB) | noise (nV/rtHz) | largest supply (uA) | longest wake (ns) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| fast_cold | 6.006 / 6.006 / 5.999 | 168.6 / 151.9 / 154.8 / 156.2 | -81.29 / -81.90 / -82.32 / -82.40 | -80.82 / -80.52 / -78.33 / -73.93 | 33.05 | 376.0 | 176.1 | 72.58 / 75.13 / 71.82 / 66.76 |
| fast_hot_high | 5.997 / 5.996 / 5.982 | 141.5 / 118.1 / 118.1 / 115.3 | -68.35 / -69.84 / -70.22 / -69.92 | -68.17 / -69.31 / -68.44 / -65.13 | 44.96 | 374.7 | 155.2 | 77.30 / 79.83 / 77.87 / 75.13 |
| fast_hot_low | 5.995 / 5.995 / 5.982 | 144.3 / 122.8 / 125.6 / 125.3 | -63.98 / -68.86 / -70.19 / -70.21 | -63.82 / -68.43 / -68.85 / -66.39 | 52.13 | 371.3 | 155.0 | 77.28 / 79.58 / 76.80 / 72.99 |
| fast_mos_high_res | 6.004 / 6.007 / 6.003 | 114.2 / 109.3 / 112.2 / 114.5 | -88.70 / -90.98 / -92.07 / -92.66 | -87.93 / -89.05 / -87.04 / -82.77 | 43.06 | 375.4 | 189.6 | 71.93 / 73.87 / 69.04 / 61.65 |
| slow_cold | 5.998 / 6.004 / 6.001 | 112.7 / 107.9 / 110.6 / 112.6 | -86.38 / -89.94 / -91.22 / -91.72 | -85.59 / -88.07 / -86.50 / -82.25 | 46.57 | 370.2 | 201.0 | 72.18 / 74.09 / 69.31 / 62.78 |
| slow_hot | 5.976 / 5.986 / 5.979 | 118.3 / 106.0 / 110.1 / 112.1 | -86.15 / -79.23 / -79.37 / -79.31 | -86.06 / -78.61 / -77.27 / -73.84 | 61.09 | 369.6 | 199.1 | 77.26 / 79.18 / 75.69 / 71.23 |
| slow_mos_low_res | 5.980 / 5.986 / 5.975 | 142.5 / 121.7 / 124.9 / 124.3 | -72.16 / -69.96 / -70.23 / -70.00 | -72.09 / -69.63 / -69.05 / -66.47 | 55.25 | 369.8 | 182.6 | 77.49 / 79.71 / 76.86 / 73.36 |
| tt | 5.999 / 6.002 / 5.996 | 136.8 / 124.0 / 127.5 / 129.3 | -80.92 / -81.92 / -82.47 / -82.57 | -80.51 / -80.78 / -79.11 / -75.04 | 43.59 | 372.7 | 189.2 | 75.19 / 77.34 / 73.86 / 68.97 |
| typical_low_cold | 6.002 / 6.005 / 6.000 | 136.0 / 127.5 / 131.0 / 133.4 | -82.61 / -86.17 / -87.31 / -87.70 | -81.95 / -84.58 / -83.14 / -79.00 | 41.06 | 371.1 | 189.1 | 72.39 / 74.54 / 70.19 / 64.08 |

Over 30 Monte Carlo samples at tt the steps lay between 5.888 and 6.073 dB, and over 30 samples at `fast_hot_high` the worst THD of the centred cases was -63.36 dB (sample 13). The worst figures are a step of 5.975 dB, 106.0 MHz, -63.82 dB of THD (fast_hot_low, code 000, with the offset), 376.0 uA, 61.1 nV/rtHz, 201 ns of wake and a phase margin of 61.7 degrees (fast_mos_high_res, code 111). The extracted layout loses 15 to 25 MHz at code 111 against the schematic, since the wiring at X adds to the compensation there (section After extraction).

## Study

The study is run outside CI from its own configuration, `signoff/pga-study.toml`. It includes the locked specification unchanged, holds the same `phase_margin` row as `signoff/pga.toml`, and adds 20 corners and the `ac_drive` bench. The corner `ff_high_hot_bcs` equals the locked corner `fast_hot_high`. Like the sign-off, it simulates the netlist that Magic extracts from the layout with `parasitics = "c"`. The figures below come from one call of `signoff sim signoff/pga-study.toml ac thd op noise wake stability ac_drive --corner C1,...,C20 --samples 0 -j 2 --out OUT` on commit ab2633f (2026-12-24, the circuit of 67cf2a3), 140 runs in 9 min 58 s on two cores. `python3 scripts/pga_study.py OUT` tabulates such a folder against the binding rows and the `phase_margin` row, `--codes` gives every code, and `--drive` sets the two ac benches side by side. The tables leave out the folders of Monte Carlo samples (`CORNER_sample_N`) and say how many they left out. Every operating point converged by plain Newton iteration.

### Crossings

The crossings are MOS sf and fs at 3.0 and 3.6 V and at -40 and 125 C, with rhigh and the capacitors together at bcs or at wcs, which gives 16 corners. A corner is named by process, supply, temperature and resistor corner (`sf_low_cold_wcs` is sf, 3.0 V, -40 C, wcs). ss and ff at 3.6 V and 125 C, with both resistor corners, complete the 20, because the worst THD lies at the high supply and 125 C. Every bench ran once at each.

The supply and wake columns give the largest value over the four codes.

| corner | steps (dB) | bandwidth 000 / 001 / 011 / 111 (MHz) | THD centred (dB) | THD with the offset (dB) | noise (nV/rtHz) | largest supply (uA) | longest wake (ns) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| ff_high_hot_bcs | 5.997 / 5.996 / 5.982 | 137.8 / 108.9 / 102.3 / 90.5 | -67.49 / -68.53 / -68.53 / -67.70 | -67.46 / -68.16 / -66.89 / -63.14 | 44.10 | 374.7 | 198.9 | 72.68 / 75.60 / 74.83 / 75.13 |
| ff_high_hot_wcs | 5.995 / 5.997 / 5.987 | 116.7 / 97.4 / 94.8 / 88.1 | -75.45 / -77.36 / -77.80 / -77.27 | -75.48 / -76.88 / -75.38 / -71.06 | 50.37 | 374.3 | 213.6 | 72.31 / 74.78 / 73.01 / 71.79 |
| fs_high_cold_bcs | 6.006 / 6.006 / 6.000 | 167.5 / 141.3 / 137.0 / 127.7 | -80.86 / -80.68 / -80.64 / -80.06 | -80.92 / -79.59 / -76.70 / -71.72 | 32.33 | 375.3 | 213.0 | 67.51 / 70.43 / 68.36 / 66.70 |
| fs_high_cold_wcs | 6.003 / 6.007 / 6.004 | 111.0 / 100.8 / 100.2 / 98.0 | -88.36 / -89.75 / -90.39 / -90.25 | -88.97 / -89.04 / -85.84 / -80.74 | 41.92 | 374.7 | 226.7 | 66.48 / 68.72 / 65.10 / 61.26 |
| fs_high_hot_bcs | 5.996 / 5.996 / 5.984 | 137.5 / 108.5 / 101.8 / 89.9 | -69.20 / -68.85 / -68.62 / -67.75 | -69.22 / -68.45 / -66.92 / -63.16 | 44.63 | 374.2 | 207.6 | 72.67 / 75.54 / 74.78 / 75.21 |
| fs_high_hot_wcs | 5.994 / 5.997 / 5.989 | 116.4 / 96.9 / 94.2 / 87.4 | -77.93 / -77.86 / -77.94 / -77.33 | -78.19 / -77.37 / -75.37 / -71.02 | 50.80 | 373.7 | 222.6 | 72.32 / 74.75 / 73.03 / 71.99 |
| fs_low_cold_bcs | 6.005 / 6.005 / 5.998 | 169.0 / 142.3 / 138.7 / 130.3 | -77.40 / -79.98 / -80.39 / -79.92 | -77.08 / -79.01 / -76.98 / -72.38 | 34.76 | 371.4 | 213.5 | 67.42 / 70.21 / 67.83 / 65.86 |
| fs_low_cold_wcs | 6.002 / 6.006 / 6.002 | 111.0 / 100.5 / 100.0 / 98.0 | -84.86 / -88.59 / -89.76 / -89.73 | -84.42 / -87.47 / -85.51 / -80.80 | 44.28 | 371.1 | 227.2 | 66.50 / 68.67 / 64.92 / 61.01 |
| fs_low_hot_bcs | 5.993 / 5.994 / 5.983 | 143.5 / 113.7 / 109.2 / 98.9 | -65.48 / -68.18 / -68.62 / -67.99 | -65.44 / -67.93 / -67.42 / -64.56 | 51.76 | 370.6 | 208.1 | 72.46 / 75.04 / 73.54 / 72.98 |
| fs_low_hot_wcs | 5.991 / 5.995 / 5.987 | 119.6 / 99.3 / 97.9 / 92.3 | -73.78 / -76.92 / -77.72 / -77.33 | -73.78 / -76.56 / -75.80 / -72.28 | 57.59 | 370.4 | 223.9 | 72.24 / 74.47 / 72.21 / 70.49 |
| sf_high_cold_bcs | 6.004 / 6.006 / 6.000 | 168.6 / 141.2 / 136.5 / 126.9 | -81.29 / -80.77 / -80.65 / -80.03 | -81.45 / -79.69 / -76.73 / -71.76 | 33.03 | 375.2 | 218.4 | 67.25 / 70.16 / 68.09 / 66.55 |
| sf_high_cold_wcs | 6.001 / 6.006 / 6.003 | 111.7 / 100.7 / 99.9 / 97.4 | -89.04 / -89.92 / -90.42 / -90.22 | -90.11 / -89.35 / -85.84 / -80.67 | 42.58 | 374.6 | 232.1 | 66.24 / 68.48 / 64.92 / 61.29 |
| sf_high_hot_bcs | 5.991 / 5.994 / 5.985 | 138.0 / 108.4 / 101.7 / 89.7 | -71.37 / -69.19 / -68.77 / -67.89 | -71.52 / -68.82 / -67.08 / -63.38 | 46.08 | 374.1 | 217.6 | 72.58 / 75.40 / 74.56 / 74.93 |
| sf_high_hot_wcs | 5.987 / 5.995 / 5.989 | 116.9 / 96.6 / 93.8 / 86.8 | -80.55 / -78.36 / -78.09 / -77.44 | -81.06 / -77.94 / -75.52 / -71.14 | 52.16 | 373.6 | 233.6 | 72.26 / 74.67 / 72.92 / 71.89 |
| sf_low_cold_bcs | 6.003 / 6.004 / 5.998 | 170.1 / 142.1 / 138.1 / 129.2 | -77.21 / -79.99 / -80.38 / -79.88 | -76.88 / -79.01 / -76.98 / -72.39 | 35.50 | 371.2 | 219.0 | 67.23 / 70.00 / 67.64 / 65.83 |
| sf_low_cold_wcs | 6.000 / 6.005 / 6.002 | 111.7 / 100.3 / 99.6 / 97.4 | -85.32 / -88.72 / -89.76 / -89.69 | -84.98 / -87.69 / -85.48 / -80.69 | 45.00 | 370.9 | 232.7 | 66.33 / 68.49 / 64.81 / 61.15 |
| sf_low_hot_bcs | 5.986 / 5.990 / 5.980 | 144.6 / 113.5 / 109.0 / 98.6 | -68.40 / -68.59 / -68.70 / -68.04 | -68.45 / -68.35 / -67.51 / -64.64 | 53.52 | 370.5 | 218.7 | 72.41 / 74.94 / 73.39 / 72.82 |
| sf_low_hot_wcs | 5.983 / 5.991 / 5.984 | 120.5 / 99.1 / 97.4 / 91.7 | -78.28 / -77.60 / -77.83 / -77.37 | -78.63 / -77.32 / -75.89 / -72.28 | 59.23 | 370.3 | 235.4 | 72.22 / 74.41 / 72.15 / 70.49 |
| ss_high_hot_bcs | 5.986 / 5.992 / 5.984 | 137.5 / 107.7 / 101.0 / 88.9 | -71.76 / -69.25 / -68.72 / -67.82 | -71.92 / -68.91 / -67.08 / -63.42 | 46.61 | 373.6 | 225.1 | 72.58 / 75.35 / 74.56 / 75.08 |
| ss_high_hot_wcs | 5.982 / 5.992 / 5.988 | 116.6 / 96.1 / 93.1 / 86.0 | -79.19 / -78.45 / -78.04 / -77.35 | -79.20 / -78.10 / -75.52 / -71.16 | 52.60 | 373.1 | 241.2 | 72.27 / 74.65 / 72.97 / 72.14 |

No corner misses a binding row or the phase-margin row. The worst figures are a step of 5.980 dB (sf_low_hot_bcs), 85.96 MHz (ss_high_hot_wcs, code 111), -63.14 dB of THD (ff_high_hot_bcs, code 111 with the offset), 375.3 uA, 59.2 nV/rtHz, 241 ns of settling and a phase margin of 61.01 degrees (fs_low_cold_wcs, code 111). The least bandwidth lies at a study corner 4.6 MHz below the least of the sign-off corners, so CI does not hold the worst bandwidth corner. The stretch rows are missed at 16 of the 20 corners for bandwidth, 12 for THD and 6 for noise. The power-down current is at most 10.3 nA.

### Rows over 30 samples

Each binding row other than the gain step and THD, which have their own rows over samples, and the phase-margin row were run once over 30 fixed-seed samples at that row's worst corner of the study and the sign-off, with a scratch copy of `signoff/pga.toml` that adds the row with `samples = 30` at that corner (`signoff sim SCRATCH BENCH --samples 30 -j 2`, commit ab2633f, not committed).

| row | corner | nominal | worst over 30 samples | samples missing |
|---|---|---|---|---|
| bandwidth | ss_high_hot_wcs | 85.96 MHz | 83.08 MHz (sample 4, code 111) | 0 |
| supply current | fast_cold | 376.01 uA | 391.97 uA (sample 20) | 0 |
| noise | slow_hot | 59.80 nV/rtHz | 60.78 nV/rtHz (sample 18) | 0 |
| wake | slow_hot | 243.29 ns | 395.18 ns (sample 24, code 000) | 0 |
| phase margin (project goal) | fast_mos_high_res | 60.74 degrees | 59.82 degrees (sample 20, code 111) | 1 |

No binding row misses, so none gained a row over samples in `signoff/pga.toml`. On the design of d95e8d2 the supply current at `fast_cold` reached 406.1 uA over the samples, 4 of 30 over the limit, which led to the kept design (section Linearity under mismatch). The phase margin of one sample reads 0.18 degrees under the project's goal of 60 degrees. That goal is no row of the specification, and its row in `signoff/pga.toml` holds the nominal corners, so the miss is listed in `signoff/pending`. Mismatch lengthens the wake at slow_hot from 243 to 395 ns, inside the 1000 ns limit.

### Gain-code drive

The `ac_drive` bench (`benches/pga/study/ac_drive.sp`) is the ac bench with `g0` to `g2` driven from a fixed 3.0 V source. With code 111 set it also prints how far each switch gate sits below `vdd`. In the run above it ran at all 20 study corners, and at the 8 corners at 3.0 V it repeats the ac bench. At the 12 corners with `vdd` at 3.6 V every step and bandwidth equals that of the ac bench with the pins at `vdd` to the digits printed, and the switch gates sit at most 1.4 uV below `vdd` (ff_high_hot_bcs and ff_high_hot_wcs).

To check that the bench can see the hazard, the output inverters of the three buffers were replaced once, in an edited copy of the schematic netlist of the first sizing, with controlled sources that put each pin's own voltage on its switch gates. At ss_high_hot_wcs with the pins at 3.0 V the 000 to 001 step then read 5.39 dB, below the 5.5 dB limit, and the upper steps 5.68 and 5.83 dB.

## Layout

`blocks/pga/layout.py` draws the block under `klayout -zz -r` (`make layout`) into `build/gds/pga.gds`, top cell `pga`. Every W, L and finger count comes from `blocks/pga/sizing.json`, and the script stops with no GDS when that file is missing or garbled, when an instance of the sizing is not placed, or when a row would mix finger sizes. The connections are written in the floorplan and held against the schematic by LVS.

![layout](pga-layout.png)

The picture is rendered from the GDS by `scripts/render_layout.py`. The block is a stack of primitive cells centred on the vertical axis, top to bottom:

| row | cell | devices |
|---|---|---|
| current sources | two `mos_row` PMOS rows, each in its own n-well ring | MI1P and MI1N (7 fingers of each per row), MP0 in the upper row and MP2 in the lower |
| compensation | `mos_row` of 4.5/1 fingers | MPDXP, MCCP, MCK1P, MCK2P, then their mirror images MCK2N, MCK1N, MCCN, MPDXN |
| followers | `mos_row` of 6/0.5 fingers | MFP, MFN |
| feedback | `mos_row` of 1.2/1 fingers | M3P (six), M2P (five), then their mirror images M2N, M3N |
| bias | two `mos_row` rows of 1/4 fingers | MIFP and MIFN (2 and 2 fingers of each), MB0, MD2, MB1 |
| pull-downs | `mos_row` | the pull-downs of `op`, `ep`, `gp`, `sp` and their mirror images |
| loads | `resistor_string`, two segments and end dummies | RLP (`outn`), RLN (`outp`), joined at `vdd` |
| cascodes | `mos_row` of 10/0.5 fingers | MLP and MKP (four each), MCP (two), then their mirror images MCN, MKN, MLN |
| input pair | `common_centroid_pair` of eight 6/0.5 fingers for each device, sources apart | M1P (sa = `sp`), M1N (sb = `sn`) |
| bank | `segment_bank` in a p+ ring | eight units, a dummy unit at each end, gates k2 k1 k2 k0 vdd k2 k1 k2, and below them a row of the seven pull-downs MHU with a dummy at each end |
| stack | `mos_row` | MD1 |
| logic | a PMOS and an NMOS `mos_row` | the NOR gates and buffers, the `pd` inverter and the pull-downs of the bias nets |

Every row carries a dummy at each end, and `make check-layout` holds the rows and rings of the block against `blocks/pga/checks.py` as it holds the catalogue. It reads each row where the top cell places it, and a dummy must lie on the block's `vss` or `vdd` net as the top cell's labels name them. The rows of the local loop (compensation, mirrors with the follower, its bias, the pull-downs of the loop's nodes, the loads and the cascodes) sit together above the input pair, so `xp`, `gp`, `ep`, `op` and the outputs do not cross the pair and the bank. The bank draws each unit's switches at that unit's own size from the sizing, so a sizing whose units differ is drawn as it stands.

The cells are joined by a maze router (`ganlay/grid_route.py`) on a 0.5 um grid of Metal2 and Metal3 above the cells' own Metal1 and Metal2, reaching each Metal2 rail through Via2. The grid is a mirror image about the axis. `xp`/`xn`, `gp`/`gn`, `ep`/`en`, `op`/`on` and `outn`/`outp` are routed on the left half and copied as mirror images to the right. `sp`, `dp` and `inp` are kept to the left half and their partners to the right, because the pair's and the bank's rails are not mirror images. The code and `pd` nets are routed afterwards. The ports are Metal3 pins on the block's edges (`vdd` at the top, the supply, code, `pd` and `ibias` pins at the bottom, the inputs and outputs on the sides), and every net carries a Metal2 text label with its schematic name, so the extracted netlist keeps the names that the benches probe. After routing, the script removes every text from the placed primitive cells, leaving the kit's device cells as drawn. A flat extraction would otherwise join a primitive's port text with the top cell's label (`b|vss`, `ga|inp`), and no port of the extracted top circuit would carry its schematic name alone. The catalogue cells keep their texts, because each is signed off alone.

The block measures 66.3 x 184.3 um, 12,217 um2 (commit 67cf2a3), which misses the 0.01 mm2 stretch row of the area. The pair, the bank and the loads are narrow, and the height is set by the fifteen placed rows stacked on one axis. The feedback row of the linearity work added 6 um of height.

The LEF view `views/pga.lef` is the abstract that a floorplan places. `make lef` writes it as `build/lef/pga.lef` from `build/gds/pga.gds` with Magic's `lef write -hide` under the kit's tech file (`scripts/lef.tcl`), and the committed file is a copy of it. The macro is CLASS BLOCK with SIZE 66.290 BY 184.290 and ORIGIN 33.145 180.950 (commit 67cf2a3), because the cell's origin lies on the axis 3.34 um below the top edge. Each pin is its Metal3 pin shape alone, and GatPoly, Metal1, Metal2 and Metal3 are each one obstruction over the extent of their shapes, cut back around the pins, which leaves Metal4 and above free over the block. The script stops Magic with an error and writes no LEF when the top cell `pga` is missing or its pin labels are not exactly the eleven ports. `signoff run signoff/pga.toml` on commit 6573adc passed the `lef` check (11 pins, each on its own net's Metal3, and no metal outside a PIN or OBS) and the `rebuilt` check (the committed copy equals the built file), and ended SIGNOFF PASS after about 6 minutes on two cores.

| pin | DIRECTION | USE | edge |
|---|---|---|---|
| `vdd` | INOUT | POWER | top |
| `vss` | INOUT | GROUND | bottom |
| `inp`, `outn` | INPUT, OUTPUT | SIGNAL | left |
| `inn`, `outp` | INPUT, OUTPUT | SIGNAL | right |
| `g0`, `g1`, `g2`, `pd`, `ibias` | INPUT | SIGNAL | bottom |

### Kit LVS deck

`make netlist` also writes `build/cdl/pga.cdl`, the LVS netlist view, from xschem's netlist. The kit's devices, which xschem writes as subcircuit calls (`XM`, `XR`), become `M` and `R` lines, and the rule fails if any other subcircuit call is left. `make kit-lvs` therefore runs the kit's KLayout LVS deck on `pga` with the catalogue. On commit ab2633f, the layout of the kept design, the deck gave:

| mode | command line | outcome |
|---|---|---|
| default (flat) | `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/pga.gds --netlist=build/cdl/pga.cdl --topcell=pga --run_dir=RUN` | Comparison mode: PASS (netlists match) |
| deep | the same with `--run_mode=deep` | Comparison mode: FAIL (netlists do not match) |

In the default mode the cross-reference matches all 97 devices and every net. The six inner nets of the bank that carry no label (`hi4` to `hi7`, `lo2` and `lo3`) are matched with warnings, because the deck resolves their symmetry by itself. In deep mode the deck leaves eight layout devices with no partner, and `vdd` and `vss` then differ. They are dummies of `pga_bank`, `pga_loads`, `pga_stack`, `pga_compensation`, `pga_bias_lower`, `pga_logic_p` and `pga_current_sources_lower`, with every terminal on `vss` (six) or `vdd` (two) once the cells are flattened. In the deck's rule files, the devices whose terminals all lie on one net are purged before `align` flattens the cells that the schematic lacks, and inside these cells a dummy's terminals are still on separate nets, joined only in the top cell. A flattened copy of the same GDS matched in deep mode, which points to the hierarchy as the cause. The mismatch is listed as `ganlay:kit-lvs:pga_deep` in `signoff/pending`. The whole `make kit-lvs` on that commit matched 27 of 30 cells, every one but the three bare guard rings that are already listed.

### After extraction

`signoff run signoff/pga.toml -j 6` on commit 67cf2a3 (2026-12-24) passed DRC and LVS on `pga`, extracted 619 fF of wiring capacitance, met all ten rows (the seven binding rows at every corner, `gain_step_mismatch` over 30 samples at tt, `thd_mismatch` over 30 samples at `fast_hot_high`, and `phase_margin`) at the nine corners, caught both planted faults, and ended SIGNOFF PASS for the configuration. Its spec group took 288 s on six cores beside other work. `switch_length_doubled` (both S1 switches at twice their length in the sizing) is drawn as it stands, passes LVS in its copy, and is caught by the gain-step row on the extracted netlist. `segment_shorted` (a Metal1 strap over one unit's rhigh body) is caught by LVS. The extraction is Magic's with `parasitics = "c"`, so no wire resistance is simulated (below).

The figures of that run, tabulated by `python3 scripts/pga_study.py --codes build/signoff/pga`:

| corner | steps (dB) | bandwidth 000 / 001 / 011 / 111 (MHz) | THD centred (dB) | THD with the offset (dB) | noise (nV/rtHz) | largest supply (uA) | longest wake (ns) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| fast_cold | 6.006 / 6.006 / 5.999 | 168.1 / 142.1 / 138.0 / 129.0 | -80.23 / -80.63 / -80.69 / -80.15 | -80.17 / -79.54 / -76.78 / -71.81 | 32.13 | 376.0 | 207.2 | 67.42 / 70.37 / 68.19 / 66.25 |
| fast_hot_high | 5.997 / 5.996 / 5.982 | 137.8 / 108.9 / 102.3 / 90.5 | -67.49 / -68.53 / -68.53 / -67.70 | -67.46 / -68.16 / -66.89 / -63.14 | 44.10 | 374.7 | 198.9 | 72.68 / 75.60 / 74.83 / 75.13 |
| fast_hot_low | 5.995 / 5.995 / 5.982 | 143.8 / 114.3 / 109.8 / 99.7 | -63.65 / -67.74 / -68.53 / -67.97 | -63.59 / -67.50 / -67.40 / -64.56 | 51.13 | 371.3 | 199.2 | 72.44 / 75.06 / 73.52 / 72.81 |
| fast_mos_high_res | 6.004 / 6.007 / 6.003 | 111.2 / 101.2 / 100.8 / 98.7 | -87.24 / -89.56 / -90.40 / -90.33 | -87.36 / -88.70 / -85.88 / -80.86 | 41.77 | 375.4 | 221.0 | 66.37 / 68.62 / 64.86 / 60.74 |
| slow_cold | 5.998 / 6.004 / 6.001 | 111.7 / 100.0 / 99.1 / 96.7 | -85.39 / -88.66 / -89.63 / -89.51 | -85.09 / -87.66 / -85.36 / -80.57 | 45.17 | 370.2 | 238.5 | 66.40 / 68.55 / 65.02 / 61.62 |
| slow_hot | 5.976 / 5.986 / 5.979 | 120.2 / 98.3 / 96.5 / 90.7 | -82.28 / -77.77 / -77.65 / -77.09 | -83.03 / -77.56 / -75.74 / -72.13 | 59.80 | 369.6 | 243.3 | 72.34 / 74.51 / 72.34 / 70.89 |
| slow_mos_low_res | 5.980 / 5.986 / 5.975 | 144.0 / 112.6 / 107.9 / 97.5 | -71.04 / -68.62 / -68.51 / -67.79 | -71.22 / -68.40 / -67.34 / -64.51 | 54.19 | 369.8 | 226.5 | 72.52 / 75.00 / 73.52 / 73.13 |
| tt | 5.999 / 6.002 / 5.996 | 136.1 / 115.2 / 112.8 / 106.3 | -79.89 / -80.62 / -80.81 / -80.33 | -79.98 / -79.80 / -77.46 / -72.88 | 42.52 | 372.7 | 226.0 | 70.18 / 72.65 / 70.37 / 68.57 |
| typical_low_cold | 6.002 / 6.005 / 6.000 | 136.2 / 119.1 / 117.6 / 113.3 | -82.00 / -85.00 / -85.72 / -85.46 | -81.67 / -83.96 / -81.80 / -77.09 | 39.86 | 371.1 | 223.8 | 66.81 / 69.25 / 66.11 / 63.16 |

Over the 30 Monte Carlo samples at tt the steps lay between 5.926 and 6.086 dB, with a sigma of 0.043, 0.034 and 0.025 dB for the 000 to 001, 001 to 011 and 011 to 111 steps, against the hand sizing's 0.057, 0.040 and 0.029 dB at its worst corner. Over the 30 samples at `fast_hot_high` the worst THD of the centred cases was -61.16 dB (sample 28, code 111), and no sample missed -60 dB.

The worst figure of each binding row on the extracted netlist (the run above), against the specification's limit and against the project's own design target for the extracted block:

| row | limit | target | extracted | where | margin to the limit | target |
|---|---|---|---|---|---|---|
| gain step, every corner | 5.5 to 6.5 dB | 5.65 to 6.35 dB | 5.975 dB | slow_mos_low_res, 011 to 111 | 0.48 dB | met |
| gain step, 30 samples | 5.5 to 6.5 dB | 5.65 to 6.35 dB | 5.926 dB | tt | 0.43 dB | met |
| bandwidth | at least 80 MHz | at least 100 MHz | 90.5 MHz | fast_hot_high, code 111 | 13 % | missed |
| THD, centred and with the offset | at most -60 dB | at most -66 dB | -63.1 dB | fast_hot_high, code 111, offset | 3.1 dB | missed |
| THD, 30 samples at fast_hot_high | at most -60 dB | at most -66 dB | -61.2 dB | code 111 | 1.2 dB | missed |
| supply current | at most 400 uA | at most 360 uA | 376.0 uA | fast_cold | 6.0 % | missed |
| noise | at most 80 nV/rtHz | at most 65 nV/rtHz | 59.8 nV/rtHz | slow_hot | 25 % | met |
| wake | at most 1000 ns | at most 500 ns | 243 ns | slow_hot | 757 ns | met |
| phase margin (project goal) | at least 60 degrees | | 60.7 degrees | fast_mos_high_res, code 111 | 0.7 degrees | |

The first design's run of a53ba7e (2026-12-23), before the linearity work, read 570 fF of wiring, a least bandwidth of 106.8 MHz, -60.28 dB of THD with the offset at `fast_hot_high`, 357.9 uA, 60.7 nV/rtHz, 206 ns and 62.8 degrees, and the section Linearity under mismatch sets the two designs side by side.

### Wire resistance

Before the pull-downs MHU were added, the operating points of codes 000, 001 and 011 failed Newton iteration and gmin stepping on the `"rc"` extraction and fell back to a transient operating point. A bank unit whose switches are off had no DC path and was held only by leakage, and the extracted head resistances of its rhigh body split it into four nodes that Newton could not settle. A nodeset on those nodes did not help. With the pull-downs (commit a53ba7e), `signoff sim` with `parasitics = "rc"` in a scratch copy of `signoff/pga.toml` converged every operating point of the op bench at tt by plain Newton iteration (18.5 s), the ac bench at tt without a fallback (38 s, steps 5.83 to 5.96 dB against 6.00 with `"c"`), and the thd bench at fast_hot_high without a fallback (-60.6 dB worst, in 10 min). Before the mend, on the layout of e35897e with the pull-downs added to a copy of its extracted netlist, the wire resistance cost the top step most (5.79 dB at fast_hot_high against 5.98 dB with `"c"`), and every other figure moved by less than 0.6 dB, 6 MHz, 1 nV/rtHz, 2 uA and 4 ns at tt, slow_hot and fast_hot_high. Each thd and wake run takes 7 to 10 minutes on `"rc"`, against under 45 s on `"c"`, so `signoff/pga.toml` extracts with `"c"` to stay within the time of CI, and the other benches and corners have not been run on `"rc"` with the mend. The row stays in `signoff/pending`.

## Noise

`scripts/pga_noise.py` runs the noise bench at a corner with a points-per-summary count of 1, which makes ngspice 45 keep one output-density vector for each noisy device in the plot `noise1`, and groups the devices by their connections in the extracted netlist (one device for each finger): the bank (switches MSA and MSB and the rhigh units), RL, M1, M2, M3, MI1, the cascodes MK, MC and ML, the follower MF with MIF, and the rest. It refers each group to the input by the bench's own ratio of output to input noise, stops when its total differs from the bench's `vn_nv` by more than 2 %, and sets the hand terms of `blocks/pga/sizing.py` beside the groups. PSP's two flicker sources share one vector name, so the script reads the vectors by position.

The table of the kept design at slow_hot, code 000, on the extracted netlist of ab2633f (`python3 scripts/pga_noise.py --netlist build/extracted/pga.spice --corner slow_hot`), whose total equals the bench's 59.80 nV/rtHz:

| group | simulated (nV/rtHz) | share of the power | hand (nV/rtHz) | hand / simulated |
|---|---|---|---|---|
| MI1 | 30.47 | 26.0 % | 24.54 | 0.81 |
| M2 | 29.99 | 25.2 % | 24.04 | 0.80 |
| M3 | 27.15 | 20.6 % | 22.42 | 0.83 |
| bank | 22.09 | 13.6 % | 22.23 | 1.01 |
| RL | 21.69 | 13.2 % | 21.67 | 1.00 |
| M1 | 6.68 | 1.2 % | 5.95 | 0.89 |
| cascodes, follower and the rest | 2.9 | 0.2 % | | not in the budget |
| total | 59.80 | 100 % | 51.78 | 0.87 |

On the first design (commit ea3af50, the circuit of 7669a1b) the same command read 60.73 nV/rtHz at slow_hot, with M2 and M3 at 32.2 and 31.9 nV/rtHz (56 % of the power), MI1 at 26.6 (19 %), RL at 21.3 (12 %) and the bank at 20.2 (11 %). M2 and M3 lost most with the longer channel and the lower relative current of the kept design.

The hand budget is low wherever a MOS carries the noise. It takes the channel noise as 4kT (2/3) gm and has no flicker or induced gate noise. A scratch operating-point deck on the first design (not committed) read PSP's white channel noise at 0.96 to 1.04 times 4kT gm for M2, M3 and MI1 and 0.76 for M1, and flicker and induced gate noise made up about a third of the power of M2 and M3 at 10 MHz. The bank and RL agree with the hand terms within 2 %.

### Attempts toward 51 nV/rtHz

Each attempt was a scratch copy of the extracted netlist of the first design (ea3af50) with device sizes edited in the copy and the wiring left as extracted, run through the benches as `signoff` writes them (the scripts are not committed).

| attempt | edit in the copy | noise at slow_hot (nV/rtHz) | supply at fast_cold (uA) | least bandwidth at slow_cold (MHz) | least phase margin at fast_mos_high_res (deg) | worst THD at fast_hot_high (dB) |
|---|---|---|---|---|---|---|
| none | | 60.73 | 357.94 | 106.88 | 62.80 | -60.28 |
| A | bank units and RL at 0.75 of their resistance, switches 1.12 um wide | 47.73 | 358.23 | 124.99 | 67.29 | -53.10 |
| B | A at 0.8, and MI1, MP0 and MP2 4 um long | 48.76 | 357.01 | 121.39 | 66.74 | -54.60 |
| C | MI1, MP0 and MP2 4 um long | 58.82 | 356.79 | 106.67 | 62.49 | -60.14 |
| D | M2 and M3 6/1 | 52.76 | 358.14 | 94.45 | 69.6 (read to 2 GHz) | -57.31 |
| E | M2 and M3 12/1 | 56.63 | 357.25 | 115.84 | 53.53 | -59.44 |
| F | M2 and M3 6/2 | 49.66 | 359.66 | 79.07 | 71.37 | -50.55 |

A lower bank resistance meets the stretch row but raises Zs / R, and the THD with the offset falls past -60 dB (A and B). Longer PMOS sources gain 1.9 nV/rtHz at no measured cost (C). A longer M2 and M3 lower both noise and the mismatch HD2, which the kept design took up, but alone cost bandwidth or THD (D to F). The stretch row is missed by 8.8 nV/rtHz on the kept design and stays listed. The noise row of the IF chain of Revision C needs the PGA at 55 nV/rtHz or less at every corner, which the kept design misses at slow_hot.

## Linearity under mismatch

The THD row was first judged only on the nominal circuit with the input pair's three-sigma offset applied, where it held by 0.28 dB at `fast_hot_high`. The locked row `thd_mismatch` holds the THD limit in every one of 30 fixed-seed samples of device mismatch at that corner, and the thd bench judges only the centred cases in a sample (section Benches). The first design missed it. This section gives the diagnosis on the first design, the attempts, and the design that was kept.

### Diagnosis

On the first design the `thd_mismatch` row was missed at fast_hot_high: 6 of the 30 samples read above -60 dB, the worst sample 8 at -56.73 dB (code 111). In each of the 14 missing cases the second harmonic of the differential output is the largest, 5.1 dB or more above the third. Each half alone carries -45 to -61 dB of HD2 against its own fundamental, which cancels at the differential output only as far as the halves match, and the mismatch between the feedback device M2 and its output copy M3 of each half decides how far that is. The third harmonic of the differential output stays between -69.0 and -63.9 dB in every sample and code.

The figures come from commit c6e27fe, whose circuit and layout are those of 8dc385e, on the netlist that Magic extracts with `parasitics = "c"`. The op and thd runs were made with a scratch copy of `signoff/pga.toml` that adds a row on `op.idd_ua` with `samples = 30` and `corners = ["fast_hot_high"]`, so that the op bench runs the same samples. The group runs were made with a scratch copy that adds the `thd_groups` command bench (`python3 benches/pga/study/thd_groups.py`, `minutes = 30`) and a row on `thd_groups.hd2_m2_db` with the same samples and corner. Neither copy is committed.

```sh
signoff sim build/diag/base.toml thd op --corner fast_hot_high --samples 30 -j 3 --out OUT/base
signoff sim build/diag/groups.toml thd_groups --corner fast_hot_high --samples 30 -j 3 --out OUT/groups
python3 scripts/pga_linearity.py OUT/base --groups OUT/groups --output OUT/tables.md
```

The thd and op runs took 3 min 49 s and the group runs 20 min 43 s, each on three cores. Every operating point of both runs converged by plain Newton iteration. The same runs made earlier, the thd and op runs on de1f2de and the group runs on f889526, gave the same tables. The gains at fast_hot_high (-3.46, 2.54, 8.54 and 14.51 dB) come from `signoff sim signoff/pga.toml ac --corner fast_hot_high --samples 0 -j 1 --out OUT/ac` on c6e27fe.

#### Samples

THD and the harmonics are those of the centred cases at codes 000 / 001 / 011 / 111. The harmonics of each output are taken against its own fundamental, and the offset is `vod_mv` of the op bench, v(outp) - v(outn) with zero input.

| sample | THD (dB) | HD2 diff (dB) | HD3 diff (dB) | HD2 outp / outn (dB) | HD3 outp / outn (dB) | offset 000 / 111 (mV) |
|---|---|---|---|---|---|---|
| 1 | -64.40 / -66.09 / -65.73 / -64.04 | -70.8 / -70.5 / -70.0 / -67.5 | -65.5 / -68.0 / -67.8 / -66.7 | -49.0 / -48.1 ; -50.3 / -49.1 ; -52.1 / -50.3 ; -54.1 / -51.1 | -65.6 / -65.4 ; -68.1 / -67.9 ; -67.9 / -67.7 ; -66.8 / -66.5 | -3.239 / -15.877 |
| 2 | -64.30 / -65.66 / -65.35 / -64.52 | -72.4 / -70.4 / -70.1 / -69.7 | -65.0 / -67.4 / -67.2 / -66.1 | -49.5 / -48.8 ; -50.8 / -49.8 ; -52.8 / -51.3 ; -54.9 / -52.5 | -65.0 / -65.1 ; -67.4 / -67.5 ; -67.1 / -67.2 ; -66.1 / -66.1 | -6.000 / -9.596 |
| 3 | -59.04 / -58.96 / -58.89 / -58.37 | -59.9 / -59.5 / -59.4 / -59.0 | -66.7 / -68.5 / -68.2 / -67.1 | -47.7 / -51.8 ; -48.6 / -53.3 ; -49.7 / -55.8 ; -50.4 / -59.5 | -66.3 / -67.0 ; -68.3 / -68.8 ; -67.9 / -68.5 ; -66.8 / -67.5 | 12.500 / 23.436 |
| 4 | -61.99 / -63.57 / -63.13 / -60.66 | -64.1 / -65.4 / -65.0 / -62.0 | -66.1 / -68.1 / -67.8 / -66.5 | -50.6 / -48.2 ; -51.9 / -49.4 ; -54.4 / -50.5 ; -58.2 / -50.9 | -66.1 / -66.0 ; -68.3 / -68.0 ; -68.0 / -67.5 ; -66.9 / -66.2 | -10.787 / -36.938 |
| 5 | -62.84 / -63.90 / -63.83 / -62.56 | -65.5 / -66.0 / -66.1 / -64.9 | -66.2 / -68.1 / -67.7 / -66.4 | -45.5 / -46.9 ; -46.4 / -47.8 ; -47.4 / -48.7 ; -48.4 / -49.1 | -66.2 / -66.2 ; -68.1 / -68.0 ; -67.8 / -67.6 ; -66.6 / -66.2 | -5.291 / -24.980 |
| 6 | -66.11 / -67.79 / -66.86 / -64.18 | -83.8 / -79.8 / -74.4 / -68.0 | -66.2 / -68.1 / -67.7 / -66.5 | -48.4 / -48.6 ; -49.5 / -49.8 ; -51.0 / -51.1 ; -52.8 / -51.8 | -66.0 / -66.3 ; -68.1 / -68.1 ; -67.8 / -67.6 ; -66.6 / -66.3 | -0.371 / -19.792 |
| 7 | -61.29 / -61.04 / -60.73 / -60.13 | -63.1 / -62.0 / -61.7 / -61.2 | -65.9 / -68.1 / -67.7 / -66.6 | -50.4 / -48.1 ; -51.7 / -49.1 ; -53.4 / -50.5 ; -54.5 / -52.0 | -65.9 / -66.0 ; -67.9 / -68.2 ; -67.5 / -68.0 ; -66.3 / -66.9 | -15.698 / 2.461 |
| 8 | -56.98 / -57.15 / -57.07 / -56.73 | -57.6 / -57.5 / -57.5 / -57.2 | -65.7 / -68.0 / -67.7 / -66.6 | -51.9 / -47.2 ; -53.1 / -48.0 ; -55.5 / -49.1 ; -59.1 / -49.8 | -65.9 / -65.5 ; -68.1 / -67.8 ; -67.8 / -67.6 ; -66.7 / -66.4 | -28.967 / -37.623 |
| 9 | -62.74 / -64.56 / -64.57 / -63.75 | -66.1 / -67.3 / -67.6 / -67.1 | -65.4 / -67.8 / -67.6 / -66.5 | -47.9 / -49.7 ; -49.1 / -50.7 ; -50.6 / -52.2 ; -52.0 / -53.3 | -65.4 / -65.5 ; -67.9 / -67.8 ; -67.7 / -67.5 ; -66.6 / -66.4 | -0.724 / -11.216 |
| 10 | -65.93 / -67.91 / -67.56 / -66.23 | -80.3 / -84.5 / -83.8 / -78.1 | -66.1 / -68.0 / -67.7 / -66.5 | -50.0 / -50.0 ; -51.1 / -51.3 ; -52.8 / -53.3 ; -54.4 / -55.6 | -66.2 / -66.0 ; -68.0 / -68.0 ; -67.6 / -67.7 ; -66.4 / -66.6 | 1.460 / 6.934 |
| 11 | -60.61 / -60.85 / -60.22 / -57.69 | -62.0 / -61.9 / -61.2 / -58.5 | -66.3 / -67.5 / -67.0 / -65.6 | -49.5 / -46.4 ; -50.8 / -47.1 ; -53.1 / -47.8 ; -56.5 / -47.8 | -66.4 / -66.2 ; -67.7 / -67.3 ; -67.4 / -66.7 ; -66.1 / -65.1 | -26.802 / -58.722 |
| 12 | -65.34 / -66.71 / -66.29 / -65.09 | -80.8 / -79.8 / -79.5 / -78.9 | -65.5 / -66.9 / -66.5 / -65.3 | -46.1 / -46.3 ; -46.9 / -47.3 ; -47.9 / -48.4 ; -48.7 / -49.2 | -65.4 / -65.6 ; -66.8 / -67.0 ; -66.4 / -66.6 ; -65.2 / -65.4 | 1.393 / 1.024 |
| 13 | -62.44 / -62.76 / -61.75 / -59.40 | -65.5 / -64.6 / -63.3 / -60.6 | -65.4 / -67.5 / -67.1 / -65.7 | -47.6 / -46.2 ; -48.5 / -47.1 ; -49.6 / -48.2 ; -49.7 / -49.5 | -65.4 / -65.4 ; -67.2 / -67.7 ; -66.7 / -67.5 ; -65.2 / -66.2 | -0.885 / 34.133 |
| 14 | -63.29 / -64.45 / -64.17 / -63.14 | -67.3 / -67.4 / -67.2 / -66.3 | -65.5 / -67.5 / -67.2 / -66.0 | -47.5 / -49.2 ; -48.5 / -50.3 ; -49.9 / -51.8 ; -51.3 / -52.8 | -65.3 / -65.7 ; -67.4 / -67.6 ; -67.2 / -67.2 ; -66.1 / -65.9 | 10.169 / -3.745 |
| 15 | -65.33 / -66.57 / -66.00 / -63.76 | -72.4 / -72.7 / -71.7 / -67.4 | -66.3 / -67.8 / -67.4 / -66.2 | -48.7 / -49.7 ; -49.7 / -50.9 ; -51.1 / -52.7 ; -51.9 / -55.1 | -66.1 / -66.5 ; -67.5 / -68.0 ; -67.1 / -67.7 ; -65.9 / -66.5 | 2.603 / 16.556 |
| 16 | -59.55 / -60.15 / -59.82 / -57.61 | -60.5 / -61.0 / -60.7 / -58.3 | -66.5 / -67.7 / -67.2 / -65.8 | -51.1 / -47.7 ; -52.4 / -48.6 ; -55.3 / -49.5 ; -61.0 / -49.6 | -66.9 / -66.1 ; -68.0 / -67.3 ; -67.6 / -66.7 ; -66.4 / -65.2 | -12.531 / -43.410 |
| 17 | -61.91 / -63.39 / -63.07 / -60.49 | -64.9 / -65.7 / -65.3 / -62.0 | -65.0 / -67.3 / -67.0 / -65.7 | -46.8 / -48.9 ; -47.8 / -50.1 ; -48.8 / -51.8 ; -49.1 / -54.1 | -64.6 / -65.4 ; -66.9 / -67.7 ; -66.5 / -67.4 ; -65.2 / -66.3 | 7.943 / 32.101 |
| 18 | -64.14 / -66.13 / -65.97 / -65.03 | -68.3 / -70.2 / -70.3 / -69.8 | -66.2 / -68.3 / -67.9 / -66.8 | -49.7 / -48.4 ; -50.6 / -49.6 ; -52.2 / -51.1 ; -53.4 / -52.6 | -66.1 / -66.3 ; -68.1 / -68.4 ; -67.8 / -68.1 ; -66.6 / -67.0 | -12.248 / -3.684 |
| 19 | -61.46 / -61.23 / -60.87 / -60.16 | -63.0 / -62.2 / -61.8 / -61.2 | -66.8 / -68.4 / -68.0 / -66.9 | -51.5 / -48.7 ; -52.9 / -49.6 ; -55.5 / -50.7 ; -59.2 / -51.6 | -67.1 / -66.5 ; -68.6 / -68.2 ; -68.2 / -67.8 ; -67.1 / -66.6 | -20.637 / -32.156 |
| 20 | -63.81 / -64.44 / -64.15 / -63.10 | -66.6 / -66.7 / -66.5 / -65.5 | -67.1 / -68.4 / -68.0 / -66.8 | -47.6 / -49.6 ; -48.6 / -50.9 ; -49.8 / -52.6 ; -50.6 / -54.5 | -66.8 / -67.4 ; -68.2 / -68.6 ; -67.7 / -68.2 ; -66.5 / -67.0 | 11.636 / 18.162 |
| 21 | -62.37 / -62.82 / -62.65 / -60.75 | -64.2 / -64.2 / -64.2 / -62.0 | -67.0 / -68.4 / -68.0 / -66.8 | -51.5 / -49.1 ; -52.8 / -50.0 ; -55.6 / -51.3 ; -60.5 / -51.9 | -67.1 / -66.9 ; -68.5 / -68.3 ; -68.2 / -67.7 ; -67.1 / -66.4 | -23.465 / -46.924 |
| 22 | -65.58 / -66.09 / -65.43 / -63.94 | -69.9 / -70.0 / -69.2 / -67.3 | -67.6 / -68.3 / -67.8 / -66.6 | -49.7 / -51.3 ; -50.7 / -52.5 ; -52.3 / -54.8 ; -53.5 / -58.1 | -67.4 / -67.7 ; -68.2 / -68.5 ; -67.6 / -68.0 ; -66.4 / -66.8 | 15.092 / 24.505 |
| 23 | -67.17 / -68.60 / -68.06 / -66.71 | -79.1 / -79.3 / -77.6 / -74.8 | -67.5 / -69.0 / -68.6 / -67.4 | -48.8 / -49.4 ; -49.9 / -50.6 ; -51.4 / -52.1 ; -53.0 / -53.2 | -67.3 / -67.6 ; -68.9 / -69.0 ; -68.6 / -68.6 ; -67.4 / -67.4 | 8.637 / 0.264 |
| 24 | -66.13 / -68.00 / -67.63 / -66.45 | -79.8 / -81.7 / -80.3 / -78.0 | -66.3 / -68.2 / -67.9 / -66.8 | -49.9 / -50.1 ; -51.2 / -51.2 ; -53.0 / -53.0 ; -54.8 / -54.8 | -66.3 / -66.4 ; -68.1 / -68.3 ; -67.8 / -67.9 ; -66.7 / -66.9 | -4.910 / -1.106 |
| 25 | -66.25 / -66.58 / -65.72 / -62.61 | -72.3 / -71.2 / -69.7 / -64.8 | -67.5 / -68.4 / -67.9 / -66.7 | -48.9 / -50.0 ; -49.8 / -51.4 ; -51.1 / -53.5 ; -51.6 / -56.4 | -67.2 / -67.8 ; -68.1 / -68.7 ; -67.6 / -68.3 ; -66.2 / -67.2 | 7.673 / 30.121 |
| 26 | -60.16 / -61.71 / -61.25 / -58.76 | -62.5 / -63.3 / -62.7 / -59.8 | -63.9 / -66.9 / -66.7 / -65.5 | -44.6 / -47.4 ; -45.4 / -48.4 ; -46.0 / -49.8 ; -46.1 / -51.4 | -63.7 / -64.1 ; -66.6 / -67.2 ; -66.3 / -67.2 ; -65.0 / -66.0 | 24.241 / 51.800 |
| 27 | -64.55 / -67.52 / -67.47 / -65.05 | -70.5 / -74.1 / -74.7 / -69.0 | -65.8 / -68.6 / -68.4 / -67.3 | -52.2 / -51.3 ; -53.5 / -52.7 ; -56.2 / -54.5 ; -60.8 / -55.7 | -65.7 / -65.9 ; -68.6 / -68.6 ; -68.5 / -68.2 ; -67.5 / -67.1 | -8.448 / -27.527 |
| 28 | -64.14 / -65.25 / -64.60 / -63.08 | -68.0 / -68.8 / -68.0 / -66.1 | -66.5 / -67.7 / -67.2 / -66.0 | -50.3 / -48.9 ; -51.4 / -49.9 ; -53.7 / -51.2 ; -56.6 / -52.2 | -66.5 / -66.4 ; -67.8 / -67.7 ; -67.4 / -67.1 ; -66.2 / -65.9 | -5.909 / -17.731 |
| 29 | -64.03 / -64.45 / -63.99 / -63.47 | -68.1 / -66.8 / -66.2 / -66.1 | -66.2 / -68.3 / -67.9 / -66.9 | -51.0 / -49.9 ; -52.3 / -51.0 ; -54.4 / -52.7 ; -56.4 / -54.6 | -66.2 / -66.1 ; -68.3 / -68.3 ; -67.9 / -68.0 ; -66.8 / -67.0 | -4.948 / 1.188 |
| 30 | -66.09 / -67.44 / -66.85 / -64.94 | -77.6 / -76.4 / -74.6 / -70.3 | -66.4 / -68.0 / -67.6 / -66.4 | -48.4 / -48.5 ; -49.5 / -49.4 ; -50.9 / -50.9 ; -51.7 / -52.4 | -66.2 / -66.6 ; -67.8 / -68.3 ; -67.4 / -67.9 ; -66.2 / -66.8 | -4.964 / 7.043 |

| figure | value |
|---|---|
| worst sample | 8, code 111, -56.73 dB |
| samples above -60 dB | 6 (3, 8, 11, 13, 16, 26) |
| median of each sample's worst code | -63.09 dB |
| samples above -60 dB at 000 / 001 / 011 / 111 | 3 / 2 / 3 / 6 |
| offset sigma at 000 / 001 / 011 / 111 | 12.575 / 14.122 / 17.937 / 26.856 mV |
| correlation of the 000 and 111 offsets | 0.827 |
| correlation of the magnitudes of HD2 diff and offset at 000 / 001 / 011 / 111 | 0.727 / 0.730 / 0.700 / 0.770 |

The output offset grows with the gain less than an input offset would. Split into a part that does not follow the code and a part that scales with the gain, the sigmas at 000 and 111 give 12.2 mV at the output and 4.50 mV referred to the input, and with the gains at fast_hot_high these give 13.6 and 17.1 mV at 001 and 011 against 14.1 and 17.9 mV measured. The input-referred part exceeds the hand sizing's 2.63 mV for the M1 pair alone (a third of its 7.888 mV three-sigma offset), and the part that does not follow the code, which dominates at the low codes, comes from behind the pair. A scratch op run of sample 8 with the mismatch of the M2 group alone (its devices taking other draws than in the full run) read -6.76 mV at every code. The magnitudes of the differential HD2 and of the offset are correlated at 0.70 to 0.77.

#### Device groups

`benches/pga/study/thd_groups.py` runs the centred cases of the thd deck once for each device group, with `mm_ok=0` on every device outside the group, and once with `mm_ok=0` on every device. The run without mismatch gives the block's own HD2 (-82.1 dB at code 000 to -88.4 dB at 111), which is taken off each group's complex HD2 before its power is averaged over the samples. The groups are found from the terminal nets of the extracted devices, one device for each finger: m1 (gate `inp`/`inn`), mf (gate `xp`/`xn`, drain and source `vdd` and `gp`/`gn`), m2 (gate `gp`/`gn` on `ep`/`en`), mk (gate `vk` on `sp`/`sn`), mc (gate `vc` on `xp`/`xn`), m3 (gate `gp`/`gn` on `op`/`on`), ml (gate `vk` on `outp`/`outn`), rl (rhigh from `vdd` to an output), sources (MI1, MIF and the bias devices MB0, MB1, MP0, MP2, MD1 and MD2), bank (the rhigh units, their switches and the pull-downs MHU), comp (gate `xp`/`xn` with source and drain on one net) and other (the logic, the power-down pull-downs and the dummies). A device with `mm_ok=0` takes other random draws than the full run of the same seed, since the draws of the devices after it shift (one device's `delvto` was compared in a scratch op run), so each group's run is a draw of its own and the shares are statistical.

| group | devices | rms HD2 000 / 001 / 011 / 111 (dB) | share of the summed power 000 / 001 / 011 / 111 (%) |
|---|---|---|---|
| m2 | 2 | -66.9 / -66.9 / -66.8 / -66.7 | 48.5 / 48.7 / 47.4 / 40.8 |
| m3 | 2 | -67.0 / -67.0 / -67.0 / -67.0 | 47.0 / 47.2 / 45.5 / 38.2 |
| m1 | 8 | -86.7 / -83.7 / -77.3 / -70.1 | 0.5 / 1.0 / 4.2 / 18.5 |
| mk | 4 | -81.6 / -81.9 / -82.0 / -82.1 | 1.6 / 1.5 / 1.4 / 1.2 |
| ml | 4 | -83.4 / -83.4 / -83.5 / -83.5 | 1.1 / 1.1 / 1.0 / 0.8 |
| sources | 45 | -95.2 / -94.2 / -91.4 / -86.7 | 0.1 / 0.1 / 0.2 / 0.4 |
| rl | 2 | -89.2 / -90.4 / -92.1 / -93.9 | 0.3 / 0.2 / 0.1 / 0.1 |
| bank | 31 | -86.0 / -95.4 / -104.8 / -114.3 | 0.6 / 0.1 / 0.0 / 0.0 |
| mc | 4 | -88.2 / -94.8 / -100.6 / -98.3 | 0.4 / 0.1 / 0.0 / 0.0 |
| mf | 8 | -113.3 / -113.7 / -110.9 / -106.5 | 0.0 / 0.0 / 0.0 / 0.0 |
| comp | 14 | -117.0 / -115.0 / -114.3 / -116.3 | 0.0 / 0.0 / 0.0 / 0.0 |
| other | 68 | -149.9 / -149.2 / -147.4 / -142.8 | 0.0 / 0.0 / 0.0 / 0.0 |
| sum of the groups | 192 | -63.8 / -63.7 / -63.6 / -62.8 | |
| full run, rms over 30 samples | | -65.3 / -65.3 / -64.9 / -63.2 | |
| sum of the groups over the full run (dB) | | +1.52 / +1.54 / +1.37 / +0.45 | |
| nominal: the block without mismatch | | -82.1 / -85.0 / -87.2 / -88.4 | |

M2 and M3 carry 95 % of the summed HD2 power at codes 000 and 001, 93 % at 011 and 79 % at 111, in nearly equal parts and with an rms of about -67 dB each at every code. The input pair M1 rises with the gain to 18.5 % at code 111, and no other group reaches 2 %. The sum of the group powers lies 0.45 to 1.54 dB above the full run's mean HD2 power. The mean power of 30 draws of a complex Gaussian figure scatters by about 0.8 dB (one sigma), so the difference is within what the draws leave open.

A hand calculation from the sensitivity runs below gives the same figure (5 mV gate shifts on single devices of the p half, -69 dB of differential HD2 per 5 mV between M2 and M3 at every code). The kit's `sg13g2_hv_nmos_delvto_mm` of 7 mV um gives a sigma of 4.04 mV for one 6/0.5 finger, so 5.72 mV between M2 and M3 of a half, and two independent halves give an rms of -69 + 20 log(5.72 / 5) + 10 log 2 = -64.8 dB, against -65.3 dB of the full run at code 000.

#### Hand estimate of the differential HD2

`scripts/pga_linearity.py` estimates the differential HD2 from the HD2 magnitudes a and b of the two outputs and the phase difference phi of their second harmonics, each taken against twice its own fundamental's phase, as sqrt(a^2 + b^2 - 2 a b cos phi) / 2. It assumes equal fundamentals of opposite phase. Over the 120 cases the estimate lies within 0.5 dB of the FFT in 80, within 1 dB in 102 and within 3 dB in 116. Where the differential HD2 is above -70 dB (81 cases) it lies within 1.7 dB. The four cases off by more than 3 dB (4.3 to 5.7 dB) are at code 000 with a differential HD2 of -77.6 to -83.8 dB, where the halves cancel to within a few percent and the block's own HD2 and the small difference of the fundamentals, which the estimate leaves out, are of the same size. At sample 8 the estimate reads -56.92 dB at code 111 against -57.21 dB from the FFT. `tests/test_pga_linearity.py` runs one sample of the schematic netlist (seed 8 at fast_hot_high, centred cases), and the estimate read -59.04 dB against -59.65 dB from the FFT at code 111, within the test's bound of 3 dB.

### Sensitivities

The group shares were first found by a faster route, which the group runs then confirmed. On a scratch copy of the extracted netlist of the first design at `fast_hot_high`, a 5 mV source was put in series with the gate of one device of the p half at a time, and the change of the differential HD2 against the unchanged netlist was read from the centred thd cases. Times the kit's sigma of that device's threshold (`sg13g2_hv_nmos_delvto_mm` of 7 mV um and `sg13g2_hv_pmos_delvto_mm` of 4.5 mV um over the square root of its gate area) and the square root of 2 for the two halves, this gives each device's share of the HD2 sigma.

| device | HD2 change for 5 mV, code 000 / 111 (dB) | threshold sigma (mV) | share of the HD2 sigma, code 000 / 111 (dB) |
|---|---|---|---|
| M2 (6/0.5) | -69.2 / -68.9 | 4.04 | -68 / -68 |
| M3 (6/0.5) | -69.4 / -69.3 | 4.04 | -68 / -68 |
| M1 (32/0.5) | -81.7 / -65.6 | 1.75 | -85 / -72 |
| MK (20/0.5) | -78.6 / -79.1 | 2.21 | -83 / -83 |
| ML (20/0.5) | -81.2 / -81.4 | 2.21 | -85 / -85 |
| MI1 (28/2, PMOS) | -84.0 / -72.7 | 0.60 | -98 / -87 |
| MC, MF, MIF | below -85 | | |

A width change of M3 by 5 %, which moves its current as much as the 5 mV do but leaves its overdrive, changed the HD2 by only -85 dB, and a rhigh load replaced by an ideal resistor of the same value changed nothing. The HD2 therefore comes from the shape of the M2-M3 copy under a threshold difference, which grows with the relative swing x of their current and falls with their overdrive, and not from the ratio or the load. Source degeneration of M2 and M3 with 1 kohm left the sensitivity at -64.7 dB and raised HD3 by 1.4 dB, so it was not pursued.

The nominal HD3 (-66.2 dB at code 000, -66.4 dB at 111) sets a floor of its own, which falls with the loop gain at 10 MHz and with x. These runs were made with scratch Python scripts around ngspice that wrote copies of the netlists and decks of the sign-off run of 8dc385e, and are not committed.

### Attempts

Each attempt was made on a scratch copy of the extracted netlist of the first design, with the sizes of the devices edited in the copy and the wiring left as extracted, and judged by the thd bench's centred cases over the 30 fixed-seed samples at `fast_hot_high` and at `tt` (the samples of the sign-off's own seeds, taken from its decks), by the stability bench at `fast_mos_high_res`, `slow_cold` and `fast_hot_high`, by the ac bench at `slow_cold`, by the op bench at `fast_cold` and by the noise bench at `slow_hot`. The scripts that made the copies are scratch files and are not committed. Operating points that fell back from plain Newton iteration are counted as failed runs.

| attempt | change | worst of 30 at fast_hot_high (dB) | samples missing -60 dB | worst of 30 at tt (dB) | least phase margin (deg) | least bandwidth at slow_cold (MHz) | supply at fast_cold (uA) | noise at slow_hot (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|
| first design | | -56.73 | 6 | -60.50 | 62.80 | 106.9 | 357.9 | 60.7 |
| 1, IQ sources | three `pb`-gated 2/2 PMOS fingers (15 uA) into each output, M3 at 1.25 times M2 and the bank at 1.25 times, so RL's current and the output common mode stay | -58.65 | 2 | -50.15, and one sample fell back | 60.97 | 107.1 | 385.7 | 66.9 |
| 2, copy ratio | M3 at 1.25 times M2 and the bank at 1.25 times, so the output branch carries 87.5 uA and RL drops 1.25 times more | -58.00 | 3 | -61.39 | 60.92 | 108.6 | 385.4 | 66.2 |
| 3, longer mirror | M2 and M3 6/1, the switched compensation halved to keep the crossover, with attempt 2 | -59.22 | 2 | -62.55 | 59.70 | 103.0 | 391.5 | 57.5 |
| 3a | M2 and M3 4/1.5, the switched compensation at 0.3 and MCC at 0.5 of their widths, MK and ML twice as wide, with attempt 2 | -58.05 | 5 | -63.04 | 60.86 | 90.4 | 393.5 | 55.8 |
| 3b | 3a with M1 1.5 times as wide | -59.14 | 3 | -63.97 | 59.68 | 94.4 | 393.4 | 56.0 |
| 4 | attempt 3 with MK and ML twice and M1 1.5 times as wide | -61.93 | 0 | -66.00 | 56.34 | 106.7 | 391.0 | 58.3 |
| 5 | attempt 4 with the compensation of the first design | -61.44 | 0 | -65.88 | 62.94 | 101.3 | 391.0 | 58.3 |

Attempt 1 tests the reason for which the first design left the IQ sources out. At `tt` the drop across RL is about 0.4 V, and the `pb`-gated sources leave saturation on the output swing: the worst sample at `tt` read -50.15 dB, and the operating point of one sample fell back to gmin stepping. At `fast_hot_high`, where the output common mode lies higher, the sources only cost noise (66.9 against 66.2 nV/rtHz for attempt 2, which carries the same current without them). A long PMOS of low overdrive with its own bias was not tried, because attempt 2 reaches the same relative swing of M2 and M3 without any source at the outputs. The ratio of attempt 2 lowers x by 1.25 and cost 27.5 uA. A longer channel of M2 and M3 raises their overdrive and lowers their threshold sigma together, but the lower gm of M2 lowers the loop gain, which raises HD3 and lowers the bandwidth, and the larger gate area at `gp` costs phase margin, so the compensation was tuned in each attempt. Cutting the compensation further, for loop gain alone, gave THD of -68.6 dB at code 000 but phase margins of 47 to 56 degrees (scratch sensitivity runs), so it was not carried to the samples. With attempt 3 the input pair's offset became the largest share at code 111 (-73 dB of HD2 sigma against -73 dB for M2), and a wider M1 and wider cascodes MK and ML removed it (attempts 4 and 5).

### Kept design

Attempt 5 was drawn and extracted first (commit d95e8d2). On the drawn layout the phase margin at code 111 fell to 56.8 degrees at `fast_mos_high_res`, because the feedback row adds wiring at `gp`, so MCC has two fingers of 4.5/1 in place of one. With the wider M1 the source node sits 30 mV higher, and the THD of code 000 at `fast_hot_low` read -60.86 dB, 0.86 dB from the limit. Lowering the input common mode to 1.65 V moved it to -64.25 dB on a copy of the extracted netlist, and 1.60 V to -67.1 dB, but 1.60 V puts S below the 0.75 V that M2 and MK need, so 1.65 V was kept. That layout passed the sign-off (`signoff run` on d95e8d2, worst sample -61.83 dB), but the supply current over 30 samples at `fast_cold` reached 406.1 uA, with 4 of 30 samples over the 400 uA limit. The 5 mV gate shifts of the op bench at `fast_cold` put the spread on the bias references: MB1 4.4 uA, MB0 3.5 uA and MP0 2.9 uA of a total sigma of 6.8 uA, against 6.97 uA over the samples. Larger references would widen the bias and current-source rows by a third at the same W/L, so the mean current was lowered in place: the follower bias MIF went from five units to four (20 uA a half) and the copy ratio from 5:4 to 6:5, which on a copy of the extracted netlist moved the supply from 393.0 to 380.3 uA, the least phase margin from 62.6 to 61.6 degrees and the worst offset-case THD at `fast_hot_high` from -63.83 to -63.16 dB.

That design (commit 67cf2a3) is the one kept. `signoff run signoff/pga.toml -j 6` on it (2026-12-24) ended SIGNOFF PASS, with `thd_mismatch` met in all 30 samples (worst -61.16 dB at sample 28, code 111, 1.16 dB of margin), both faults caught and the phase-margin row met (least 60.74 degrees, at `fast_mos_high_res`, code 111). Over 30 samples at `tt` the worst THD was -67.40 dB (sample 27), from `signoff sim` of a scratch copy of `signoff/pga.toml` with the row over 30 samples at `tt` (`--corner tt --samples 30`), not committed. The design target of -66 dB in every sample at `fast_hot_high` is missed by 4.8 dB and the stretch row of -72 dB by 10.8 dB, both listed in `signoff/pending`.

| figure | first design (a53ba7e and 8dc385e) | kept design (67cf2a3) |
|---|---|---|
| worst THD over 30 samples at `fast_hot_high` | -56.73 dB (6 samples miss) | -61.16 dB (none misses) |
| worst THD over 30 samples at `tt` | -60.50 dB (scratch copy of the netlist of 8dc385e) | -67.40 dB (sample 27) |
| worst THD at every corner, centred and with the offset | -60.28 dB (`fast_hot_high`, 111, offset) | -63.14 dB (`fast_hot_high`, 111, offset) |
| least phase margin | 62.80 degrees | 60.74 degrees |
| least bandwidth | 106.8 MHz | 90.5 MHz (`fast_hot_high`, 111) |
| largest supply current | 357.9 uA | 376.0 uA |
| noise at `slow_hot` | 60.74 nV/rtHz | 59.80 nV/rtHz |
| longest wake | 206.1 ns | 243.3 ns |
| gain steps over 30 samples at `tt` | 5.925 to 6.071 dB | 5.926 to 6.086 dB |
| area | 11,818.8 um2 | 12,216.6 um2 |

The kept design gives up two of the project's own design targets. The supply current rises from 357.9 to 376.0 uA, past the target of 360 uA, and the least bandwidth falls to 90.5 MHz, past the target and stretch row of 100 MHz and 10.5 MHz above the limit of 80 MHz. The phase margin keeps 0.74 degrees over the project's goal of 60 degrees. The trade of the worst sample's THD at `fast_hot_high` against the supply current:

| design | supply at fast_cold (uA) | worst of 30 at fast_hot_high (dB) |
|---|---|---|
| first design | 357.9 | -56.73 |
| attempt 2 (copy ratio 1.25) | 385.4 | -58.00 |
| attempt 5 | 391.0 | -61.44 |
| attempt 5 drawn (d95e8d2) | 393.0 | -61.83 |
| kept design (67cf2a3) | 376.0 | -61.16 |

The IF chain of Revision C counts on the PGA's bandwidth near 107 MHz (two poles keep about 86 MHz of it) and on -63 to -66 dB under mismatch at code 000. The kept design gives 90.5 MHz and -63.61 dB at code 000 in its worst sample, so the chain's budget of bandwidth needs revisiting before its work starts.

### Output offset

The differential output offset of the kept design over the 30 samples at `fast_hot_high`, from the op bench's `vod_mv` (a scratch copy of `signoff/pga.toml` with an op row over the samples, `signoff sim SCRATCH thd op --corner fast_hot_high --samples 30 -j 2`, then `python3 scripts/pga_linearity.py OUT`, commit ab2633f), has a sigma of 8.09, 8.47, 9.83 and 13.97 mV at codes 000, 001, 011 and 111 (12.58 to 26.86 mV on the first design). The offsets at 000 and 111 correlate by 0.707. Split into a part that does not follow the code and a part that scales with the gain, this is 7.96 mV at the output and 2.16 mV referred to the input, against the hand sizing's 2.11 mV for the input pair alone. The offset loop of the IF chain of Revision C must remove it: three sigma at code 111 is 41.9 mV, against the chain's limit of 10 mV. Over the same samples the share of the differential HD2 power of M2 and M3 fell to 84 % at code 000 and 57 % at code 111, where the input pair's share rose to 36 %. The sum of the group powers lies 2.98 dB above the full run at code 000, beyond the scatter of 30 draws, and that difference is not explained. The user datasheet gives the offset at tt from the Monte Carlo chunk of the grid.

### Earlier attempts on the offset proxy

Before the row `thd_mismatch`, four attempts were judged at `fast_hot_high`, code 111, with the applied offset, on the extracted netlist: the compensation switched by the code with the follower doubled (8d285fa, -60.4 dB, kept), the loop rows moved together above the input pair (-59.4 dB), the fixed compensation cut to one finger with the switched ones raised and the follower bias raised by half (-60.9 dB at 366 uA), and an input pair of 48 um (-62.8 dB, at a cost of about 5 degrees of phase margin and 1 dB at code 000 at `fast_hot_low`). The exploration runs were scratch decks on copies of the extracted netlists of the sign-off runs and are not committed.

## Characterisation over the grid

The block is characterised outside CI over the specification's whole grid with CACE 2.13: MOS corners tt, ss, ff, sf and fs from `cornerMOShv.lib`, rhigh corners typ, bcs and wcs from `cornerRES.lib` with the capacitors at the same corner, supplies of 3.0, 3.3 and 3.6 V and temperatures of -40, 27 and 125 C. That is 135 conditions, each run with the six benches, on the schematic and on the extracted netlist, and 30 Monte Carlo samples of device mismatch at tt, typ, 3.3 V and 27 C on each netlist. The figures are tabulated in `docs/pga-grid.md`, which also names the commit of every chunk.

The CACE datasheet is `blocks/pga/cace/pga.yaml`, with one parameter for each bench and two for the Monte Carlo samples. Its testbenches in `blocks/pga/cace/templates/` are xschem schematics that instantiate the block through `blocks/pga/pga.sym`. `scripts/cace_benches.py` writes them from the sign-off decks: each source and load of a deck becomes a symbol with its nets labelled, and the deck's parameters and includes go into a code block after the corner's model sections, so the testbench includes the same `benches/pga/control/BENCH.inc` and `benches/pga/nodeset_xdut.inc` as the deck. The instance is named `Xdut`, as in the decks, so the one nodeset include serves both. The Monte Carlo testbenches are the ac and op testbenches with the `_mismatch` sections of the MOS, resistor and capacitor libraries and the seed of the sample (1 to 30, as `signoff` numbers its samples). The op testbench gives each sample's differential output offset (`vod_mv`), from which the user datasheet gives the offset sigma of each code. A test netlists every testbench with xschem and holds its element lines to those of its deck.

Each run's figures are read by `benches/pga/figures.py` from the run's log and data files, with the same code as the sign-off post scripts (`thd.records`, `wake.figures`, `stability.figures` and the `name = value` lines). Every bench refuses a run whose log shows a gmin or source-stepping fallback or an ngspice error, and such a run gives no value, never a figure. `blocks/pga/cace/scripts/post.py` is CACE's script for each run: it writes the rows into `figures.json` in the run's folder and hands CACE the values in base units, because CACE shows a value in the unit of its specification.

`scripts/cace_grid.py` runs one chunk: one MOS corner (27 conditions for each bench), the Monte Carlo samples (30 runs each of the ac and op benches), or the single condition at tt. It writes a copy of the datasheet with absolute paths and the chunk's conditions, runs `cace --source schematic` or `--source pex` on it, and writes the chunk's figures to `blocks/pga/cace/results/NETLIST-CHUNK.csv`, with CACE's own summary of the chunk beside it. For the extracted netlist it places the netlist that `signoff extract signoff/pga.toml pga` writes as CACE's pex netlist, newer than the layout, so CACE extracts nothing of its own. For the schematic it checks that CACE's xschem netlist equals `build/pga/pga.spice`. The stability bench simulates a copy of the netlist with the loop broken by `benches/pga/stability.py`. CACE runs one parameter at a time, because one chunk run with all six at once stalled while collecting its results (the runner's comment gives what was seen). `make datasheet` runs every chunk and then `scripts/datasheet.py`, which writes `docs/pga-grid.md` and its plots from the results tables.

In CI, `tests/test_cace.py` runs the tt condition through CACE on the extracted netlist and `signoff sim` of the same benches at tt, and holds every figure of both within 0.005 dB for the steps, 0.5 MHz, 0.05 dB of THD, 0.5 uA, 0.001 nA, 0.05 nV/rtHz, 2 ns and 0.1 degree, which a swapped edge or a factor of 2 fails. The test passed in the `.ci/run` of a clean clone of 7320fc5. At tt on the extracted netlist the CACE run printed the same figures as `signoff sim` to every digit shown (for example -69.633 dB of THD and 180.62 ns of wake, commit d78881d).

### Grid results

The grid of the kept design (67cf2a3) was run chunk by chunk with `scripts/cace_grid.py --netlist NETLIST --chunk CHUNK --jobs N`, with 5 or 6 jobs, and each chunk's table was committed as it finished, so every table names the commit on which its chunk started. The commits between 67cf2a3 and the last of them change no circuit, layout or sign-off deck. They hold results, documents, the model and the tests of the datasheets. A chunk of the extracted netlist took 7 to 11 minutes, one of the schematic 2 to 4 minutes, and each Monte Carlo chunk under a minute. `make docs` then wrote `docs/pga-grid.md` and `docs/pga-datasheet.md`.

Each netlist gave no figure at one condition, where every bench fell back from plain Newton iteration to dynamic gmin stepping from the guesses of `benches/pga/nodeset_xdut.inc`. On the schematic that condition is fs, bcs, 3.6 V and -40 C, as on the earlier design. On the extracted netlist it is ff, bcs, 3.6 V and 27 C, which had converged on the extracted netlist of d95e8d2. There `signoff sim` of the op bench, from a scratch configuration holding that condition as a corner, fell back at three of the four codes too, and scratch copies of its deck with ngspice's `itl1` at 1000, 3000 and 10000 fell back as at 400, so the iteration limit does not mend it. `docs/pga-grid.md` counts each as a miss of every binding row of its netlist, and both are listed in `signoff/pending`. No corner of `signoff/pga.toml` lies at either condition, and `signoff run` converges at all of its corners. At the other 134 conditions of each netlist and in all 30 samples, every binding row and the phase-margin row is met. The worst figure of each row, from `docs/pga-grid.md`:

| row | limit | schematic (134 conditions) | extracted (134 conditions) | where (extracted) |
|---|---|---|---|---|
| gain step, grid | 5.5 to 6.5 dB | 5.975 dB | 5.975 dB | ss, bcs, 3.0 V, 125 C, 011 to 111 |
| gain step, 30 samples | 5.5 to 6.5 dB | 5.888 dB | 5.926 to 6.086 dB | seed 4, 000 to 001 (6.086 dB) |
| bandwidth | at least 80 MHz | 104.4 MHz | 85.96 MHz | ss, wcs, 3.6 V, 125 C, code 111 |
| THD | at most -60 dB | -63.82 dB | -63.14 dB | ff, bcs, 3.6 V, 125 C, code 111 with the offset |
| supply current | at most 400 uA | 376.0 uA | 376.0 uA | ff, bcs, 3.6 V, -40 C |
| noise | at most 80 nV/rtHz | 61.09 nV/rtHz | 59.80 nV/rtHz | ss, wcs, 3.0 V, 125 C |
| wake | at most 1000 ns | 203.5 ns | 243.3 ns | ss, wcs, 3.0 V, 125 C, code 011 |
| power-down current (stretch) | at most 100 nA | 11.05 nA | 10.31 nA | ff, typ, 3.6 V, 125 C |
| phase margin (project goal) | at least 60 degrees | 61.65 degrees | 60.54 degrees | ff, wcs, 3.0 V, -40 C, code 111 |

On the extracted netlist the worst step, THD, supply current, noise and wake of the grid lie at corners of `signoff/pga.toml` (slow_mos_low_res, fast_hot_high, fast_cold and slow_hot). The least bandwidth lies at ss, wcs, 3.6 V and 125 C (85.96 MHz), which the study holds as `ss_high_hot_wcs` (Study) and no CI corner holds. The least phase margin lies at ff, wcs, 3.0 V and -40 C (60.54 degrees, against 60.74 degrees at `fast_mos_high_res`), also outside the corners of CI. The output offset over the 30 samples on the extracted netlist is tabulated in the user datasheet. The stretch rows of bandwidth (100 MHz), THD (-72 dB) and noise (51 nV/rtHz) are missed at 126 of 540 bandwidth values, 192 of 1,080 THD values and 27 of 135 noise values on the extracted netlist, and are listed in `signoff/pending`.

Before the mends of the operating points (Operating points), the grid on the extracted layout of c2695c7 gave no figure at tt, 3.0 V and -40 C (every bench fell back to gmin stepping, at each resistor corner). The grid of the intermediate design (d95e8d2) was replaced by the run above.

## Behavioural model

`views/pga.va` is a Verilog-A model of the block at tt, 3.3 V and 27 C, for system simulation. `views/pga_model.py` writes it from the CACE run of that single condition on the extracted netlist (`blocks/pga/cace/results/extracted-point.csv`, written by `scripts/cace_grid.py --netlist extracted --chunk point`), and `make model` compiles it with OpenVAF into `build/model/pga.osdi`. `views/pga_model.spice` wraps the module as the subcircuit `pga` in the symbol's port order, so a deck runs it in place of the transistor netlist. `benches/pga/model.py BENCH` does that with the sign-off decks, with `benches/pga/nodeset_model.inc`, which holds no guess, in place of the transistor netlist's nodeset include.

Each output is a Norton source from `vdd` with the measured output resistance of its side and an inner capacitance to `vss`. The inner capacitance is chosen so that the pole with the 150 fF load falls at the code's measured -3 dB frequency (62 to 121 fF), so the pole moves with the user's load. The source's target is `vdd` less the measured drop across RL, plus or minus half of the differential output. The differential output is the code's gain times vsat tanh(vid / vsat), where the gain takes its magnitude from `gain_db` and its sign from `gain_re`, the real part of the ac bench's gain at 1 kHz, so it is negative and the model inverts as the block does; and vsat is set so that the third harmonic at 10 MHz for 0.2 Vpp out, after the output pole, equals the code's THD without offset. A white current noise on each output gives the input-referred noise of code 000 at every code. The supply current and the current into `ibias` are those of the op bench. The code pins and `pd` are read at half the supply. An inner state charges towards 1.5 V after `pd` falls, and the block switches on where it crosses 1 V, timed so that the model settles at the code's measured wake time. OpenVAF has no `transition` or event operators, which is why the timer is a node. The parameters of the four codes are interpolated linearly in the logarithm of the units on, which gives the other codes gains between the listed ones.

The model of the kept design is written from the point run at commit 660fa25 (`scripts/cace_grid.py --netlist extracted --chunk point --jobs 4`), whose circuit and layout are those of 67cf2a3. Its figures other than `gain_re` equal those of the earlier point run of 67cf2a3 (commit eef05b4) to the digits written. The model and the extracted netlist through the same decks at tt give the following. The model's figures come from `benches/pga/model.py` on that model, the extracted netlist's at 150 fF from the point run, and its 300 fF and slow_cold figures from `signoff sim signoff/pga.toml ac --corner tt --at cload=300f` and `--corner slow_cold` on the layout of 05db465, whose circuit and layout are those of 67cf2a3.

| figure | model | extracted netlist | test bound |
|---|---|---|---|
| gain, codes 000 to 111 | 0.179, 6.178, 12.18, 18.18 dB | the same to 0.001 dB | 0.1 dB |
| signed gain at 1 kHz (`gain_re`), codes 000 to 111 | -1.021, -2.037, -4.065, -8.107 | the same | same sign, magnitude within 0.1 dB |
| -3 dB frequency, 150 fF | 135.8, 115.0, 112.6, 106.0 MHz | 136.1, 115.2, 112.8, 106.3 MHz | 10 % |
| -3 dB frequency, 300 fF | 79.4, 71.8, 70.9, 68.2 MHz | 82.5, 76.1, 75.2, 72.6 MHz | 10 % |
| supply current, output common mode, `ibias` voltage | 372.7 uA, 2.824 V, 1.251 V | the same | 1 %, 10 mV, 10 mV |
| noise at 10 MHz, code 000 | 42.52 nV/rtHz | 42.52 nV/rtHz | 5 % |
| wake time | 223.7, 223.6, 225.1, 221.8 ns | 224.6, 224.5, 226.0, 222.7 ns | 5 % |
| THD without offset | -79.85, -80.58, -80.76, -80.28 dB | -79.89, -80.62, -80.81, -80.33 dB | 0.5 dB |
| THD with the 6.322 mV offset | -79.24, -78.52, -75.42, -69.99 dB | -79.98, -79.80, -77.46, -72.88 dB | listed miss |
| gain at slow_cold, 3.0 V, -40 C | 0.179 to 18.18 dB | 2.055 to 20.06 dB | listed miss |
| -3 dB frequency at slow_cold | 135.8 to 106.0 MHz | 111.7 to 96.7 MHz | listed miss |

`tests/test_model.py` compiles the model with OpenVAF and holds every row with a bound in CI, against the sign-off runs at tt that it shares with the CACE test. The last three rows are xfail cases and rows of `signoff/pending`. The model has no second-order term, and the tanh's third-order term with the offset gives a second harmonic that overstates the transistor's by up to 2.9 dB (code 111). The model has no corner or temperature, so at slow_cold, where rhigh is higher and the gain 1.9 dB higher, it misses both figures, with its -3 dB frequency 9.7 to 21.6 % high. The test also fails when `views/pga.va` is missing, when OpenVAF refuses it or is not on the path, and when the committed model differs from what the generator writes from the committed point run. The generator's parameters are compared with a hand calculation of one case (inner capacitance, noise current and vsat, and the gain's sign taken from `gain_re` of either sign), and it stops on results that lack a figure, repeat one, hold a failed run, lie at another condition, or hold a signed gain more than 1 % from the gain of `gain_db`. On the extracted netlist at tt the magnitude of `gain_re` equals the gain of `gain_db` within 0.1 % at each code, a second reading of the same run that the test holds.

## Open items

The benches are not run with wire resistance in CI, and the behavioural model follows neither the corners nor the offset's second harmonic (Behavioural model). The kit's KLayout LVS deck matches the block in its default mode but not in deep mode (Kit LVS deck). Each is listed in `signoff/pending`. The design targets of -66 dB of THD in every sample at `fast_hot_high` and of 360 uA of supply current are missed (Linearity under mismatch), and the stretch rows of bandwidth, THD, noise and area are missed and listed. The hand output pole overstates the simulated bandwidth at slow_hot by 47 %, inside the test's factor of 1.5 by only 2 % (Hand sizing), which is listed too.
