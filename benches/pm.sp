pm: loop gain of the Y-to-X follower and of the W regulation loop, Tian's method
.include blocks/core.sp
.include blocks/ftfn.sp
.include blocks/ota.sp
.include blocks/ota_tail.sp
.include blocks/bias.sp
.include blocks/tone_dac.sp

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IREF 5u
vpre PRE 0 0

* NOMINAL CODE 010011, HALF UNIT OFF
vd0 D0 0 {vdd}
vd1 D1 0 {vdd}
vd2 D2 0 0
vd3 D3 0 0
vd4 D4 0 {vdd}
vd5 D5 0 0
vh H 0 0

* IDLE TONE
vten TEN 0 0
vtone TONE 0 0

* BLOCKS
xbias IREF IREFT IBF IBO IBT VREF PRE VDD 0 bias
xtail TB TH T0 T1 T2 T3 T4 T5 D0 D1 D2 D3 D4 D5 H IREFT VDD 0 ota_tail
xtone W TONE TONE TONE TONE TONE TONE TONE TONE TONE TONE TONE TONE TONE TONE TEN IBT VDD 0 tone_dac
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
iin 0 W dc 0 ac 0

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
alter ibw acmag=0

* CLOSED FOLLOWER AT 1 MHZ
* The mixer current drives the filter, and X over Y is read where the follower sits.
alter iin acmag=1
ac lin 1 1meg 1meg
let follower = v(x)/v(xcore.y)
let follower_phase = 180/pi*cph(follower)
let follower_gain = mag(follower)
echo "follower_phase_1mhz_deg = $&follower_phase"
echo "follower_gain_1mhz = $&follower_gain"
.endc
.end
