* A2 open-loop gain, GBW and input-referred noise, loaded as in its shaper feedback
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}
* The 1 GH inductors close the loop at DC only, so the outputs sit at the common mode.
iref vdd ibias 10u
xdut ip in op on vcm ibias vdd 0 ota_a2
lp op feedp 1g
ln on feedn 1g
rfp feedp in 25k
rfn feedn ip 25k
rip vcm ip 14.25k
rin vcm in 14.25k
cip ip sp 1
cin in sn 1
vsignal sp sn dc 0 ac 1
vreturn sn vcm dc 0
cop op 0 2.4p
con on 0 2.4p

* The sense node and the Miller zero nodes reach the rest only through behavioural resistor bodies,
* and the first-stage outputs sit near a driver's VGS. Without these starts ngspice finds false solutions.
.nodeset v(op)={vdd/2} v(on)={vdd/2} v(ip)={vdd/2} v(in)={vdd/2} v(xdut.cms)={vdd/2} v(xdut.zp)={vdd/2} v(xdut.zn)={vdd/2} v(xdut.o1p)=0.5 v(xdut.o1n)=0.5
.control
op
* A solution with the outputs off the common mode is not the amplifier's, and voids the run.
let output_common = (v(op) + v(on)) / 2 - v(vcm)
if abs(output_common) gt 0.1
  echo "Error: output common mode $&output_common V from vcm, not the amplifier's operating point"
end
let off_rails = (v(op) lt -0.05) + (v(op) gt v(vdd) + 0.05) + (v(on) lt -0.05) + (v(on) gt v(vdd) + 0.05)
if off_rails gt 0
  echo "Error: an output lies outside the supply, not the amplifier's operating point"
end
ac dec 40 10 1g
let open = v(op) - v(on)
let open_db = db(open)
meas ac aol_db find open_db at=10
meas ac gbw_hz when open_db=0
let gbw_mhz = gbw_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"
* A one-point sweep gives the density at exactly that frequency.
noise v(op, on) vsignal lin 1 10k 10k
let input_noise_10k_nv = inoise_spectrum * 1e9
echo "input_noise_10k_nv = $&input_noise_10k_nv"
noise v(op, on) vsignal lin 1 1meg 1meg
let input_noise_1meg_nv = inoise_spectrum * 1e9
echo "input_noise_1meg_nv = $&input_noise_1meg_nv"
.endc
.end
