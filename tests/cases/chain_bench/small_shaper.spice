* A shaper cut down to one part of each group's kind, for the grouping of its noise
.subckt shaper_bias ibias ibias_a0 ibias_a1 ibias_a2 vdd vss
Xreference_diode ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1
.ends shaper_bias

.subckt ota_a0 inp inn outp outn vcm ibias vdd vss
Xtail tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 nf=4
Xload_p outp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=32
Xzero_resistor_p_1 o1p zp vss sky130_fd_pr__res_xhigh_po_1p41 l=1.15
Xmiller_capacitor_p_1 zp outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends ota_a0

.subckt shaper inp inn outp outn ibias vdd vss
Xbias ibias ibias_a0 ibias_a1 ibias_a2 vdd vss shaper_bias
Xdivider_top vdd vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=10
Xr1a_p_1 sa0p inp vss sky130_fd_pr__res_xhigh_po_0p69 l=0.5
Xcin_p_1 inp sa0p sky130_fd_pr__cap_mim_m3_1 w=5 l=5
Xa0 sa0p sa0n oa0n oa0p vcm ibias_a0 vdd vss ota_a0
Xa1 oa0p oa0n outn outp vcm ibias_a1 vdd vss ota_a0
.ends shaper
