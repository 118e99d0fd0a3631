# Amplifier sizing

`bin/narsize size` (`make size`) sizes the three amplifiers of the shaper for the filter's time constant over temperature and writes `design/ota_a0.params`, `design/ota_a1.params`, `design/ota_a2.params` and `design/filter.params`. The schematics and A2's layout are generated from those files. It reads the device tables of step 1, the filter problem of step 2 and the hand-set targets in `design/narsize.targets`. "Predicted figures of A0, A1 and A2" holds its predictions at every corner and temperature, and "The amplifiers' benches beside the sizer's predictions" the amplifiers' own ngspice benches beside them.

## Method

All three amplifiers have A2's topology (see the A2 note): a folded first stage on a native pair and a common-source second stage with Miller compensation and a CMFB.

1. **Time constants.** The resistors' drift alone moves each RC time constant by 1.36 between −40 and 85 °C, more than the 1.26 that the peaking-time window and the residual limit allow together, so the amplifiers' share of each time constant, which grows with temperature as the native pair's gm/ID falls, is sized to compensate it. The three stages share one RC time constant, which drifts with the resistor's k(T). The integrators add the amplifiers' share (1 + G)/(2π GBW) to it, and A0's amplifier adds a pole of its own. A2's share is set by its GBW, 40 MHz at tt, 27 °C. tcllib's nelderMead chooses the RC time constant, A1's share and A0's pole to give the cascade the most margin to the 90 ns peak and the 1 % residual at every corner and temperature. The shares scale there with the native pair's gm/ID at constant current, from the tables.
2. **Filter.** The filter optimiser of step 2 runs at that RC time constant, and the two steps are solved twice, because A2's share depends on the filter's G2.
3. **Amplifiers.** Each amplifier keeps the hand-sized A2's current densities, which its DC bench holds saturated at every corner. The pair current and native length are the targets'. The pair is 0.65 µA/µm in fingers of 10 µm, an even count a side, and the cascodes carry 0.6 of the pair current. Cc comes from the GBW target as k gm1 / (2π GBW), in whole 10 × 10 µm units, where k is the share of the pair's signal current that passes the fold node. The second-stage current rises in 10 µA steps until the second pole is 2.5 times the GBW, up to the target's ceiling, and the sizer refuses a GBW that the ceiling cannot give. The nulling resistor puts the zero on the second pole, with the body at least 0.8 µm long.
4. **Predictions.** At tt, ss and ff and at −40, 27 and 85 °C, from the tables: open-loop gain with the stage's resistive load, GBW, phase margin of the loop with the stage's feedback factor, the stage's time constant as the benches measure it, the currents and the output noise. The supply does not enter the predictions.

The output noise is the reference's input-referred expression ("Dedicated front-end chip for BeamCal", section "Third stage design is critical") with the z1 term, with γ and the flicker density of each device from the noise tables. Term 3 sums the folding sources and the sinks, the sinks divided by k². The density passes through the stage's noise gain and the loop's closed-loop response, 1 kHz to 1 GHz. We add one term the reference leaves out. The second stage's noise current also reaches the output node, where the loop no longer suppresses it above the crossing. In A2 this part is more than half of the noise power (see the A2 note).

## Result

The run at commit f9c7b94 (`make docs`) chose an RC time constant of 36.15 ns, amplifier shares at tt, 27 °C of 9.99 ns for A0's pole, 32.74 ns for A1 and 8.95 ns for A2, with 13.6 % of margin in the model at ss, 85 °C.

| amplifier | gain | GBW target (MHz) | pair (µA a side) | Cc units | second stage (µA a side) | predicted supply (mA) |
|---|---|---|---|---|---|---|
| A0 | 0.796 | 28.6 | 25 | 8 | 80 | 0.315 |
| A1 | 3.50 | 21.9 | 25 | 7 | 40 | 0.235 |
| A2 | 1.25 | 40.0 | 25 | 6 | 120 | 0.395 |

In the predictions that `bin/narsize size` wrote at commit ebb8cae ("Predicted figures of A0, A1 and A2"), the cascade holds the window at all nine corners and temperatures, and so at the 27 points, since the supply does not enter the model: peaks from 100.6 to 111.3 ns and residuals from 0.38 to 0.73 %. The shaper's own step bench on the extracted shaper, pending under frontend:spec:peaking_time and frontend:spec:residual, remains the test of it.

A2 rebuilt from these sizes passes signoff's drc, lvs and pex, and its stretch rows at the 27 points (run at commit f9c7b94, see the A2 note) meet every target but the noise.

## Predictions against ngspice

`tests/ota_checks.test` holds the predictions at tt, 27 °C, 1.2 V against `narsize compare`'s benches on the generated schematics. GBW, phase margin and noise must agree within 30 %, the time constant within 5 %, the supply current and the pair's and driver's currents within 10 %, and the open-loop gain within 3 dB. Each limit catches a factor of 2. The suite printed these figures in `.ci/run` on a clean clone of commit 3ee8eb1.

| amplifier | AOL predicted / ngspice (dB) | GBW (MHz) | PM (°) | τ (ns) | noise (µVrms) | IDD (mA) | ID1 (µA) | ID2 (µA) |
|---|---|---|---|---|---|---|---|---|
| A0 | 51.13 / 50.79 | 29.49 / 26.20 | 82.2 / 85.8 | 10.73 / 11.88 | 229.3 / 170.6 | 0.315 / 0.310 | 25 / 26.24 | 80 / 80.63 |
| A1 | 48.51 / 50.34 | 21.45 / 19.03 | 128.2 / 130.3 | 66.61 / 68.48 | 303.2 / 265.3 | 0.235 / 0.230 | 25 / 26.24 | 40 / 40.29 |
| A2 | 60.82 / 66.65 | 39.32 / 39.57 | 94.1 / 102.3 | 41.58 / 41.58 | 197.8 / 236.1 | 0.395 / 0.391 | 25 / 26.24 | 120 / 121.1 |

Three cases miss and stay in the suite as listed misses.

- A0's noise is predicted 34 % high and its time constant 9.7 % low. A0's time constant is the 45° point of its amplifier's part of the response, a short pole that the compensation uses, and A0's noise gain changes from 1 at low frequencies to (Cin + Cf0)/Cf0 above the high-pass corner, which the model follows less well than the integrators'.
- A2's open-loop gain is predicted 5.8 dB low. Until commit 1d47ab8 every amplifier's gain was predicted 3.6 to 9.8 dB low. The model then took the first stage's output conductance as if the cascode's gain over the fold node were far above 1, and the tables' drain sweep was too coarse for the folding source's gds ("Chain model", section "Stages beside ngspice"). With both fixed, A0's and A1's gains lie within 1.9 dB. A2's open-loop bench leaves out the R2b + R1b path that the model counts, and the model's fixed drain voltages of 0.3 V for the cascode and the folding source miss A2's own.

Over all 27 points ("The amplifiers' benches beside the sizer's predictions", run at commit f9c7b94) the largest misses are at 1.08 and 1.32 V, which the predictions leave out. At ff, 85 °C, 1.08 V GBW falls 19 to 30 % under the prediction and the time constants rise 17 to 38 % over it. The currents stay within 12 % everywhere, and the noise within 31 %.

`tests/ota_noise.test` compares the noise model with ngspice's .noise of A2's schematic in its stage at tt, 27 °C, 1.2 V, device group by device group. The same run at commit 7e2b567 printed these figures.

| group | narsize (µVrms) | ngspice (µVrms) |
|---|---|---|
| input pair | 77.1 | 92.1 |
| folding sources | 52.6 | 65.2 |
| sinks | 103.7 | 103.5 |
| second stage, drivers and loads | 140.9 | 174.0 |
| cascodes, CMFB and bias, not modelled | | 37.4 |
| total | 198.3 | 239.6 |

## Open

- The pair currents are hand-set targets, so the sizing does not yet trade current against the output noise. In the signoff run at commit ebb8cae A2's noise misses its 146 µVrms share at every point, and in "Predicted figures of A0, A1 and A2" at commit f9c7b94 A1 alone is predicted near 300 µVrms. This stays as narsize:ota_sizing.
- A0 and A1 have schematics but no layout yet.
