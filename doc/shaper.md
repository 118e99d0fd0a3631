# Shaper

The shaper is the CR-RC² filter of the plan's "Signal chain" around A0, A1 and A2, with one bias cell and the VCM divider. `xschem/generate.tcl` types it out from `design/filter.params` and the three amplifiers' params into `xschem/shaper.spice`, so it always holds the filter and the sizes that narsize last wrote. This note describes the circuit and its benches and gives the first sizing's figures on the schematic at the 27 points. The flow's sizing has its figures in "Chain sizing and its signoff run". The shaper has no layout yet, so signoff holds only the schematic to the specification's rows (items ROW/schematic).

## Circuit

Each stage is an inverting amplifier on either side of the differential signal. The side's summing node drives the amplifier's `inp` or `inn` pin, and the side's output is taken from the opposite output pin, so that the feedback is negative. Three inversions would make the chain inverting, so the last stage's side p output is the shaper's `outn`, and `outp − outn` follows `inp − inn`.

The shaper takes the stages in the order RC-CR-RC that the chain search chose ("Chain sizing and its signoff run"), so the step enters A1's integrator as a current and no amplifier sees its edge.

| stage | amplifier | input | feedback | gain |
|---|---|---|---|---|
| first integrator | A1 | R1a, 14 segments (22.0 kΩ) | C2a, 61 units (3.23 pF), beside R2a, 9 segments (14.2 kΩ) | 0.643 |
| CR high-pass | A0 | Cin, 157 units (8.32 pF) | Cf0, 58 units (3.07 pF), beside Rf0, 9 segments (14.2 kΩ) | 2.71 |
| last integrator | A2 | R1b, 4 segments (6.29 kΩ) | C2b, 62 units (3.29 pF), beside R2b, 8 segments (12.6 kΩ) | 2.00 |

A unit is a 5 × 5 µm cap_mim_m3_1 and a segment a 0.69 × 0.5 µm res_xhigh_po body, each an instance of its own. The values are at tt and 27 °C. Every capacitor has its top plate on the summing node, so that the bottom plate's parasitic loads a driven node. Each output carries 10 more units to vss. The three RC products are 45.8, 43.5 and 41.3 ns, and the amplifiers' share of each time constant adds to them.

The bias cell takes the 10 µA reference at `ibias` into an NMOS diode, copies it once into a PMOS diode and from there into each amplifier's `ibias` pin through a 20/1 µm PMOS source. Each amplifier keeps its own bias diode and its own native replica beside its input pair, where the replica tracks the pair's threshold. The cell builds no shared replica, because that would change A2's ports and its signed-off layout. VCM comes from two 0.35 × 10 µm res_xhigh_po bodies between the rails, about 73 kΩ each, which take 8 µA at 1.2 V. The reference, the cell's 40 µA and the divider all count in the supply row.

| port | use |
|---|---|
| `inp`, `inn` | differential input, into R1a, at VCM at rest. The rows hold for a low-impedance driver, since the source's resistance adds to R1a and lowers the gain by its share. |
| `outp`, `outn` | differential output, at VCM at rest |
| `ibias` | 10 µA reference current, sunk by the bias cell's diode |
| `vdd`, `vss` | supply, 1.2 V nominal |

## Benches

Every shaper bench is a signoff command bench that passes `$SIGNOFF_NETLIST` through the resistor model, so every res_xhigh_po body, the amplifiers' nulling and sensing resistors and the divider included, carries its thermal noise and its card's drift at the point's temperature. The bench feeds the shaper from an ideal supply and an ideal 10 µA reference, and loads each output with 0.4 pF. Every ngspice run that narsize starts carries the kit's ngspice start-up lines, which set the compatibility mode that the kit's models are written for. Runs that this note names before commit cf8fb66 went without them.

| bench | stimulus | figures |
|---|---|---|
| `step` | a 1 V differential step about VDD/2 with 1 ns edges, 20 ns after the bench starts at its operating point | `peak_v`, `peaking_ns` from the edge's middle to the differential peak, `residual_pct` 554 ns after the edge's middle, `headroom_mv`, the least distance of any shaper node from the nearer rail after the edge, with the node named |
| `noise` | none, inputs at VDD/2 | `noise_uv`, differential output noise from 1 kHz to 1 GHz |
| `supply` | none, inputs at VDD/2 | `idd_ma`, the current from vdd, reference included |
| `shaper_startup` | VDD and the reference ramp from zero in 10 µs with every node discharged, once symmetric and once with `inp` held 50 mV above `inn` until the ramp ends. Then each amplifier's outputs in turn are held at vss (symmetric case, 100 Ω) or at vdd (asymmetric case, 1 Ω) for 1 µs | the distance from VCM of each stage's outputs 30 µs after the ramp, `output_error_mv` for the shaper's and `a0_error_mv`, `a1_error_mv` for the first two stages, and `kick_error_mv`, the farthest any stage output lies from VCM 30 µs after a kick's release |

The kit's res_xhigh_po body is a resistance that depends on its own voltage, and it turns negative a few volts across a short segment. ngspice's operating point therefore finds, from point to point and method to method, solutions with nodes tens of volts outside the supply or with the outputs at a rail. We hold every operating point to the state that the shaper reaches after the start-up ramp.

- Each of the step, noise and supply benches first ramps the supply and the reference from zero in 2 µs, lets the shaper settle for 8 µs and writes the node voltages. In runs outside the benches on the schematic of commit 69cdf4d, at tt, 27 °C, 1.2 V, ss, −40 °C, 1.08 and 1.32 V and ff, 85 °C, 1.32 V, this state agreed at every shaper node to the printed digits with the one after the start-up bench's 10 µs ramp and 30 µs. The state must have its output common mode within 0.1 V of VCM and every shaper node inside the supply by 50 mV.
- The bench then solves the operating point by source stepping, by gmin stepping, or by Newton alone from the power-up state with both steppings off, so that it cannot fall back to gmin stepping unseen, in that order, and takes the first whose every node lies within 5 mV of the power-up state with a positive supply current. The bench prints which way it took, and if none is left the point fails.
- A bench whose analysis is a transient has a fourth way, the transient's own operating point with every node held at the power-up state by `.ic`. ngspice holds the nodes only while it solves that operating point, so the solve has only the devices' inner nodes to find, and the bench reads every node again 10 ns after they are let go. A noise analysis always solves its own operating point from scratch, so the noise bench cannot take this way.
- The shaper's benches hold their sources at the power-up's final levels until the first edge, so each operating point must also draw the power-up's supply current within 1 %, and vdd, inp and inn get a `.nodeset` like every other node. Without those three, Newton from the chain start's power-up state at ss, −40 °C, 1.2 V ended at −4.94 mA. Operating points that agree with the power-up state to 0.3 mV at every node that ngspice writes can still differ in the devices' inner nodes, which it does not write. In probes of the chain start's decks at ss and tt, −40 °C, 1.2 V, with the ways' options varied one at a time, such solutions drew from 0.1 to 0.94 % more or less than the power-up, whence the 1 % bound. A refusal on the supply current alone is named the solver's. In the signoff run at commit ebb8cae, 208 of the 219 operating points of the shaper's and A2's benches came by source stepping, 6 by gmin stepping and 5 by Newton from the power-up state.
- A fresh noise analysis solves its operating point as a fresh `op` does, so each analysis runs in a fresh circuit with the options of the way that was taken. A transient solves its own operating point another way, so the step bench also holds every node at the edge to the power-up state within 5 mV. In the run at commit b651dea, at ss, −40 °C, 1.32 V, the transient's own solution missed it after a checked `op` in the same circuit, and the bench read an 8 µV peak.
- A transient started from the power-up state with `uic` is no way round, since ngspice writes no voltage for the devices' inner body nodes and starts them at 0 V. The step bench of commit f26328c did that, and its peak came out 3.4 % high at tt, 27 °C, 1.2 V and 26 % low at ss, −40 °C, 1.32 V.

## One operating point

A first stage of this topology has a second DC state where its sinks cannot take the whole current of its folding sources. With both outputs near vss the output common mode sense pulls the CMFB to full correction. If the input pair is starved at the same time, the folding current goes into `o1`, the drivers stay fully on and the outputs stay low. A0 takes its input common mode from its own outputs through Rf0, since Cin blocks DC, so a starved A0 stays starved.

The start-up bench shows it. We hold each amplifier's outputs at a rail for 1 µs after the start-up and read every stage output 30 µs after the release. On the schematic of commit 5451291, the chain start, with the start-up bench of commit 3950028 at ss, −40 °C, 1.08 V, A0's low kick left its outputs in the low state, 533.5 mV from VCM, while the other five kicks came back within 5.1 mV.

### The sink rule, and why we did not take it

The rule would be that at full CMFB correction with the pair cut off each first stage's sinks take its whole folding current with 15 % to spare. We ran ngspice operating points of A0's schematic of commit 12f00ef outside the benches, with the tail's gate at vss, both outputs held at vss and both `o1` nodes held at VDD/2. The sinks took 25.3 to 37.4 µA against 29.4 to 37.7 µA from the folding sources at the 27 points, so the rule fails everywhere. At ss, −40 °C, 1.08 V the sinks took 28.9 µA against 33.1 µA.

The error amplifier sets the limit. Its tail takes 20 µA and each of its folding sources gives 15 µA, so at full steering the sense side still carries the tail's excess over the reference side's source, and the sink mirror's diode gets 8.7 µA at ss, −40 °C, 1.08 V against 5 µA at balance. The sinks' full-correction current is therefore at most about twice their 15 µA balance current, while the rule needs about three times it (1.15 times the 40 µA folding current). Raising the sink mirror to 5 : 1 with the error tail widened to keep the balance left the spare at −5.6 % at ff, 27 °C, 1.08 V in the same runs. Meeting the rule with the sinks alone needs a cascode current of about 2.25 times the pair's, about 0.6 mA more for the three amplifiers, with the sinks' and folding sources' noise growing with their current. The noise rows are already the binding ones, so we took the clamp.

### The start-up clamp

Each amplifier has four more devices, which are off at the operating point.

| device | size (µm) | nets | role |
|---|---|---|---|
| `start_sense` | nfet_01v8_lvt 16/0.5, two fingers | `start`, `cms`, `vss` | holds `start` at vss while the output common mode stands near VCM |
| `start_source` | pfet_01v8_lvt 2/2 | `start`, `pb`, `vdd` | lifts `start` with about 0.5 µA when the sense device is off |
| `start_clamp_p`, `start_clamp_n` | nfet_01v8_lvt 2/8 | `o1p` or `o1n`, `start`, `vss` | pull the first-stage outputs down, so the drivers turn off and the loads lift the outputs |

The sense device's gate draws no current, so the common-mode sense is not loaded. In trial runs of the start-up bench while we sized the clamp, a 2/0.5 µm clamp released the outputs hard enough that ngspice's transient after a kick ended with nodes well outside the supply at tt, 85 °C, 1.32 V, and a 2/4 µm clamp did the same at tt, −40 °C, 1.08 V. Without a clamp the first sizing came back from every kick at both points. The weaker 2/8 µm clamp still takes A0 out of the chain start's low state at ss, −40 °C, 1.08 V. In the signoff runs the DC-margin figure of A2 and the step's headroom leave out the detector's node, which rests at a rail.

### How the benches tell the states apart

The supply bench also solves the operating point by Newton alone, gmin and source stepping off, from the power-up state with every stage output set to vss, as a chain sitting in the low state would start. It must reach the power-up state or fail to converge. `second_state` is 1 where it ends at another state inside the supply, and the design's stretch row `shaper_one_state` holds it at 0 at the 27 points. Every refused operating point is named by its kind. One with a negative supply current or a node more than 50 mV outside the supply is the solver's. One inside the supply but more than 5 mV from the power-up state is a second state of the circuit. The detector's node is not held to the power-up state, since it rests a few mV over vss and a clamp that acts shows in `o1p` and `o1n`. The tcltest case `bench-same-operating-point` solves the step, noise and supply benches' operating points at ff, −40 °C, 1.08 V, where the chain start's step and supply benches once disagreed, and holds them within 5 mV of each other at every shaper node. On the chain start's schematic without the clamp at ss, −40 °C, 1.08 V all three ways of the supply bench found `outp` at 6.8 mV, a second state, with the supply bench of commit 79ebd53.

### The clamp on the benches

In the signoff run at commit 3950028 the first sizing came back within 1.74 mV of VCM after every kick at the 27 points, and the start-up rows held as before. The clamp moved the real step's peak at tt, 27 °C, 1.2 V from 0.4430 to 0.4444 V and the noise there from 391.01 to 391.03 µVrms.

We ran the chain start with the clamp through `signoff run` once outside CI, with the design folder of commit 5451291 and the start-up groups added to each amplifier. At commit 3950028 the step bench refused two points. At tt, 27 °C, 1.32 V the transient's own operating point put `outp` at 2.1 V, the solver's, and at tt, −40 °C, 1.32 V the only difference was the detector's node, which the benches no longer hold to the power-up state. At commit 524213b, with the transient way, the supply-current bound and the `.nodeset` on the driven nets, the step, noise and supply benches found their operating point at all 27 points. The step bench took the transient way at tt, 27 °C, 1.32 V, tt, −40 °C, 1.32 V and ss, −40 °C, 1.32 V, and every accepted operating point drew within −0.63 to +0.48 % of its power-up's supply current. The kick row held within 5.68 mV and `shaper_one_state` at 0 at the 27 points. The noise came to 281.1 to 369.0 µVrms, over 350 µVrms at 9 points, and the peak time to 94.6 to 150.4 ns, outside 90 to 125 ns at 5.

## Figures of the first sizing

The figures below come from `signoff run signoff/frontend.toml` at commit ebb8cae, on the first sizing's schematic with the kit's models at nominal passives. On the flow's sizing the schematic meets the peak time, peak, noise and residual rows and misses the supply row at ff, 85 °C, 1.32 V ("Chain sizing and its signoff run"), and "Figures of the shaper at the PVT points" gives its every point.

| row | limit | least | greatest | points outside | worst point |
|---|---|---|---|---|---|
| peak for a real 1 V step (V) | 0.9 to 1.1 | 0.369 | 0.507 | 27 | ss, −40 °C, 1.08 V |
| peaking time (ns) | 90 to 125 | 120.8 | 156.4 | 24 | ss, −40 °C, 1.08 V |
| residual (%) | at most 1 | 0.40 | 1.37 | 5 | ss, −40 °C, 1.08 V |
| output noise, 1 kHz to 1 GHz (µVrms) | at most 350 | 328.0 | 434.4 | 21 | ff, 85 °C, 1.32 V |
| supply current, reference included (mA) | at most 2.0 | 0.753 | 1.119 | 0 | ff, 85 °C, 1.32 V |
| output noise, stretch row (µVrms) | at most 244 | 328.0 | 434.4 | 27 | ff, 85 °C, 1.32 V |
| start-up, each output's distance from VCM (mV) | at most 25 | 0.08 | 1.73 | 0 | ff, 27 °C, 1.32 V |
| least distance of a node from a rail during the step (mV) | at least 50 | 29.1 | 29.1 | 1 | ss, −40 °C, 1.08 V |

The start-up row holds A0's and A1's outputs too, each within 1.73 mV of VCM at every point, and the asymmetric case ends where the symmetric one does. Only the supply row and the start-up rows are met. The shaper peaks late and low everywhere, and the noise row fails at 21 of the 27 points.

### Beside the review's assembly

The review assembled the chain from the same params at tt, 1.2 V, with an ideal reference and VCM from its bench. Our benches feed the shaper's own bias cell and divider, and carry the body noise and drift of every resistor. The two agree on the diagnosis.

| figure at tt, 1.2 V | review, −40 °C | ours, −40 °C | review, 27 °C | ours, 27 °C | review, 85 °C | ours, 85 °C |
|---|---|---|---|---|---|---|
| peak for a real 1 V step (V) | 0.471 | 0.444 | 0.439 | 0.443 | 0.392 | 0.415 |
| its peaking time (ns) | 140 | 143.8 | 133.6 | 132.8 | 130.5 | 126.6 |
| peak for a small step scaled to 1 V (V) | 0.771 | not measured | 0.700 | not measured | 0.619 | not measured |
| noise, 1 kHz to 1 GHz (µVrms) | | 345.9 | 360 | 391.0 | 398, 426 with the amplifiers' bodies | 425.7 |
| supply (mA) | | 0.880 | 0.95 | 0.959 | | 1.012 |

Our noise at 85 °C is the review's figure with the amplifiers' resistor bodies, which our benches always include. At 27 °C we read 391 µVrms against the review's 360, which had the amplifiers' bodies noiseless. The step bench runs only the real 1 V step, so the small-step peak has no figure here.

### What the figures say

- A0 cannot follow the step that Cin puts on its summing node. At 13 of the 27 points A0's summing node is the node that comes nearest a rail during the step (180 mV from vss at tt, 27 °C, 1.2 V), and at 11 more it is A0's Miller zero node. The real step peaks at 0.44 V at tt, 27 °C, 1.2 V, where the filter around ideal amplifiers peaks at 0.94 V.
- The peaking time falls with temperature and with supply, from 156.4 ns at ss, −40 °C, 1.08 V to 120.8 ns at ff, 85 °C, 1.32 V. The filter alone peaks at 72 ns, so the amplifiers' share of the time constants and A0's slewing together delay the peak past the window at 24 points.
- The residual exceeds 1 % only at −40 °C and 1.08 or 1.2 V, where the time constants are longest.
- The noise rises with temperature, from 328 µVrms at ss, −40 °C to 434 µVrms at ff, 85 °C. The filter's resistors alone give 216 and 236 µVrms at 27 and 85 °C, so the amplifiers and their resistor bodies add about 355 µVrms at tt, 85 °C, 1.2 V against the 253 µVrms that the budget leaves them.
- At ss, −40 °C, 1.08 V the node nearest a rail during the step is A0's cascode bias `xa0.pc`, 29 mV over vss. It sits at 110 mV at rest, so the cascode bias of A0 has little room at the slow, cold corner even before the step.

## Checks of the benches

Each figure that signoff reads from these benches is compared once with narsize's own model or with a second measurement.

| check | bench | compared with | agreement |
|---|---|---|---|
| peaking time at tt, 27 °C | step, on the filter around ideal amplifiers | narsize's filter figures for the same counts | 71.80 against 72.01 ns, within 1 % |
| peak for a 1 V step | the same | the same | 0.9436 against 0.9430 V, within 1 % |
| residual | the same | the same | 0.009 against 0.009 %, within 0.05 point |
| noise at 27 and 85 °C | noise, the filter's passives alone | narsize's resistor-noise sum | 216.0 against 216.1 and 236.0 against 236.1 µVrms, within 5 % |
| supply at tt, 27 °C, 1.2 V | supply, the shaper | the sum of the 31 vdd branches of its operating point, the reference and the divider's top body | 0.9592 against 0.9593 mA, within 2 % |

The tests are in `tests/filter_bench.test` and `tests/bench.test`, and the figures are those that the suites printed in a clean-clone CI run of commit 5a20381. The residual comparison is weak, since the ideal-amplifier filter has almost no residual at 554 ns.

## A2 in its stage

A2's layout is unchanged, and the same signoff run passes its drc, lvs and pex. Its benches now take their stage from `design/filter.params` through the resistor model, so the figures in "Figures of A2 at the PVT points" moved. The open-loop gain is measured with R2b's load and falls to 61.0 dB at tt, 27 °C, 1.2 V, and A2's own noise counts its nulling resistors' bodies.
