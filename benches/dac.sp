tail and tone DAC steps with mismatch
.include blocks/ota_tail.sp
.include blocks/ota.sp
.include blocks/bias.sp
.include blocks/tone_dac.sp

.param mc_mm_switch=1
.param code=0 half=0
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd iref 5u
vpre pre 0 0
xbias iref ireft ibf ibo ibt vref pre vdd 0 bias
xpf ibf ibf vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL CODE
rd0 d0 vd0 1k
rd1 d1 vd1 1k
rd2 d2 vd2 1k
rd3 d3 vd3 1k
rd4 d4 vd4 1k
rd5 d5 vd5 1k
rh h vh 1k
vd0 vd0 0 {vdd*bit0}
vd1 vd1 0 {vdd*bit1}
vd2 vd2 0 {vdd*bit2}
vd3 vd3 0 {vdd*bit3}
vd4 vd4 0 {vdd*bit4}
vd5 vd5 0 {vdd*bit5}
vh vh 0 {vdd*half}

* TAIL DAC INTO ITS OTA
* Each tail line passes a 0 V source so that the total sink current can be summed
xtail tail_tb tail_th tail_t0 tail_t1 tail_t2 tail_t3 tail_t4 tail_t5 d0 d1 d2 d3 d4 d5 h ireft vdd 0 ota_tail
vprobe_tb ota_tb tail_tb 0
vprobe_th ota_th tail_th 0
vprobe_t0 ota_t0 tail_t0 0
vprobe_t1 ota_t1 tail_t1 0
vprobe_t2 ota_t2 tail_t2 0
vprobe_t3 ota_t3 tail_t3 0
vprobe_t4 ota_t4 tail_t4 0
vprobe_t5 ota_t5 tail_t5 0
xota vref vref op on ota_tb ota_th ota_t0 ota_t1 ota_t2 ota_t3 ota_t4 ota_t5 ibo vdd 0 ota
ron on onx 100
von onx 0 {vdd/2}

* TONE DAC INTO A W STAND-IN
rw out w 100
vw w 0 0.8

* INPUTS
* The count starts at 0 and gains one unit every 200 ns from 2 us
ven en_s 0 pwl(0 0 0.2u 0 0.201u {vdd})
ren en_s en 1k
vt0 t0_s 0 pwl(0 0 2.0u 0 2.001u {vdd})
vt1 t1_s 0 pwl(0 0 2.2u 0 2.201u {vdd})
vt2 t2_s 0 pwl(0 0 2.4u 0 2.401u {vdd})
vt3 t3_s 0 pwl(0 0 2.6u 0 2.601u {vdd})
vt4 t4_s 0 pwl(0 0 2.8u 0 2.801u {vdd})
vt5 t5_s 0 pwl(0 0 3.0u 0 3.001u {vdd})
vt6 t6_s 0 pwl(0 0 3.2u 0 3.201u {vdd})
vt7 t7_s 0 pwl(0 0 3.4u 0 3.401u {vdd})
vt8 t8_s 0 pwl(0 0 3.6u 0 3.601u {vdd})
vt9 t9_s 0 pwl(0 0 3.8u 0 3.801u {vdd})
vt10 t10_s 0 pwl(0 0 4.0u 0 4.001u {vdd})
vt11 t11_s 0 pwl(0 0 4.2u 0 4.201u {vdd})
vt12 t12_s 0 pwl(0 0 4.4u 0 4.401u {vdd})
vt13 t13_s 0 pwl(0 0 4.6u 0 4.601u {vdd})
rt0 t0_s t0 1k
rt1 t1_s t1 1k
rt2 t2_s t2 1k
rt3 t3_s t3 1k
rt4 t4_s t4 1k
rt5 t5_s t5 1k
rt6 t6_s t6 1k
rt7 t7_s t7 1k
rt8 t8_s t8 1k
rt9 t9_s t9 1k
rt10 t10_s t10 1k
rt11 t11_s t11 1k
rt12 t12_s t12 1k
rt13 t13_s t13 1k

xdac out t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 en ibt vdd 0 tone_dac

.control
set num_threads=1

* TAIL DAC STEPS
set tailprev = 0
set tailfirst = 0
set tailstep = 1
let c = 0
while c < 64
  alterparam code = $&c
  alterparam half = 0
  reset
  op
  let total = i(vprobe_tb) + i(vprobe_th) + i(vprobe_t0) + i(vprobe_t1) + i(vprobe_t2) + i(vprobe_t3) + i(vprobe_t4) + i(vprobe_t5)
  if c = 0
    set tailfirst = "$&total"
  else
    let step = total - $tailprev
    if c = 1
      set tailstep = "$&step"
    end
    if step < $tailstep
      set tailstep = "$&step"
    end
  end
  set tailprev = "$&total"
  let c = c + 1
end
let tailmean = ($tailprev - $tailfirst)/63
let tailmin = $tailstep/tailmean
let tailfull = $tailprev/1e-6
echo "tail_min_step_lsb = $&tailmin"
echo "tail_code63_ua = $&tailfull"
set tailmean = "$&tailmean"

* HALF UNIT
alterparam code = 63
alterparam half = 1
reset
op
let total = i(vprobe_tb) + i(vprobe_th) + i(vprobe_t0) + i(vprobe_t1) + i(vprobe_t2) + i(vprobe_t3) + i(vprobe_t4) + i(vprobe_t5)
let tailhalf = (total - $tailprev)/$tailmean
echo "tail_half_step_lsb = $&tailhalf"

* TONE DAC STEPS
alterparam code = 19
alterparam half = 0
reset
save i(vw)
tran 1n 4.8u

* LEVELS
* Each level is the mean current over the last 100 ns of its 200 ns slot
let level = vector(15)
let k = 0
while k < 15
  let stop = 1.998u + k*0.2u
  let start = stop - 0.1u
  meas tran slot avg i(vw) from=$&start to=$&stop
  let level[k] = slot
  let k = k + 1
end

* STEPS
let span = level[14] - level[0]
let mean_step = span/14
let smallest = level[1] - level[0]
let k = 1
while k < 14
  let step = level[k+1] - level[k]
  if step < smallest
    let smallest = step
  end
  let k = k + 1
end
let tone_min_step_lsb = smallest/mean_step
let tone_unit_ua = mean_step*1e6
let tone_zero_ua = level[7]*1e6
echo "tone_min_step_lsb = $&tone_min_step_lsb"
echo "tone_unit_ua = $&tone_unit_ua"
echo "tone_zero_ua = $&tone_zero_ua"
.endc
.end
