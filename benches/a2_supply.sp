* A2 supply current in its shaper feedback, the 10 uA reference included
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd ibias 10u
xdut inp inn outp outn vcm ibias vdd 0 ota_a2
r1p vcm inp 14.25k
r1n vcm inn 14.25k
r2p outn inp 25k
r2n outp inn 25k
.control
op
let idd_ma = -i(vdd) * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
