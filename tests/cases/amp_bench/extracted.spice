* Input of tests/amp_bench.test: extracted lines, renumbered, one finger with drain and source
* swapped and one continued.
* ota_a2, extracted by Magic
.subckt ota_a2 inp inn outp outn vcm ibias vdd vss
X33 cms outp vss sky130_fd_pr__res_xhigh_po_0p35 l=34
X174 es cms etail vss sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X175 er vcm etail vss sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X197 etail cms es vss sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
X198 etail
+ cms es vss sky130_fd_pr__nfet_03v3_nvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=0.5
Cw20 cms es 5.7817e-15
.ends ota_a2
