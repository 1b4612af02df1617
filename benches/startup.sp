anobiq power-up with reset held
.include blocks/anobiq.sp

xdut in z iref clk cmp d0 d1 d2 d3 d4 d5 h t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 ten cen pre vdd 0 anobiq

* SUPPLY AND REFERENCE
* The reference current rises with the supply, as a bandgap's output would.
vsup vsrc 0 pwl(0 0 5u {vdd})
rsup vsrc vdd 2
iref vdd iref pwl(0 0 5u 5u)
riref vdd iref 20meg

* MIXER STAND-IN AND LOAD
rmix in 0 200k
cmix in 0 1p
cload z 0 0.5p

* CLOCK RUNS, RESET HELD
vclk clks 0 pulse(0 {vdd} 5u 1n 1n 61.5n 125n)
rclk clks clk 200

* LOGIC OUTPUTS IN RESET: CODE 010011, PRE HIGH
rd0 vdd d0 500
rd1 vdd d1 500
rd2 0 d2 500
rd3 0 d3 500
rd4 vdd d4 500
rd5 0 d5 500
rh 0 h 500
rten 0 ten 500
rcen 0 cen 500
rpre vdd pre 500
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
save v(vdd) v(z) v(xdut.x) v(xdut.vref) v(xdut.xpd.ref)
tran 5n 45u 0 20n
wrdata startup.txt v(vdd) v(z) v(xdut.x) v(xdut.vref) v(xdut.xpd.ref)
.endc
.end
