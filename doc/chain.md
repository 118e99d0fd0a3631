# Chain model

`narsize/chain.tcl` predicts the shaper as one chain, from the device tables and the params that the shaper is built from. It gives the figures of the binding rows at any of the 27 points, in the reference's order (CR first) or in the order RC-CR-RC of the same function. `bin/narsize compare -block shaper` prints them beside the shaper's benches, and "Chain model beside the shaper's benches" holds that comparison for the first sizing at commit df2c701.

## Model

We model the differential half circuit, side p. Each stage has four nodes: its summing node, its amplifier's first-stage output, the Miller node between the nulling resistor and Cc, and its output. The filter's elements sit between them with the card's drift of each resistor body, and the last output carries the bench's 0.4 pF and the output capacitor.

- **Operating point.** Each amplifier's branch currents and node voltages come from the device tables at the point's process, supply and temperature. Mirror copies are taken at their own drain voltages and the fold node is solved, so the supply enters every device. The bias cell's copies of the 10 µA reference and the VCM divider count in the supply current.
- **Small signal.** The pair's gm, the fold's share of it, the first stage's output conductance and capacitance, gm2, gds and the drain junctions at the kit's capbd. The CMFB's sensing resistors and capacitors load each output.
- **Large signal.** The pair's differential current comes from the tables over its whole range, with the tail shared. The side whose pair current rises starves its cascode at the fold. The output stage's current follows a gate table and both devices' triode ratios, so a class-A load that cannot source the step limits the output.
- **Step.** A 1 V differential step with a 1 ns edge, by the trapezoidal rule at 0.25 ns with Newton's method at each step. The peak time is refined by a parabola, and the residual is read 554 ns after the edge's middle. A 10 mV step, scaled to 1 V, gives the small-signal peak.
- **Noise.** Each source reaches the output through the transposed system, 30 points a decade from 1 kHz to 1 GHz. The sources are the filter's resistors, each amplifier's pair, folding sources, cascodes and sinks, its driver and load, and the resistor bodies inside it (nulling and sensing). Each device carries its own flicker term.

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

One point takes about 6 s in tclsh.

## Checks at tt, 27 °C, 1.2 V

tests/chain.test holds the model to the shaper's own benches at tt, 27 °C, 1.2 V, with the real shaper assembled from its cells as signoff assembles it. The figures below are from "Chain model beside the shaper's benches", and the cases passed in the clean-clone CI run at commit df2c701.

| figure | narsize | ngspice | tolerance | case |
|---|---|---|---|---|
| peak time (ns) | 130.9 | 132.8 | 5 % | chain-bench-peaking |
| peak of the real 1 V step (V) | 0.454 | 0.443 | 3 % | chain-bench-peak |
| peak of the small step, scaled to 1 V (V) | 0.688 | | 3 % | chain-bench-peak-small |
| residual (%) | 0.715 | 0.619 | 0.2 point | chain-bench-residual |
| output noise (µVrms) | 372.1 | 391.0 | 15 % | chain-bench-noise |
| supply current (mA) | 0.966 | 0.959 | 10 % | chain-bench-supply |

The step bench runs only the real step, so the small step's bench figure comes from the suite's own ngspice run of the same shaper, which the report does not print. Each noise group is held to ngspice's `.noise` of the shaper split by source (chain-bench-noise-GROUP), within 15 %. Ideal amplifiers give H(s)'s peak time, peak and residual and the filter's kT/C sums within 2 % (chain-ideal-step, chain-ideal-noise), and the order RC-CR-RC gives the same ideal step (chain-ideal-order).

## At the 27 points

The figures in this section are from "Chain model beside the shaper's benches", which `bin/narsize compare -block shaper` wrote at commit df2c701. The model follows the noise and the supply everywhere. The noise lies 0.7 to 7.2 % under the bench's and the supply within 4.3 %. The step is harder.

- The real step's peak lies 3 % or more off the bench's at 18 of the 27 points, from 18.9 % low at ff, 85 °C, 1.08 V to 16.1 % high at ss, −40 °C, 1.32 V.
- The peak time lies past 5 % at 2 points, and the residual past 0.2 point at 7, all but one of them at 1.08 V.
- At ss, −40 °C, 1.08 V no node lies within 10 % of the bench's swing at both ends. The farthest is A1's first-stage output, 56.8 % of its swing apart.

The half circuit has no common mode. In the real step A0's class-A loads cannot source its outputs, so the bench's common mode drops, while the half circuit moves each side as the mirror of the other. The pending list holds these misses under narsize:predictions, and narsize:miss:chain-bench-swings holds the swing case.

## The same function in the order RC-CR-RC

With the first sizing's params the order RC-CR-RC puts the gain of 3.5 into the first stage, whose output a real 1 V step drives into the rails. In "Chain model beside the shaper's benches" at commit df2c701 the model gives a peak of 0.263 V at 150.2 ns and 289.9 µVrms at tt, 27 °C, 1.2 V, and 0.224 V at 180.2 ns at ss, −40 °C, 1.08 V.
