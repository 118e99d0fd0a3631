# Filter

The shaper is a CR-RC² chain of three stages around A0, A1 and A2: a capacitive-input high-pass stage and two lossy integrators. narsize states the filter problem as code in `narsize/filter.tcl`: the transfer function and its step response, the resistors' output noise, the optimiser and the noise map. `narsize/resistor_model.tcl` adds to every bench the resistor noise and drift that the kit's res_xhigh_po model leaves out in ngspice, and `narsize/tau.tcl` follows the effective time constants over the 27 points.

## Transfer function and ideal figures

H(s) = G0 G1 G2 · sτd / (1 + sτd) / (1 + sτ1) / (1 + sτ2), and its unit step response is a sum of exponentials, one a pole. The peak is where the slope crosses zero, found with tcllib's root_brent, and the largest and smallest τ of the table are roots in τ of the residual and the peak time. `tests/filter.test` holds them to the ideal figures of three equal time constants of 50 ns: peak at 100.0 ns, peak gain 0.2707 · H0, residual 0.350 % at 554 ns, largest τ with a residual of at most 1 % 56.65 ns, smallest τ with the peak at 90 ns or later 45.0 ns.

## Noise and the optimiser

Each resistor's output noise is a multiple of kT/C of the capacitor that it charges, and the total is their sum over both sides. For the baseline filter (G0 = 0.8, G1 = 2.5, G2 = 1.755, Cf0 = 3 pF, C2a = 2.5 pF, C2b = 2 pF) this gives 222 µVrms at 27 °C and 242 µVrms at 85 °C.

The optimiser minimises that total at 27 °C over G0, the split of G1 G2 and the split of the capacitance between Cin + Cf0, C2a and C2b, with

- the gain product fixed at 3.51 for the 0.95 V nominal peak (design review R3),
- one τ of 50 ns in every stage, which sets each resistor from its capacitor,
- total capacitance per channel, both sides, at most Cmax, and G0 at most G0max,
- every resistor within 5 to 500 kΩ and every gain within 0.3 to 5.

tcllib's nelderMead searches from several starts with the bounds mapped away and the resistor and gain bounds as a smooth penalty. The continuous optimum is then rounded to whole counts of one 5 × 5 µm cap_mim_m3_1 unit (53.0 fF) and one 0.69 × 0.5 µm res_xhigh_po_0p69 segment (1572 Ω), both ngspice's values at tt, 27 °C. The rounding keeps the quietest choice within Cmax and G0max whose gain product is within 1 % and whose time constants are within 2 %.

`bin/narsize filter` at commit a0608ee printed this optimum for Cmax = 19.8 pF and G0max = 0.8.

| | G0 | G1 | G2 | Cf0 (pF) | C2a (pF) | C2b (pF) | noise at 27 °C (µVrms) |
|---|---|---|---|---|---|---|---|
| continuous | 0.800 | 4.387 | 1.000 | 3.041 | 2.279 | 2.147 | 192.8 |
| in units | 0.800 | 3.750 | 1.167 | 2.915 | 2.120 | 2.279 | 202.3 |

| part | Cin | Cf0 | C2a | C2b | Rf0 | R1a | R2a | R1b | R2b |
|---|---|---|---|---|---|---|---|---|---|
| units or segments | 44 | 55 | 40 | 43 | 11 | 4 | 15 | 12 | 14 |
| value | 2.332 pF | 2.915 pF | 2.120 pF | 2.279 pF | 17.30 kΩ | 6.29 kΩ | 23.59 kΩ | 18.87 kΩ | 22.01 kΩ |

In the same run the rounded design has a gain product of 3.500, time constants of 50.42, 50.00 and 50.17 ns, 19.29 pF per channel, a 0.9515 V peak at 100.40 ns for a 1 V step, a 0.362 % residual, and 202.3 µVrms at 27 °C and 221.0 µVrms at 85 °C. The optimum takes G0 at G0max. Every term after A0 grows with G2, so it then lowers G2 and raises G1 until R1a reaches its 5 kΩ floor. The whole-unit rounding costs 9.5 µVrms, because with R1a at only four segments G1 and G2 cannot keep their continuous split.

## Noise map

`bin/narsize filter -map doc` (`make docs`) writes `doc/filter_map.csv` and `doc/filter_map.png`, the optimum's noise at 27 °C against Cmax from 10 to 60 pF for G0max of 0.5, 0.8, 1.0 and 1.5, the axes of the reference's map ("Dedicated front-end chip for BeamCal", section "Noise as function of Ctotal max and G0max"). In the map that `make docs` wrote at commit ebb8cae, a larger G0max always helps at a given Cmax. With G0max = 0.5 the noise stops falling past 50 pF, where the 5 kΩ bound on the input resistors holds the design back. A point whose search ends noisier than the point before keeps the earlier design, which fits the larger Cmax too, so the map is monotonic, and `tests/filter.test` checks that.

## Resistor model in the benches

The kit's res_xhigh_po body is a behavioural resistor in ngspice, with no thermal noise and without its card's tc1 and tc2 (design review R1 and R2). `narsize::resistor_model::add_companions` rewrites a netlist so that each body gets

- a VCVS in series with the device of (k(T) − 1) times the body voltage, with k(T) from the card's tc1 = −1.47e-3 − 5e-7 · rs and tc2 = 2.7e-6 at tnom = 25 °C, and
- across the body, a plain resistor of k(T) · Rbody for its thermal noise, with a VCCS of −1/(k(T) · Rbody) beside it to cancel its conductance.

The companion is k(T) · Rbody, not Rbody, because the VCVS scales the body's noise voltage too (second review, case 1). `tests/resistor_model.test` at commit 64a3dd5 printed these figures.

| check | −40 °C | 27 °C | 85 °C |
|---|---|---|---|
| 0.35 × 20 µm body into 1 pF, .noise 1 kHz to 1 GHz, through the model (µVrms) | 56.67 | 64.30 | 70.24 |
| kT/C (µVrms) | 56.74 | 64.37 | 70.32 |
| the same device without the model (µVrms) | 2.18 | 2.51 | 2.64 |
| 0.35 × 2.5 µm device through the model against the card (Ω) | 21316.8 / 21316.8 | 18138.1 / 18138.1 | 15717.7 / 15717.7 |

The filter in units, built from kit segments and MIM units around ideal amplifiers and passed through the model, is `tests/filter_bench.test`. At commit 64a3dd5 its .noise from 1 kHz to 1 GHz read 201.9 µVrms at 27 °C and 220.5 µVrms at 85 °C against narsize's 202.3 and 221.0 µVrms, and its step at 27 °C peaked 100.15 ns after the edge with a 0.355 % residual against narsize's 100.40 ns and 0.362 %.

No shaper bench exists yet, so no signoff bench uses the model so far.

## Time constant over temperature

`bin/narsize tau` follows the sized design over the 27 points. Each stage's time constant is its RC product from `design/filter.params` times k(T), plus the amplifier's share (1 + G) / (2π GBW), which adds to the integrators' time constants and makes a pole of its own after A0. A0 and A1 take the GBW that the sizer predicts for their params, which leaves out the supply. A2 takes its GBW measured after extraction at each point ("Figures of A2 at the PVT points"). The run at commit 534cb71 printed this table.

| process | VDD (V) | T (°C) | k(T) | A0, A1, A2 GBW (MHz) | A0 pole, τ1, τ2 (ns) | peak (ns) | residual (%) | |
|---|---|---|---|---|---|---|---|---|
| tt | 1.08 | -40 | 1.172 | 37.4, 27.2, 46.1 | 7.6, 68.7, 49.8 | 113.1 | 0.86 |  |
| tt | 1.08 | 27 | 0.995 | 28.8, 20.9, 34.0 | 9.9, 70.2, 46.2 | 108.4 | 0.67 |  |
| tt | 1.08 | 85 | 0.862 | 24.1, 17.5, 26.1 | 11.9, 72.1, 44.6 | 106.0 | 0.64 |  |
| tt | 1.2 | -40 | 1.172 | 37.4, 27.2, 49.8 | 7.6, 68.7, 49.2 | 112.7 | 0.84 |  |
| tt | 1.2 | 27 | 0.995 | 28.8, 20.9, 37.2 | 9.9, 70.2, 45.3 | 107.8 | 0.65 |  |
| tt | 1.2 | 85 | 0.862 | 24.1, 17.5, 29.4 | 11.9, 72.1, 43.0 | 104.9 | 0.60 |  |
| tt | 1.32 | -40 | 1.172 | 37.4, 27.2, 53.3 | 7.6, 68.7, 48.7 | 112.3 | 0.82 |  |
| tt | 1.32 | 27 | 0.995 | 28.8, 20.9, 39.8 | 9.9, 70.2, 44.7 | 107.3 | 0.63 |  |
| tt | 1.32 | 85 | 0.862 | 24.1, 17.5, 32.1 | 11.9, 72.1, 42.0 | 104.1 | 0.58 |  |
| ss | 1.08 | -40 | 1.172 | 38.8, 28.2, 46.4 | 7.4, 67.8, 49.7 | 112.3 | 0.81 |  |
| ss | 1.08 | 27 | 0.995 | 30.0, 21.8, 35.4 | 9.5, 68.8, 45.8 | 107.0 | 0.60 |  |
| ss | 1.08 | 85 | 0.862 | 25.2, 18.3, 28.4 | 11.4, 70.3, 43.5 | 103.8 | 0.54 |  |
| ss | 1.2 | -40 | 1.172 | 38.8, 28.2, 49.6 | 7.4, 67.8, 49.2 | 111.9 | 0.79 |  |
| ss | 1.2 | 27 | 0.995 | 30.0, 21.8, 38.1 | 9.5, 68.8, 45.1 | 106.5 | 0.58 |  |
| ss | 1.2 | 85 | 0.862 | 25.2, 18.3, 31.1 | 11.4, 70.3, 42.4 | 103.0 | 0.51 |  |
| ss | 1.32 | -40 | 1.172 | 38.8, 28.2, 52.7 | 7.4, 67.8, 48.8 | 111.6 | 0.77 |  |
| ss | 1.32 | 27 | 0.995 | 30.0, 21.8, 40.4 | 9.5, 68.8, 44.5 | 106.1 | 0.57 |  |
| ss | 1.32 | 85 | 0.862 | 25.2, 18.3, 33.3 | 11.4, 70.3, 41.6 | 102.5 | 0.50 |  |
| ff | 1.08 | -40 | 1.172 | 35.9, 26.1, 45.3 | 8.0, 69.8, 49.9 | 114.1 | 0.92 |  |
| ff | 1.08 | 27 | 0.995 | 27.5, 20.0, 31.8 | 10.4, 71.7, 46.9 | 110.2 | 0.77 |  |
| ff | 1.08 | 85 | 0.862 | 22.9, 16.7, 23.5 | 12.5, 74.1, 46.1 | 108.6 | 0.78 |  |
| ff | 1.2 | -40 | 1.172 | 35.9, 26.1, 49.5 | 8.0, 69.8, 49.2 | 113.6 | 0.90 |  |
| ff | 1.2 | 27 | 0.995 | 27.5, 20.0, 35.6 | 10.4, 71.7, 45.7 | 109.3 | 0.74 |  |
| ff | 1.2 | 85 | 0.862 | 22.9, 16.7, 27.1 | 12.5, 74.1, 44.1 | 107.2 | 0.72 |  |
| ff | 1.32 | -40 | 1.172 | 35.9, 26.1, 53.2 | 8.0, 69.8, 48.7 | 113.2 | 0.88 |  |
| ff | 1.32 | 27 | 0.995 | 27.5, 20.0, 38.8 | 10.4, 71.7, 44.9 | 108.7 | 0.71 |  |
| ff | 1.32 | 85 | 0.862 | 22.9, 16.7, 30.2 | 12.5, 74.1, 42.7 | 106.1 | 0.68 |  |

No point leaves the window in this model. Peaks lie between 102.5 and 114.1 ns and residuals between 0.50 and 0.92 %, the largest at ff, −40 °C, 1.08 V. The RC time constant of 36.15 ns is shorter than 50 ns by the amplifiers' shares. As the temperature rises the resistors fall and the RC products shrink, while the amplifiers' GBW falls and their shares grow, which holds the sum. The model stops at the amplifiers' GBW. The shaper's own step bench, which will measure the same figures on the assembled chain, is pending under frontend:spec:peaking_time and frontend:spec:residual.
