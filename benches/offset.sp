phase detector threshold
.include blocks/phase_detector.sp
.param mc_mm_switch=1
.param vcm={0.57*vdd}

* SUPPLY
vdd vdd 0 {vdd}

* Z STAND-IN
* REF settles on Z while PRE is high. Z then drops 10 mV and ramps 25 mV over 100 strobes, so
* Z - REF passes the threshold in steps of about 0.25 mV.
vz zs 0 pwl(0 {vcm} 5u {vcm} 5.5u {vcm-0.010} 18u {vcm+0.015})
rz zs z 10k
cz z 0 16p

* CONTROLS
* Falling clock edges at 63 ns + n 125 ns
vclk clks 0 pulse(0 {vdd} 0 1n 1n 61.5n 125n)
rclk clks clk 1k
ven ens 0 pwl(0 0 1.2u 0 1.201u {vdd})
ren ens en 1k
vpre pres 0 pwl(0 {vdd} 4u {vdd} 4.001u 0)
rpre pres pre 1k

xpd z clk en pre out vdd 0 phase_detector
cout out 0 10f

.control
set num_threads=1
save v(z) v(xpd.ref) v(out) v(vdd)
tran 0.5n 18u

* FIRST HIGH DECISION
let half = v(vdd)[0]/2
meas tran flip when v(out)=$&half rise=1 td=6u
let strobe = 63n + floor((flip - 63n)/125n)*125n
let before = strobe - 125n
let diff = v(z) - v(xpd.ref)
meas tran high find diff at=$&strobe
meas tran low find diff at=$&before
let offset_mv = 500*(high + low)
echo "offset_mv = $&offset_mv"
.endc
.end
