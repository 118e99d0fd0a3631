* A2 differential and common-mode loop gains in its shaper feedback
.param vinjected=1 iinjected=0 reference=0
vdd vdd 0 {vdd}
vcm vcm 0 dc {vdd/2} ac {reference}
vcmbench vcmbench 0 {vdd/2}

* Middlebrook's double injection at the outputs: x is the feedback side, y the amplifier side.
* The CMFB senses the output pins inside the cell, so its loop is read at the sense node instead.
iref vdd ibias 10u
xdut inp inn yp yn vcm ibias vdd 0 ota_a2
vinjectp xp yp dc 0 ac {vinjected/2}
vinjectn xn yn dc 0 ac {-vinjected/2}
iinjectp 0 yp dc 0 ac {iinjected/2}
iinjectn 0 yn dc 0 ac {-iinjected/2}
r1p vcmbench inp 14.25k
r1n vcmbench inn 14.25k
r2p xn inp 25k
r2n xp inn 25k
c2p xn inp 2p
c2n xp inn 2p
cloadp xp 0 0.4p
cloadn xn 0 0.4p

.control
ac dec 40 10 1g
let tv = -(v(yp) - v(yn)) / (v(xp) - v(xn))
alterparam vinjected=0
alterparam iinjected=1
reset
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
alterparam iinjected=0
alterparam reference=1
reset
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
