ota gm, compression and headroom with the tail DAC and the bias
.include blocks/ota.sp
.include blocks/ota_tail.sp
.include blocks/bias.sp

.param code=19 half=0 amp=0.01 onlevel={vdd/2}
.param bit0={code - 2*floor(code/2)}
.param bit1={floor(code/2) - 2*floor(code/4)}
.param bit2={floor(code/4) - 2*floor(code/8)}
.param bit3={floor(code/8) - 2*floor(code/16)}
.param bit4={floor(code/16) - 2*floor(code/32)}
.param bit5={floor(code/32) - 2*floor(code/64)}

* SUPPLIES AND BIAS
vdda vdd 0 {vdd}
vddo vddota 0 {vdd}
vddt vddtail 0 {vdd}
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

* INPUT AT Z
* INP follows VREF plus the test signal, through a noiseless 100 ohm so that .noise sees the OTA alone
ez zdc 0 vref 0 1
vsig zsrc zdc dc 0 ac 1 sin(0 {amp} 1meg)
rz zsrc inp 100 noisy=0
cz inp 0 0.5p

* OTA UNDER TEST
xtail tb th t0 t1 t2 t3 t4 t5 d0 d1 d2 d3 d4 d5 h ireft vddtail 0 ota_tail
xota inp vref op on tb th t0 t1 t2 t3 t4 t5 ibo vddota 0 ota
ron on onx 100 noisy=0
von onx 0 {onlevel}

.control
set num_threads=1
set worstcomp = 0
set tailmin = 10
foreach c 0 19 63
  alterparam code = $c
  alterparam amp = 0.01
  alterparam onlevel = {vdd/2}
  reset

* SMALL-SIGNAL GM
  ac lin 1 1meg 1meg
  let gm = -real(i(von))/1e-6
  let cin = -imag(i(vsig))/(2*pi*1e6)/1e-12
  echo "gm_code{$c}_us = $&gm"
  let unit = gm/(25 + $c)
  echo "gm_per_unit_code{$c}_us = $&unit"
  if $c = 0
    set unitlow = "$&unit"
  end
  if $c = 19
    set unitmid = "$&unit"
  end
  if $c = 63
    set unithigh = "$&unit"
  end
  echo "inp_cap_code{$c}_pf = $&cin"

* FUNDAMENTAL AT TWO LEVELS
  save i(von) v(tb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
  tran 2n 8u 4u 2n
  linearize i(von)
  let iw = -i(von)
  let npts = length(iw) - 1
  let wt = 2*pi*1e6*time
  let sm = 2*mean(iw[0,npts-1]*sin(wt[0,npts-1]))
  let cm = 2*mean(iw[0,npts-1]*cos(wt[0,npts-1]))
  let gsmall = sqrt(sm^2 + cm^2)/0.01
  set gsmall = "$&gsmall"
  alterparam amp = 0.22
  reset
  save i(von) v(tb) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
  tran 2n 8u 4u 2n
  * ngspice reads < and > in a let as redirection, so minima are taken with lt and ge
  let lo = vecmin(v(tb))
  let k = 0
  foreach pair t0 t1 t2 t3 t4 t5
    let on = floor($c/2^k) - 2*floor($c/2^(k+1))
    if on > 0
      let segment = vecmin(v($pair))
      let lo = segment*(segment lt lo) + lo*(segment ge lo)
    end
    let k = k + 1
  end
  set lo = "$&lo"
  linearize i(von)
  let iw = -i(von)
  let npts = length(iw) - 1
  let wt = 2*pi*1e6*time
  let sm = 2*mean(iw[0,npts-1]*sin(wt[0,npts-1]))
  let cm = 2*mean(iw[0,npts-1]*cos(wt[0,npts-1]))
  let glarge = sqrt(sm^2 + cm^2)/0.22
  let comp = 100*(1 - glarge/$gsmall)
  echo "gm_compression_code{$c}_pct = $&comp"
  echo "tail_node_min_code{$c}_v = $lo"
  if abs(comp) > abs($worstcomp)
    set worstcomp = "$&comp"
  end
  if $lo < $tailmin
    set tailmin = "$lo"
  end
end
echo "gm_compression_pct = $worstcomp"
echo "tail_node_min_v = $tailmin"

* GM PER UNIT AT THE ENDS AGAINST THE RESET CODE
let spreadlow = 100*($unitlow/$unitmid - 1)
let spreadhigh = 100*($unithigh/$unitmid - 1)
let endlow = abs(spreadlow)
let endhigh = abs(spreadhigh)
let spread = spreadlow*(endlow ge endhigh) + spreadhigh*(endlow lt endhigh)
echo "gm_unit_spread_pct = $&spread"

* OUTPUT CONDUCTANCE AND SUPPLY AT CODE 19
alterparam code = 19
alterparam amp = 0
alterparam onlevel = {vdd/2 - 0.05}
reset
op
let ilow = i(von)
let iota = -i(vddo)/1e-6
let itail = -i(vddt)/1e-6
echo "idd_ota_code19_ua = $&iota"
echo "idd_tail_code19_ua = $&itail"
set ilow = "$&ilow"
alterparam onlevel = {vdd/2 + 0.05}
reset
op
let gout = abs(i(von) - $ilow)/0.1/1e-6
echo "gout_us = $&gout"

* GM AT THE ENDS OF THE O- SWING
alterparam onlevel = {vdd/2 - 0.58}
reset
ac lin 1 1meg 1meg
let gmlow = -real(i(von))/1e-6
echo "gm_on_low_code19_us = $&gmlow"
alterparam onlevel = {vdd/2 + 0.58}
reset
ac lin 1 1meg 1meg
let gmhigh = -real(i(von))/1e-6
echo "gm_on_high_code19_us = $&gmhigh"

* INPUT NOISE AT 1 MHZ
alterparam onlevel = {vdd/2}
reset
noise v(on, onx) vsig lin 1 1meg 1meg
let vn = inoise_spectrum/1e-9
echo "ota_noise_code19_nv = $&vn"
.endc
.end
