* Input of tests/amp_bench.test: the error amplifier as the schematic names it, an lvt device and
* another cell's native device on cms that must stay.
.subckt other cms b vss
Xother_native b cms vss vss sky130_fd_pr__nfet_03v3_nvt W=16 L=0.5 nf=2
.ends other
.subckt ota_a2 inp inn outp outn vcm ibias vdd vss
Xerror_tail etail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1
Xerror_pair_sense es cms etail vss sky130_fd_pr__nfet_03v3_nvt W=16 L=0.5 nf=2
Xerror_pair_reference er vcm etail vss sky130_fd_pr__nfet_03v3_nvt W=16 L=0.5 nf=2
Xlvt_on_sense d cms vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1
Xsense_resistor_p_1 outp cms vss sky130_fd_pr__res_xhigh_po_0p35 L=34
Xsense_capacitor_p_1 cms outp sky130_fd_pr__cap_mim_m3_1 W=8 L=8
.ends ota_a2
