# Chain model

`narsize/chain.tcl` predicts the shaper as one chain, from the device tables and the params that the shaper is built from. It gives the figures of the binding rows at any of the 27 points, in the reference's order (CR first) or in the order RC-CR-RC of the same function. `bin/narsize compare -block shaper` prints them beside the shaper's benches, and "Chain model beside the shaper's benches" holds that comparison for the first sizing.

## Model

We model the differential half circuit, side p. Each stage has five nodes: its summing node, its amplifier's fold node, first-stage output, the Miller node between the nulling resistor and Cc, and its output. The filter's elements sit between them with the card's drift of each resistor body, and the last output carries the bench's 0.4 pF and the output capacitor.

- **Operating point.** Each amplifier's branch currents and node voltages come from the device tables at the point's process, supply and temperature. Mirror copies are taken at their own drain voltages and the fold node is solved, so the supply enters every device. The bias cell's copies of the 10 µA reference and the VCM divider count in the supply current.
- **Small signal.** The pair's gm drives the fold node, which carries the pair's and the folding source's gds, the cascode's gate capacitance and the drain junctions there. The cascode passes the fold node's current into the first-stage output with its gm and gds, so the first stage's output conductance and the fold's share of the pair current follow from the network. The first-stage output carries the sink's gds and the driver's gate. gm2, gds and the drain junctions at the kit's capbd complete the output stage, and the CMFB's sensing resistors and capacitors load each output.
- **Large signal.** The pair's differential current comes from the tables over its whole range, with the tail shared. The side whose pair current rises starves its cascode at the fold, and the fold node takes the current that reaches o1 over the fold's share. The output stage's current follows a gate table and both devices' triode ratios, so a class-A load that cannot source the step limits the output.
- **Step.** A 1 V differential step with a 1 ns edge, by the trapezoidal rule at 1 ns. The small-signal matrix is factored once. The linear step solves with it at every time step, and the large-signal step's Newton passes use it as a chord for up to eight passes before they build the full Jacobian. At 0.25 ns the figures of both sizings agreed with these to 0.1 ns and to the printed digits of the peak. The peak time is refined by a parabola, and the residual is read 554 ns after the edge's middle. A 10 mV step, scaled to 1 V, gives the small-signal peak.
- **Noise.** Each source reaches the output through the transposed system, 15 points a decade from 1 kHz to 1 GHz, within 0.12 % of 30 points at ss, −40 °C, 1.08 V. The sources are the filter's resistors, each amplifier's pair and folding source at its fold node, its cascode between the fold node and o1, its sink, driver and load, and the resistor bodies inside it (nulling and sensing). Each device carries its own flicker term.

| figure | key | unit |
|---|---|---|
| peak time of the real 1 V step | `peaking_ns` | ns |
| peak of the real 1 V step | `peak_v` | V |
| residual 554 ns after the edge | `residual_pct` | % |
| peak of a 10 mV step, scaled to 1 V | `peak_small_v` | V |
| output noise, 1 kHz to 1 GHz | `noise_uv` | µVrms |
| noise by group (filter, A0, A1, A2, bodies, bias) | `contributions` | µVrms |
| supply current, reference and divider included | `idd_ma` | mA |
| each node's lowest and highest voltage in the real step | `swings` | V |
| each output stage's current at rest, in the real step and in a linear step | `drive` | A |
| share of each pair's full steering at its summing node's largest excursion | `steer` | |

## Stages beside ngspice

`bin/narsize stages` opens each amplifier's loop in the shaper at six points where the 27 points have their extremes and at ff, −40 °C, 1.32 V. It puts a differential 1 V in series between the stage's summing nodes and its pins, on the shaper's own operating point from the benches' solve path, and reads the output over the pins with an AC run. The model does the same in its half circuit. Each stage's open-loop gain, GBW, phase at GBW, the frequency where its phase has fallen 135 degrees, its output resistance and every compared device's VDS − VDSAT stand side by side in "Stages of the chain model beside ngspice", for the first sizing and for the chain start, at commit bbdb0e5. The chain start's schematics were typed out by xschem/generate.tcl from the params in tests/cases/chain_points/chain_start.

The first runs of the breakdown, on the chain start at tt, 27 °C, 1.2 V before the fixes and with the loop then opened at DC by inductors, showed two things the model left out.

- Each amplifier's open-loop gain was 5.3 to 5.4 dB low. The folding source's gds came out 55 % over ngspice's and the cascode's 42 %. Both sit between 0.2 and 0.45 V of drain voltage, where gds falls steeply, and the tables held only 0.15, 0.3 and 0.6 V there. The first stage's output conductance also took the cascode's gain as if it were far above 1, where it is 1.5 to 2.5. With the drain sweep made finer ("Device tables") and the fold node in the network, the gain lies within 0.7 dB at that point in "Stages of the chain model beside ngspice".
- The phase at GBW was 10 to 13 degrees ahead of ngspice's. The fold node carries the cascode's gate capacitance, its well tied to its source, and about 200 fF in all at A0, a pole near 300 MHz. With the fold node the phase at GBW lies 3.4 to 3.9 degrees ahead at that point.

What the breakdown still shows at the seven points is as follows.

| figure | first sizing | chain start |
|---|---|---|
| open-loop gain, narsize less ngspice (dB) | −4.3 to +0.2 | −4.9 to +1.8 |
| GBW (%) | −14.5 to +4.6 | −1.3 to +25.6 |
| phase at GBW (degrees) | +0.8 to +3.0 | −6.6 to +5.7 |
| frequency of 135 degrees of phase (%) | +22 to +76 | +21 to +105 |
| output resistance of driver and load (%) | −5.0 to 0.0 | −4.9 to −0.8 |

- The model's bias network drifts from ngspice's at the corners. At ff, 85 °C, 1.08 V on the first sizing the replica source has 127 mV of VDS − VDSAT in the model and 22 mV in ngspice, the cascode bias sink 447 against 525 mV, and the cascode 228 against 313 mV, which is where A0's GBW is 14.5 % low. On the chain start at ss, −40 °C, 1.32 V the fold node sits about 75 mV off, which is where A2's GBW is 25.6 % high. The model's replica loop sets the fold node there, and it does not follow the replica source to the edge of saturation.
- The frequency of 135 degrees of phase lies 20 to 105 % above ngspice's. The output stage's own capacitances beyond the drain junctions are not in the model.
- On the chain start ngspice found no operating point of the opened circuit at ff, −40 °C, 1.32 V. An AC run has no transient way, and the three others were refused.

## Checks at tt, 27 °C, 1.2 V

tests/chain.test holds the model to the shaper's own benches at tt, 27 °C, 1.2 V, with the real shaper assembled from its cells as signoff assembles it. The figures below are from its run at commit 1d47ab8.

| figure | narsize | ngspice | tolerance | case |
|---|---|---|---|---|
| peak time (ns) | 128.9 | 132.8 | 3 % | chain-bench-peaking |
| peak of the real 1 V step (V) | 0.4702 | 0.4444 | 3 % | chain-bench-peak, a listed miss |
| peak of the small step, scaled to 1 V (V) | 0.7013 | 0.7091 | 3 % | chain-bench-peak-small |
| residual (%) | 0.655 | 0.618 | 0.2 point | chain-bench-residual |
| output noise (µVrms) | 389.1 | 391.0 | 5 % | chain-bench-noise |
| supply current (mA) | 0.964 | 0.961 | 3 % | chain-bench-supply |

The step bench runs only the real step, so the small step's bench figure comes from the suite's own ngspice run of the same shaper, which the report does not print. Each noise group is held to ngspice's `.noise` of the shaper split by source (chain-bench-noise-GROUP), within 15 %. Ideal amplifiers give H(s)'s peak time, peak and residual and the filter's kT/C sums within 2 % (chain-ideal-step, chain-ideal-noise), and the order RC-CR-RC gives the same ideal step (chain-ideal-order).

## At the 27 points

The targets are the peak time and the peak within 3 %, the residual within 0.2 point, the noise within 5 % and the supply current within 3 % of the benches. `bin/narsize compare -block shaper` holds the model to them at the 27 points, and tests/chain_points.test does at the search's six points for both sizings, against the bench figures of the first sizing's signoff run at commit 9b5157e and of the chain start's at commit 524213b in tests/cases/chain_points. The figures below are from `bin/narsize compare -block shaper` at commit 1d47ab8 on those runs.

| figure | first sizing, points past | first sizing, farthest | chain start, points past | chain start, farthest |
|---|---|---|---|---|
| peak time | 11 | −8.4 % at ss, −40 °C, 1.08 V | 19 | −22.7 % at ss, −40 °C, 1.08 V |
| peak of the real 1 V step | 20 | +23.5 % at ss, −40 °C, 1.08 V | 23 | −7.6 % at ss, −40 °C, 1.32 V |
| residual | 2 | +0.86 point at ff, 85 °C, 1.08 V | 0 | +0.04 point |
| output noise | 0 | +3.2 % at ff, 85 °C, 1.08 V | 0 | −2.1 % at ff, 27 °C, 1.2 V |
| supply current | 1 | +3.3 % at ff, 85 °C, 1.08 V | 0 | −2.5 % at tt, −40 °C, 1.08 V |

The noise and the supply now hold everywhere. Before the fold node the chain start's noise lay 7 to 14 % low at the six points. The residual holds on the chain start.

The step does not hold. The small-signal step does. On the chain start the step bench's own 10 mV step peaks at 101.4 ns and 0.988 V scaled at tt, 27 °C, 1.2 V and at 113.6 ns and 0.988 V at ss, −40 °C, 1.08 V, in single runs of the step bench of commit 524213b outside CI. At commit 1d47ab8 the model gives 101.4 ns and 0.984 V, and 114.3 ns and 0.977 V. The bench's 1 V step peaks at 112.8 ns and 150.4 ns there, so the large step is what the model misses. At 1.08 V the chain start's peak lies 2.1 to 4.8 % under the bench's and its peak time 8.6 to 22.7 % early, at all nine points. The first sizing's peak there lies from 9.2 % under to 23.5 % over, and its peak time from 8.4 % early to 6.2 % late, past 3 % at 3 of the nine points for the time and 7 for the peak. So at 1.08 V, where the peak must lie between 0.90 and 0.95 V, the model leaves no window, and a search must close it on the benches. There the nearest node comes within 33 mV of a rail, and A0's class-A loads cannot source the step, so the bench's common mode moves. The half circuit moves each side as the mirror of the other and carries no common mode. The first sizing's peak is limited the same way, and the model's lies over the bench's at 20 points. The pending list holds these misses under narsize:predictions, with each case at the six points listed as narsize:miss:chain-point-*, and narsize:miss:chain-bench-swings holds the swing case.

On the flow's sizing, round 2 of the calibrated search ("Chain sizing and its signoff run"), the model lies within every target at the 27 points in "Chain model beside the shaper's benches" at commit 9ccd186. The peak time is within 1.9 %, the peak within 1.4 %, the residual within 0.03 point, the noise within 1.7 % and the supply current within 2.7 %.

## Speed

`make benchmark` times one model point, its tables loaded, against the step bench with its own power-up, one at a time. At commit 1d47ab8 on this machine it printed the following.

| point | model (s) | step bench (s) | ratio |
|---|---|---|---|
| tt, 1.2 V, 27 °C | 0.97 | 27.8 | 29 |
| ss, 1.08 V, −40 °C | 0.86 | 28.3 | 33 |
| ff, 1.32 V, 85 °C | 0.55 | 22.5 | 41 |

The target is 0.1 s a point, a hundred times the bench. The model took 3 to 7 s a point before the look-ups kept their curves and the step went to 1 ns on a factored matrix, and the fold node added a fifth node a stage. The large-signal step still takes about half the time, and a point stays five to ten times over the target.

## The same function in the order RC-CR-RC

With the first sizing's params the order RC-CR-RC puts the gain of 3.5 into the first stage, whose output a real 1 V step drives into the rails. In "Chain model beside the shaper's benches" at commit df2c701 the model gives a peak of 0.263 V at 150.2 ns and 289.9 µVrms at tt, 27 °C, 1.2 V, and 0.224 V at 180.2 ns at ss, −40 °C, 1.08 V.
