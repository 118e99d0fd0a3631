* A2 differential and common-mode loop gains in its shaper feedback
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac 0
vcmbench vcmbench 0 {vdd/2}
* Middlebrook's double injection at the outputs: x is the feedback side, y the amplifier side.
* The CMFB senses the output pins inside the cell, so its loop is read at the sense node instead.
iref vdd ibias 10u
xdut inp inn yp yn vcm ibias vdd 0 ota_a2
vinjectp xp yp dc 0 ac 0.5
vinjectn xn yn dc 0 ac 0.5 180
iinjectp 0 yp dc 0 ac 0
iinjectn 0 yn dc 0 ac 0 180
r1p vcmbench inp 14.25k
r1n vcmbench inn 14.25k
r2p xn inp 25k
r2n xp inn 25k
c2p xn inp 2p
c2n xp inn 2p
cloadp xp 0 0.4p
cloadn xn 0 0.4p
* The sense node and the Miller zero nodes reach the rest only through behavioural resistor bodies,
* and the first-stage outputs sit near a driver's VGS. Without these starts ngspice finds false solutions.
.nodeset v(yp)={vdd/2} v(yn)={vdd/2} v(inp)={vdd/2} v(inn)={vdd/2} v(xdut.cms)={vdd/2} v(xdut.zp)={vdd/2} v(xdut.zn)={vdd/2} v(xdut.o1p)=0.5 v(xdut.o1n)=0.5
.control
op
* A solution with the outputs off the common mode is not the amplifier's, and voids the run.
let output_common = (v(yp) + v(yn)) / 2 - v(vcm)
if abs(output_common) gt 0.1
  echo "Error: output common mode $&output_common V from vcm, not the amplifier's operating point"
end
let off_rails = (v(yp) lt -0.05) + (v(yp) gt v(vdd) + 0.05) + (v(yn) lt -0.05) + (v(yn) gt v(vdd) + 0.05)
if off_rails gt 0
  echo "Error: an output lies outside the supply, not the amplifier's operating point"
end
* The sources are altered rather than the circuit reset, so each analysis starts from the solved
* operating point. A fresh solution can overflow a res_xhigh_po body during gmin stepping.
ac dec 40 10 1g
let tv = -(v(yp) - v(yn)) / (v(xp) - v(xn))
alter @vinjectp[acmag] = 0
alter @vinjectn[acmag] = 0
alter @iinjectp[acmag] = 0.5
alter @iinjectn[acmag] = 0.5
ac dec 40 10 1g
let ix = -(i(vinjectp) - i(vinjectn))
let ti = (1 - ix) / ix
let loop = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180 * cph(loop) / pi
meas ac loop_crossing_hz when loop_db=0
meas ac loop_phase_deg find loop_phase at=loop_crossing_hz
let pm_deg = 180 + loop_phase_deg
echo "pm_deg = $&pm_deg"
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0
alter @vcm[acmag] = 1
ac dec 40 10 1g
* The error amplifier sees vcm - v(cms), so the loop gain is v(cms) over that difference.
let common = v(xdut.cms) / (v(vcm) - v(xdut.cms))
let common_db = db(common)
let common_phase = 180 * cph(common) / pi
meas ac cmfb_crossing_hz when common_db=0
meas ac cmfb_phase_deg find common_phase at=cmfb_crossing_hz
let cmfb_pm_deg = 180 + cmfb_phase_deg
echo "cmfb_pm_deg = $&cmfb_pm_deg"
.endc
.end
