# narsize

narsize is a Tcl 8.6 tool that sizes a continuous-time analog front end for its integrated output noise over process corners, supply, temperature and mismatch, rather than for one amplifier's GBW at the typical corner. We prove it on a fully differential CR-RC² shaper with τ = 50 ns and its threshold discriminator in SKY130 at 1.2 V. The tool turns ngspice device tables into filter values and amplifier sizes and writes them to `design/*.params`. Generators read those files and type out the schematics and the Magic layouts. The specification is the locked limits file in `signoff/`.

## Tools

| tool | used for |
|---|---|
| ngspice | device tables and benches |
| Magic | layout generators and extraction |
| Netgen | LVS |
| xschem | schematics and symbols |
| KLayout | the kit's DRC deck |
| OpenVAF | the Verilog-A model of the shaper's transfer function |
| tcllib | optimiser, interpolation, CSV and command-line parsing |
| gnuplot | plots of the device tables |
| `signoff` | the project's sign-off |

`signoff run signoff/frontend.toml` is the project's sign-off. A design is signed off only when its last line reads `SIGNOFF PASS`. What is not met yet is listed in `signoff/pending`, which CI prints. After the run CI also prints the chain model beside the shaper's benches with `bin/narsize compare -block shaper`. That step fails CI only when it cannot read the benches' runs. Where the model lies past its tolerances is printed and listed under `narsize:predictions`, and does not fail CI. Signoff gates nothing on a stretch row, so CI then runs `bin/narsize stretch`, which fails when one of the design's stretch rows misses and no `narsize:stretch:NAME` row lists it, or passes and a row still does.

## Set-up

`PDK_ROOT` must name the folder that holds the `sky130A` kit. Every ngspice run that narsize starts takes the kit's ngspice start-up lines from there.

```
make         # builds the device tables, the schematics and A2's layout, then runs signoff run signoff/frontend.toml
make test    # builds the device tables, then runs the tcltest suites, closing with a line "N passed, N failed"
```

`bin/narsize` has the subcommands `lut` (device tables), `filter` (filter optimum and noise map), `search` (the chain's sizing, searched with the chain model and written to `design/chain.search`), `size` (the params and the amplifiers' predictions, from the first sizing's targets or, with `-search FILE`, from a chain sizing that meets the search's checks at the 27 points, corrected by the benches with `-calibration FILE`), `tau` (the sized cascade's time constants over temperature), `compare` (the amplifiers' benches beside the predictions, or the shaper's benches beside the chain model's) `report` (A2's or the shaper's figures from a signoff run), `stretch` (the stretch rows' verdicts against the pending list), `stages` (each amplifier's loop opened in the shaper at seven points, the chain model's stage figures beside ngspice's), `calibrate` (the chain model's corrections by the shaper's benches at the 27 points, which `search -calibration` takes) and `benchmark` (a chain model point against the step bench at three points, which `make benchmark` runs). `make` builds the tables and the sizes before the views. The flow builds the chain sizing in `design/chain.search`, held to the search's checks with the benches' corrections in `design/chain.calibration`. The search runs for tens of minutes on eight cores, so `make` does not run it. `make round ROUND=N` runs one calibrated round outside CI: the search from the last sizing with its corrections, the new params and schematics, the shaper's step, noise, supply and start-up benches at the 27 points, and the corrections of the new sizing, each round's files kept in `build/rounds/N` ("Chain sizing and its signoff run"). Each subcommand prints its options with `-help`. On bad input it prints one line and exits non-zero, and `NARSIZE_TRACE=1` shows the Tcl trace instead.

The flow writes no note or plot. `make docs` writes the committed plots, the filter map, the prediction tables, the figures of A2 and of the shaper and the chain model beside the shaper's benches, each naming the commit it was made at, so it refuses a tree with uncommitted changes. The figures come from the last `signoff run`, which must be of the same commit.

`tests/all.tcl` runs two suites at a time (`-jobs N` sets the count) and prints each suite's output whole when the suite ends. A tcltest case that fails by its comparison and is listed as `narsize:miss:NAME` in `signoff/pending` is a known miss. It is counted as failed but does not fail `make test`. A listed case that fails by an error, a skipped case, a suite without cases and a suite missing from the list in `tests/all.tcl` all fail the run, and so does a set `TCLTEST_OPTIONS`.

## Folders

| folder | contents |
|---|---|
| `narsize/`, `bin/` | the tool |
| `design/` | the search's first start and the first sizing's targets, written by hand, the chain sizing that `bin/narsize search` writes, its corrections that `bin/narsize calibrate` writes and the params that `bin/narsize size` writes |
| `xschem/` | the schematic generator and the generated schematics |
| `layout/` | Magic Tcl generators and the guard-ring check |
| `benches/` | the benches that signoff runs, each a command that passes signoff's netlist through the resistor model and keeps its power-up state for the other benches at the same point |
| `signoff/` | `frontend.toml`, the locked limits and the pending list |
| `doc/` | design notes, the design review table and run reports |
| `tests/` | tcltest suites and their inputs |

## CI's time

We timed `.ci/run` on a clean clone with an empty HOME, held to two cores with `taskset`, on one machine. At commit 5a20381 the run took 1649 s. At commit 12f00ef it took 1416 s, for three changes, at commit 17bdbda 2020 s, and at commit f418a2e 2070 s, with the device tables swept at twice the drain voltages and the suites' chain model cases at the six points. At commit 033806a, the first to build the chain search's sizing, it took 2823 s, while two other runs of `.ci/run` held the machine's other six cores. The suites run two at a time. The shaper's step, noise and supply benches share one power-up at each point, and so do A2's DC, AC, noise and supply benches. The chain model runs its 29 points on two workers. Every bench still runs at all 27 points, and the shared power-ups gave the same printed figures at all 273 bench runs.

| step | 5a20381 (s) | 12f00ef (s) | 17bdbda (s) | f418a2e (s) | 033806a (s) |
|---|---|---|---|---|---|
| device tables | 41 | 46 | 49 | 71 | 94 |
| tcltest suites | 348 | 239 | 253 | 275 | 439 |
| sizes, schematics and A2's layout | 24 | 26 | 21 | 36 | 83 |
| signoff | 1139 | 1037 | 1622 | 1646 | 2167 |
| chain model beside the benches | 97 | 68 | 75 | 42 | 40 |
| whole run | 1649 | 1416 | 2020 | 2070 | 2823 |

At commit 17bdbda the start-up bench also kicks each amplifier's outputs to each rail and reads them 30 µs later, six more transients of 31 µs a point ("Shaper", section "One operating point"), and the supply bench solves one more operating point from the low state. Within signoff, each bench's span from its first point's start to its last point's end was as follows. The layout checks take about 5 s.

| bench | 12f00ef (s) | 17bdbda (s) |
|---|---|---|
| `a2_dc` | 42 | 39 |
| `a2_ac` | 95 | 102 |
| `a2_loop` | 113 | 102 |
| `a2_swing` | 14 | 11 |
| `a2_supply` | 36 | 34 |
| `a2_noise` | 75 | 72 |
| `a2_startup` | 222 | 211 |
| `step` | 170 | 191 |
| `noise` | 29 | 40 |
| `supply` | 15 | 47 |
| `shaper_startup` | 259 | 828 |
