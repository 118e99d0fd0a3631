* A2 supply current in its shaper feedback, the 10 uA reference included
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
iref vdd ibias 10u
xdut inp inn outp outn vcm ibias vdd 0 ota_a2
r1p vcm inp 14.25k
r1n vcm inn 14.25k
r2p outn inp 25k
r2n outp inn 25k
* The sense node and the Miller zero nodes reach the rest only through behavioural resistor bodies,
* and the first-stage outputs sit near a driver's VGS. Without these starts ngspice finds false solutions.
.nodeset v(outp)={vdd/2} v(outn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(xdut.cms)={vdd/2} v(xdut.zp)={vdd/2} v(xdut.zn)={vdd/2} v(xdut.o1p)=0.5 v(xdut.o1n)=0.5
.control
op
* A solution with the outputs off the common mode is not the amplifier's, and voids the run.
let output_common = (v(outp) + v(outn)) / 2 - v(vcm)
if abs(output_common) gt 0.1
  echo "Error: output common mode $&output_common V from vcm, not the amplifier's operating point"
end
let off_rails = (v(outp) lt -0.05) + (v(outp) gt v(vdd) + 0.05) + (v(outn) lt -0.05) + (v(outn) gt v(vdd) + 0.05)
if off_rails gt 0
  echo "Error: an output lies outside the supply, not the amplifier's operating point"
end
let idd_ma = -i(vdd) * 1000
echo "idd_ma = $&idd_ma"
.endc
.end
