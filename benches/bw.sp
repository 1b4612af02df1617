anobiq uncalibrated bandwidth at the reset code
.include blocks/anobiq.sp

xdut in z iref clk cmp d0 d1 d2 d3 d4 d5 h t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 ten cen pre vdd 0 anobiq

* SUPPLY AND REFERENCE
vsup vdd 0 {vdd}
iref vdd iref 5u
riref vdd iref 20meg

* MIXER STAND-IN AND LOAD
rmix in 0 200k
cmix in 0 1p
cload z 0 0.5p
iin 0 in dc 0 ac 1

* CODE, HALF UNIT, TONE AND STROBE OFF
* The reset code 010011 gives the bandwidth row. Codes 0 and 63 give its spread over the codes.
.param code=19
vcode0 c0 0 {vdd*(code - 2*floor(code/2))}
vcode1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vcode2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vcode3 c3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vcode4 c4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vcode5 c5 0 {vdd*(floor(code/32) - 2*floor(code/64))}
rd0 c0 d0 500
rd1 c1 d1 500
rd2 c2 d2 500
rd3 c3 d3 500
rd4 c4 d4 500
rd5 c5 d5 500
rh 0 h 500
rten 0 ten 500
rcen 0 cen 500
rpre 0 pre 500
rclk 0 clk 500
rt0 0 t0 500
rt1 0 t1 500
rt2 0 t2 500
rt3 0 t3 500
rt4 0 t4 500
rt5 0 t5 500
rt6 0 t6 500
rt7 0 t7 500
rt8 0 t8 500
rt9 0 t9 500
rt10 0 t10 500
rt11 0 t11 500
rt12 0 t12 500
rt13 0 t13 500

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach c 0 19 63
  alterparam code = $c
  reset
  ac dec 400 100k 10meg
  let zt = mag(v(z))
  wrdata response_code{$c}.txt zt
end
.endc
.end
