follower: gain of the Y-to-X follower at the search's 0.58 V peak against its small-signal gain
.include blocks/ftfn.sp
.include blocks/bias.sp

.param amplitude=0.58
.param ysource_dc={vdd/2}

* SUPPLY AND REFERENCE
vdd VDD 0 {vdd}
iref VDD IREF 5u
rpre PRE 0 500
xbias IREF VDD IBF VDD VDD VREF PRE VDD 0 bias

* FTFN, LOOPS CLOSED AS IN THE TOP
xdut Y X X W WA WA Z IBF PRE VDD 0 ftfn

* Y DRIVE
* The OTA's O- output drives Y through Rlead into C2, so the bench drives Y through the same kit resistor.
vy ys 0 dc {ysource_dc} ac 1 sin({ysource_dc} {amplitude} 1meg)
xrlead ys Y 0 sky130_fd_pr__res_high_po w=5 l=24.5

* X LOAD
* R returns to Z, which the OTA holds at VREF.
ez Z 0 VREF 0 1
xr X Z 0 sky130_fd_pr__res_high_po w=2 l=122
cw_x X 0 50f
cw_y Y 0 50f

* W SIDE
rmix W 0 200k
cmix W 0 1p
cw_w W 0 50f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
print v(x) v(y) v(z)

ac lin 3 0.99meg 1.01meg
let gain = mag(v(x)/v(y))
wrdata small_signal.txt gain

* about 5 us of settling, then 8 whole periods
tran 1n 13u 0 1n
wrdata large_signal.txt v(y) v(x)

alterparam amplitude=0.01
reset
tran 1n 13u 0 1n
wrdata small_transient.txt v(y) v(x)
.endc
.end
