* A2 closed-loop gain at 0.95 V differential output against its small-signal gain
.param direction=1
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
vhalf drivep vcm dc 0 ac 1 pwl(0 0 200u {0.3*direction})
emirror driven vcm drivep vcm -1
iref vdd ibias 10u
xdut inp inn outp outn vcm ibias vdd 0 ota_a2
r1p drivep inp 14.25k
r1n driven inn 14.25k
r2p outn inp 25k
r2n outp inn 25k
c2p outn inp 2p
c2n outp inn 2p
eoutput output 0 outp outn 1
eoutput_half output_half 0 drivep vcm 1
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
* The small-signal gain at 1 Hz, where C2b is open. tf after op crashes ngspice 45 here.
ac lin 1 1 1
let small = real(v(output))
echo "small_gain = $&small"
* A slow ramp rather than a DC sweep: from clipped outputs the sweep lands on wrong solutions.
* At 1.5 mV/us the 50 ns closed-loop lag shifts the crossing by under 0.02 %.
tran 0.5u 200u
meas tran high_time when v(output)=0.95
meas tran high_half find v(output_half) at=high_time
alterparam direction=-1
reset
tran 0.5u 200u
meas tran low_time when v(output)=-0.95
meas tran low_half find v(output_half) at=low_time
* Both gains are per volt of the half drive.
let error_high = 100 * (1 - 0.95 / abs(tran1.high_half) / ac1.small)
let error_low = 100 * (1 - 0.95 / abs(low_half) / ac1.small)
let gain_error_pct = (error_high + error_low + abs(error_high - error_low)) / 2
echo "gain_error_pct = $&gain_error_pct"
.endc
.end
