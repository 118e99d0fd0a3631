* A made-up kit for the table builder's cases: BSIM4 with its default parameters under the
* kit's device names. The ff section names nfet_01v8_lvt's device otherwise, so that its probes fail.
.lib tt
.model nmos_default nmos level=54 version=4.5
.model pmos_default pmos level=54 version=4.5
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b W=1 L=1 nf=1
Msky130_fd_pr__nfet_01v8_lvt d g s b nmos_default W={W*1e-6} L={L*1e-6} nf={nf}
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 nf=1
Msky130_fd_pr__pfet_01v8_lvt d g s b pmos_default W={W*1e-6} L={L*1e-6} nf={nf}
.ends
.subckt sky130_fd_pr__nfet_03v3_nvt d g s b W=1 L=1 nf=1
Msky130_fd_pr__nfet_03v3_nvt d g s b nmos_default W={W*1e-6} L={L*1e-6} nf={nf}
.ends
.endl tt
.lib ss
.model nmos_default nmos level=54 version=4.5
.model pmos_default pmos level=54 version=4.5
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b W=1 L=1 nf=1
Msky130_fd_pr__nfet_01v8_lvt d g s b nmos_default W={W*1e-6} L={L*1e-6} nf={nf}
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 nf=1
Msky130_fd_pr__pfet_01v8_lvt d g s b pmos_default W={W*1e-6} L={L*1e-6} nf={nf}
.ends
.subckt sky130_fd_pr__nfet_03v3_nvt d g s b W=1 L=1 nf=1
Msky130_fd_pr__nfet_03v3_nvt d g s b nmos_default W={W*1e-6} L={L*1e-6} nf={nf}
.ends
.endl ss
.lib ff
.model nmos_default nmos level=54 version=4.5
.model pmos_default pmos level=54 version=4.5
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b W=1 L=1 nf=1
Mother_nfet_01v8_lvt d g s b nmos_default W={W*1e-6} L={L*1e-6} nf={nf}
.ends
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b W=1 L=1 nf=1
Msky130_fd_pr__pfet_01v8_lvt d g s b pmos_default W={W*1e-6} L={L*1e-6} nf={nf}
.ends
.subckt sky130_fd_pr__nfet_03v3_nvt d g s b W=1 L=1 nf=1
Msky130_fd_pr__nfet_03v3_nvt d g s b nmos_default W={W*1e-6} L={L*1e-6} nf={nf}
.ends
.endl ff
