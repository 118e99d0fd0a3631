# A2, the shaper's last amplifier

A2 is the third stage of the CR-RC² shaper, the lossy integrator with R1b = 14.25 kΩ, R2b = 25 kΩ and C2b = 2 pF, which drives the outputs and 0.4 pF on each. The reference calls this stage critical ("Dedicated front-end chip for BeamCal", section "Third stage design is critical"), and the plan's headroom at 1.08 V is tightest here. We sized it by hand from ngspice operating points at tt 27 °C, ss −40 °C and ff 85 °C. The sizes are in `design/ota_a2.params`, and both the schematic (`xschem/ota_a2.spice`) and the layout (`layout/ota_a2.tcl`) are generated from that file.

## Design

- A native nfet_03v3_nvt input pair at L = 0.5 µm, four fingers of 10 µm a side, in moderate inversion at about 25 µA each.
- A folded first stage. PMOS folding sources at L = 1 µm feed PMOS cascodes, which drive NMOS sinks at L = 2 µm.
- The cascode gate comes from a native replica of the pair. The replica's source follows the pair's common source, a res_xhigh_po segment lifts it by about 0.15 V to the fold-node level, and a PMOS diode matched to the cascodes sets the gate below that. The cascodes and this diode sit in their own n-wells, tied to their sources, so that body effect does not push the gate into the sink's triode region at ss, −40 °C.
- A second stage of nfet_01v8_lvt common-source drivers at L = 0.35 µm with PMOS loads at L = 1 µm.
- Miller compensation with five 10 × 10 µm cap_mim_m3_1 units a side and a res_xhigh_po_1p41 nulling resistor.
- A continuous-time CMFB. One 34 µm res_xhigh_po segment a side (about 250 kΩ, ten times R2b) and an 8 × 8 µm MIM unit sense the output common mode. A chain of shorter segments left floating nodes between bodies, on which ngspice found false operating points. A folded native error amplifier compares it with `vcm` and drives the first-stage sinks through a 1 : 3 mirror.
- All PMOS current sources are at L = 1 µm (design review m4), and every native stage is folded (design review R5).

| port | direction | function |
|---|---|---|
| `inp`, `inn` | in | differential input |
| `outp`, `outn` | out | differential output |
| `vcm` | in | common-mode reference, VDD/2 |
| `ibias` | in | 10 µA reference current, sunk by a diode-connected NMOS |
| `vdd`, `vss` | supply | supply and substrate |

## Layout

The cell is 107.8 × 122.2 µm inside a closed p-tap guard ring tied to `vss`. NMOS devices sit in the bottom row with the native devices in one island in its middle. The own-well PMOS cascodes are above them, then two rows of PMOS on the shared `vdd` well, and the MIM array with the resistors beside it on top. The input pair is common-centroid (A A B B B B A A) with a shorted dummy at each end, and the error pair is A B B A. Every port is labelled on metal 3 at the ring.

`bin/check_guard_ring` checks in Magic that the ring is closed, made of p-diffusion, local interconnect and metal 1, tied to `vss` and around every device. The planted fault `guard_ring_removed` in `signoff/frontend.toml` shows that the check fails without the ring.

## Operating point after extraction

The bench `a2_dc` (`benches/a2_dc.tcl`) runs an operating point of the extracted netlist with A2 in its shaper feedback (gain 1.755, C2b = 2 pF, 0.4 pF on each output, the 10 µA reference from `vdd`). It prints VDS − VDSAT of every device and the VDS of every native device, named by the two channel nets with the gate between them. Shorted dummies are left out. The figures below come from `signoff run signoff/frontend.toml` at commit cbf745b, from the runs `ss` (ss, −40 °C, 1.08 V) and `ff_temp_85_vdd_1.32` (ff, 85 °C, 1.32 V).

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
| tail | tail, ibias, vss | 0.430 | 0.735 |
| input pair | fp (fn), inp (inn), tail | 0.184 | 0.136 |
| folding source | fp (fn), pb, vdd | 0.220 | 0.067 |
| cascode | fp (fn), pc, o1p (o1n) | 0.097 | 0.507 |
| sink | o1p (o1n), cmc, vss | 0.525 | 0.345 |
| driver | outp (outn), o1p (o1n), vss | 0.484 | 0.595 |
| load | outp (outn), pb, vdd | 0.446 | 0.477 |
| error tail | etail, ibias, vss | 0.421 | 0.734 |
| error pair, sense | es, cms, etail | 0.165 | 0.108 |
| error pair, reference | er, vcm, etail | 0.140 | 0.130 |
| error folding source, sense | es, pb, vdd | 0.245 | 0.096 |
| error folding source, reference | er, pb, vdd | 0.268 | 0.077 |
| error cascode, sense | es, pc, cmc | 0.089 | 0.449 |
| error cascode, reference | er, pc, ed | 0.095 | 0.438 |
| error diode, sense | cmc, cmc, vss | 0.517 | 0.388 |
| error diode, reference | ed, ed, vss | 0.506 | 0.396 |

| native device | VDS at ss, −40 °C, 1.08 V (V) | VDS at ff, 85 °C, 1.32 V (V) |
|---|---|---|
| input pair | 0.227 | 0.199 |
| error pair, sense | 0.209 | 0.173 |
| error pair, reference | 0.186 | 0.192 |
| replica | 0.529 | 0.419 |

Every device is saturated at both corners. The smallest native VDS at ss, −40 °C, 1.08 V is 0.186 V, above the 0.1 V of design review R5. The cascode bias sink is the tightest device at ss, −40 °C with 4 mV. The folding sources are the tightest at ff, 85 °C with 67 mV.

## Power-up

The bench `a2_startup` ramps `vdd`, `vcm` and the reference current from zero over 10 µs with every node at 0 V, and reads each output 30 µs later. With the input pair off, the sense side of the error amplifier takes its whole folding current, and the 1 : 3 mirror lets each first-stage sink take about three times its nominal 15 µA, more than the 40 µA folding current. The first-stage outputs are therefore pulled low, the drivers turn off and the outputs rise to VCM. In the run at commit cbf745b the outputs came within 15 mV of VCM at all 27 points, the largest error being at ff, 85 °C, 1.08 V, where the CMFB's static error is largest.
