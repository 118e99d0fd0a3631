* A2 power-up from a discharged state in its shaper feedback
* The supply and the reference current ramp from zero together, every node starts at 0 V.
vdd vdd 0 pwl(0 0 10u {vdd})
vcm vcm 0 pwl(0 0 10u {vdd/2})
iref vdd ibias pwl(0 0 10u 10u)
xdut inp inn outp outn vcm ibias vdd 0 ota_a2
r1p vcm inp 14.25k
r1n vcm inn 14.25k
r2p outn inp 25k
r2n outp inn 25k
c2p outn inp 2p
c2n outp inn 2p
cloadp outp 0 0.4p
cloadn outn 0 0.4p
.control
tran 10n 40u uic
meas tran outp_end find v(outp) at=40u
meas tran outn_end find v(outn) at=40u
meas tran vcm_end find v(vcm) at=40u
let error = 1000 * max(abs(outp_end - vcm_end), abs(outn_end - vcm_end))
echo "output_error_mv = $&error"
.endc
.end
