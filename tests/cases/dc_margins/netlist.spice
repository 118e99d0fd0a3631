* Input of tests/dc_margins.test: two subcircuits, a continued line and a resistor.
.subckt other a b
Xother a b a a sky130_fd_pr__nfet_01v8_lvt w=1 l=1
.ends
.subckt ota_a2 inp inn outp outn vcm ibias vdd vss
X0 fp inp tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
X1 tail inp fp vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
X5 tail tail tail vss sky130_fd_pr__nfet_03v3_nvt w=10 l=0.5
X2 fp pb vdd vdd
+ sky130_fd_pr__pfet_01v8_lvt w=5 l=1
X3 outp o1p vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35
X4 o1p zp vss sky130_fd_pr__res_xhigh_po_1p41 l=0.8
.ends
