tail DAC unit currents and OTA segment gm with mismatch
.include blocks/ota.sp
.include blocks/ota_tail.sp
.include blocks/bias.sp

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
xpt ibt ibt vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CODE INPUTS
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
xtail tail_tb tail_th tail_t0 tail_t1 tail_t2 tail_t3 tail_t4 tail_t5 d0 d1 d2 d3 d4 d5 h ireft vdd 0 ota_tail
vprobe_tb ota_tb tail_tb 0
vprobe_th ota_th tail_th 0
vprobe_t0 ota_t0 tail_t0 0
vprobe_t1 ota_t1 tail_t1 0
vprobe_t2 ota_t2 tail_t2 0
vprobe_t3 ota_t3 tail_t3 0
vprobe_t4 ota_t4 tail_t4 0
vprobe_t5 ota_t5 tail_t5 0

* INPUT AT Z
ez zdc 0 vref 0 1
vsig zsrc zdc dc 0 ac 1
rz zsrc inp 100
cz inp 0 0.5p
xota inp vref op on ota_tb ota_th ota_t0 ota_t1 ota_t2 ota_t3 ota_t4 ota_t5 ibo vdd 0 ota
ron on onx 100
von onx 0 {vdd/2}

.control
set num_threads=1

* CODE 0, EACH BIT ALONE, HALF UNIT ALONE
* A setting's tail current and gm less code 0's are its segment's own draw.
foreach setting 0 1 2 4 8 16 32 64
  if $setting = 64
    alterparam code = 0
    alterparam half = 1
  else
    alterparam code = $setting
    alterparam half = 0
  end
  reset
  op
  let total = i(vprobe_tb) + i(vprobe_th) + i(vprobe_t0) + i(vprobe_t1) + i(vprobe_t2) + i(vprobe_t3) + i(vprobe_t4) + i(vprobe_t5)
  let tail = total/1e-6
  echo "tail_set{$setting}_ua = $&tail"
  ac lin 1 1meg 1meg
  let gm = -real(i(von))/1e-6
  echo "gm_set{$setting}_us = $&gm"
end
.endc
.end
