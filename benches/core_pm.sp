core_pm: loop gain of the Y-to-X follower and of the W regulation loop on core alone, Tian's method
.include blocks/core.sp
.include blocks/ftfn.sp
.include blocks/ota.sp

* SUPPLY
vdd VDD 0 {vdd}
vpre PRE 0 0

* BIAS SINKS
* 5 uA each from the bias block, with the output resistance and capacitance of a w=3 l=4 sink
ibf IBF 0 5u
rbf IBF 0 10meg
cbf IBF 0 0.1p
ibo IBO 0 5u
rbo IBO 0 10meg
cbo IBO 0 0.1p

* TAIL SINKS AT CODE 19, HALF UNIT OFF
* 0.75 uA a sink unit and two units a tail unit; the off segments keep their sinks' capacitance
itb TB 0 37.5u
rtb TB 0 2meg
ctb TB 0 0.25p
ith TH 0 0
rth TH 0 20meg
cth TH 0 0.02p
it0 T0 0 1.5u
rt0 T0 0 20meg
ct0 T0 0 0.02p
it1 T1 0 3u
rt1 T1 0 10meg
ct1 T1 0 0.03p
it2 T2 0 0
rt2 T2 0 20meg
ct2 T2 0 0.05p
it3 T3 0 0
rt3 T3 0 20meg
ct3 T3 0 0.08p
it4 T4 0 24u
rt4 T4 0 3meg
ct4 T4 0 0.15p
it5 T5 0 0
rt5 T5 0 20meg
ct5 T5 0 0.3p

* VREF
* 0.571 VDD behind the bias block's 2 Mohm and 4 pF filter
vref VREFS 0 {0.5714*vdd}
rref VREFS VREF 2meg
cref VREF 0 4p

* CORE
xcore W Z X XN WA WG TB TH T0 T1 T2 T3 T4 T5 VREF IBF IBO PRE VDD 0 core

* LOADS
rmix W 0 200k
cmix W 0 1p
cz Z 0 0.5p

* LOOP BREAKS
* Each break has a series voltage probe and a shunt current probe on the driving side.
vbx XN X dc 0 ac 0
ibx 0 X dc 0 ac 0
vbw WG WA dc 0 ac 0
ibw 0 WA dc 0 ac 0

.control
set num_threads=1
op

* FOLLOWER LOOP
alter vbx acmag=1
ac dec 40 10k 1g
let xv_fwd = v(xn)
let xv_ret = v(x)
alter vbx acmag=0
alter ibx acmag=1
ac dec 40 10k 1g
let xi_fwd = -i(vbx)
let xi_ret = 1 - xi_fwd
let xtv = -ac1.xv_ret/ac1.xv_fwd
let xti = xi_ret/xi_fwd
let xloop = (xtv*xti - 1)/(xtv + xti + 2)
let xloop_db = db(xloop)
* the angle of -T is the margin itself, taken principal so that no unwrapping offset creeps in
let xmargin = 180/pi*ph(-xloop)
meas ac x_fu when xloop_db=0 fall=1
meas ac pm find xmargin when xloop_db=0 fall=1
echo "pm_deg = $&pm"
echo "pm_fu_hz = $&x_fu"
alter ibx acmag=0

* REGULATION LOOP
alter vbw acmag=1
ac dec 40 10k 1g
let wv_fwd = v(wg)
let wv_ret = v(wa)
alter vbw acmag=0
alter ibw acmag=1
ac dec 40 10k 1g
let wi_fwd = -i(vbw)
let wi_ret = 1 - wi_fwd
let wtv = -ac3.wv_ret/ac3.wv_fwd
let wti = wi_ret/wi_fwd
let wloop = (wtv*wti - 1)/(wtv + wti + 2)
let wloop_db = db(wloop)
let wmargin = 180/pi*ph(-wloop)
meas ac w_fu when wloop_db=0 fall=1
meas ac input_pm find wmargin when wloop_db=0 fall=1
echo "input_pm_deg = $&input_pm"
echo "input_pm_fu_hz = $&w_fu"
.endc
.end
