gm/ID sweep of nfet_01v8 and pfet_01v8, W = 10 um, Vds = 0.6 V
.lib KITLIB CORNER
.temp TEMP
.param len=0.5

vdn dn 0 0.6
vgn gn 0 0.5
xn dn gn 0 0 sky130_fd_pr__nfet_01v8 w=10 l={len} ad=2.9 as=2.9 pd=20.58 ps=20.58

vs s 0 1.8
vsg s gp 0.5
vdp s dp 0.6
xp dp gp s s sky130_fd_pr__pfet_01v8 w=10 l={len} ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach len 0.15 0.5 1 2 4
  alterparam len=$len
  reset
  dc vgn 0.1 1.4 0.005
  let id = -i(vdn)
  let gm = deriv(id, v(gn))
  wrdata OUT_n_$len v(gn) id gm
  dc vsg 0.1 1.6 0.005
  let id = -i(vdp)
  let gm = deriv(id, v(s) - v(gp))
  wrdata OUT_p_$len id gm
end
.endc
.end
