# Chain sizing and its signoff run

`bin/narsize search` sizes the shaper as one chain. It holds the chain model ("Chain model") at six points where the 27 points have their extremes, and minimises the worst point's noise under the design's own margins with tcllib's nelderMead. `bin/narsize size -search FILE` writes the params of A0, A1, A2, the filter and the shaper's assembly from a sizing file, and the schematics and A2's layout follow from them.

This note gives the design that the search's start describes, `design/chain_start.search`, and its run through signoff at commit 5451291. The benches found no operating point of it at seven of the 27 points in that run. With the start-up clamp and the benches' solve path of commit 524213b they find it at all 27, but it still misses the peak time and noise rows, and the flow still builds the first sizing ("Amplifier sizing"), so the chain's design is not signed off.

## The design

The chain keeps the CR-RC² function but takes it in the order RC-CR-RC. A1's lossy integrator comes first, so the step enters as a current into C2a and no amplifier sees the edge. A0's CR stage follows and A2's integrator stays last.

| stage | amplifier | input | feedback | gain |
|---|---|---|---|---|
| first integrator | A1 | R1a, 12 segments | C2a, 60 units, beside R2a, 8 segments | 0.67 |
| CR high-pass | A0 | Cin, 168 units | Cf0, 60 units, beside Rf0, 8 segments | 2.80 |
| last integrator | A2 | R1b, 4 segments | C2b, 60 units, beside R2b, 8 segments | 2.00 |

Each output also carries 10 units of MIM to vss. Each stage's RC product is its feedback resistor's 8 segments against its feedback capacitor's 60 units. With the output capacitors the shaper holds 358 units a side.

| amplifier | pair (µA a side) | native length (µm) | output stage (µA a side) | Cc units |
|---|---|---|---|---|
| A1 | 65 | 0.7 | 120 | 14 |
| A0 | 50 | 0.7 | 100 | 10 |
| A2 | 65 | 0.7 | 160 | 16 |

We took these levers, each for a reason the model shows.

- **Order.** In the reference's order the real 1 V step fully steers A0's pair (design review C3), and the first sizing peaked at 0.44 V at tt, 27 °C, 1.2 V in the signoff run at commit ebb8cae ("Figures of the shaper at the PVT points"). In this order the model puts A0's pair at 65 to 80 % of full steering at the 27 points for the third attempt's sizing, in its report at commit 35e4d19 ("Chain sizing").
- **Gains.** The first integrator settles at its gain times the step, so its gain stays under 1 to keep its output inside the swing at 1.08 V.
- **Native length.** A longer native device raises its gate-source voltage and so lowers its source, which leaves the folding sources more room at 1.08 V.
- **Miller capacitors.** Each amplifier's first-stage noise at the output falls as its Cc grows, so every amplifier has a large Cc and the pair current that holds its GBW.
- **Output capacitor.** A2's second stage and nulling resistor put their noise on the output over a band set by the output's capacitance, and 10 units narrow it.

We did not take a bias with a designed temperature coefficient, a degenerated pair or a class-AB output stage. The order removes the edge that the last two answer, and the native length narrows the GBW spread that the first answers. The nulling resistor stays on the second pole, since the shortest body that Magic's rules pass already lies above 1/gm2.

## Margins

The search's margins sit inside the specification's rows.

| check | margin | specification |
|---|---|---|
| peak time | 95 to 120 ns | 90 to 125 ns |
| peak of a real 1 V step | 0.93 to 1.07 V | 0.9 to 1.1 V |
| residual | at most 0.8 % | at most 1 % |
| supply current | at most 1.95 mA | at most 2.0 mA |
| every node from either rail | at least 50 mV | |
| VDS − VDSAT of each output device before the last stage | at least 50 mV | |
| output stage current over the step's drive | at least 1.5 | |
| A0's pair steering | at most 90 % | |
| each loop's phase margin | at least 60° | |

The last stage's outputs are held to the rails alone, since the peak row needs them within about 75 mV of a rail at 1.08 V.

## Attempts

Each run starts from a hand-written start and writes its sizing and its report ("Chain sizing"). None met every margin.

1. At commit c301cac, from a start with τ 42.5 ns and A1's pair at 70 µA, 60 iterations a pass and a penalty of 1000 µVrms a unit of excess, 169 evaluations. It ended at 337.5 µVrms at ff, 85 °C, 1.32 V with 2.083 mA there and peaks of 0.88 to 0.92 V in the model. A1's pair at 70 µA is 120 µm wide, past the kit's native bin of 101 µm, so ngspice could not run it, and the search now stops at 65 µA.
2. At commit 983858d, from the same start with A1 at 65 µA, 50 iterations a pass and a penalty of 10000, 141 evaluations. It ended at the first attempt's point, 338.5 µVrms with 2.065 mA at ff, 85 °C, 1.32 V and peaks of 0.875 to 0.919 V.
3. At commit 35e4d19, from the start 5 % shorter in τ, 5 iterations a pass and a penalty of 10000, 45 evaluations. It raised A0's and A1's output stages for their drive margin and ended at 334.3 µVrms and 2.172 mA at ff, 85 °C, 1.32 V.

All three traded the supply row's margin against noise and drive, and each ended over the 2.0 mA of the specification at ff, 85 °C, 1.32 V. We therefore ran their start through signoff, and `design/chain.search` keeps the third attempt's result on record. `bin/narsize size -search` refuses that result, as it fails the search's supply check.

## Figures at the 27 points

`signoff run signoff/frontend.toml` at commit 5451291 ran the shaper's benches on the schematic built from the start. It ended SIGNOFF FAIL. The step bench found no operating point at 5 points and the noise and supply benches at ss, −40 °C, 1.08 V and one more point each. At ss, −40 °C, 1.08 V the refused solution is a real second state of A0, with its outputs about 5 mV above vss, which the start-up bench's kick now finds on the start's schematic ("Shaper", section "One operating point"). At the other six points the refused solutions lie outside the supply or draw a negative supply current, so they are the solvers' and not the circuit's.

| row | specification | least | greatest | points measured | outside |
|---|---|---|---|---|---|
| peak for a real 1 V step (V) | 0.9 to 1.1 | 0.971 | 1.058 | 22 | 0 |
| peaking time (ns) | 90 to 125 | 94.6 | 138.2 | 22 | 4 |
| residual (%) | at most 1 | 0.014 | 0.239 | 22 | 0 |
| output noise (µVrms) | at most 350 | 293.9 | 369.0 | 25 | 9 |
| supply current (mA) | at most 2.0 | 1.324 | 1.866 | 25 | 0 |

We ran the start again through `signoff run` at commit 524213b with the start-up groups added to each amplifier ("Shaper", section "One operating point"). Every bench found its operating point at the 27 points. The peak came to 0.970 to 1.070 V, inside its row everywhere, the peak time to 94.6 to 150.4 ns with 5 points outside and the latest at ss, −40 °C, 1.08 V, the residual to at most 0.243 %, the noise to 281.1 to 369.0 µVrms with 9 points over, and the supply current to 1.216 to 1.868 mA.

Against the first sizing the real step's peak rises from 0.37 to 0.51 V into the row at every measured point, and the residual falls well inside its limit. The peak time runs late at −40 °C (138.2 ns at tt, 1.08 V) and the noise is over 350 µVrms at 85 °C and at ff, 27 °C, 1.32 V (369.0 µVrms at ff, 85 °C, 1.32 V). A2's stretch rows in the same run give a GBW of 57.9 MHz at tt, 27 °C, 1.2 V, past its 36 to 44 MHz, and 209.7 to 249.7 µVrms of A2's own noise.

The shaper's start-up rows were met at all 27 points, each output ending within 5.7 mV of VCM, and A2 passed drc, lvs and pex.

## Calibrated rounds

The chain model misses the benches' large step by more than the search's margins ("Chain model", section "At the 27 points"), so a search closes on the benches in rounds. A round searches with the model corrected by the benches of the last sizing, then that sizing's successor goes through the benches again.

- `bin/narsize calibrate` reads the step, noise and supply benches of a signoff run at the 27 points and the chain model's predictions of the same params. Each point gets its own corrections. The peak time, the peak, the noise and the supply current take the bench-to-model ratio, and the residual takes the difference, since a ratio of two small residuals can let a limit pass that the model keeps. A point or figure that the benches lack stops the round and is named.
- `bin/narsize search -calibration FILE` corrects every prediction by its point's corrections and holds each variable within the round's step share of the start, 10 % in the first round. Each variable's range is narrowed to that share, and a step check refuses a choice that rounding to whole units carries past it.
- Given the last round's calibration with `-previous`, `calibrate` halves the step share where a correction shifted by more than 1 % between the rounds, or by more than 0.01 point for the residual. It also says whether the fresh benches agree with the last round's corrected predictions within 1 % on the peak and the peak time at every point, which ends the rounds.

tests/calibrate.test holds the corrections, the step share, the agreement, the file and the search's step checks.

We ran one round outside CI at commit cba4d40, from `design/chain_start.search` with the chain start's benches of the signoff run at commit 524213b and 60 Nelder-Mead iterations a pass. It stopped after 91 evaluations with 58 of 857 checks past their limits. The corrected peak time reached 151.3 ns, against the search's 120 ns, the corrected peak fell under 0.93 V at 13 of the 27 points, and the output stages' drive ratio missed at 36 of 81. A step of 10 % cannot take the peak time at ss, −40 °C, 1.08 V from 150 ns to 120 ns in one round. The round's sizing was not benched, and the flow still builds the first sizing.
