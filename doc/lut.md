# Device tables

Every sizing step of narsize reads per-corner tables of the three device types that the plan uses. `bin/narsize lut` (`make lut`) writes one ngspice deck for each device type, corner and temperature, runs them one single-threaded ngspice a deck and as many at once as there are cores, and writes the tables under `build/lut/`. It also draws the plots in this folder.

## Sweeps

| device | lengths (µm) | VGS or VSG (V) |
|---|---|---|
| nfet_01v8_lvt | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | 0 to 1.3 |
| pfet_01v8_lvt | 0.35, 0.5, 0.75, 1, 1.5, 2, 3, 4 | 0 to 1.3 |
| nfet_03v3_nvt | 0.5, 0.6, 0.7, 0.8, 0.9 | −0.4 to 1.3 |

- Every device is 5 µm wide with one finger. Widths are divided out, so the tables hold ID/W, gm/W, gds/W and Cgg/W.
- The gate is swept in 10 mV steps at |VDS| of 0.05, 0.15, 0.3, 0.6, 0.9 and 1.2 V and at |VSB| of 0, 0.2 and 0.4 V, at tt, ss and ff and at −40, 27 and 85 °C, on the kit's combined models.
- The native device is swept only over the kit's modelled 0.5 to 0.908 µm (design review m3), and the lvt devices from the specification's least length of 0.35 µm.
- A noise table holds, every 50 mV of the gate at |VDS| = 0.6 V and VSB = 0, the thermal-noise factor γ = S_id / (4kT gm) and the input-referred flicker noise at 10 kHz times the gate area, in V²·µm²/Hz. Both come from one .noise run a gate voltage over a 200 Hz band around 10 kHz, with each drain on a 1 mΩ noiseless resistor, and ngspice's split of each device's noise into its channel and flicker parts.

The look-up (`narsize::lut::look_up`) gives any column, ID/W, gm/ID, gm/gds, fT or a ratio of two columns at a length, VDS and VSB, and at a VGS, a current density or a gm/ID. It interpolates linearly with tcllib's math::interpolate along the gate sweep, on the logarithm of the current for a current density, and on the falling side of the gm/ID curve for a gm/ID, and then linearly between the swept lengths, supplies and body biases around the point. It refuses a length outside the device's modelled range, a corner or temperature that was not swept, and any point outside the swept ranges.

## Checks

`tests/lut_checks.test` compares the tables with direct ngspice operating points of single devices. The figures below are what it printed when run as `tclsh tests/lut_checks.test` at commit a5963f2, on tables built at commit 2434154.

The plan's headroom table (section "Headroom at 1.08 V") at 0.5 µA/µm for lvt devices at L = 0.35 µm and 1 µA/µm for the native device at L = 0.5 µm, |VDS| = 0.15 V. The direct run forces the current through a high-gain loop on the gate. The limit is 10 mV between the table and the direct run.

| device | corner | plan (V) | table (V) | direct (V) |
|---|---|---|---|---|
| nfet_01v8_lvt VGS | ss, −40 °C | 0.584 | 0.5888 | 0.5888 |
| nfet_01v8_lvt VGS | ff, 85 °C | 0.446 | 0.4496 | 0.4496 |
| pfet_01v8_lvt VSG | ss, −40 °C | 0.620 | 0.6167 | 0.6166 |
| pfet_01v8_lvt VSG | ff, 85 °C | 0.185 | 0.1794 | 0.1794 |
| nfet_03v3_nvt VGS | ss, −40 °C | −0.012 | −0.0080 | −0.0080 |
| nfet_03v3_nvt VGS | ff, 85 °C | −0.241 | −0.2357 | −0.2357 |

The tables agree with the direct runs within 0.1 mV and with the plan's figures within 6 mV.

At one swept point of each device at tt, 27 °C, |VDS| = 0.6 V and L = 0.5 µm, the limit is 2 %.

| device, VGS | gm/ID table / direct (S/A) | gm/gds table / direct | fT table / direct (GHz) |
|---|---|---|---|
| nfet_01v8_lvt, 0.6 V | 15.608 / 15.608 | 80.08 / 80.08 | 3.031 / 3.031 |
| pfet_01v8_lvt, 0.6 V | 8.501 / 8.501 | 21.30 / 21.30 | 1.372 / 1.372 |
| nfet_03v3_nvt, 0.1 V | 5.910 / 5.910 | 9.071 / 9.071 | 32.56 / 32.56 |

Between swept points (nfet_01v8_lvt at L = 0.6 µm, VDS = 0.45 V and VGS = 0.555 V, none of them swept), the interpolation gives gm/ID 18.21 S/A against 18.07 (0.8 %, limit 2 %), ID/W 1.320 against 1.354 µA/µm (2.5 %, limit 5 %) and gm/gds 70.8 against 74.3 (4.7 %, limit 10 %). The output conductance bends most between the swept supplies, so sizing that rests on gm/gds should use a swept VDS where it can.

## Plots

At the shortest swept length, |VDS| = 0.6 V and VSB = 0, with a curve for each corner and temperature, `make lut` draws gm/ID against ID/W and gm/gds and fT against gm/ID.

- `doc/lut_nfet_01v8_lvt.png`
- `doc/lut_pfet_01v8_lvt.png`
- `doc/lut_nfet_03v3_nvt.png`

The native device at 0.5 µm reaches only 8 to 10 in gm/gds at |VDS| = 0.6 V in moderate inversion, which is why A2's first stage loses signal current at its fold node.

## Time

The whole table set, 27 decks, took 66.4 s with two ngspice runs at once (`bin/narsize lut -jobs 2 -out build/lut_bench` at commit 2434154, on an 8-core machine limited to two runs at once). This is a benchmark, not a test, and the plan's budget is 2 minutes on 2 cores.
