# Device tables

Every sizing step of narsize reads per-corner tables of the three device types of the design: nfet_03v3_nvt for every input pair at the signal common mode, nfet_01v8_lvt and pfet_01v8_lvt for the rest. `bin/narsize lut` (`make lut`) writes one ngspice deck for each device type, corner and temperature, runs them one single-threaded ngspice a deck and as many at once as there are cores, and writes the tables under `build/lut/`. `make docs` also draws the plots in this folder.

## Sweeps

| device | lengths (µm) | length bin edges inside the range (µm) | VGS or VSG (V) |
|---|---|---|---|
| nfet_01v8_lvt | 0.35, 0.5, 0.505, 0.75, 1, 1.005, 1.5, 2, 2.005, 3, 4 | 0.5, 1, 2 | 0 to 1.3 |
| pfet_01v8_lvt | 0.35, 0.5, 0.505, 0.75, 1, 1.005, 1.5, 1.505, 2, 2.005, 3, 4 | 0.5, 1, 1.5, 2 | 0 to 1.3 |
| nfet_03v3_nvt | 0.5, 0.6, 0.605, 0.7, 0.8, 0.9 | 0.6 | −0.4 to 1.3 |

- Every device is 5 µm wide with one finger. Widths are divided out, so the tables hold ID/W, gm/W, gds/W and Cgg/W.
- The gate is swept in 10 mV steps at |VDS| of 0.05, 0.15, 0.2, 0.25, 0.3, 0.4, 0.45, 0.5, 0.6, 0.75, 0.9 and 1.2 V and at |VSB| of 0, 0.2 and 0.4 V, at tt, ss and ff and at −40, 27 and 85 °C, on the kit's combined models. The drain voltages lie closest between 0.15 and 0.6 V, where a cascode or folding source near the edge of saturation sits and gds falls steeply. With 0.3 and 0.6 V alone, a straight line put the folding source's gds at 0.45 V 55 % over ngspice's and each amplifier's open-loop gain in the chain model 5 dB low.
- The native device is swept only over the kit's modelled 0.5 to 0.908 µm (design review m3), and the lvt devices from the specification's least length of 0.35 µm.
- A noise table holds, every 50 mV of the gate at |VDS| = 0.6 V and VSB = 0, the thermal-noise factor γ = S_id / (4kT gm) and the input-referred flicker noise at 10 kHz times the gate area, in V²·µm²/Hz. Both come from one .noise run a gate voltage over a 200 Hz band around 10 kHz, with each drain on a 1 mΩ noiseless resistor, and ngspice's split of each device's noise into its channel and flicker parts.

The kit's models are binned by length, with a separate card for each bin. The native device's VGS at 1 µA/µm jumps by about 120 mV between L = 0.6 and 0.605 µm, so a straight line between two lengths on either side of an edge can miss a direct operating point by tens of millivolts. The tables therefore sweep every edge inside the modelled range and the first length above it on the 5 nm grid, and the sweeps hold every length that the designs use. The look-up takes an edge into the shorter bin, but in the kit's ngspice mode, which every run carries, ngspice gives a length on an edge to the longer bin. A look-up at a swept length is right, and one between an edge and the swept length below it mixes two cards. The native device at 0.55 µm misses its direct run for that reason ("Checks" below), and both cases are listed as misses.

The look-up (`narsize::lut::look_up`) gives any column, ID/W, gm/ID, gm/gds, fT or a ratio of two columns at a length, VDS and VSB, and at a VGS, a current density or a gm/ID. Each loaded table keeps its sorted axes and each curve it has read, so a look-up repeats no work. It interpolates linearly with tcllib's math::interpolate along the gate sweep, on the logarithm of the current for a current density, and on the falling side of the gm/ID curve for a gm/ID, and then linearly between the swept lengths, supplies and body biases around the point. It refuses a length outside the device's modelled range, an interpolation between two lengths that lie in different bins, a corner or temperature that was not swept, and any point outside the swept ranges.

A table is written to a temporary file and renamed only when every table of the run is complete, so a failed run leaves the old tables in place. A run of some corners or temperatures into a folder whose table holds others is refused before any deck runs, and `bin/narsize lut` sends such a run to a folder of its own, since `make` reads the whole tables from `build/lut`.

The tables are swept at a width of 5 µm. In the kit's ngspice mode ngspice bins a device by the width of one finger and gives a width on an edge to the wider bin, so the tables hold the 5 to 7 µm bin. The design's lvt fingers are 2 to 10 µm wide, so a device whose fingers fall in another bin can differ from the tables at the same current density. We have not measured by how much in this mode. The native device has one width bin from 4 µm up and is not affected.

## Checks

`tests/lut_checks.test` compares the tables with direct ngspice operating points of single devices. The figures below are what it printed in a run of the suite alone at commit 9ccd186.

The headroom figures are gate-source voltages at 0.5 µA/µm for lvt devices at L = 0.35 µm and 1 µA/µm for the native device, |VDS| = 0.15 V. The direct run forces the current through a high-gain loop on the gate. The limit is 10 mV between the table and the direct run. The native device at 0.55 and 0.65 µm lies between swept lengths, one in each bin.

| device | L (µm) | corner | table (V) | direct (V) |
|---|---|---|---|---|
| nfet_01v8_lvt VGS | 0.35 | ss, −40 °C | 0.5888 | 0.5888 |
| nfet_01v8_lvt VGS | 0.35 | ff, 85 °C | 0.4496 | 0.4496 |
| pfet_01v8_lvt VSG | 0.35 | ss, −40 °C | 0.6168 | 0.6168 |
| pfet_01v8_lvt VSG | 0.35 | ff, 85 °C | 0.1792 | 0.1792 |
| nfet_03v3_nvt VGS | 0.5 | ss, −40 °C | −0.0080 | −0.0080 |
| nfet_03v3_nvt VGS | 0.5 | ff, 85 °C | −0.2357 | −0.2357 |
| nfet_03v3_nvt VGS | 0.55 | ss, −40 °C | 0.0628 | 0.0320 |
| nfet_03v3_nvt VGS | 0.55 | ff, 85 °C | −0.1378 | −0.1712 |
| nfet_03v3_nvt VGS | 0.65 | ss, −40 °C | 0.1394 | 0.1397 |
| nfet_03v3_nvt VGS | 0.65 | ff, 85 °C | −0.0329 | −0.0325 |

At swept lengths the tables agree with the direct runs within 0.1 mV. Between swept lengths the native device is within 0.4 mV at 0.65 µm, and at 0.55 µm it misses by 30.8 mV at ss, −40 °C and 33.4 mV at ff, 85 °C, past the limit, as the bins above explain.

At one swept point of each device at tt, 27 °C, |VDS| = 0.6 V and L = 0.5 µm, the limit is 2 %.

| device, VGS | gm/ID table / direct (S/A) | gm/gds table / direct | fT table / direct (GHz) |
|---|---|---|---|
| nfet_01v8_lvt, 0.6 V | 15.608 / 15.608 | 80.08 / 80.08 | 3.031 / 3.031 |
| pfet_01v8_lvt, 0.6 V | 8.501 / 8.501 | 21.30 / 21.30 | 1.372 / 1.372 |
| nfet_03v3_nvt, 0.1 V | 5.910 / 5.910 | 9.071 / 9.071 | 32.56 / 32.56 |

Between swept points (nfet_01v8_lvt at L = 0.6 µm, VDS = 0.45 V and VGS = 0.555 V, none of them swept), the interpolation gives gm/ID 18.21 S/A against 18.07 (0.8 %, limit 2 %), ID/W 1.325 against 1.354 µA/µm (2.1 %, limit 5 %) and gm/gds 73.9 against 74.3 (0.5 %, limit 10 %). The output conductance bends most between the swept supplies, so sizing that rests on gm/gds should use a swept VDS where it can.

The same suite checks the bin edges against the kit's model file, and that ngspice takes the shorter bin at each edge and the longer one at the next grid length. In the kit's ngspice mode it takes the longer bin at all 8 edges, so that case fails and is listed as a miss.

## Plots

At the shortest swept length, |VDS| = 0.6 V and VSB = 0, with a curve for each corner and temperature, `make docs` draws gm/ID against ID/W and gm/gds and fT against gm/ID, and names the commit of the run in each title.

- `doc/lut_nfet_01v8_lvt.png`
- `doc/lut_pfet_01v8_lvt.png`
- `doc/lut_nfet_03v3_nvt.png`

In the plots that `make docs` drew at commit ebb8cae, the native device at 0.5 µm reaches only 8 to 10 in gm/gds at |VDS| = 0.6 V in moderate inversion, which is why A2's first stage loses signal current at its fold node.

## Time

The whole table set, 27 decks, took 74.8 s with two ngspice runs at once (`bin/narsize lut -jobs 2 -out build/lut_bench` at commit 6682a7a, on an 8-core machine limited to two runs at once). The sweeps at the bin edges added about 13 % to the 66.4 s that the same command took on the earlier lengths at commit 2434154. This is a benchmark, not a test, and CI allows 60 minutes on 2 cores for everything.
