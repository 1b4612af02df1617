.subckt bias IREF IREFT IBF IBO IBT VREF PRE VDD VSS

* REFERENCE DIODE
xd1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xd3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
cwref IREF VSS 100f  $ wire estimate, gate line across the block

* SINKS
* Three w=3 l=4 units each, gm/ID near 15 at 5 uA, so Vdsat stays under 0.2 V at slow_cold
xt1 IREFT gt VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt2 IREFT gt VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xt3 IREFT gt VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xf1 IBF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xf2 IBF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xf3 IBF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo1 IBO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo2 IBO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xo3 IBO IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb1 IBT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb2 IBT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
xb3 IBT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58

* TAIL REFERENCE FILTER
* IREFT feeds the tail DAC, which multiplies its noise into the OTA's tail. Its sinks take their gate
* through 2 Mohm and 5 pF, which removes the reference diode's share (0.88 pA/rtHz at fast_hot).
xrg1 IREF g1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg2 g1 g2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg3 g2 g3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg4 g3 g4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg5 g4 g5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg6 g5 g6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg7 g6 g7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg8 g7 g8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg9 g8 g9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg10 g9 g10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg11 g10 g11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg12 g11 g12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg13 g12 g13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg14 g13 g14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg15 g14 g15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg16 g15 g16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg17 g16 g17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg18 g17 g18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg19 g18 g19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrg20 g19 gt VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcg gt VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cwgt gt VSS 20f  $ wire estimate

* VREF DIVIDER
* Nine units over twelve give 0.571 VDD at about 3.3 uA (tt)
xrt1 VDD t1 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrt2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrt3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrt4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrt5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrt6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrt7 t6 t7 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrt8 t7 t8 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrt9 t8 tap VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb1 tap b1 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb2 b1 b2 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb3 b2 b3 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb4 b3 b4 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb5 b4 b5 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb6 b5 b6 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb7 b6 b7 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb8 b7 b8 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb9 b8 b9 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb10 b9 b10 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb11 b10 b11 VSS sky130_fd_pr__res_high_po w=0.35 l=25
xrb12 b11 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=25

* QUIET FILTER
* 2 Mohm and 8 pF put the corner near 10 kHz, so VREF carries about 2 nV/rtHz at 1 MHz
xrf1 tap f1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf2 f1 f2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf3 f2 f3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf4 f3 f4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf5 f4 f5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf6 f5 f6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf7 f6 f7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf8 f7 f8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf9 f8 f9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf10 f9 f10 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf11 f10 f11 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf12 f11 f12 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf13 f12 f13 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf14 f13 f14 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf15 f14 f15 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf16 f15 f16 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf17 f16 f17 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf18 f17 f18 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf19 f18 f19 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrf20 f19 VREF VSS sky130_fd_pr__res_high_po w=0.35 l=100
xcf VREF VSS sky130_fd_pr__cap_mim_m3_1 w=64 l=64
cwvref VREF VSS 50f  $ wire estimate, VREF to the block edge

* PRECHARGE BYPASS
xip preb PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin preb PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip2 pret preb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 pret preb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* The PMOS well sits on the tap. With the well on VDD the switch is nearly off at slow_cold.
xsn tap pret VREF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsp tap preb VREF tap sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The tail reference line sits near 0.65 V, where an NMOS alone shorts its filter. Its release step is
* under 0.1 mV on 5 pF, under 0.1 % of the tail current.
xsg IREF pret gt VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Dummy on the VREF side takes back the charge that the switch leaves at release. Its width was
* set at tt and fast_hot for a residual step under 0.2 mV.
xdp VREF pret VREF tap sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends
