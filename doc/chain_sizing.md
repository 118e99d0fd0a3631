# Chain sizing and its signoff run

`bin/narsize search` sizes the shaper as one chain. It holds the chain model ("Chain model") at the 27 points and minimises the worst point's noise under the design's own margins with tcllib's nelderMead. `bin/narsize calibrate` corrects the model by the shaper's benches, and `bin/narsize size -search FILE -calibration FILE` writes the params of A0, A1, A2, the filter and the shaper's assembly from a sizing. The flow builds the schematics and A2's layout from them.

This note gives the design that the flow builds, `design/chain.search` with its corrections in `design/chain.calibration`, the calibrated rounds that found it and its signoff run at commit 9ccd186. It meets the peak time, peak, noise and residual rows on the schematic at the 27 points and misses the supply row at ff, 85 °C, 1.32 V. It also misses some of the search's own margins, which we list below.

## The design

The chain keeps the CR-RC² function in the order RC-CR-RC. A1's lossy integrator comes first, so the step enters as a current into C2a and no amplifier sees the edge. A0's CR stage follows and A2's integrator stays last.

| stage | amplifier | input | feedback | gain | RC (ns) |
|---|---|---|---|---|---|
| first integrator | A1 | R1a, 14 segments | C2a, 61 units, beside R2a, 9 segments | 0.643 | 45.8 |
| CR high-pass | A0 | Cin, 157 units | Cf0, 58 units, beside Rf0, 9 segments | 2.71 | 43.5 |
| last integrator | A2 | R1b, 4 segments | C2b, 62 units, beside R2b, 8 segments | 2.00 | 41.3 |

Each output also carries 10 units of MIM to vss. The RC products are at tt, 27 °C.

| amplifier | pair (µA a side) | native length (µm) | output stage (µA a side) | Cc units | nulling resistor |
|---|---|---|---|---|---|
| A1 | 65 | 0.7 | 120 | 14 | 1.41 × 1.35 µm, 2.04 kΩ |
| A0 | 50 | 0.7 | 150 | 10 | 5.73 × 2.4 µm, 878 Ω |
| A2 | 65 | 0.7 | 160 | 16 | 5.73 × 2.0 µm, 737 Ω |

Against the chain start ("Earlier runs" below), two changes carry the rows and the rounds trim the filter.

- **A0's output stage.** On the chain start's step bench at ss, −40 °C, 1.08 V, A0's first-stage output fell to 64 mV at 100 ns, so its driver was off and the class-A load alone lifted the output, and the output common mode rose 160 mV. The half circuit of the model carries no common mode and did not see it. A0's output stage at 150 µA a side took the peak time there from 150.4 to 119.2 ns. At 200 µA it gave 118.8 ns, with A0's gain at 2.0 it gave 115.4 ns, and A1's output stage at 180 µA left it at 150.6 ns. With A0 at 150 µA the model's peak time lies within 4 % of the bench's at every point.
- **Wide nulling resistors.** A2's nulling resistor was the largest noise source, 134.6 µVrms of 361.5 at ff, 85 °C, 1.32 V in the model, because the shortest res_xhigh_po_1p41 body that Magic's rules pass, 1.23 kΩ, lies well above the 720 Ω that puts A2's zero on its second pole. A res_xhigh_po_5p73 body reaches it. With A0's and A2's zeros on their second poles the bench's worst noise fell from 368.1 to 329.4 µVrms. In the signoff run at commit 9ccd186 A2's differential phase margin in its stage is 97.6° or more at the 27 points, but its common-mode loop's falls to 40.3°, under its 45° target, where the chain start had 47.0° or more (`narsize:ota_a2:cmfb_pm`). The search frees each nulling resistor as a share of that resistance, from 0.2 to 1.

We did not free the bias's temperature behaviour. The shaper takes its 10 µA reference at a port and has no reference cell of its own to shape, and the peak time's spread comes mostly from the res_xhigh_po drift, which stretches every RC by 36 % from 85 °C to −40 °C. We did not search the reference's order either, since its real 1 V step steers A0's pair whole (design review C3).

## Calibrated rounds

A round searches with the model corrected by the benches of its start, then runs the step, noise, supply and start-up benches on the schematic of the sizing found at the 27 points. `make round ROUND=N` runs one. The corrections are each point's own, the peak time, peak, noise and supply current by ratio and the residual by difference. At 1.08 V the search holds the peak between 0.90 and 0.95 V, each bound moved in by the peak's error that the last round measured.

The first start was the chain start with A0's output stage at 150 µA and the wide nulling resistors, benched at the 27 points. Each round ran on eight cores in a clone at the commit named, with the params that the round itself wrote, and only round 2's sizing is committed. The rounds' benches, and with them the corrections in `design/chain.calibration`, ran before narsize's run folders carried the kit's ngspice start-up lines.

| round | commit | step | starts | evaluations | search (min) | benches (min) | peak time (ns) | peak (V) | noise (µVrms) | supply (mA) | benches against the prediction |
|---|---|---|---|---|---|---|---|---|---|---|---|
| start | 4875bae | | | | | 1.4 | 92.8 to 119.4 | 0.975 to 0.997 | 245.2 to 329.4 | 1.304 to 1.988 | |
| 1 | 4875bae | 10 % | 1 | 204 | 13.5 | 5.4 | 95.8 to 121.2 | 0.915 to 0.931 | 243.3 to 326.5 | 1.300 to 1.988 | 9 of 54 past 1 %, peak time +3.4 % at ss, 85 °C, 1.08 V |
| 2 | fa5aeb1 | 5 % | 2 | 271 | 16 | 5.6 | 98.0 to 123.8 | 0.915 to 0.929 | 243.9 to 326.6 | 1.304 to 1.988 | within 1 %, the peak within 0.15 % |
| 3 | 2fd70b6 | 10 % | 2 | 513 | 41 | 7.0 | 96.4 to 122.0 | 0.920 to 0.946 | 249.6 to 334.0 | 1.331 to 2.036 | within 1 %, the peak within 0.50 % |

- Round 1 moved only the filter. Its simplex of 0.3 left every current and unit count rounded back onto the start's grid, so a round's simplex now opens to 1. A peak-time correction shifted by 3.4 %, so the step halved to 5 %.
- Round 2 agreed with its prediction within 1 % at every point, which ends the rounds. At 5 % no current can leave its 10 µA grid, so the round moved only the filter again. Over its last 20 evaluations the least cost stayed at 932.5.
- Round 3 was the last local round, with the rounds' full 10 % (`ROUND_STEP=0.1`). It met the drive, saturation and peak margins, but drew 2.036 mA at ff, 85 °C, 1.32 V, past the supply row. Its two starts ended at costs of 616.1 and 398.1.

We kept round 2, the best sizing that the rounds' benches confirmed. Its signoff run below misses the supply row at one point. The flow builds it from `design/chain.search`, with the corrections of its own benches in `design/chain.calibration`.

## Margins

The search's margins sit inside the specification's rows.

| check | margin | specification |
|---|---|---|
| peak time | 95 to 120 ns | 90 to 125 ns |
| peak of a real 1 V step at 1.2 and 1.32 V | 0.93 to 1.07 V | 0.9 to 1.1 V |
| peak of a real 1 V step at 1.08 V | 0.90 to 0.95 V, each bound moved in by the peak's measured error | 0.9 to 1.1 V |
| residual | at most 0.8 % | at most 1 % |
| supply current | at most 1.95 mA | at most 2.0 mA |
| every node from either rail | at least 50 mV | |
| VDS − VDSAT of each output device before the last stage | at least 50 mV | |
| output stage current over the step's drive | at least 1.5 | |
| A0's pair steering | at most 90 % | |
| each loop's phase margin | at least 60° | |

Round 2 misses five of them with its benches' corrections, which the case `search-flow-margins` lists and `narsize:miss:search-flow-margins` holds. The peak time runs to 123.8 ns at ss, −40 °C, 1.08 V, the supply to 1.987 mA at ff, 85 °C, 1.32 V, the peak at 1.2 V falls to 0.922 V, A1's drive ratio to 1.376 and A0's output saturation margin to 45.4 mV at ff, 85 °C, 1.08 V. `size -unmet` writes the sizing all the same, and the flow calls it so.

Three rounds show the margins out of reach together. The peak time's spread from ff, 85 °C, 1.32 V to ss, −40 °C, 1.08 V is 1.263 in round 2, the same as the margin's 120 / 95, so the window holds only a sizing centred in it to the nanosecond. Round 3 bought the drive and saturation margins with output current and went past 2.0 mA. The res_xhigh_po drift sets the spread, so a bias whose GBW tracks it, or a resistor of lower drift in the filter, would free the peak time's margin and with it the current.

## Figures at the 27 points

`signoff run signoff/frontend.toml` at commit 9ccd186 ran the shaper's benches on the schematic of round 2.

| row | specification | least | greatest | worst point | margin at the worst point |
|---|---|---|---|---|---|
| peak time (ns) | 90 to 125 | 97.8 | 123.6 | ss, −40 °C, 1.08 V | 1.4 ns |
| peak for a real 1 V step (V) | 0.9 to 1.1 | 0.913 | 0.928 | ff, 85 °C, 1.08 V | 13 mV |
| output noise (µVrms) | at most 350 | 245.2 | 323.9 | ff, 85 °C, 1.32 V | 26.1 µVrms |
| residual (%) | at most 1 | 0.036 | 0.537 | ss, −40 °C, 1.08 V | 0.46 point |
| supply current (mA) | at most 2.0 | 1.286 | 2.024 | ff, 85 °C, 1.32 V | 24 µA over, missed |

The chain model puts 319.7 µVrms at ff, 85 °C, 1.32 V, against the bench's 323.9.

| group | noise (µVrms) | largest sources |
|---|---|---|
| filter resistors | 174.4 | R2a 100.4, R1a 80.7, Rf0 79.6, R1b 71.6 |
| A2 | 172.6 | driver 104.1, sink 78.0, pair 77.6 |
| A0 | 140.7 | pair 90.0, sink 83.5, fold source 67.1 |
| nulling and sense resistors | 106.7 | A2's nulling resistor 105.4 |
| A1 | 104.1 | pair 65.7, sink 62.3, fold source 49.9 |

## Earlier runs

Three searches without the benches' corrections are on record. Each started from a hand-written start and ended over 2.0 mA at ff, 85 °C, 1.32 V, after 169, 141 and 45 evaluations at commits c301cac, 983858d and 35e4d19. Their start, `design/chain_start.search`, went through signoff at commit 5451291, where the benches found no operating point at seven of the 27 points, and at commit 524213b with the start-up clamp, where they found it at all 27. There it peaked at 0.970 to 1.070 V and drew at most 1.868 mA, but its peak time ran to 150.4 ns at ss, −40 °C, 1.08 V and its noise to 369.0 µVrms at ff, 85 °C, 1.32 V. A first calibrated round from it at commit cba4d40 ended with 58 of 857 checks past, as no 10 % step could bring 150 ns under 120 ns.
