# IF programmable gain amplifier

The PGA is a fully differential, gm-boosted, source-degenerated pair with a 3-bit thermometer-coded degeneration bank, built from 3.3 V devices only (sg13_hv_nmos, sg13_hv_pmos, rhigh). It follows "Low-voltage low-power 100 MHz programmable gain amplifier in 0.35 um CMOS" (section Amplifier architecture), moved to SG13G2 at 3.3 V. This document covers the schematic and the layout.

## Design

In each half the input follower M1 carries a constant 70 uA from the PMOS source MI1. The feedback device M2 is driven from M1's drain X through the follower MF, which holds the source node S at a few ohms. MC cascodes M1, so the loop gain is set by MI1's output resistance. MK cascodes M2, so M2's output conductance does not appear in parallel with the degeneration bank. M3 and its cascode ML copy M2's current into the rhigh load RL. The MOS capacitors on X set the loop's phase margin (section Loop stability). The differential gain is alpha RL / (R + Zs), with alpha the gate-to-source gain of M1, R half the bank resistance and Zs the impedance at S.

The bank holds eight identical units, each an rhigh body RU between two triode switches MSA and MSB. At tt the switches take half of the unit's 9.19 kohm, the sizing rule of the switch-resistor segment in the primitive reference. R0's switch gates are tied to `vdd`. Each switched unit also has a pull-down MHU (0.3/0.45) from its node between MSA and RU to `vss`, gated by the NOR output `z` of its code bit, so a unit whose switches are off is held at `vss` rather than floating on leakage. Each code pin drives a NOR with `pd` followed by an inverter, both supplied from `vdd`, so every switch gate sits at `vdd` or 0 whatever the pin's own high level. With `pd` asserted every switch is on, the bias lines and the X, gate, source and cascode nodes are pulled to a rail, and the outputs go to `vdd` through RL.

The input common mode is 1.7 V. It keeps M2 and MK saturated (S must stay above about 0.75 V) while limiting the switches' loss of overdrive at hot corners, where the code-000 THD at fast_hot_low was -59.7 dB with a common mode of 2.0 V and -65.0 dB with 1.8 V in exploration runs of the design (scratch decks, not committed). The output common mode is `vdd` - I1 RL. The drop across RL is only about 0.39 V, so the PMOS currents IQ into the outputs of the reference design would sit in triode and are left out.

Three devices go beyond the plan, each added to meet a row in the same exploration runs. Without MC the source impedance was 52 to 56 ohm, which compresses the top step. Without MK the 000 to 001 step read 5.78 dB. MF gives the headroom for MC. The code-switched compensation capacitors MCK1 and MCK2 were added later to hold the loop's phase margin at every code (section Loop stability).

## Loop stability

X is the only high-impedance node of the local loop of each half (X, MF, gp, M2, MK, S, M1, MC, back to X), so the loop is a single integrator set by the capacitance at X, with further poles at gp, S, ep and dp. The crossover frequency sets the loop gain at 10 MHz, which suppresses the distortion of Zs, and the further poles set the phase margin. The bank's conductance at S lowers the loop gain at the higher codes, so with one fixed capacitor the loop crossed over about 1.4 times higher at code 000 than at code 111. A capacitor large enough for code 000 would then cost code 111, the code of the worst THD, about 30 % of its loop gain.

The capacitance at X therefore follows the code. MCC (one 4.5/1 finger) is always on. MCK1 (three fingers) has its source and drain on `k1` and MCK2 (three fingers) on `k2`, with the gate on X. While its `k` net is at 0 V, the channel of such a device is inverted and it adds its full gate capacitance. While `k` is at `vdd`, X (about 1.8 V) lies below the channel's potential and only the overlap and depletion capacitance remain. Codes 000 and 001 see MCC, MCK1 and MCK2, code 011 sees MCC and MCK2, and code 111 sees MCC alone. Both halves hang their capacitors on the same `k` nets, so the coupling of the differential signal into them cancels. With `pd` asserted `k1` and `k2` are at `vdd` and X is pulled to 0 V.

The follower MF (four 6/0.5 fingers on 25 uA from MIF) keeps the pole at gp high, and the cascodes MC, MK and ML are two fingers of 10/0.5 each, which keeps the capacitance at dp and ep low. The margin is measured by the `stability` bench (section Benches) at every code and corner, and held to at least 60 degrees by the `phase_margin` row of `signoff/pga.toml`. That row is the project's own goal and is not part of the specification.

## Ports

| pin | direction | function |
|---|---|---|
| `vdd`, `vss` | supply | 3.0 to 3.6 V |
| `inp`, `inn` | input | differential input, common mode 1.7 V |
| `outp`, `outn` | output | differential output, 150 fF load on each, common mode `vdd` - 0.3 to 0.5 V |
| `g0`, `g1`, `g2` | input | thermometer gain code, CMOS levels, buffered from `vdd` |
| `pd` | input | power-down, active high |
| `ibias` | input | 10 uA sunk into the NMOS diode MB0, off while `pd` is high |

The subcircuit is `pga` with the ports in the order above, written by `make netlist` from `blocks/pga/pga.sch` through the kit's xschemrc into `build/pga/pga.spice`.

## Code table

| code g2 g1 g0 | segments on | units on | gain at tt, hand (dB) | gain at tt, simulated (dB) |
|---|---|---|---|---|
| 000 | R0 | 1 | 0.00 | 0.16 |
| 001 | R0, S1 | 2 | 6.02 | 6.16 |
| 011 | R0, S1, S2 | 4 | 12.03 | 12.17 |
| 111 | R0, S1, S2, S3 | 8 | 18.03 | 18.17 |

Other codes are legal and give gains between these. No specification row applies to them.

## Hand sizing

`python3 blocks/pga/sizing.py` sizes the block and writes `blocks/pga/sizing.json` and the w, l and ng of the 97 named instances in `pga.sch`. Both files say that they are generated. It takes each device's small-signal data from a short ngspice operating point of that device alone at the corner, biased at its estimated voltages, and computes

- alpha = gm1 / (gm1 + gmb1 + gds1),
- Zs = 1 / ((gm1 + gmb1)(1 + gm2 aF RX)), with aF the follower gain and RX the output resistance at X,
- the gain of each code from alpha RL / (R + Zs),
- the output pole from RL and 150 fF plus ML's drain capacitance and RL's end capacitance,
- the input noise at code 000 from the bank, RL, M1, M2, M3 and MI1, with a channel-noise factor of 2/3,
- the supply current from the device currents, the reference included,
- the sigma of each step from the kit's mismatch data (`ganlay/mismatch.py`).

rhigh is taken at the corner's sheet resistance and temperature coefficient and the switches at the corner's model and supply. The switch width is sized to a share of 0.5 at tt, RL to 0 dB at code 000 at tt, and the unit area from the step budget. The script exits 1 if a hand figure misses a limit.

| corner | alpha | Zs (ohm) | unit (ohm) | share | gain 000 (dB) | steps (dB) | pole (MHz) | noise (nV/rtHz) | supply (uA) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.828 | 2.24 | 9188 | 0.499 | 0.00 | 6.016 / 6.012 / 6.004 | 180.1 | 36.4 | 350.1 |
| slow_hot | 0.817 | 3.80 | 12525 | 0.636 | -2.88 | 6.015 / 6.010 / 6.000 | 181.4 | 51.7 | 349.3 |
| fast_cold | 0.832 | 1.90 | 7051 | 0.428 | 1.20 | 6.016 / 6.011 / 6.002 | 205.9 | 27.2 | 350.6 |
| slow_mos_low_res | 0.817 | 3.80 | 10729 | 0.743 | -5.91 | 6.014 / 6.008 / 5.996 | 300.2 | 47.6 | 349.3 |
| fast_mos_high_res | 0.832 | 1.90 | 9680 | 0.311 | 2.82 | 6.017 / 6.014 / 6.007 | 124.4 | 34.8 | 350.6 |
| slow_cold | 0.829 | 2.05 | 10666 | 0.375 | 1.95 | 6.017 / 6.014 / 6.007 | 123.9 | 36.9 | 349.3 |
| fast_hot_low | 0.817 | 4.63 | 9950 | 0.723 | -5.26 | 6.013 / 6.004 / 5.988 | 300.7 | 45.3 | 349.9 |

The table is `sizing.json` as committed on 985fba4. With identical units the 000 to 001 step has the largest sigma. The worst-corner hand sigmas of the three steps are 0.062, 0.044 and 0.031 dB, so three sigma plus the systematic error is 0.202, 0.145 and 0.104 dB against the budget of 0.35 dB. The least unit width that meets the budget is 1.25 um, and 2 um is drawn. The three-sigma input offset of the M1 pair is 7.888 mV. The script writes it into `benches/pga/thd_offset.inc`, which the thd bench includes, and a test in `tests/test_sizing.py` holds the two equal, so a resized pair moves the offset that the THD row is judged with.

The hand figures are held against ngspice on the xschem netlist in `tests/test_sizing.py`: the gain of each code within 2 dB, the pole against the simulated code-000 bandwidth and the noise within a factor of 1.5, and the supply current within 15 %, at tt and at slow_hot. Each of these tolerances fails a figure off by a factor of 2.

| figure | tt hand | tt simulated | slow_hot hand | slow_hot simulated |
|---|---|---|---|---|
| gain 000, 001, 011, 111 (dB) | 0.00, 6.02, 12.03, 18.03 | 0.23, 6.24, 12.24, 18.24 | -2.88, 3.14, 9.15, 15.15 | -2.61, 3.38, 9.37, 15.36 |
| output pole, bandwidth of code 000 (MHz) | 180.1 | 162.5 | 181.4 | 153.7 |
| noise at 10 MHz, code 000 (nV/rtHz) | 36.4 | 43.2 | 51.7 | 61.2 |
| supply current (uA) | 350.1 | 354.8 | 349.3 | 352.2 |

The simulated column comes from the decks of `tests/test_sizing.py` on 985fba4. The hand noise reads 16 % under simulation, the hand gains 0.21 to 0.27 dB under, and the hand pole 11 to 18 % over the simulated bandwidth, because the switched compensation now lowers the loop's crossover at code 000 and with it the peaking that the earlier sizing showed.

## Benches

The benches are ngspice decks in `benches/pga/`, run by `signoff` at every corner. Each deck instantiates the block once as `Xdut`, steps through the codes 000, 001, 011 and 111 with `alter`, and prints one value for each code under the figure's name. Every deck has a `post` script that reads the run's log with `ganlay/measure.py`. The ac, op and noise decks print their own figures, and their post (`benches/pga/newton.py`) only checks the log. The thd and wake posts also read the data files and print the figures. The `.control` block of each deck, which holds the measurement, is in `benches/pga/control/BENCH.inc`, which the deck includes where the block stood, so that a second runner (the CACE testbench) can include the same text. Each of these files begins with a label line, because ngspice skips the first line of an include when it looks for `.control` and then strips every `$word` of the block as a comment.

| pin | drive |
|---|---|
| `vdd` | the corner's supply |
| `inp`, `inn` | `vcm` (1.7 V) plus and minus half of one differential source |
| `g0`, `g1`, `g2`, `pd` | 0 or `vdd`, from sources controlled by `vdd` |
| `ibias` | 10 uA from `vdd` into the pin, less a current in proportion to `pd`, so that the reference is off while `pd` is at `vdd` |
| `outp`, `outn` | 150 fF to ground each |

| bench | figures | method |
|---|---|---|
| `ac` | `gain_db` (4), `step_db` (3), `bw_mhz` (4), `rout_kohm` (4) | AC from 1 kHz to 10 GHz at 50 points a decade. `gain_db` is each code's differential gain at 1 kHz, `step_db` each code's gain less that of the code below it, and `bw_mhz` the first frequency 3 dB below the 1 kHz gain. Then, with the input source's AC off, `Iout` drives 1 A of differential AC current into the outputs at 1 kHz, and `rout_kohm` is half the differential output voltage, the output resistance of each side. `gain_db` and `rout_kohm` have no limit and are read by the behavioural model. |
| `thd` | `thd_db` (8) | For each code an AC point at 10 MHz gives the gain, and the input is set for 0.2 Vpp at the differential output. A transient settles for 4 periods and records 4 more at 128 points a period, so the FFT has 512 points and harmonics 2 to 9 fall on bins 8 to 36. The four codes run centred and again with a differential DC input of `voffset_mv` (7.888 mV from `thd_offset.inc`), the three-sigma offset of the input pair, and all eight values are held to one limit. |
| `op` | `idd_ua` (4), `vocm_v` (4), `vod_mv` (4), `vbias_v` (4), `ipd_na` (4) | Operating points with `pd` low and then high at each code. The supply current includes the reference. While the block is enabled the output common mode and the voltage of `ibias` are read too, as figures with no limit for the behavioural model, and so is `vod_mv`, the differential output v(outp) - v(outn) with zero input, which shows a sample's output offset. |
| `noise` | `vn_nv` (1) | Noise analysis at 10 MHz, code 000, referred to the differential source. |
| `wake` | `settle_ns` (4) | A 3 us transient from the powered-down state with `pd` falling at time zero and 10 mV of differential input. The final values are those of an operating point with `pd` low in the same run, and `settle_ns` is the last time at which the differential output is outside 0.2 dB, or the output common mode outside 10 mV, of them. |
| `stability` | `pm_deg` (4), `fc_mhz` (4) | The loop of the p half broken at the gate of its follower MFP. Tian's method: a series AC voltage and a shunt AC current injected in turn at the break, two AC runs from 1 kHz to 10 GHz for each code, the loop gain from both by Middlebrook's double-injection formula T = (Tv Ti - 1) / (Tv + Ti + 2). `pm_deg` is 180 degrees plus the phase of T where its magnitude crosses 1, the least over the crossings, and `fc_mhz` that frequency. |

A plain deck cannot cut a net inside the block, so `stability` is a command bench. `benches/pga/stability.py` copies the netlist that `signoff` simulates, moves the gate of every device with drain `vdd`, gate `xp` and source `gp` to a new net `xp_break` (one device on the schematic, one for each finger after extraction) and runs `benches/pga/stability.sp` on the copy, with the deck's includes written into it. The probe elements stand with the control block in `control/stability.inc`, and with wire resistance the probe joins the gate's own piece of `xp`; `control(gate)` in `stability.py` gives that text for a gate net, `xp` on the schematic. It stops with an error when it finds no such device, when the netlist already holds `xp_break`, or when a run or a record fails. Only the p half is broken, with the n loop closed, so a difference between the halves in the layout is not measured, and the 2.1 fF of extracted coupling between `xp` and `gp` (layout of a53ba7e) stays across the break. The reading of T and of the margin is in `ganlay/measure.py`, with tests on two-pole loops of known margin (45, 60 and 76 degrees within 0.5 degree, and 59.8 and 60.2 degrees on their own sides of 60). Once, at tt and code 000 on the schematic, `tests/test_stability.py` injects a 0.1 uA current step into `xp` with the loop closed and compares the response at `sp` with the two-pole model built from the bench's margin and crossover. The overshoot must agree within 5 points and the time to half the final value within 20 %, which a factor of 2 in the crossover or a phase read with the wrong sign fails. On 985fba4 the bench read 74.0 degrees at 286 MHz there. The model gives an overshoot of 0.1 % and 0.468 ns to half the final value, and the step 1.0 % and 0.412 ns. At this margin the overshoot is small in both and the time to half the final value carries the comparison.

A figure that can't be computed is never printed as a number. The post scripts stop with an error when a data file or a line of the log is missing or garbled, and a code of the wake bench whose last tenth is not inside both bands prints `settle_ns = unsettled`, which `signoff` reads as no value. Every bench also refuses a run whose log shows that ngspice reached an operating point only by gmin stepping, source stepping or a transient operating point (`measure.newton_log`). The post then exits with an error, so `signoff` fails the run whatever the deck printed, and the stability command exits with an error in place of its figures. The study's tables (`scripts/pga_study.py`, with `--codes` and `--drive` too) show such a run as `fallback` with no value and list it as a miss. Each bench's test plants a gmin stepping note in a real run at tt and holds the post to an error.

The FFT was compared once with ngspice's `fourier` on the same waveform and with a cubic of known harmonics (-45.88 dB calculated from its coefficients), within 0.02 dB (`tests/test_measure.py`), and a linear block in place of the PGA reads below -120 dB. The settling search is tested on hand-made waveforms of known settling time.

## Operating points

From zero volts, plain Newton iteration fails on the kit's PSP devices, even on a lone diode fed 10 uA, and ngspice then falls back to gmin stepping. Every PGA bench therefore includes `benches/pga/nodeset_xdut.inc`, which sets a `.nodeset` on 14 main nets: the bias nets ibias, pb, vc and vk, and xp/xn, dp/dn, sp/sn, gp/gn and outp/outn. When the block is enabled the values are the hand sizing's estimates at tt, rounded to 1 mV, except at the source nodes sp and sn, and when `pd` is asserted they are the rails that `pd` ties each net to. The source node moves most over the corners (0.71 to 0.86 V in the hand sizing), and its guess is the mean of the hand estimates at the seven locked corners, 0.786 V. The file is generated: `python3 blocks/pga/sizing.py --nodeset-only` reads the committed `sizing.json`, characterises tt alone and writes it, `--instance NAME` and `--nodeset-include PATH` write it for the block at another instance path, and the full sizing writes it too. Tests hold the committed file to what the script writes and the estimates to the sizing's within 2 mV. The generated file moved two of the earlier hand-typed guesses by 1 mV (s from 0.78 to 0.779 V, load from 0.388 to 0.389 V). With it (commit e89ef4a) `signoff sim` reran the six benches at tt and thd and wake at fast_hot_high, each on the extracted layout and on the schematic, without a fallback. Only `settle_ns` at fast_hot_high on the extracted layout moved, by 0.01 ns at three codes (178.03 to 178.02 ns the worst), and with the earlier guesses written into the file, that run of thd and wake left every record unchanged. The other corners and the samples were not rerun then. With the guesses every operating point of the five benches converged by plain Newton iteration at all seven locked corners and in the 30 Monte Carlo samples (run below), and a run of the op deck without them falls back to gmin stepping and prints no figure (`tests/test_pga_benches.py`). The guesses have little margin. Random shifts of 50 mV on every guess converged in 4 of 4 trials, while one trial of 4 at 100 mV fell back at slow_cold, so an extracted netlist or a model update may need them revisited. The op and wake posts will refuse such a run.

The guesses were mended twice after the CACE grid. From the tt estimate of the source node (0.779 V), plain Newton iteration on the schematic at fs, wcs, 3.6 V and -40 C did not converge in 3000 iterations and ngspice fell back to gmin stepping, although the operating point there lies only 11 mV above that guess. Convergence from these guesses is erratic rather than graded. The op deck from source guesses of 0.770, 0.775, 0.785, 0.786, 0.790, 0.795, 0.800 and 0.810 V converged at that condition, and only 0.779 and 0.780 V failed. With 0.775, 0.786, 0.790 and 0.800 V the op deck converged by plain Newton iteration at all 120 extreme conditions of both netlists (the five MOS corners, the three resistor corners, 3.0 and 3.6 V, -40 and 125 C, a scratch sweep on 7320fc5), where 0.779 V failed at the one condition above and a deck with no guess at the source node failed at four. The mean of the corners' estimates was taken because it does not favour one corner, and the whole grid was run again with it.

The include also raises ngspice's limit of Newton iterations for an operating point (`itl1`) from 100 to 400. The CACE grid on the extracted layout of c2695c7 found that at tt, 3.0 V and -40 C every bench's operating point fell back to dynamic gmin stepping, at each of the three resistor corners, while every other condition of that chunk converged. From the guesses, plain Newton iteration needs 183 iterations there (`rusage totiter` on the op deck at code 000 and typ, with the source guess at 0.779 V and again at 0.786 V), so the default limit stopped it short, and a limit of 150 still fell back. With the limit at 400, `signoff sim` of all six benches at tt, 3.0 V and -40 C with each resistor corner (a scratch configuration with the three corners, on the include of commit 7f03277) converged by plain Newton iteration and met every binding row and the phase-margin row. The condition with typ resistors is now the corner `typical_low_cold` of `signoff/pga.toml`. A run that converged within 100 iterations takes the same iterations under the higher limit, so its figures do not move. With every bench refusing a fallback (commit 4429902), `signoff sim` of the six benches on the extracted layout at `typical_low_cold`, `fast_hot_high` and `tt` converged by plain Newton iteration, and every post passed. At `typical_low_cold` the steps were 6.001 to 6.006 dB and the worst other figures 126.2 MHz, -72.8 dB of THD (code 111 with the offset), 353.4 uA, 39.4 nV/rtHz, 189.7 ns of settling and a phase margin of 65.7 degrees (code 111).

The wake transient starts from the operating point with `pd` asserted and the reference off. The post script checks that the first sample lies within 1 mV of that operating point's differential output and common mode (0 V and `vdd`) before it searches for the settling time.

## Schematic results

`signoff sim signoff/pga.toml ac thd op noise wake stability --schematic -j 2` on commit a53ba7e (2026-12-23) gave the figures below on the schematic at the eight corners of `signoff/pga.toml`, tabulated by `python3 scripts/pga_study.py --codes`. Every binding row and the phase-margin row was met. The supply and wake columns give the largest value over the four codes.

| corner | steps (dB) | bandwidth 000 / 001 / 011 / 111 (MHz) | THD centred (dB) | THD with the offset (dB) | noise (nV/rtHz) | largest supply (uA) | longest wake (ns) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.002 / 6.004 / 5.999 | 162.5 / 148.8 / 150.0 / 151.5 | -81.54 / -81.69 / -81.79 / -81.86 | -80.98 / -80.08 / -77.26 / -72.62 | 43.24 | 354.8 | 140.9 | 73.93 / 77.83 / 74.44 / 68.64 |
| slow_hot | 5.986 / 5.994 / 5.990 | 153.8 / 138.5 / 140.4 / 141.8 | -80.51 / -79.89 / -79.90 / -79.84 | -80.19 / -78.99 / -77.04 / -73.10 | 61.20 | 352.2 | 149.1 | 74.20 / 77.90 / 74.39 / 69.53 |
| fast_cold | 6.007 / 6.006 / 5.998 | 188.4 / 171.0 / 171.3 / 172.9 | -79.79 / -80.19 / -80.26 / -80.36 | -79.07 / -78.17 / -74.84 / -69.90 | 32.10 | 357.9 | 138.2 | 73.30 / 77.50 / 74.68 / 68.29 |
| slow_mos_low_res | 5.989 / 5.994 / 5.987 | 205.4 / 173.1 / 172.7 / 171.3 | -70.01 / -70.58 / -70.43 / -70.15 | -69.85 / -70.09 / -68.73 / -65.50 | 55.27 | 352.3 | 148.9 | 74.81 / 78.98 / 76.36 / 72.55 |
| fast_mos_high_res | 6.004 / 6.007 / 6.003 | 122.1 / 118.0 / 119.4 / 121.1 | -86.39 / -89.64 / -90.36 / -90.89 | -85.16 / -86.99 / -83.79 / -78.97 | 41.74 | 357.4 | 152.0 | 71.96 / 75.29 / 70.41 / 61.45 |
| slow_cold | 6.000 / 6.005 / 6.002 | 121.0 / 117.0 / 118.3 / 119.6 | -87.22 / -89.78 / -90.40 / -90.81 | -86.14 / -87.44 / -84.60 / -79.92 | 45.01 | 352.6 | 169.8 | 71.58 / 74.89 / 70.16 / 62.75 |
| fast_hot_low | 5.997 / 5.995 / 5.981 | 203.5 / 170.8 / 169.9 / 169.1 | -62.26 / -68.51 / -69.61 / -69.41 | -61.98 / -67.88 / -67.73 / -64.41 | 52.28 | 353.5 | 152.1 | 75.73 / 79.95 / 77.36 / 72.96 |
| fast_hot_high | 5.998 / 5.995 / 5.978 | 198.7 / 163.4 / 159.3 / 156.0 | -66.87 / -69.22 / -69.28 / -68.82 | -66.56 / -68.44 / -66.80 / -62.67 | 45.04 | 356.6 | 157.5 | 76.47 / 80.98 / 79.42 / 75.80 |

Over 30 Monte Carlo samples at tt the steps lay between 5.886 and 6.081 dB (sigma 0.044, 0.039 and 0.032 dB for the three steps). The worst figures are a step of 5.886 dB, 117.0 MHz, -62.0 dB of THD (fast_hot_low, code 000, with the offset), 357.9 uA, 61.2 nV/rtHz, 170 ns of wake and a phase margin of 61.5 degrees (fast_mos_high_res, code 111).

## Study

The study is run outside CI from its own configuration, `signoff/pga-study.toml`. It includes the locked specification unchanged, holds the same `phase_margin` row as `signoff/pga.toml`, and adds 20 corners and the `ac_drive` bench. Like the sign-off, it simulates the netlist that Magic extracts from the layout with `parasitics = "c"`. The figures below come from `signoff sim signoff/pga-study.toml BENCH --corner C --samples 0 --out FOLDER`, one run for each bench and corner on the extracted layout of commit a53ba7e (2026-12-23), 132 runs in 12 min 18 s on three cores. A first run on the layout of 985fba4, before the pull-downs of the bank units, gave the same verdict, with -60.6 dB as its worst THD. `python3 scripts/pga_study.py OUT` tabulates such a folder against the binding rows and the `phase_margin` row, `--codes` gives every code, and `--drive` sets the two ac benches side by side. The seven locked corners were not run in the study, and no Monte Carlo sample was. An earlier run of the study on the schematic of the first sizing (commit 2f38e8b, before the switched compensation) met every binding row at all 27 corners.

### Crossings

The crossings are MOS sf and fs at 3.0 and 3.6 V and at -40 and 125 C, with rhigh and the capacitors together at bcs or at wcs, which gives 16 corners. A corner is named by process, supply, temperature and resistor corner (`sf_low_cold_wcs` is sf, 3.0 V, -40 C, wcs). ss and ff at 3.6 V and 125 C, with both resistor corners, complete the 20, because the worst THD lies at the high supply and 125 C. Every bench ran once at each.

| corner | steps (dB) | least bandwidth (MHz) | worst THD (dB) | supply (uA) | noise (nV/rtHz) | longest settling (ns) | least phase margin (deg) |
|---|---|---|---|---|---|---|---|
| sf_low_cold_bcs | 5.999 to 6.005 | 146.2 | -68.1 | 353.5 | 35.0 | 186 | 66.8 (000) |
| sf_low_cold_wcs | 6.001 to 6.006 | 107.5 | -76.3 | 353.3 | 44.4 | 200 | 63.1 (111) |
| sf_low_hot_bcs | 5.988 to 5.997 | 135.5 | -62.8 | 352.9 | 54.2 | 180 | 69.0 (000) |
| sf_low_hot_wcs | 5.990 to 5.997 | 118.7 | -70.3 | 352.8 | 60.1 | 179 | 68.4 (000) |
| sf_high_cold_bcs | 6.001 to 6.006 | 143.8 | -67.0 | 357.2 | 32.6 | 186 | 67.1 (000) |
| sf_high_cold_wcs | 6.002 to 6.007 | 107.7 | -75.5 | 356.7 | 42.1 | 199 | 63.4 (111) |
| sf_high_hot_bcs | 5.990 to 5.998 | 123.3 | -61.0 | 356.1 | 46.6 | 181 | 69.9 (000) |
| sf_high_hot_wcs | 5.993 to 5.999 | 112.9 | -68.6 | 355.7 | 52.9 | 181 | 69.0 (000) |
| fs_low_cold_bcs | 5.999 to 6.006 | 147.2 | -68.1 | 353.6 | 34.4 | 178 | 67.2 (000) |
| fs_low_cold_wcs | 6.003 to 6.006 | 108.0 | -76.6 | 353.4 | 43.8 | 191 | 63.0 (111) |
| fs_low_hot_bcs | 5.986 to 5.997 | 134.2 | -62.4 | 353.0 | 52.5 | 180 | 69.7 (000) |
| fs_low_hot_wcs | 5.990 to 5.998 | 118.3 | -70.1 | 352.8 | 58.5 | 184 | 69.0 (000) |
| fs_high_cold_bcs | 6.000 to 6.007 | 144.7 | -67.0 | 357.3 | 32.0 | 177 | 67.6 (000) |
| fs_high_cold_wcs | 6.004 to 6.007 | 108.1 | -75.7 | 356.8 | 41.5 | 190 | 63.4 (111) |
| fs_high_hot_bcs | 5.985 to 5.999 | 122.0 | -60.5 | 356.1 | 45.2 | 174 | 70.5 (000) |
| fs_high_hot_wcs | 5.990 to 5.999 | 112.5 | -68.3 | 355.8 | 51.6 | 179 | 69.6 (000) |
| ss_high_hot_bcs | 5.990 to 5.997 | 122.4 | -61.1 | 355.6 | 47.2 | 188 | 69.7 (000) |
| ss_high_hot_wcs | 5.990 to 5.997 | 112.1 | -68.7 | 355.2 | 53.4 | 187 | 68.9 (000) |
| ff_high_hot_bcs | 5.978 to 5.998 | 122.0 | -60.3 | 356.6 | 44.7 | 178 | 70.8 (000) |
| ff_high_hot_wcs | 5.984 to 5.997 | 112.7 | -68.3 | 356.3 | 51.2 | 184 | 69.8 (000) |

No corner misses a binding row or the phase-margin row, and every operating point converged by plain Newton iteration. The worst figures are a step of 5.978 dB (0.48 dB margin), 107.5 MHz (34 %), -60.3 dB of THD at ff_high_hot_bcs (0.3 dB, code 111 with the offset applied), 357.3 uA (11 %), 60.1 nV/rtHz (25 %), 200 ns of settling and a phase margin of 63.0 degrees (code 111, fs_low_cold_wcs). ff_high_hot_bcs is the corner `fast_hot_high`, which the locked specification now holds, so CI holds the worst THD of the study. The worst THD of every corner is that of code 111 with the offset. The THD stretch row (-72 dB) is missed at 16 of the 20 corners and the noise stretch row (51 nV/rtHz) at 8. The power-down current is at most 8.0 nA.

### Gain-code drive

The `ac_drive` bench (`benches/pga/study/ac_drive.sp`) is the ac bench with `g0` to `g2` driven from a fixed 3.0 V source. With code 111 set it also prints how far each switch gate sits below `vdd`. In the run above it ran at the 12 study corners with `vdd` at 3.6 V. Every step and bandwidth equals that of the ac bench with the pins at `vdd` within 1e-5 dB and 0.01 MHz, and the switch gates sit at most 1.4 uV below `vdd` (ff_high_hot_bcs and ff_high_hot_wcs).

To check that the bench can see the hazard, the output inverters of the three buffers were replaced once, in an edited copy of the schematic netlist of the first sizing, with controlled sources that put each pin's own voltage on its switch gates. At ss_high_hot_wcs with the pins at 3.0 V the 000 to 001 step then read 5.39 dB, below the 5.5 dB limit, and the upper steps 5.68 and 5.83 dB.

## Layout

`blocks/pga/layout.py` draws the block under `klayout -zz -r` (`make layout`) into `build/gds/pga.gds`, top cell `pga`. Every W, L and finger count comes from `blocks/pga/sizing.json`, and the script stops with no GDS when that file is missing or garbled, when an instance of the sizing is not placed, or when a row would mix finger sizes. The connections are written in the floorplan and held against the schematic by LVS.

![layout](pga-layout.png)

The picture is rendered from the GDS by `scripts/render_layout.py`. The block is a stack of primitive cells centred on the vertical axis, top to bottom:

| row | cell | devices |
|---|---|---|
| current sources | two `mos_row` PMOS rows, each in its own n-well ring | MI1P and MI1N (7 fingers of each per row), MP0 in the upper row and MP2 in the lower |
| compensation | `mos_row` of 4.5/1 fingers | MPDXP, MCCP, MCK1P, MCK2P, then their mirror images MCK2N, MCK1N, MCCN, MPDXN |
| mirrors | `mos_row` of 6/0.5 fingers | MFP, M3P, M2P, M2N, M3N, MFN |
| bias | two `mos_row` rows of 1/4 fingers | MIFP and MIFN (3 and 2 fingers of each), MB0, MD2, MB1 |
| pull-downs | `mos_row` | the pull-downs of `op`, `ep`, `gp`, `sp` and their mirror images |
| loads | `resistor_string`, two segments and end dummies | RLP (`outn`), RLN (`outp`), joined at `vdd` |
| cascodes | `mos_row` of 10/0.5 fingers | MLP, MKP, MCP, then their mirror images MCN, MKN, MLN |
| input pair | `common_centroid_pair`, sources apart | M1P (sa = `sp`), M1N (sb = `sn`) |
| bank | `segment_bank` in a p+ ring | eight units, a dummy unit at each end, gates k2 k1 k2 k0 vdd k2 k1 k2, and below them a row of the seven pull-downs MHU with a dummy at each end |
| stack | `mos_row` | MD1 |
| logic | a PMOS and an NMOS `mos_row` | the NOR gates and buffers, the `pd` inverter and the pull-downs of the bias nets |

Every row carries a dummy at each end, and `make check-layout` holds the rows and rings of the block against `blocks/pga/checks.py` as it holds the catalogue. It reads each row where the top cell places it, and a dummy must lie on the block's `vss` or `vdd` net as the top cell's labels name them. The rows of the local loop (compensation, mirrors with the follower, its bias, the pull-downs of the loop's nodes, the loads and the cascodes) sit together above the input pair, so `xp`, `gp`, `ep`, `op` and the outputs do not cross the pair and the bank. The bank draws each unit's switches at that unit's own size from the sizing, so a sizing whose units differ is drawn as it stands.

The cells are joined by a maze router (`ganlay/grid_route.py`) on a 0.5 um grid of Metal2 and Metal3 above the cells' own Metal1 and Metal2, reaching each Metal2 rail through Via2. The grid is a mirror image about the axis. `xp`/`xn`, `gp`/`gn`, `ep`/`en`, `op`/`on` and `outn`/`outp` are routed on the left half and copied as mirror images to the right. `sp`, `dp` and `inp` are kept to the left half and their partners to the right, because the pair's and the bank's rails are not mirror images. The code and `pd` nets are routed afterwards. The ports are Metal3 pins on the block's edges (`vdd` at the top, the supply, code, `pd` and `ibias` pins at the bottom, the inputs and outputs on the sides), and every net carries a Metal2 text label with its schematic name, so the extracted netlist keeps the names that the benches probe. After routing, the script removes every text from the placed primitive cells, leaving the kit's device cells as drawn. A flat extraction would otherwise join a primitive's port text with the top cell's label (`b|vss`, `ga|inp`), and no port of the extracted top circuit would carry its schematic name alone. The catalogue cells keep their texts, because each is signed off alone.

The block measures 66.3 x 178.3 um, 11,819 um2, which misses the 0.01 mm2 stretch row of the area. The pair, the bank and the loads are narrow, and the height is set by the thirteen rows stacked on one axis.

The LEF view `views/pga.lef` is the abstract that a floorplan places. `make lef` writes it as `build/lef/pga.lef` from `build/gds/pga.gds` with Magic's `lef write -hide` under the kit's tech file (`scripts/lef.tcl`), and the committed file is a copy of it. The macro is CLASS BLOCK with SIZE 66.290 BY 178.290 and ORIGIN 33.145 175.105, because the cell's origin lies on the axis 3.185 um below the top edge. Each pin is its Metal3 pin shape alone, and GatPoly, Metal1, Metal2 and Metal3 are each one obstruction over the extent of their shapes, cut back around the pins, which leaves Metal4 and above free over the block. The script stops Magic with an error and writes no LEF when the top cell `pga` is missing or its pin labels are not exactly the eleven ports. `signoff run signoff/pga.toml` on commit 6573adc passed the `lef` check (11 pins, each on its own net's Metal3, and no metal outside a PIN or OBS) and the `rebuilt` check (the committed copy equals the built file), and ended SIGNOFF PASS after about 6 minutes on two cores.

| pin | DIRECTION | USE | edge |
|---|---|---|---|
| `vdd` | INOUT | POWER | top |
| `vss` | INOUT | GROUND | bottom |
| `inp`, `outn` | INPUT, OUTPUT | SIGNAL | left |
| `inn`, `outp` | INPUT, OUTPUT | SIGNAL | right |
| `g0`, `g1`, `g2`, `pd`, `ibias` | INPUT | SIGNAL | bottom |

### Kit LVS deck

`make netlist` also writes `build/cdl/pga.cdl`, the LVS netlist view, from xschem's netlist. The kit's devices, which xschem writes as subcircuit calls (`XM`, `XR`), become `M` and `R` lines, and the rule fails if any other subcircuit call is left. `make kit-lvs` therefore runs the kit's KLayout LVS deck on `pga` with the catalogue. On commit aef9d54 the deck gave:

| mode | command line | outcome |
|---|---|---|
| default (flat) | `$PYTHON_EXE $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py --layout=build/gds/pga.gds --netlist=build/cdl/pga.cdl --topcell=pga --run_dir=RUN` | Comparison mode: PASS (netlists match) |
| deep | the same with `--run_mode=deep` | Comparison mode: FAIL (netlists do not match) |

In the default mode the cross-reference matches every device and net. The six inner nets of the bank that carry no label (`hi4` to `hi7`, `lo2` and `lo3`) are matched with warnings, because the deck resolves their symmetry by itself. In deep mode the deck leaves eight layout devices with no partner, and `vdd` and `vss` then differ. They are dummies of `pga_bank`, `pga_loads`, `pga_stack`, `pga_compensation`, `pga_bias_lower`, `pga_logic_p` and `pga_current_sources_lower`, with every terminal on `vss` (six) or `vdd` (two) once the cells are flattened. In the deck's rule files, the devices whose terminals all lie on one net are purged before `align` flattens the cells that the schematic lacks, and inside these cells a dummy's terminals are still on separate nets, joined only in the top cell. A flattened copy of the same GDS matched in deep mode, which points to the hierarchy as the cause. The mismatch is listed as `ganlay:kit-lvs:pga_deep` in `signoff/pending`. The whole `make kit-lvs` on that commit matched 27 of 30 cells, every one but the three bare guard rings that are already listed.

### After extraction

`signoff run signoff/pga.toml -j 4` on commit a53ba7e (2026-12-23) passed DRC and LVS on `pga`, extracted 570 fF of wiring capacitance, met all nine rows (the seven binding rows, the Monte Carlo row and `phase_margin`) at the eight corners and over the 30 samples, caught both planted faults, and ended SIGNOFF PASS for the configuration. It took 3 min 46 s on four cores. `switch_length_doubled` (both S1 switches at twice their length in the sizing) is now drawn as it stands, passes LVS in its copy, and is caught by the gain-step row on the extracted netlist, with steps down to 3.63 dB (run of the bank change, `signoff run signoff/pga.toml --only faults`). `segment_shorted` (a Metal1 strap over one unit's rhigh body) is caught by LVS. The extraction is Magic's with `parasitics = "c"`, so no wire resistance is simulated (below).

The figures of that run, tabulated by `python3 scripts/pga_study.py --codes build/signoff/pga`:

| corner | steps (dB) | bandwidth 000 / 001 / 011 / 111 (MHz) | THD centred (dB) | THD with the offset (dB) | noise (nV/rtHz) | largest supply (uA) | longest wake (ns) | phase margin (deg) |
|---|---|---|---|---|---|---|---|---|
| tt | 6.002 / 6.004 / 5.999 | 160.5 / 139.9 / 135.5 / 128.3 | -79.89 / -79.83 / -79.49 / -78.84 | -79.35 / -78.36 / -74.89 / -69.63 | 42.88 | 354.8 | 180.6 | 67.98 / 72.21 / 70.81 / 69.72 |
| slow_hot | 5.986 / 5.994 / 5.990 | 156.1 / 130.4 / 125.8 / 117.8 | -77.94 / -77.77 / -77.46 / -76.81 | -78.17 / -77.54 / -74.92 / -70.46 | 60.74 | 352.2 | 185.8 | 68.31 / 72.12 / 70.72 / 70.23 |
| fast_cold | 6.007 / 6.006 / 5.999 | 184.7 / 160.8 / 154.7 / 146.0 | -78.64 / -78.76 / -78.44 / -77.75 | -77.86 / -76.78 / -72.90 / -67.22 | 31.80 | 357.9 | 169.3 | 67.58 / 72.29 / 71.27 / 69.75 |
| slow_mos_low_res | 5.989 / 5.994 / 5.987 | 207.8 / 161.3 / 150.4 / 134.3 | -68.99 / -69.00 / -68.44 / -67.49 | -69.03 / -68.76 / -66.81 / -62.91 | 54.87 | 352.3 | 186.3 | 68.91 / 73.22 / 72.71 / 73.37 |
| fast_mos_high_res | 6.004 / 6.007 / 6.003 | 117.7 / 110.9 / 110.2 / 108.7 | -85.12 / -87.71 / -87.99 / -87.72 | -83.65 / -85.18 / -81.52 / -76.10 | 41.36 | 357.4 | 181.7 | 66.03 / 69.71 / 66.69 / 62.80 |
| slow_cold | 6.000 / 6.005 / 6.002 | 117.5 / 109.9 / 108.8 / 106.8 | -85.08 / -86.79 / -86.75 / -86.58 | -83.41 / -84.20 / -80.99 / -76.22 | 44.59 | 352.6 | 206.1 | 65.53 / 69.05 / 66.30 / 63.56 |
| fast_hot_low | 5.997 / 5.995 / 5.981 | 202.8 / 159.7 / 149.3 / 134.3 | -61.93 / -67.27 / -67.79 / -66.92 | -61.83 / -67.03 / -66.32 / -62.25 | 51.91 | 353.5 | 181.0 | 69.85 / 74.37 / 73.79 / 73.89 |
| fast_hot_high | 5.998 / 5.995 / 5.978 | 194.1 / 151.4 / 138.5 / 122.0 | -66.09 / -67.81 / -67.47 / -66.35 | -65.99 / -67.38 / -65.24 / -60.28 | 44.71 | 356.6 | 178.0 | 70.76 / 75.73 / 76.08 / 77.06 |

Over the 30 Monte Carlo samples at tt the steps lay between 5.925 and 6.071 dB, with a sigma of 0.044, 0.033 and 0.027 dB for the 000 to 001, 001 to 011 and 011 to 111 steps, against the hand sizing's 0.062, 0.044 and 0.031 dB at its worst corner.

The worst figure of each binding row, on the schematic (Schematic results) and on the extracted netlist (the run above), against the specification's limit and against the project's own design target for the extracted block:

| row | limit | target | schematic | extracted | where (extracted) | margin to the limit | target |
|---|---|---|---|---|---|---|---|
| gain step, every corner | 5.5 to 6.5 dB | 5.65 to 6.35 dB | 5.978 dB | 5.978 dB | fast_hot_high, 011 to 111 | 0.48 dB | met |
| gain step, 30 samples | 5.5 to 6.5 dB | 5.65 to 6.35 dB | 5.886 dB | 5.925 dB | tt | 0.42 dB | met |
| bandwidth | at least 80 MHz | at least 100 MHz | 117.0 MHz | 106.8 MHz | slow_cold, code 111 | 34 % | met |
| THD with the offset | at most -60 dB | at most -66 dB | -62.0 dB | -60.3 dB | fast_hot_high, code 111 | 0.3 dB | missed |
| supply current | at most 400 uA | at most 360 uA | 357.9 uA | 357.9 uA | fast_cold | 11 % | met |
| noise | at most 80 nV/rtHz | at most 65 nV/rtHz | 61.2 nV/rtHz | 60.7 nV/rtHz | slow_hot | 24 % | met |
| wake | at most 1000 ns | at most 500 ns | 170 ns | 206 ns | slow_cold | 794 ns | met |
| phase margin (project goal) | at least 60 degrees | | 61.5 degrees | 62.8 degrees | fast_mos_high_res, code 111 | 2.8 degrees | |

The phase margin after extraction is higher at code 111 than on the schematic, because the wiring at `xp` (44 fF) adds to the fixed compensation, and lower at code 000 (65.5 against 71.6 degrees at slow_cold), where the wiring at `gp`, `sp` and `ep` adds phase at the further poles. The power-down current was at most 8.0 nA.

### THD target

The THD target of -66 dB is missed by 5.7 dB. The worst THD is that of code 111 with the offset applied at the fast, hot, low-resistance corners. The output swing modulates M2's current by x = vout / (I1 RL), which is 21 % at fast_hot_high, where the drop across RL is only 0.24 V. The loop suppresses the resulting change of Zs by its gain at 10 MHz, 23 to 25 dB at the hot corners, where the crossover is about 200 MHz. The third harmonic goes with (Zs / R) x squared, and with the offset the second harmonic goes with (Zs / R) x times the offset's share of the current, which dominates (code 111 reads -66.4 dB centred and -60.3 dB with the offset). Four attempts were recorded, each judged at fast_hot_high, code 111, with the offset, on the extracted netlist.

| attempt | change | THD (dB) | what it cost |
|---|---|---|---|
| 1 (8d285fa) | compensation switched by the code, so code 111 keeps a small capacitor while codes 000 to 011 keep their margin; follower doubled | -60.4 | the phase margin on the schematic rose from 46 to above 60 degrees at the same THD |
| 2 (exploration) | loop rows moved together above the input pair | -59.4 | `gp`, `ep` and the outputs lost 4 to 8 fF of wiring, `xp` kept 44 fF |
| 3 (exploration) | fixed compensation cut to one finger, the switched ones raised to three, follower bias raised by half | -60.9 | 366 uA, past the supply target |
| 4 (exploration) | input pair of 48 um, so the applied offset falls to 6.4 mV | -62.8 | phase margin down by about 5 degrees, past the goal, and code 000 at fast_hot_low 1 dB worse |

The kept design reads -60.6 dB (985fba4) and, with the pull-downs of the bank units, -60.3 dB (a53ba7e), where the rerouted layout adds 2.5 fF at `gn` and 1.9 fF at `dn`. The exploration runs were scratch decks on copies of the extracted netlists of signoff's runs, with devices added to or removed from the copy, and are not committed. Reaching -66 dB needs the loop gain at 10 MHz about 1.9 times higher, which puts the crossover near 400 MHz at the hot corners and 600 MHz at the cold ones, past the point where the poles at `gp`, S, `ep` and `dp` leave 60 degrees, or I1 RL about 1.9 times higher. RL is held by the bandwidth (107 MHz at slow_cold against the 100 MHz target), and 1.9 times I1 in MI1 and M3 would add about 250 uA, past the 400 uA limit. The target is therefore out of reach in this topology within the supply limit and the phase-margin goal. The figure stands in the THD stretch row, which is missed.

### Wire resistance

Before the pull-downs MHU were added, the operating points of codes 000, 001 and 011 failed Newton iteration and gmin stepping on the `"rc"` extraction and fell back to a transient operating point. A bank unit whose switches are off had no DC path and was held only by leakage, and the extracted head resistances of its rhigh body split it into four nodes that Newton could not settle. A nodeset on those nodes did not help. With the pull-downs (commit a53ba7e), `signoff sim` with `parasitics = "rc"` in a scratch copy of `signoff/pga.toml` converged every operating point of the op bench at tt by plain Newton iteration (18.5 s), the ac bench at tt without a fallback (38 s, steps 5.83 to 5.96 dB against 6.00 with `"c"`), and the thd bench at fast_hot_high without a fallback (-60.6 dB worst, in 10 min). Before the mend, on the layout of e35897e with the pull-downs added to a copy of its extracted netlist, the wire resistance cost the top step most (5.79 dB at fast_hot_high against 5.98 dB with `"c"`), and every other figure moved by less than 0.6 dB, 6 MHz, 1 nV/rtHz, 2 uA and 4 ns at tt, slow_hot and fast_hot_high. Each thd and wake run takes 7 to 10 minutes on `"rc"`, against under 45 s on `"c"`, so `signoff/pga.toml` extracts with `"c"` to stay within the time of CI, and the other benches and corners have not been run on `"rc"` with the mend. The row stays in `signoff/pending`.

## Characterisation over the grid

The block is characterised outside CI over the specification's whole grid with CACE 2.13: MOS corners tt, ss, ff, sf and fs from `cornerMOShv.lib`, rhigh corners typ, bcs and wcs from `cornerRES.lib` with the capacitors at the same corner, supplies of 3.0, 3.3 and 3.6 V and temperatures of -40, 27 and 125 C. That is 135 conditions, each run with the six benches, on the schematic and on the extracted netlist, and 30 Monte Carlo samples of device mismatch at tt, typ, 3.3 V and 27 C on each netlist. The figures are tabulated in `docs/pga-grid.md`, which also names the commit of every chunk.

The CACE datasheet is `blocks/pga/cace/pga.yaml`, with one parameter for each bench and two for the Monte Carlo samples. Its testbenches in `blocks/pga/cace/templates/` are xschem schematics that instantiate the block through `blocks/pga/pga.sym`. `scripts/cace_benches.py` writes them from the sign-off decks: each source and load of a deck becomes a symbol with its nets labelled, and the deck's parameters and includes go into a code block after the corner's model sections, so the testbench includes the same `benches/pga/control/BENCH.inc` and `benches/pga/nodeset_xdut.inc` as the deck. The instance is named `Xdut`, as in the decks, so the one nodeset include serves both. The Monte Carlo testbenches are the ac and op testbenches with the `_mismatch` sections of the MOS, resistor and capacitor libraries and the seed of the sample (1 to 30, as `signoff` numbers its samples). The op testbench gives each sample's differential output offset (`vod_mv`), from which the user datasheet gives the offset sigma of each code. A test netlists every testbench with xschem and holds its element lines to those of its deck.

Each run's figures are read by `benches/pga/figures.py` from the run's log and data files, with the same code as the sign-off post scripts (`thd.records`, `wake.figures`, `stability.figures` and the `name = value` lines). Every bench refuses a run whose log shows a gmin or source-stepping fallback or an ngspice error, and such a run gives no value, never a figure. `blocks/pga/cace/scripts/post.py` is CACE's script for each run: it writes the rows into `figures.json` in the run's folder and hands CACE the values in base units, because CACE shows a value in the unit of its specification.

`scripts/cace_grid.py` runs one chunk: one MOS corner (27 conditions for each bench), the Monte Carlo samples (30 runs each of the ac and op benches), or the single condition at tt. It writes a copy of the datasheet with absolute paths and the chunk's conditions, runs `cace --source schematic` or `--source pex` on it, and writes the chunk's figures to `blocks/pga/cace/results/NETLIST-CHUNK.csv`, with CACE's own summary of the chunk beside it. For the extracted netlist it places the netlist that `signoff extract signoff/pga.toml pga` writes as CACE's pex netlist, newer than the layout, so CACE extracts nothing of its own. For the schematic it checks that CACE's xschem netlist equals `build/pga/pga.spice`. The stability bench simulates a copy of the netlist with the loop broken by `benches/pga/stability.py`. CACE runs one parameter at a time, because one chunk run with all six at once stalled while collecting its results (the runner's comment gives what was seen). `make datasheet` runs every chunk and then `scripts/datasheet.py`, which writes `docs/pga-grid.md` and its plots from the results tables.

In CI, `tests/test_cace.py` runs the tt condition through CACE on the extracted netlist and `signoff sim` of the same benches at tt, and holds every figure of both within 0.005 dB for the steps, 0.5 MHz, 0.05 dB of THD, 0.5 uA, 0.001 nA, 0.05 nV/rtHz, 2 ns and 0.1 degree, which a swapped edge or a factor of 2 fails. The test passed in the `.ci/run` of a clean clone of 7320fc5. At tt on the extracted netlist the CACE run printed the same figures as `signoff sim` to every digit shown (for example -69.633 dB of THD and 180.62 ns of wake, commit d78881d).

### Grid results

The grid of the revised design (d95e8d2) was run chunk by chunk with `scripts/cace_grid.py --netlist NETLIST --chunk CHUNK --jobs 4` on four cores, and each chunk's table was committed as it finished, so every table names the commit on which its chunk started. The commits between d95e8d2 and the last of them change no circuit, layout or sign-off deck. They hold the results, the model, the scripts and tests of the datasheets, and the Monte Carlo chunk, which runs the op testbench beside the ac testbench from 0ca7bea on. A chunk of the extracted netlist took 7 to 11 minutes and one of the schematic 3 to 5 minutes, and each Monte Carlo chunk about a minute. `make docs` then wrote `docs/pga-grid.md` and `docs/pga-datasheet.md`. Every run of the extracted netlist converged by plain Newton iteration and gave every figure, and every binding row and the phase-margin row is met there at all 135 conditions and in all 30 samples. On the schematic, every bench fell back to dynamic gmin stepping at fs, bcs, 3.6 V and -40 C and gave no figure there, so `docs/pga-grid.md` counts that condition as a miss of every binding row of the schematic. The other 134 conditions of the schematic meet every binding row. The condition is listed in `signoff/pending`. The worst figure of each row, from `docs/pga-grid.md`:

| row | limit | schematic (134 conditions) | extracted | where (extracted) |
|---|---|---|---|---|
| gain step, grid | 5.5 to 6.5 dB | 5.975 dB | 5.975 dB | ss, wcs, 3.0 V, 125 C, 000 to 001 |
| gain step, 30 samples | 5.5 to 6.5 dB | 5.889 dB | 5.879 dB | seed 21, 000 to 001 |
| bandwidth | at least 80 MHz | 104.6 MHz | 86.71 MHz | ss, wcs, 3.6 V, 125 C, code 111 |
| THD | at most -60 dB | -63.86 dB | -63.68 dB | ff, bcs, 3.0 V, 125 C, code 000 with the offset |
| supply current | at most 400 uA | 393.0 uA | 393.0 uA | ff, bcs, 3.6 V, -40 C |
| noise | at most 80 nV/rtHz | 62.72 nV/rtHz | 61.49 nV/rtHz | ss, wcs, 3.0 V, 125 C |
| wake | at most 1000 ns | 206.8 ns | 243.2 ns | ss, wcs, 3.0 V, 27 C, code 111 |
| power-down current (stretch) | at most 100 nA | 11.05 nA | 10.31 nA | ff, typ, 3.6 V, 125 C |
| phase margin (project goal) | at least 60 degrees | 62.49 degrees | 62.41 degrees | ff, wcs, 3.0 V, -40 C, code 111 |

On the extracted netlist the worst step, THD, supply current and noise of the grid lie at corners of `signoff/pga.toml` (slow_hot, fast_hot_low, fast_cold and slow_hot). The least bandwidth lies at ss, wcs, 3.6 V and 125 C (86.71 MHz), 4.5 MHz below that of `slow_hot` at 3.0 V (91.24 MHz). The longest wake lies at ss, wcs, 3.0 V and 27 C (243.2 ns, against 241.1 ns at `slow_hot`), and the least phase margin at ff, wcs, 3.0 V and -40 C (62.41 degrees, against 62.57 degrees at `fast_mos_high_res`). No corner of CI holds these three conditions. Over the 30 samples on the extracted netlist the steps lay between 5.879 and 6.102 dB, and the output offset, with a sigma of 19.1, 19.3, 20.3 and 24.4 mV at codes 000, 001, 011 and 111, is tabulated in the user datasheet. `signoff sim signoff/pga.toml op --corner tt --samples 30` on the same layout printed the same `vod_mv` in every sample. The stretch rows of bandwidth (100 MHz), THD (-72 dB) and noise (51 nV/rtHz) are missed at 145 of 540 bandwidth values, 165 of 1,080 THD values and 30 of 135 noise values on the extracted netlist, and are listed in `signoff/pending`.

Before the mends of the operating points (Operating points), the grid on the extracted layout of c2695c7 gave no figure at tt, 3.0 V and -40 C (every bench fell back to gmin stepping, at each resistor corner), and the grid on the schematic of 7320fc5 none at fs, wcs, 3.6 V and -40 C. Those tables were replaced by the run above.

## Behavioural model

`views/pga.va` is a Verilog-A model of the block at tt, 3.3 V and 27 C, for system simulation. `views/pga_model.py` writes it from the CACE run of that single condition on the extracted netlist (`blocks/pga/cace/results/extracted-point.csv`, written by `scripts/cace_grid.py --netlist extracted --chunk point`), and `make model` compiles it with OpenVAF into `build/model/pga.osdi`. `views/pga_model.spice` wraps the module as the subcircuit `pga` in the symbol's port order, so a deck runs it in place of the transistor netlist. `benches/pga/model.py BENCH` does that with the sign-off decks, with `benches/pga/nodeset_model.inc`, which holds no guess, in place of the transistor netlist's nodeset include.

Each output is a Norton source from `vdd` with the measured output resistance of its side and an inner capacitance to `vss`. The inner capacitance is chosen so that the pole with the 150 fF load falls at the code's measured -3 dB frequency (66 to 121 fF), so the pole moves with the user's load. The source's target is `vdd` less the measured drop across RL, plus or minus half of the differential output. The differential output is the code's gain times vsat tanh(vid / vsat), and vsat is set so that the third harmonic at 10 MHz for 0.2 Vpp out, after the output pole, equals the code's THD without offset. A white current noise on each output gives the input-referred noise of code 000 at every code. The supply current and the current into `ibias` are those of the op bench. The code pins and `pd` are read at half the supply. An inner state charges towards 1.5 V after `pd` falls, and the block switches on where it crosses 1 V, timed so that the model settles at the code's measured wake time. OpenVAF has no `transition` or event operators, which is why the timer is a node. The parameters of the four codes are interpolated linearly in the logarithm of the units on, which gives the other codes gains between the listed ones.

The model of the revised design is written from the point run of d95e8d2 (`scripts/cace_grid.py --netlist extracted --chunk point --jobs 4`). The model and the extracted netlist through the same decks at tt give the following. The model's figures come from `benches/pga/model.py` on that model, the extracted netlist's at 150 fF from the point run, and its 300 fF and slow_cold figures from `signoff sim signoff/pga.toml ac --corner tt --at cload=300f` and `--corner slow_cold` on the layout of d95e8d2.

| figure | model | extracted netlist | test bound |
|---|---|---|---|
| gain, codes 000 to 111 | 0.153, 6.152, 12.15, 18.15 dB | the same to 0.001 dB | 0.1 dB |
| -3 dB frequency, 150 fF | 133.0, 113.1, 111.3, 105.6 MHz | 133.3, 113.4, 111.6, 105.9 MHz | 10 % |
| -3 dB frequency, 300 fF | 78.4, 71.1, 70.4, 68.0 MHz | 81.4, 75.2, 74.6, 72.3 MHz | 10 % |
| supply current, output common mode, `ibias` voltage | 389.5 uA, 2.804 V, 1.251 V | the same | 1 %, 10 mV, 10 mV |
| noise at 10 MHz, code 000 | 43.44 nV/rtHz | 43.44 nV/rtHz | 5 % |
| wake time | 220.1, 220.1, 221.7, 223.4 ns | 221.1, 220.9, 222.6, 224.3 ns | 5 % |
| THD without offset | -79.75, -80.87, -81.19, -80.77 dB | -79.80, -80.92, -81.23, -80.82 dB | 0.5 dB |
| THD with the 6.322 mV offset | -79.15, -78.82, -75.86, -70.51 dB | -80.02, -80.27, -78.01, -73.39 dB | listed miss |
| gain at slow_cold, 3.0 V, -40 C | 0.153 to 18.15 dB | 2.034 to 20.03 dB | listed miss |
| -3 dB frequency at slow_cold | 133.0 to 105.6 MHz | 108.7 to 94.9 MHz | listed miss |

`tests/test_model.py` compiles the model with OpenVAF and holds every row with a bound in CI, against the sign-off runs at tt that it shares with the CACE test. The last three rows are xfail cases and rows of `signoff/pending`. The model has no second-order term, and the tanh's third-order term with the offset gives a second harmonic that overstates the transistor's by up to 2.9 dB (code 111). The model has no corner or temperature, so at slow_cold, where rhigh is higher and the gain 1.9 dB higher, it misses both figures, with its -3 dB frequency 11 to 22 % high. The test also fails when `views/pga.va` is missing, when OpenVAF refuses it or is not on the path, and when the committed model differs from what the generator writes from the committed point run. The generator's parameters are compared with a hand calculation of one case (inner capacitance, noise current and vsat), and it stops on results that lack a figure, repeat one, hold a failed run or lie at another condition.

## Open items

The benches are not run with wire resistance in CI, and the behavioural model follows neither the corners nor the offset's second harmonic (Behavioural model). The kit's KLayout LVS deck matches the block in its default mode but not in deep mode (Kit LVS deck). Each is listed in `signoff/pending`. The THD target of -66 dB is missed (THD target above), and the stretch rows of THD, noise and area are missed and listed.
