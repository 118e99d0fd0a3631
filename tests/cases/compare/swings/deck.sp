* shaper step, operating point by source stepping
.subckt shaper inp inn outp outn ibias vdd vss
.ends shaper
vdd vdd 0 1.08
iref vdd ibias 10u
xdut inp inn outp outn ibias vdd 0 shaper
.control
tran 0.1n 640n
meas tran node1_rest find v(outp) at=2e-08
meas tran node1_low min v(outp) from=2e-08 to=6.4e-07
meas tran node1_high max v(outp) from=2e-08 to=6.4e-07
meas tran node2_rest find v(outn) at=2e-08
meas tran node2_low min v(outn) from=2e-08 to=6.4e-07
meas tran node2_high max v(outn) from=2e-08 to=6.4e-07
meas tran node3_rest find v(ibias) at=2e-08
meas tran node3_low min v(ibias) from=2e-08 to=6.4e-07
meas tran node3_high max v(ibias) from=2e-08 to=6.4e-07
meas tran node4_rest find v(xdut.vcm) at=2e-08
meas tran node4_low min v(xdut.vcm) from=2e-08 to=6.4e-07
meas tran node4_high max v(xdut.vcm) from=2e-08 to=6.4e-07
meas tran node5_rest find v(xdut.sa0p) at=2e-08
meas tran node5_low min v(xdut.sa0p) from=2e-08 to=6.4e-07
meas tran node5_high max v(xdut.sa0p) from=2e-08 to=6.4e-07
meas tran node6_rest find v(xdut.xa0.o1p) at=2e-08
meas tran node6_low min v(xdut.xa0.o1p) from=2e-08 to=6.4e-07
meas tran node6_high max v(xdut.xa0.o1p) from=2e-08 to=6.4e-07
.endc
.end
