# narsize

narsize is a Tcl 8.6 tool that sizes a continuous-time analog front end for its integrated output noise over
process corners, supply, temperature and mismatch. We prove it on a fully differential CR-RC² shaper with
τ = 50 ns and its threshold discriminator in SKY130 at 1.2 V. The tool turns ngspice device tables into filter
values and amplifier sizes, writes them to `design/*.params`, and generates the schematics and Magic layouts from
those files. The specification is the locked limits file in `signoff/`.

## Tools

| tool | used for |
|---|---|
| ngspice | device tables and benches |
| Magic | layout generators and extraction |
| Netgen | LVS |
| xschem | schematics and symbols |
| KLayout | the kit's DRC deck |
| OpenVAF | the Verilog-A model of the shaper's transfer function |
| tcllib | optimiser, integration, CSV and command-line parsing in the tool |
| `signoff` | the project's sign-off |

A design is signed off only when the last line of `signoff run` reads `SIGNOFF PASS`. What is not met yet is
listed in `signoff/pending`.

## Set-up

`PDK_ROOT` must name the folder that holds the `sky130A` kit.

```
make         # builds the schematic and the layout, then runs signoff run signoff/frontend.toml
make test    # runs the tcltest suites, closing with a line "N passed, N failed"
```
