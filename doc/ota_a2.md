# A2, the shaper's last amplifier

A2 is the last stage of the CR-RC² shaper, the lossy integrator that drives the outputs and 0.4 pF on each. In the chain search's sizing that the flow builds (`design/filter.params`) its stage has R1b = 6.29 kΩ, R2b = 12.6 kΩ and C2b = 3.29 pF, a gain of 2.00, and each output carries 10 more MIM units. The reference calls this stage critical ("Dedicated front-end chip for BeamCal", section "Third stage design is critical"), and the headroom at 1.08 V is tightest here. `bin/narsize size` writes A2's sizes to `design/ota_a2.params` (see the sizing note), and both the schematic (`xschem/ota_a2.spice`) and the layout (`layout/ota_a2.tcl`) are generated from that file.

The design below and the figures from "Layout" to "Figures at the 27 points" are those of the first sizing's A2, which ran its pair at 25 µA and its output stage at 120 µA a side. The chain search's A2 runs its pair at 65 µA and its output stage at 160 µA a side, with 16 Miller units and a 5.73 × 2.0 µm res_xhigh_po_5p73 nulling resistor of 737 Ω, and its figures are in "Figures of A2 at the PVT points" at commit 9ccd186 and in "Chain sizing and its signoff run".

We first sized A2 by hand from ngspice operating points, for a stage of R1b = 14.25 kΩ, R2b = 25 kΩ and C2b = 2 pF, with five Miller units a side, in a 107.8 × 122.2 µm cell. The sections "Checks by hand" and "Output noise" keep that A2's figures with the runs that made them. Everything else in this note is narsize's A2.

## Design

- A native nfet_03v3_nvt input pair at L = 0.5 µm, four fingers of 10 µm a side, in moderate inversion at 25 µA each.
- A folded first stage. PMOS folding sources at L = 1 µm feed 60 µm PMOS cascodes, which drive NMOS sinks at L = 2 µm.
- The cascode gate comes from a native replica of the pair. The replica's source follows the pair's common source, a res_xhigh_po segment lifts it by about 0.15 V to the fold-node level, and a PMOS diode matched to the cascodes sets the gate below that. The cascodes and this diode sit in their own n-wells, tied to their sources, so that body effect does not push the gate into the sink's triode region at ss, −40 °C.
- A second stage of 120 µm nfet_01v8_lvt common-source drivers at L = 0.35 µm with 240 µm PMOS loads at L = 1 µm, at 120 µA a side.
- Miller compensation with six 10 × 10 µm cap_mim_m3_1 units a side and a 0.9 µm res_xhigh_po_1p41 nulling resistor.
- A continuous-time CMFB. One 34 µm res_xhigh_po segment a side (about 250 kΩ, sixteen times R2b) and an 8 × 8 µm MIM unit sense the output common mode. A chain of shorter segments left floating nodes between bodies, on which ngspice found false operating points. A folded native error amplifier compares it with `vcm` and drives the first-stage sinks through a 1 : 3 mirror.
- A start-up clamp, off at the operating point. A 16/0.5 µm sense device with its gate on the output common mode holds the node `start` at vss against a 0.5 µA PMOS source, and where the outputs sit near vss `start` rises and two 2/8 µm devices pull `o1p` and `o1n` down ("Shaper", section "One operating point").
- All PMOS current sources are at L = 1 µm (design review m4), and every native stage is folded (design review R5).

| port | direction | function |
|---|---|---|
| `inp`, `inn` | in | differential input |
| `outp`, `outn` | out | differential output |
| `vcm` | in | common-mode reference, VDD/2 |
| `ibias` | in | 10 µA reference current, sunk by a diode-connected NMOS |
| `vdd`, `vss` | supply | supply and substrate |

## Layout

The cell is 156.2 × 137.4 µm inside a closed p-tap guard ring tied to `vss`, as `make layout` printed it at commit 3950028. NMOS devices sit in the bottom row with the native devices in one island in its middle, and the start-up clamp's three NMOS devices in a short row above it. The own-well PMOS cascodes are above them, then two rows of PMOS on the shared `vdd` well, and the MIM array with the resistors beside it on top. The input pair is common-centroid (A A B B B B A A) with a shorted dummy at each end, and the error pair is A B B A. Every port is labelled on metal 3 at the ring.

`bin/check_guard_ring` checks in Magic that the ring is closed, made of p-diffusion, local interconnect and metal 1, tied to `vss` and around every device. The planted fault `guard_ring_removed` in `signoff/frontend.toml` shows that the check fails without the ring.

## Operating point after extraction

The bench `a2_dc` (`benches/a2_dc.tcl`) runs an operating point of the extracted netlist with A2 in a shaper feedback, 0.4 pF on each output and the 10 µA reference from `vdd`. It prints VDS − VDSAT of every device and the VDS of every native device, named by the two channel nets with the gate between them. Shorted dummies are left out. The figures below come from `signoff run signoff/frontend.toml` at commit f9c7b94, when the bench still placed A2 in the hand-sized stage's network (gain 1.755, R2b = 25 kΩ, C2b = 2 pF), from the runs `ss` (ss, −40 °C, 1.08 V) and `ff_temp_85_vdd_1.32` (ff, 85 °C, 1.32 V).

| device | channel, gate | VDS − VDSAT at ss, −40 °C, 1.08 V (V) | VDS − VDSAT at ff, 85 °C, 1.32 V (V) |
|---|---|---|---|
| reference diode | ibias, ibias, vss | 0.557 | 0.411 |
| PMOS bias sink | pb, ibias, vss | 0.218 | 0.770 |
| PMOS bias diode | pb, pb, vdd | 0.659 | 0.231 |
| replica | sr, vcm, vdd | 0.488 | 0.360 |
| replica sink | sr, ibias, vss | 0.449 | 0.754 |
| replica source | fb, pb, vdd | 0.268 | 0.081 |
| cascode bias diode | fb, pc, pc | 0.558 | 0.109 |
| cascode bias sink | pc, ibias, vss | 0.004 | 0.718 |
| tail | tail, ibias, vss | 0.427 | 0.729 |
| input pair | fp (fn), inp (inn), tail | 0.168 | 0.117 |
| folding source | fp (fn), pb, vdd | 0.238 | 0.092 |
| cascode | fp (fn), pc, o1p (o1n) | 0.086 | 0.494 |
| sink | o1p (o1n), cmc, vss | 0.523 | 0.342 |
| driver | outp (outn), o1p (o1n), vss | 0.483 | 0.590 |
| load | outp (outn), pb, vdd | 0.447 | 0.483 |
| error tail | etail, ibias, vss | 0.421 | 0.732 |
| error pair, sense | es, cms, etail | 0.168 | 0.116 |
| error pair, reference | er, vcm, etail | 0.138 | 0.127 |
| error folding source, sense | es, pb, vdd | 0.243 | 0.092 |
| error folding source, reference | er, pb, vdd | 0.271 | 0.081 |
| error cascode, sense | es, pc, cmc | 0.088 | 0.446 |
| error cascode, reference | er, pc, ed | 0.095 | 0.441 |
| error diode, sense | cmc, cmc, vss | 0.518 | 0.390 |
| error diode, reference | ed, ed, vss | 0.505 | 0.394 |

| native device | VDS at ss, −40 °C, 1.08 V (V) | VDS at ff, 85 °C, 1.32 V (V) |
|---|---|---|
| input pair | 0.212 | 0.180 |
| error pair, sense | 0.211 | 0.179 |
| error pair, reference | 0.184 | 0.190 |
| replica | 0.529 | 0.419 |

Every device is saturated at both corners. The smallest native VDS at ss, −40 °C, 1.08 V is 0.184 V, above the 0.1 V of design review R5. The cascode bias sink is the tightest device at ss, −40 °C with 4 mV. The replica source and the reference side's error folding source are the tightest at ff, 85 °C with 81 mV.

## Power-up

The bench `a2_startup` ramps `vdd`, `vcm` and the reference current from zero over 10 µs with every node at 0 V, and reads each output 30 µs later. We first took it that with the outputs low the error amplifier would steer its whole folding current into the 1 : 3 sink mirror, so that each sink could take three times its nominal 15 µA. It cannot, since the error tail's 20 µA exceeds the reference side's 15 µA source, and operating points of the first stage with its pair cut off gave the sinks less than the folding current at every point. The start-up clamp now pulls the first-stage outputs low instead, the drivers turn off and the outputs rise to VCM ("Shaper", section "One operating point"). In the run at commit f9c7b94 the outputs came within 8.6 mV of VCM at all 27 points, the largest error being at ss, −40 °C, 1.08 V.

## Figures at the 27 points

Seven benches run A2's extracted netlist in its own stage of the shaper at tt, ss and ff, each at 1.08, 1.2 and 1.32 V and at −40, 27 and 85 °C. The swing bench runs only at its two points, ss, −40 °C and ff, 85 °C at 1.08 V. The stage is the one that narsize designs, R1b, R2b and C2b as the filter's unit arrays from `design/filter.params`, with 0.4 pF on each output, and every bench passes its netlist through the resistor model, so A2's nulling and sensing resistors carry their noise and drift. Their targets are stretch rows of `signoff/frontend.toml` with `cell = "ota_a2"`, which signoff prints and which gate nothing. "Figures of A2 at the PVT points" holds one table a figure with the 27 points as rows and the worst point marked, written by `bin/narsize report` from the run folders and the verdicts of `signoff run signoff/frontend.toml` at commit ebb8cae.

The worst points of that run are below, beside those of the run at commit f9c7b94, whose benches put A2 in an ideal stage of 14.25 kΩ, 25 kΩ and 2 pF with noiseless resistors.

| figure | bench | target | ideal stage, worst | at | the filter's stage, worst | at |
|---|---|---|---|---|---|---|
| open-loop gain | `a2_ac` | at least 60 dB | 61.9 dB | ff, 1.08 V, 85 °C | 55.4 dB, a miss at 12 points | ff, 1.08 V, 85 °C |
| GBW | `a2_ac` | 36 to 44 MHz at tt, 1.2 V, 27 °C | 37.2 MHz | tt, 1.2 V, 27 °C | 35.9 MHz, a miss | tt, 1.2 V, 27 °C |
| phase margin in the shaper stage | `a2_loop` | at least 60° | 98.1° | ss, 1.32 V, 85 °C | 97.2° | ss, 1.32 V, 85 °C |
| CMFB phase margin | `a2_loop` | at least 45° | 55.5° | ss, 1.32 V, −40 °C | 53.3° | ss, 1.2 V, 27 °C |
| gain loss at 0.95 V differential output | `a2_swing` | at most 2 % | 0.54 % | ff, 1.08 V, 85 °C | 0.59 % | ff, 1.08 V, 85 °C |
| supply current, reference included | `a2_supply` | at most 0.6 mA | 0.420 mA | ff, 1.32 V, 85 °C | 0.421 mA | ff, 1.32 V, 85 °C |
| output noise, 1 kHz to 1 GHz | `a2_noise` | at most 146 µVrms | 249.9 µVrms, a miss at all 27 points | ff, 1.32 V, 85 °C | 272.4 µVrms, a miss at all 27 points | ff, 1.32 V, 85 °C |
| smallest VDS − VDSAT | `a2_dc` | at least 0 V | 4 mV | ss, 1.08 V, −40 °C | 19 mV | ss, 1.08 V, −40 °C |
| smallest native VDS | `a2_dc` | at least 0.1 V at ss, 1.08 V, −40 °C | 0.184 V | ss, 1.08 V, −40 °C | 0.196 V | ss, 1.08 V, −40 °C |
| output distance from VCM after power-up | `a2_startup` | at most 25 mV | 8.6 mV | ss, 1.08 V, −40 °C | 8.2 mV | ss, 1.08 V, −40 °C |

The gain falls because R2b's 15.7 kΩ now loads the output, where the inductors of the earlier bench left it open. The noise rises because the two 1.24 kΩ nulling resistors now carry their body noise. The `a2_noise` deck of commit 4dfc9aa, run once at tt, 27 °C, 1.2 V with the two resistors' noise sources removed and not committed, read 219 µVrms against 253 µVrms with them.

The benches work as follows.

- `a2_ac` opens the loop at DC with 1 GH inductors between each summing node and A2's input pin and holds the summing nodes at AC ground with 1 F, so that R2b, C2b and 0.4 pF load each output as in the closed stage. The open-loop gain is read at 10 Hz and the GBW where it falls through 0 dB. Driving the closed stage through R1b gives the same gain at 10 Hz, but there C2b carries the input into the output, and the ratio flattens near 0 dB above some tens of MHz.
- `a2_loop` breaks the differential loop at the outputs with Middlebrook's voltage and current injection. The CMFB loop is cut at the gate of the error amplifier's sense side, with a series source inside A2, so that `vcm`, which also sets the cascode replica, stays still. A double injection at the same point, in a deck run once at commit 4dfc9aa and not committed, read 52.99° against this bench's 55.50° at tt, 27 °C, 1.2 V.
- `a2_swing` ramps the differential input slowly in a transient, because a DC sweep from clipped outputs landed on false solutions.
- `a2_startup` runs a symmetric case and one where the p side's drive is held 50 mV above vcm until the ramp ends.
- `a2_noise` keeps the stage's own R1b and R2b noiseless, since their noise is the filter's, and lets A2's inner bodies carry theirs.
- Every bench holds its operating point to the state that A2 reaches after a 2 µs supply ramp and 8 µs of settling. It solves the operating point by source stepping, by gmin stepping or by Newton from that state, and takes the first that lies within 5 mV of it at every node, as the shaper's benches do. The shaper's note, "Shaper", section "Benches", gives the reason.

## Checks by hand

Each kind of figure above that comes from the project's own benches is compared here, at tt, 27 °C, 1.2 V, with a hand calculation from the operating point that `a2_dc` writes to its run folder. The numbers are from the run at commit c17aab8. MIM and resistor values are ngspice's for one body at tt (0.206 pF for a 10 × 10 µm unit, 1229 Ω for the 1.41 × 0.8 µm nulling resistor, 18.2 kΩ for the 0.35 × 2.5 µm shift resistor).

| figure | hand calculation | hand | simulated |
|---|---|---|---|
| supply current | mirror ratios from the 10 µA reference: 10 + 10 + 20 + 2 · 40 + 2 · 15 + 2 · 80 + 5 µA | 315 µA | 308.8 µA |
| GBW | gm1 · k / (2π Cc), with gm1 = 0.541 mS, Cc = 1.03 pF and k = gm,casc / (gm,casc + gds,pair + gds,fold) = 0.158 / (0.158 + 0.101 + 0.019) = 0.568 | 47.5 MHz | 40.1 MHz |
| phase margin | 90° + 7.9° (phase of the feedback factor at the 39.3 MHz crossing) − atan(39.3 / 75.1) + atan(39.3 / 243), with p2 = gm2 Cc / (2π (C1 C2 + Cc (C1 + C2))), gm2 = 1.688 mS, C1 = 0.26 pF, C2 = 2.65 pF, and the zero at 1 / (2π Cc (Rz − 1/gm2)) | 79.5° | 90.0° |
| native pair VDS | shift current times shift resistor, 8.90 µA · 18.2 kΩ, plus the cascode's VSG over the diode's in weak inversion, n UT ln(0.267 / 0.164) | 0.180 V | 0.214 V |
| input-referred noise at 1 MHz | 2 · 4kT (gm1 + gm,fold + gm,sink / k²) / gm1² with γ = 1, gm,fold = 0.419 mS, gm,sink = 0.154 mS, and the 10 kHz figure scaled as 1/f for flicker | 14.3 nV/√Hz | 15.5 nV/√Hz |

All five agree within 20 %, close enough to catch a factor of 2 or a wrong sign. The factor k is the first-stage design's main weakness. The native pair sits at a VDS of about 0.2 V, where its own gds is 0.1 mS, and the body-tied cascodes carry only 11 µA, so 43 % of the signal current is lost at the fold node. The same division raises the sinks' share of the noise by 1/k².

## Output noise

A2's output noise in its feedback misses the 146 µVrms that we take as its share of the noise budget, at all 27 points. The run at commit c17aab8 gives 237 µVrms at tt, 85 °C, 1.2 V, of which 116 µVrms lies below 10 MHz and 172 µVrms below 100 MHz. Almost half of the noise power therefore lies above 100 MHz, beyond the loop's 39 MHz crossing, where the drivers' and loads' noise currents see the output node with its 2.4 pF. We made three attempts, none of which reached the target.

| attempt | change | run | output noise | outcome |
|---|---|---|---|---|
| 1 | sinks at L = 4 µm and the nulling resistor at 0.4 µm | `signoff run` on the sources of commit 0db7437 with the two changes, not committed | 164.5 to 221.7 µVrms over the 27 points, against 173.9 to 240.8 | rejected: the CMFB phase margin fell to 26° to 38° and the 0.4 µm resistor fails Magic's P+poly.1a |
| 2 | 1, 2 and 4 pF more on each output | ngspice .noise of the schematic in the `a2_noise` circuit at tt, 85 °C, 1.2 V, with plain capacitors | 207, 193 and 181 µVrms against 253 µVrms | not adopted: 10 to 40 more MIM units a side and less phase margin, still above target |
| 3 | drivers at L = 0.5 µm, same W/L | as in attempt 2 | 265 µVrms | worse, rejected |

The in-band part alone, 116 µVrms below 10 MHz, needs a first stage with less noise per unit gm1, which is the sizing of step 3 (pending under `narsize:ota_sizing`). The miss stays listed as `narsize:ota_a2:noise`.
