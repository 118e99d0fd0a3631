# The amplifiers' benches beside the sizer's predictions

Generated from the output of `bin/narsize compare -jobs 3 -out build/compare_all` at commit f9c7b94, on the generated schematics of A0, A1 and A2 in their stages with the filter of `design/filter.params`. One table an amplifier and point. A miss is (ngspice − predicted) / predicted. The predictions leave out the supply. The input device and driver currents are the means of the two sides' drain currents in the stage bench.

### A0 at tt, 1.08 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 49.93 | 49.82 | -0.2 |
| GBW (MHz) |  | 37.39 | 33.35 | -10.8 |
| phase margin (deg) |  | 86.25 | 89.06 | +3.3 |
| time constant (ns) |  | 7.944 | 9.211 | +15.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 209 | 145.3 | -30.5 |
| supply current (mA) |  | 0.315 | 0.2882 | -8.5 |
| input device current (uA) |  | 25 | 25.51 | +2.0 |
| driver current (uA) |  | 80 | 75.74 | -5.3 |

### A0 at tt, 1.08 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 47.18 | 48.93 | +3.7 |
| GBW (MHz) |  | 28.79 | 23.87 | -17.1 |
| phase margin (deg) |  | 82.29 | 84.8 | +3.1 |
| time constant (ns) |  | 10.97 | 13.08 | +19.2 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 229.4 | 166.9 | -27.2 |
| supply current (mA) |  | 0.315 | 0.3004 | -4.6 |
| input device current (uA) |  | 25 | 26.01 | +4.0 |
| driver current (uA) |  | 80 | 78.4 | -2.0 |

### A0 at tt, 1.08 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 45.01 | 46.94 | +4.3 |
| GBW (MHz) |  | 24.08 | 17.97 | -25.4 |
| phase margin (deg) |  | 79.49 | 81.48 | +2.5 |
| time constant (ns) |  | 13.42 | 17.43 | +29.8 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 242.8 | 182.9 | -24.7 |
| supply current (mA) |  | 0.315 | 0.307 | -2.5 |
| input device current (uA) |  | 25 | 26.34 | +5.3 |
| driver current (uA) |  | 80 | 80.64 | +0.8 |

### A0 at tt, 1.2 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 49.93 | 52.37 | +4.9 |
| GBW (MHz) |  | 37.39 | 36.17 | -3.3 |
| phase margin (deg) |  | 86.25 | 90.12 | +4.5 |
| time constant (ns) |  | 7.944 | 8.45 | +6.4 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 209 | 149.1 | -28.7 |
| supply current (mA) |  | 0.315 | 0.2984 | -5.3 |
| input device current (uA) |  | 25 | 25.78 | +3.1 |
| driver current (uA) |  | 80 | 78.3 | -2.1 |

### A0 at tt, 1.2 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 47.18 | 50.79 | +7.7 |
| GBW (MHz) |  | 28.79 | 26.2 | -9.0 |
| phase margin (deg) |  | 82.29 | 85.8 | +4.3 |
| time constant (ns) |  | 10.97 | 11.88 | +8.3 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 229.4 | 170.6 | -25.6 |
| supply current (mA) |  | 0.315 | 0.3097 | -1.7 |
| input device current (uA) |  | 25 | 26.24 | +5.0 |
| driver current (uA) |  | 80 | 80.63 | +0.8 |

### A0 at tt, 1.2 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 45.01 | 48.83 | +8.5 |
| GBW (MHz) |  | 24.08 | 20.29 | -15.7 |
| phase margin (deg) |  | 79.49 | 82.57 | +3.9 |
| time constant (ns) |  | 13.42 | 15.44 | +15.0 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 242.8 | 186.6 | -23.2 |
| supply current (mA) |  | 0.315 | 0.3161 | +0.3 |
| input device current (uA) |  | 25 | 26.55 | +6.2 |
| driver current (uA) |  | 80 | 82.65 | +3.3 |

### A0 at tt, 1.32 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 49.93 | 53.91 | +8.0 |
| GBW (MHz) |  | 37.39 | 38.81 | +3.8 |
| phase margin (deg) |  | 86.25 | 91.12 | +5.6 |
| time constant (ns) |  | 7.944 | 7.826 | -1.5 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 209 | 152.5 | -27.1 |
| supply current (mA) |  | 0.315 | 0.3081 | -2.2 |
| input device current (uA) |  | 25 | 26.05 | +4.2 |
| driver current (uA) |  | 80 | 80.83 | +1.0 |

### A0 at tt, 1.32 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 47.18 | 52.06 | +10.3 |
| GBW (MHz) |  | 28.79 | 28.14 | -2.3 |
| phase margin (deg) |  | 82.29 | 86.65 | +5.3 |
| time constant (ns) |  | 10.97 | 11.01 | +0.4 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 229.4 | 173.6 | -24.3 |
| supply current (mA) |  | 0.315 | 0.3184 | +1.1 |
| input device current (uA) |  | 25 | 26.46 | +5.9 |
| driver current (uA) |  | 80 | 82.83 | +3.5 |

### A0 at tt, 1.32 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 45.01 | 50.2 | +11.5 |
| GBW (MHz) |  | 24.08 | 22.21 | -7.8 |
| phase margin (deg) |  | 79.49 | 83.45 | +5.0 |
| time constant (ns) |  | 13.42 | 14.09 | +4.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 242.8 | 189.8 | -21.9 |
| supply current (mA) |  | 0.315 | 0.3246 | +3.1 |
| input device current (uA) |  | 25 | 26.75 | +7.0 |
| driver current (uA) |  | 80 | 84.61 | +5.8 |

### A0 at ss, 1.08 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 50.68 | 48.19 | -4.9 |
| GBW (MHz) |  | 38.76 | 33.54 | -13.5 |
| phase margin (deg) |  | 86.32 | 88.66 | +2.7 |
| time constant (ns) |  | 7.662 | 9.182 | +19.8 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 204.2 | 141.9 | -30.5 |
| supply current (mA) |  | 0.315 | 0.2791 | -11.4 |
| input device current (uA) |  | 25 | 25.55 | +2.2 |
| driver current (uA) |  | 80 | 72.81 | -9.0 |

### A0 at ss, 1.08 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 48.13 | 48.54 | +0.8 |
| GBW (MHz) |  | 30.01 | 24.84 | -17.2 |
| phase margin (deg) |  | 82.33 | 84.84 | +3.1 |
| time constant (ns) |  | 10.54 | 12.57 | +19.3 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 224.2 | 165.5 | -26.2 |
| supply current (mA) |  | 0.315 | 0.2942 | -6.6 |
| input device current (uA) |  | 25 | 26.06 | +4.3 |
| driver current (uA) |  | 80 | 76.35 | -4.6 |

### A0 at ss, 1.08 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 46.06 | 47.54 | +3.2 |
| GBW (MHz) |  | 25.17 | 19.49 | -22.6 |
| phase margin (deg) |  | 79.5 | 81.82 | +2.9 |
| time constant (ns) |  | 12.9 | 16.11 | +24.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 244.1 | 182 | -25.4 |
| supply current (mA) |  | 0.315 | 0.3021 | -4.1 |
| input device current (uA) |  | 25 | 26.41 | +5.6 |
| driver current (uA) |  | 80 | 78.58 | -1.8 |

### A0 at ss, 1.2 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 50.68 | 51.35 | +1.3 |
| GBW (MHz) |  | 38.76 | 36.02 | -7.1 |
| phase margin (deg) |  | 86.32 | 89.64 | +3.8 |
| time constant (ns) |  | 7.662 | 8.504 | +11.0 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 204.2 | 146.3 | -28.4 |
| supply current (mA) |  | 0.315 | 0.2902 | -7.9 |
| input device current (uA) |  | 25 | 25.82 | +3.3 |
| driver current (uA) |  | 80 | 75.38 | -5.8 |

### A0 at ss, 1.2 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 48.13 | 50.76 | +5.5 |
| GBW (MHz) |  | 30.01 | 26.84 | -10.5 |
| phase margin (deg) |  | 82.33 | 85.7 | +4.1 |
| time constant (ns) |  | 10.54 | 11.59 | +9.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 224.2 | 169.1 | -24.6 |
| supply current (mA) |  | 0.315 | 0.3033 | -3.7 |
| input device current (uA) |  | 25 | 26.29 | +5.2 |
| driver current (uA) |  | 80 | 78.53 | -1.8 |

### A0 at ss, 1.2 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 46.06 | 49.47 | +7.4 |
| GBW (MHz) |  | 25.17 | 21.49 | -14.6 |
| phase margin (deg) |  | 79.5 | 82.72 | +4.1 |
| time constant (ns) |  | 12.9 | 14.59 | +13.2 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 244.1 | 185.7 | -23.9 |
| supply current (mA) |  | 0.315 | 0.3108 | -1.3 |
| input device current (uA) |  | 25 | 26.61 | +6.5 |
| driver current (uA) |  | 80 | 80.6 | +0.7 |

### A0 at ss, 1.32 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 50.68 | 53.38 | +5.3 |
| GBW (MHz) |  | 38.76 | 38.49 | -0.7 |
| phase margin (deg) |  | 86.32 | 90.6 | +5.0 |
| time constant (ns) |  | 7.662 | 7.917 | +3.3 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 204.2 | 149.8 | -26.6 |
| supply current (mA) |  | 0.315 | 0.3 | -4.8 |
| input device current (uA) |  | 25 | 26.08 | +4.3 |
| driver current (uA) |  | 80 | 77.9 | -2.6 |

### A0 at ss, 1.32 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 48.13 | 52.15 | +8.4 |
| GBW (MHz) |  | 30.01 | 28.59 | -4.7 |
| phase margin (deg) |  | 82.33 | 86.49 | +5.1 |
| time constant (ns) |  | 10.54 | 10.84 | +2.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 224.2 | 172.1 | -23.2 |
| supply current (mA) |  | 0.315 | 0.3117 | -1.0 |
| input device current (uA) |  | 25 | 26.52 | +6.1 |
| driver current (uA) |  | 80 | 80.81 | +1.0 |

### A0 at ss, 1.32 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 46.06 | 50.8 | +10.3 |
| GBW (MHz) |  | 25.17 | 23.13 | -8.1 |
| phase margin (deg) |  | 79.5 | 83.53 | +5.1 |
| time constant (ns) |  | 12.9 | 13.53 | +4.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 244.1 | 189 | -22.6 |
| supply current (mA) |  | 0.315 | 0.3189 | +1.2 |
| input device current (uA) |  | 25 | 26.81 | +7.3 |
| driver current (uA) |  | 80 | 83.09 | +3.9 |

### A0 at ff, 1.08 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 49.08 | 50.8 | +3.5 |
| GBW (MHz) |  | 35.88 | 32.7 | -8.9 |
| phase margin (deg) |  | 86.14 | 89.16 | +3.5 |
| time constant (ns) |  | 8.283 | 9.39 | +13.4 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 205.6 | 147.2 | -28.4 |
| supply current (mA) |  | 0.315 | 0.2961 | -6.0 |
| input device current (uA) |  | 25 | 25.48 | +1.9 |
| driver current (uA) |  | 80 | 77.54 | -3.1 |

### A0 at ff, 1.08 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 46.23 | 48.56 | +5.1 |
| GBW (MHz) |  | 27.54 | 22.35 | -18.9 |
| phase margin (deg) |  | 82.23 | 84.53 | +2.8 |
| time constant (ns) |  | 11.44 | 13.97 | +22.1 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 227.3 | 168.1 | -26.0 |
| supply current (mA) |  | 0.315 | 0.3062 | -2.8 |
| input device current (uA) |  | 25 | 25.95 | +3.8 |
| driver current (uA) |  | 80 | 80.57 | +0.7 |

### A0 at ff, 1.08 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 43.91 | 45.87 | +4.5 |
| GBW (MHz) |  | 22.95 | 16.16 | -29.6 |
| phase margin (deg) |  | 79.46 | 80.92 | +1.8 |
| time constant (ns) |  | 14.02 | 19.3 | +37.6 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 238.8 | 184.5 | -22.7 |
| supply current (mA) |  | 0.315 | 0.3122 | -0.9 |
| input device current (uA) |  | 25 | 26.26 | +5.1 |
| driver current (uA) |  | 80 | 83.2 | +4.0 |

### A0 at ff, 1.2 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 49.08 | 52.73 | +7.4 |
| GBW (MHz) |  | 35.88 | 35.81 | -0.2 |
| phase margin (deg) |  | 86.14 | 90.31 | +4.8 |
| time constant (ns) |  | 8.283 | 8.52 | +2.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 205.6 | 151 | -26.6 |
| supply current (mA) |  | 0.315 | 0.3063 | -2.8 |
| input device current (uA) |  | 25 | 25.75 | +3.0 |
| driver current (uA) |  | 80 | 80.1 | +0.1 |

### A0 at ff, 1.2 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 46.23 | 50.38 | +9.0 |
| GBW (MHz) |  | 27.54 | 25.07 | -9.0 |
| phase margin (deg) |  | 82.23 | 85.71 | +4.2 |
| time constant (ns) |  | 11.44 | 12.4 | +8.4 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 227.3 | 171.8 | -24.4 |
| supply current (mA) |  | 0.315 | 0.3159 | +0.3 |
| input device current (uA) |  | 25 | 26.19 | +4.8 |
| driver current (uA) |  | 80 | 82.8 | +3.5 |

### A0 at ff, 1.2 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 43.91 | 47.82 | +8.9 |
| GBW (MHz) |  | 22.95 | 18.69 | -18.6 |
| phase margin (deg) |  | 79.46 | 82.23 | +3.5 |
| time constant (ns) |  | 14.02 | 16.74 | +19.4 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 238.8 | 187.9 | -21.3 |
| supply current (mA) |  | 0.315 | 0.3217 | +2.1 |
| input device current (uA) |  | 25 | 26.48 | +5.9 |
| driver current (uA) |  | 80 | 85.21 | +6.5 |

### A0 at ff, 1.32 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 49.08 | 54.04 | +10.1 |
| GBW (MHz) |  | 35.88 | 38.64 | +7.7 |
| phase margin (deg) |  | 86.14 | 91.36 | +6.1 |
| time constant (ns) |  | 8.283 | 7.848 | -5.2 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 205.6 | 154.4 | -24.9 |
| supply current (mA) |  | 0.315 | 0.3161 | +0.3 |
| input device current (uA) |  | 25 | 26.02 | +4.1 |
| driver current (uA) |  | 80 | 82.66 | +3.3 |

### A0 at ff, 1.32 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 46.23 | 51.7 | +11.8 |
| GBW (MHz) |  | 27.54 | 27.36 | -0.7 |
| phase margin (deg) |  | 82.23 | 86.69 | +5.4 |
| time constant (ns) |  | 11.44 | 11.33 | -1.0 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 227.3 | 174.9 | -23.0 |
| supply current (mA) |  | 0.315 | 0.325 | +3.2 |
| input device current (uA) |  | 25 | 26.42 | +5.7 |
| driver current (uA) |  | 80 | 85 | +6.2 |

### A0 at ff, 1.32 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 43.91 | 49.33 | +12.4 |
| GBW (MHz) |  | 22.95 | 20.93 | -8.8 |
| phase margin (deg) |  | 79.46 | 83.3 | +4.8 |
| time constant (ns) |  | 14.02 | 14.94 | +6.6 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 238.8 | 190.9 | -20.0 |
| supply current (mA) |  | 0.315 | 0.3308 | +5.0 |
| input device current (uA) |  | 25 | 26.69 | +6.7 |
| driver current (uA) |  | 80 | 87.17 | +9.0 |

### A1 at tt, 1.08 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 47.39 | 49.32 | +4.1 |
| GBW (MHz) |  | 27.19 | 24.09 | -11.4 |
| phase margin (deg) |  | 125.3 | 132 | +5.3 |
| time constant (ns) |  | 66.72 | 62.02 | -7.0 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 295.5 | 224.8 | -23.9 |
| supply current (mA) |  | 0.235 | 0.2141 | -8.9 |
| input device current (uA) |  | 25 | 25.53 | +2.1 |
| driver current (uA) |  | 40 | 38.08 | -4.8 |

### A1 at tt, 1.08 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 44.57 | 48.48 | +8.8 |
| GBW (MHz) |  | 20.94 | 17.35 | -17.2 |
| phase margin (deg) |  | 128.8 | 128.4 | -0.3 |
| time constant (ns) |  | 68.13 | 71.46 | +4.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 303.3 | 261.9 | -13.6 |
| supply current (mA) |  | 0.235 | 0.2221 | -5.5 |
| input device current (uA) |  | 25 | 26.01 | +4.0 |
| driver current (uA) |  | 40 | 39.21 | -2.0 |

### A1 at tt, 1.08 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 42.35 | 46.5 | +9.8 |
| GBW (MHz) |  | 17.51 | 13.11 | -25.1 |
| phase margin (deg) |  | 126.8 | 120.3 | -5.1 |
| time constant (ns) |  | 70.15 | 82.68 | +17.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 303.6 | 290.1 | -4.4 |
| supply current (mA) |  | 0.235 | 0.2258 | -3.9 |
| input device current (uA) |  | 25 | 26.33 | +5.3 |
| driver current (uA) |  | 40 | 40.21 | +0.5 |

### A1 at tt, 1.2 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 47.39 | 51.89 | +9.5 |
| GBW (MHz) |  | 27.19 | 26.16 | -3.8 |
| phase margin (deg) |  | 125.3 | 131.7 | +5.1 |
| time constant (ns) |  | 66.72 | 60.35 | -9.5 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 295.5 | 228.7 | -22.6 |
| supply current (mA) |  | 0.235 | 0.2215 | -5.8 |
| input device current (uA) |  | 25 | 25.8 | +3.2 |
| driver current (uA) |  | 40 | 39.31 | -1.7 |

### A1 at tt, 1.2 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 44.57 | 50.34 | +13.0 |
| GBW (MHz) |  | 20.94 | 19.03 | -9.1 |
| phase margin (deg) |  | 128.8 | 130.3 | +1.2 |
| time constant (ns) |  | 68.13 | 68.48 | +0.5 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 303.3 | 265.2 | -12.6 |
| supply current (mA) |  | 0.235 | 0.229 | -2.6 |
| input device current (uA) |  | 25 | 26.24 | +5.0 |
| driver current (uA) |  | 40 | 40.29 | +0.7 |

### A1 at tt, 1.2 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 42.35 | 48.38 | +14.2 |
| GBW (MHz) |  | 17.51 | 14.79 | -15.5 |
| phase margin (deg) |  | 126.8 | 123.6 | -2.5 |
| time constant (ns) |  | 70.15 | 77.36 | +10.3 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 303.6 | 293.2 | -3.4 |
| supply current (mA) |  | 0.235 | 0.2327 | -1.0 |
| input device current (uA) |  | 25 | 26.54 | +6.1 |
| driver current (uA) |  | 40 | 41.17 | +2.9 |

### A1 at tt, 1.32 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 47.39 | 53.44 | +12.8 |
| GBW (MHz) |  | 27.19 | 28.09 | +3.3 |
| phase margin (deg) |  | 125.3 | 131.6 | +5.0 |
| time constant (ns) |  | 66.72 | 58.97 | -11.6 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 295.5 | 232.1 | -21.4 |
| supply current (mA) |  | 0.235 | 0.2284 | -2.8 |
| input device current (uA) |  | 25 | 26.06 | +4.2 |
| driver current (uA) |  | 40 | 40.53 | +1.3 |

### A1 at tt, 1.32 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 44.57 | 51.61 | +15.8 |
| GBW (MHz) |  | 20.94 | 20.44 | -2.4 |
| phase margin (deg) |  | 128.8 | 131.2 | +1.8 |
| time constant (ns) |  | 68.13 | 66.38 | -2.6 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 303.3 | 268.1 | -11.6 |
| supply current (mA) |  | 0.235 | 0.2353 | +0.1 |
| input device current (uA) |  | 25 | 26.46 | +5.8 |
| driver current (uA) |  | 40 | 41.36 | +3.4 |

### A1 at tt, 1.32 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 42.35 | 49.75 | +17.5 |
| GBW (MHz) |  | 17.51 | 16.18 | -7.6 |
| phase margin (deg) |  | 126.8 | 126.1 | -0.5 |
| time constant (ns) |  | 70.15 | 73.8 | +5.2 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 303.6 | 295.8 | -2.6 |
| supply current (mA) |  | 0.235 | 0.2392 | +1.8 |
| input device current (uA) |  | 25 | 26.74 | +7.0 |
| driver current (uA) |  | 40 | 42.12 | +5.3 |

### A1 at ss, 1.08 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 48.14 | 47.67 | -1.0 |
| GBW (MHz) |  | 28.19 | 24.18 | -14.2 |
| phase margin (deg) |  | 124.1 | 131.3 | +5.8 |
| time constant (ns) |  | 65.72 | 61.49 | -6.4 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 286.8 | 220.4 | -23.1 |
| supply current (mA) |  | 0.235 | 0.2075 | -11.7 |
| input device current (uA) |  | 25 | 25.57 | +2.3 |
| driver current (uA) |  | 40 | 36.64 | -8.4 |

### A1 at ss, 1.08 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 45.51 | 48.07 | +5.6 |
| GBW (MHz) |  | 21.82 | 18.02 | -17.4 |
| phase margin (deg) |  | 127.9 | 129 | +0.9 |
| time constant (ns) |  | 66.58 | 69.81 | +4.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 294.9 | 259.2 | -12.1 |
| supply current (mA) |  | 0.235 | 0.2181 | -7.2 |
| input device current (uA) |  | 25 | 26.07 | +4.3 |
| driver current (uA) |  | 40 | 38.2 | -4.5 |

### A1 at ss, 1.08 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 43.4 | 47.09 | +8.5 |
| GBW (MHz) |  | 18.31 | 14.19 | -22.5 |
| phase margin (deg) |  | 127.1 | 122.3 | -3.8 |
| time constant (ns) |  | 68.08 | 78.72 | +15.6 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 303.6 | 287.5 | -5.3 |
| supply current (mA) |  | 0.235 | 0.223 | -5.1 |
| input device current (uA) |  | 25 | 26.4 | +5.6 |
| driver current (uA) |  | 40 | 39.17 | -2.1 |

### A1 at ss, 1.2 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 48.14 | 50.85 | +5.6 |
| GBW (MHz) |  | 28.19 | 26 | -7.8 |
| phase margin (deg) |  | 124.1 | 131.1 | +5.6 |
| time constant (ns) |  | 65.72 | 60.16 | -8.4 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 286.8 | 224.8 | -21.6 |
| supply current (mA) |  | 0.235 | 0.2157 | -8.2 |
| input device current (uA) |  | 25 | 25.83 | +3.3 |
| driver current (uA) |  | 40 | 37.87 | -5.3 |

### A1 at ss, 1.2 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 45.51 | 50.3 | +10.5 |
| GBW (MHz) |  | 21.82 | 19.48 | -10.8 |
| phase margin (deg) |  | 127.9 | 130.2 | +1.9 |
| time constant (ns) |  | 66.58 | 67.51 | +1.4 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 294.9 | 262.5 | -11.0 |
| supply current (mA) |  | 0.235 | 0.2247 | -4.4 |
| input device current (uA) |  | 25 | 26.29 | +5.2 |
| driver current (uA) |  | 40 | 39.25 | -1.9 |

### A1 at ss, 1.2 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 43.4 | 49.01 | +12.9 |
| GBW (MHz) |  | 18.31 | 15.64 | -14.6 |
| phase margin (deg) |  | 127.1 | 125 | -1.7 |
| time constant (ns) |  | 68.08 | 74.82 | +9.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 303.6 | 290.7 | -4.2 |
| supply current (mA) |  | 0.235 | 0.2295 | -2.3 |
| input device current (uA) |  | 25 | 26.61 | +6.4 |
| driver current (uA) |  | 40 | 40.15 | +0.4 |

### A1 at ss, 1.32 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 48.14 | 52.89 | +9.9 |
| GBW (MHz) |  | 28.19 | 27.8 | -1.4 |
| phase margin (deg) |  | 124.1 | 130.9 | +5.5 |
| time constant (ns) |  | 65.72 | 58.92 | -10.3 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 286.8 | 228.3 | -20.4 |
| supply current (mA) |  | 0.235 | 0.2228 | -5.2 |
| input device current (uA) |  | 25 | 26.09 | +4.4 |
| driver current (uA) |  | 40 | 39.08 | -2.3 |

### A1 at ss, 1.32 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 45.51 | 51.7 | +13.6 |
| GBW (MHz) |  | 21.82 | 20.74 | -5.0 |
| phase margin (deg) |  | 127.9 | 130.9 | +2.3 |
| time constant (ns) |  | 66.58 | 65.76 | -1.2 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 294.9 | 265.4 | -10.0 |
| supply current (mA) |  | 0.235 | 0.2309 | -1.8 |
| input device current (uA) |  | 25 | 26.51 | +6.1 |
| driver current (uA) |  | 40 | 40.36 | +0.9 |

### A1 at ss, 1.32 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 43.4 | 50.34 | +16.0 |
| GBW (MHz) |  | 18.31 | 16.82 | -8.1 |
| phase margin (deg) |  | 127.1 | 126.9 | -0.1 |
| time constant (ns) |  | 68.08 | 72.16 | +6.0 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 303.6 | 293.6 | -3.3 |
| supply current (mA) |  | 0.235 | 0.2355 | +0.2 |
| input device current (uA) |  | 25 | 26.8 | +7.2 |
| driver current (uA) |  | 40 | 41.36 | +3.4 |

### A1 at ff, 1.08 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 46.54 | 50.32 | +8.1 |
| GBW (MHz) |  | 26.09 | 23.66 | -9.3 |
| phase margin (deg) |  | 126.6 | 132.5 | +4.7 |
| time constant (ns) |  | 67.92 | 62.75 | -7.6 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 290.6 | 228 | -21.5 |
| supply current (mA) |  | 0.235 | 0.2194 | -6.6 |
| input device current (uA) |  | 25 | 25.5 | +2.0 |
| driver current (uA) |  | 40 | 38.95 | -2.6 |

### A1 at ff, 1.08 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 43.62 | 48.12 | +10.3 |
| GBW (MHz) |  | 20.03 | 16.27 | -18.8 |
| phase margin (deg) |  | 129.4 | 127 | -1.9 |
| time constant (ns) |  | 69.89 | 74.11 | +6.0 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 301.7 | 264.7 | -12.2 |
| supply current (mA) |  | 0.235 | 0.2256 | -4.0 |
| input device current (uA) |  | 25 | 25.95 | +3.8 |
| driver current (uA) |  | 40 | 40.3 | +0.7 |

### A1 at ff, 1.08 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 41.26 | 45.44 | +10.1 |
| GBW (MHz) |  | 16.69 | 11.81 | -29.2 |
| phase margin (deg) |  | 126.1 | 117.8 | -6.7 |
| time constant (ns) |  | 72.54 | 88.27 | +21.7 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 300 | 293.6 | -2.2 |
| supply current (mA) |  | 0.235 | 0.2286 | -2.7 |
| input device current (uA) |  | 25 | 26.26 | +5.0 |
| driver current (uA) |  | 40 | 41.49 | +3.7 |

### A1 at ff, 1.2 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 46.54 | 52.26 | +12.3 |
| GBW (MHz) |  | 26.09 | 25.95 | -0.5 |
| phase margin (deg) |  | 126.6 | 132.2 | +4.5 |
| time constant (ns) |  | 67.92 | 60.73 | -10.6 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 290.6 | 231.8 | -20.3 |
| supply current (mA) |  | 0.235 | 0.2269 | -3.5 |
| input device current (uA) |  | 25 | 25.76 | +3.1 |
| driver current (uA) |  | 40 | 40.19 | +0.5 |

### A1 at ff, 1.2 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 43.62 | 49.94 | +14.5 |
| GBW (MHz) |  | 20.03 | 18.25 | -8.9 |
| phase margin (deg) |  | 129.4 | 129.8 | +0.3 |
| time constant (ns) |  | 69.89 | 70.1 | +0.3 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 301.7 | 267.9 | -11.2 |
| supply current (mA) |  | 0.235 | 0.2329 | -0.9 |
| input device current (uA) |  | 25 | 26.19 | +4.7 |
| driver current (uA) |  | 40 | 41.37 | +3.4 |

### A1 at ff, 1.2 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 41.26 | 47.38 | +14.8 |
| GBW (MHz) |  | 16.69 | 13.65 | -18.2 |
| phase margin (deg) |  | 126.1 | 121.6 | -3.6 |
| time constant (ns) |  | 72.54 | 81.18 | +11.9 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 300 | 296.4 | -1.2 |
| supply current (mA) |  | 0.235 | 0.236 | +0.4 |
| input device current (uA) |  | 25 | 26.47 | +5.9 |
| driver current (uA) |  | 40 | 42.46 | +6.1 |

### A1 at ff, 1.32 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 46.54 | 53.58 | +15.1 |
| GBW (MHz) |  | 26.09 | 28.03 | +7.4 |
| phase margin (deg) |  | 126.6 | 132.1 | +4.3 |
| time constant (ns) |  | 67.92 | 59.2 | -12.8 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 290.6 | 235.2 | -19.1 |
| supply current (mA) |  | 0.235 | 0.2339 | -0.5 |
| input device current (uA) |  | 25 | 26.03 | +4.1 |
| driver current (uA) |  | 40 | 41.43 | +3.6 |

### A1 at ff, 1.32 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 43.62 | 51.26 | +17.5 |
| GBW (MHz) |  | 20.03 | 19.89 | -0.7 |
| phase margin (deg) |  | 129.4 | 131.3 | +1.5 |
| time constant (ns) |  | 69.89 | 67.4 | -3.6 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 301.7 | 270.8 | -10.2 |
| supply current (mA) |  | 0.235 | 0.2397 | +2.0 |
| input device current (uA) |  | 25 | 26.41 | +5.6 |
| driver current (uA) |  | 40 | 42.44 | +6.1 |

### A1 at ff, 1.32 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) |  | 41.26 | 48.9 | +18.5 |
| GBW (MHz) |  | 16.69 | 15.27 | -8.5 |
| phase margin (deg) |  | 126.1 | 124.8 | -1.1 |
| time constant (ns) |  | 72.54 | 76.35 | +5.2 |
| output noise, 1 kHz to 1 GHz (uVrms) |  | 300 | 298.8 | -0.4 |
| supply current (mA) |  | 0.235 | 0.2429 | +3.4 |
| input device current (uA) |  | 25 | 26.67 | +6.7 |
| driver current (uA) |  | 40 | 43.41 | +8.5 |

### A2 at tt, 1.08 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 59.08 | 64.65 | +9.4 |
| GBW (MHz) |  | 49.85 | 49.27 | -1.2 |
| phase margin (deg) | at least 60 deg | 95.5 | 103.5 | +8.4 |
| time constant (ns) |  | 46.61 | 40.44 | -13.2 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 172.3 | 201.3 | +16.8 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3624 | -8.3 |
| input device current (uA) |  | 25 | 25.52 | +2.1 |
| driver current (uA) |  | 120 | 112.4 | -6.4 |

### A2 at tt, 1.08 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 56.88 | 64.6 | +13.6 |
| GBW (MHz) |  | 38.39 | 36.16 | -5.8 |
| phase margin (deg) | at least 60 deg | 94.43 | 102.3 | +8.3 |
| time constant (ns) |  | 41.8 | 42.14 | +0.8 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 198.3 | 231.5 | +16.7 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3787 | -4.1 |
| input device current (uA) |  | 25 | 26.01 | +4.0 |
| driver current (uA) |  | 120 | 117.5 | -2.1 |

### A2 at tt, 1.08 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 55.07 | 63.13 | +14.6 |
| GBW (MHz) |  | 32.1 | 27.72 | -13.7 |
| phase margin (deg) | at least 60 deg | 94.01 | 102.6 | +9.1 |
| time constant (ns) |  | 38.39 | 44.21 | +15.2 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 219.3 | 254 | +15.8 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3882 | -1.7 |
| input device current (uA) |  | 25 | 26.33 | +5.3 |
| driver current (uA) |  | 120 | 121.7 | +1.4 |

### A2 at tt, 1.2 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 59.08 | 67.31 | +13.9 |
| GBW (MHz) |  | 49.85 | 53.24 | +6.8 |
| phase margin (deg) | at least 60 deg | 95.5 | 104.2 | +9.1 |
| time constant (ns) |  | 46.61 | 40.13 | -13.9 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 172.3 | 206.4 | +19.8 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3754 | -5.0 |
| input device current (uA) |  | 25 | 25.79 | +3.2 |
| driver current (uA) |  | 120 | 116.5 | -2.9 |

### A2 at tt, 1.2 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 56.88 | 66.65 | +17.2 |
| GBW (MHz) | 36 to 44 MHz | 38.39 | 39.57 | +3.1 |
| phase margin (deg) | at least 60 deg | 94.43 | 102.3 | +8.3 |
| time constant (ns) |  | 41.8 | 41.58 | -0.5 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 198.3 | 236.1 | +19.0 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3904 | -1.2 |
| input device current (uA) |  | 25 | 26.24 | +5.0 |
| driver current (uA) |  | 120 | 121.1 | +0.9 |

### A2 at tt, 1.2 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 55.07 | 65.28 | +18.5 |
| GBW (MHz) |  | 32.1 | 31.21 | -2.8 |
| phase margin (deg) | at least 60 deg | 94.01 | 101.9 | +8.4 |
| time constant (ns) |  | 38.39 | 43.19 | +12.5 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 219.3 | 258.3 | +17.8 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3995 | +1.1 |
| input device current (uA) |  | 25 | 26.54 | +6.2 |
| driver current (uA) |  | 120 | 124.9 | +4.1 |

### A2 at tt, 1.32 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 59.08 | 68.94 | +16.7 |
| GBW (MHz) |  | 49.85 | 56.97 | +14.3 |
| phase margin (deg) | at least 60 deg | 95.5 | 104.9 | +9.8 |
| time constant (ns) |  | 46.61 | 39.88 | -14.4 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 172.3 | 211.1 | +22.5 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3878 | -1.8 |
| input device current (uA) |  | 25 | 26.06 | +4.2 |
| driver current (uA) |  | 120 | 120.6 | +0.5 |

### A2 at tt, 1.32 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 56.88 | 68.05 | +19.6 |
| GBW (MHz) |  | 38.39 | 42.4 | +10.5 |
| phase margin (deg) | at least 60 deg | 94.43 | 102.5 | +8.6 |
| time constant (ns) |  | 41.8 | 41.2 | -1.5 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 198.3 | 240.1 | +21.1 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.4014 | +1.6 |
| input device current (uA) |  | 25 | 26.46 | +5.8 |
| driver current (uA) |  | 120 | 124.6 | +3.8 |

### A2 at tt, 1.32 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 55.07 | 66.83 | +21.4 |
| GBW (MHz) |  | 32.1 | 34.09 | +6.2 |
| phase margin (deg) | at least 60 deg | 94.01 | 101.6 | +8.1 |
| time constant (ns) |  | 38.39 | 42.52 | +10.7 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 219.3 | 262.2 | +19.6 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.4101 | +3.8 |
| input device current (uA) |  | 25 | 26.74 | +7.0 |
| driver current (uA) |  | 120 | 128 | +6.7 |

### A2 at ss, 1.08 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 59.85 | 63.21 | +5.6 |
| GBW (MHz) |  | 51.69 | 49.69 | -3.9 |
| phase margin (deg) | at least 60 deg | 95.1 | 102.7 | +8.0 |
| time constant (ns) |  | 46.42 | 40.33 | -13.1 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 169.2 | 196.9 | +16.4 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3507 | -11.2 |
| input device current (uA) |  | 25 | 25.57 | +2.3 |
| driver current (uA) |  | 120 | 107.6 | -10.3 |

### A2 at ss, 1.08 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 57.86 | 64.37 | +11.2 |
| GBW (MHz) |  | 40.01 | 37.72 | -5.7 |
| phase margin (deg) | at least 60 deg | 93.85 | 101.6 | +8.3 |
| time constant (ns) |  | 41.51 | 41.81 | +0.7 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 193.5 | 229.3 | +18.5 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3703 | -6.2 |
| input device current (uA) |  | 25 | 26.07 | +4.3 |
| driver current (uA) |  | 120 | 114.3 | -4.8 |

### A2 at ss, 1.08 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 56.17 | 63.91 | +13.8 |
| GBW (MHz) |  | 33.56 | 30.14 | -10.2 |
| phase margin (deg) | at least 60 deg | 93.26 | 101.4 | +8.8 |
| time constant (ns) |  | 38 | 43.4 | +14.2 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 218.5 | 252.2 | +15.4 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3812 | -3.5 |
| input device current (uA) |  | 25 | 26.41 | +5.6 |
| driver current (uA) |  | 120 | 118.5 | -1.3 |

### A2 at ss, 1.2 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 59.85 | 66.46 | +11.0 |
| GBW (MHz) |  | 51.69 | 53.25 | +3.0 |
| phase margin (deg) | at least 60 deg | 95.1 | 103.4 | +8.8 |
| time constant (ns) |  | 46.42 | 40.07 | -13.7 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 169.2 | 202.5 | +19.7 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3647 | -7.7 |
| input device current (uA) |  | 25 | 25.85 | +3.4 |
| driver current (uA) |  | 120 | 111.9 | -6.8 |

### A2 at ss, 1.2 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 57.86 | 66.77 | +15.4 |
| GBW (MHz) |  | 40.01 | 40.67 | +1.6 |
| phase margin (deg) | at least 60 deg | 93.85 | 101.7 | +8.4 |
| time constant (ns) |  | 41.51 | 41.37 | -0.3 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 193.5 | 233.8 | +20.8 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3818 | -3.3 |
| input device current (uA) |  | 25 | 26.29 | +5.2 |
| driver current (uA) |  | 120 | 117.8 | -1.9 |

### A2 at ss, 1.2 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 56.17 | 66.08 | +17.6 |
| GBW (MHz) |  | 33.56 | 33.14 | -1.2 |
| phase margin (deg) | at least 60 deg | 93.26 | 101 | +8.3 |
| time constant (ns) |  | 38 | 42.66 | +12.3 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 218.5 | 256.6 | +17.4 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3921 | -0.7 |
| input device current (uA) |  | 25 | 26.61 | +6.4 |
| driver current (uA) |  | 120 | 121.7 | +1.4 |

### A2 at ss, 1.32 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 59.85 | 68.56 | +14.6 |
| GBW (MHz) |  | 51.69 | 56.7 | +9.7 |
| phase margin (deg) | at least 60 deg | 95.1 | 104.2 | +9.5 |
| time constant (ns) |  | 46.42 | 39.85 | -14.2 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 169.2 | 207.2 | +22.5 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3772 | -4.5 |
| input device current (uA) |  | 25 | 26.09 | +4.4 |
| driver current (uA) |  | 120 | 115.9 | -3.4 |

### A2 at ss, 1.32 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 57.86 | 68.28 | +18.0 |
| GBW (MHz) |  | 40.01 | 43.19 | +8.0 |
| phase margin (deg) | at least 60 deg | 93.85 | 102 | +8.7 |
| time constant (ns) |  | 41.51 | 41.06 | -1.1 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 193.5 | 237.7 | +22.8 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3926 | -0.6 |
| input device current (uA) |  | 25 | 26.51 | +6.1 |
| driver current (uA) |  | 120 | 121.4 | +1.2 |

### A2 at ss, 1.32 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 56.17 | 67.55 | +20.3 |
| GBW (MHz) |  | 33.56 | 35.56 | +6.0 |
| phase margin (deg) | at least 60 deg | 93.26 | 101 | +8.3 |
| time constant (ns) |  | 38 | 42.17 | +11.0 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 218.5 | 260.7 | +19.3 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.4022 | +1.8 |
| input device current (uA) |  | 25 | 26.81 | +7.2 |
| driver current (uA) |  | 120 | 125.7 | +4.7 |

### A2 at ff, 1.08 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 58.2 | 65.5 | +12.5 |
| GBW (MHz) |  | 47.84 | 48.21 | +0.8 |
| phase margin (deg) | at least 60 deg | 95.92 | 104 | +8.4 |
| time constant (ns) |  | 46.84 | 40.58 | -13.3 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 170.9 | 204.1 | +19.4 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3727 | -5.6 |
| input device current (uA) |  | 25 | 25.49 | +2.0 |
| driver current (uA) |  | 120 | 115.3 | -3.9 |

### A2 at ff, 1.08 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 55.89 | 64.06 | +14.6 |
| GBW (MHz) |  | 36.72 | 33.76 | -8.1 |
| phase margin (deg) | at least 60 deg | 95.05 | 103 | +8.4 |
| time constant (ns) |  | 42.13 | 42.69 | +1.3 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 198.1 | 233.4 | +17.8 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3868 | -2.1 |
| input device current (uA) |  | 25 | 25.95 | +3.8 |
| driver current (uA) |  | 120 | 120.9 | +0.8 |

### A2 at ff, 1.08 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 53.92 | 61.85 | +14.7 |
| GBW (MHz) |  | 30.6 | 24.84 | -18.8 |
| phase margin (deg) | at least 60 deg | 94.81 | 104 | +9.6 |
| time constant (ns) |  | 38.84 | 45.39 | +16.8 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 217 | 256.6 | +18.3 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3958 | +0.2 |
| input device current (uA) |  | 25 | 26.26 | +5.0 |
| driver current (uA) |  | 120 | 125.6 | +4.6 |

### A2 at ff, 1.2 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 58.2 | 67.56 | +16.1 |
| GBW (MHz) |  | 47.84 | 52.62 | +10.0 |
| phase margin (deg) | at least 60 deg | 95.92 | 104.6 | +9.1 |
| time constant (ns) |  | 46.84 | 40.21 | -14.1 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 170.9 | 209.3 | +22.5 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3857 | -2.3 |
| input device current (uA) |  | 25 | 25.76 | +3.0 |
| driver current (uA) |  | 120 | 119.5 | -0.5 |

### A2 at ff, 1.2 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 55.89 | 66.09 | +18.3 |
| GBW (MHz) |  | 36.72 | 37.77 | +2.9 |
| phase margin (deg) | at least 60 deg | 95.05 | 102.9 | +8.3 |
| time constant (ns) |  | 42.13 | 41.92 | -0.5 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 198.1 | 238.1 | +20.2 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3989 | +1.0 |
| input device current (uA) |  | 25 | 26.19 | +4.7 |
| driver current (uA) |  | 120 | 124.5 | +3.7 |

### A2 at ff, 1.2 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 53.92 | 64.06 | +18.8 |
| GBW (MHz) |  | 30.6 | 28.66 | -6.3 |
| phase margin (deg) | at least 60 deg | 94.81 | 103 | +8.6 |
| time constant (ns) |  | 38.84 | 43.98 | +13.2 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 217 | 260.5 | +20.1 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.4075 | +3.2 |
| input device current (uA) |  | 25 | 26.47 | +5.9 |
| driver current (uA) |  | 120 | 128.8 | +7.3 |

### A2 at ff, 1.32 V, -40 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 58.2 | 68.96 | +18.5 |
| GBW (MHz) |  | 47.84 | 56.59 | +18.3 |
| phase margin (deg) | at least 60 deg | 95.92 | 105.3 | +9.8 |
| time constant (ns) |  | 46.84 | 39.94 | -14.7 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 170.9 | 214 | +25.2 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.3982 | +0.8 |
| input device current (uA) |  | 25 | 26.03 | +4.1 |
| driver current (uA) |  | 120 | 123.5 | +2.9 |

### A2 at ff, 1.32 V, 27 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 55.89 | 67.55 | +20.9 |
| GBW (MHz) |  | 36.72 | 41.11 | +12.0 |
| phase margin (deg) | at least 60 deg | 95.05 | 103 | +8.4 |
| time constant (ns) |  | 42.13 | 41.41 | -1.7 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 198.1 | 242.3 | +22.3 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.4103 | +3.9 |
| input device current (uA) |  | 25 | 26.41 | +5.6 |
| driver current (uA) |  | 120 | 128 | +6.6 |

### A2 at ff, 1.32 V, 85 °C

| figure | specification | predicted | ngspice | miss (%) |
|---|---|---|---|---|
| open-loop gain (dB) | at least 60 dB | 53.92 | 65.78 | +22.0 |
| GBW (MHz) |  | 30.6 | 32.02 | +4.6 |
| phase margin (deg) | at least 60 deg | 94.81 | 102.4 | +8.0 |
| time constant (ns) |  | 38.84 | 43.05 | +10.8 |
| output noise, 1 kHz to 1 GHz (uVrms) | at most 146 uVrms | 217 | 264.3 | +21.8 |
| supply current (mA) | at most 0.6 mA | 0.395 | 0.4186 | +6.0 |
| input device current (uA) |  | 25 | 26.68 | +6.7 |
| driver current (uA) |  | 120 | 131.9 | +9.9 |
