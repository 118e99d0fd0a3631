* integrator stage with its resistors as extracted and as drawn
.subckt stage in out vcm vss
X0 out in vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
X46 in mid vss sky130_fd_pr__res_xhigh_po_0p35 l=20
XR2 mid out vss sky130_fd_pr__res_xhigh_po_1p41
* length on the next line
+ L = 10 mult=1
+ m=1
C1 out in 1p
.ends

X7 a b 0 sky130_fd_pr__res_xhigh_po_5p73 l=2.5
xstage a b vcm 0 stage
