.subckt ftfn Y X XN W WA WG Z IBF PRE VDD VSS

xbias IBF PRE vbn vbnu vbpd vcn vcp vbc vr vsn vsp VDD VSS ftfn_bias
xvf Y X XN IBF vbnu vbpd vcn vcp vsn vsp VDD VSS ftfn_follower
xcf W WA WG Z vr vbnu vbn vbpd vbc VDD VSS ftfn_current

.ends


.subckt ftfn_bias IBF PRE VBN VBNU VBPD VCN VCP VBC VR VSN VSP VDD VSS

* REFERENCE DIODES
xmpb IBF IBF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmps1 vbn0 IBF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmnr vbn0 vbn0 snr VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ unit of the W and Z sinks
xrnr snr VSS VSS sky130_fd_pr__res_high_po w=1 l=244.5  $ 0.4 V at 5 uA
xmps2 vbnu0 IBF VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnu vbnu0 vbnu0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* degenerated PMOS reference, 0.2 V
xmnpd vbpd0 vbnu0 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd vbpd0 vbpd0 spd VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpd spd VDD VDD sky130_fd_pr__res_high_po w=1 l=245

* bias filters
* Unfiltered, the bias diodes put about 20 pA/rtHz on Z at 1 MHz, so the gate lines of the W, Z and fold
* sources are low-passed. The fold source's line is 2 Mohm and 10 pF, because its resistor alone gave 0.31
* pA/rtHz behind 1 Mohm and 5 pF.
xrfnu vbnu0 VBNU VSS sky130_fd_pr__res_high_po w=1 l=921.9
xrfpd vbpd0 VBPD VSS sky130_fd_pr__res_high_po w=1 l=6152
xrfn vbn0 VBN VSS sky130_fd_pr__res_high_po w=1 l=3076
xcbn VBN VSS sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xcbnu VBNU VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcbpd VDD VBPD sky130_fd_pr__cap_mim_m3_1 w=71 l=71
xccn VCN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccp VDD VCP sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* precharge bypass
* The filters take up to 100 us on their own, so PRE shorts them at power-up and through the quiet wait.
* Each PMOS has its well on the filtered line, because near 0.85 V at slow_cold a gate with the well at
* VDD is weaker than the 1 Mohm it shorts.
xmpre1 preb PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnre1 preb PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpre2 pret preb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnre2 pret preb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsnu_n vbnu0 pret VBNU VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsnu_p vbnu0 preb VBNU VBNU sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xspd_n vbpd0 pret VBPD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xspd_p vbpd0 preb VBPD VBPD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsn_n vbn0 pret VBN VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsn_p vbn0 preb VBN VBN sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsc_n vbc0 pret VBC VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsc_p vbc0 preb VBC VBC sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gates
xmps3 VCN VBPD sps3 VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrps3 sps3 VDD VDD sky130_fd_pr__res_high_po w=1 l=306.5
xmncn VCN VCN scn VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58
xrcn scn VSS VSS sky130_fd_pr__res_high_po w=1 l=614.2
xmncp VCP VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmpcp VCP VCP scp VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xrcp scp VDD VDD sky130_fd_pr__res_high_po w=1 l=614.2
xmncb vbc0 VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=3.2 l=2 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmpcb vbc0 vbc0 scb VDD sky130_fd_pr__pfet_01v8 w=11 l=0.35 ad=3.19 as=3.19 pd=22.58 ps=22.58
xrcb scb VDD VDD sky130_fd_pr__res_high_po w=1 l=614.2
* The cascode gate into Z is filtered too (1.5 Mohm, 2 pF). Its diode alone gave 0.31 pA/rtHz through the
* fold node's conductance.
xrfc vbc0 VBC VSS sky130_fd_pr__res_high_po w=1 l=4615
xccb VBC VSS sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* W reference, 0.4 VDD
* W follows VDD rather than a resistor drop, so WG keeps room under the amplifier load at 1.62 V.
xrrt VDD vrr VSS sky130_fd_pr__res_high_po w=1 l=737.3
xrrb vrr VSS VSS sky130_fd_pr__res_high_po w=1 l=491.1
xrrf vrr VR VSS sky130_fd_pr__res_high_po w=1 l=1500  $ 490 kohm and 3.2 pF, corner near 100 kHz
xcrf VR VSS sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* handover switch gates
* Replicas of the input devices at the pairs' current density (1 uA each), lifted 50 mV off their rail,
* so a switch takes the tail as its tail device reaches the edge of saturation. A larger lift leaves
* both switches half on at VDD/2 at slow_cold.
xmpsn VSN IBF VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnsn VSN VSN ssn VSS sky130_fd_pr__nfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsn ssn VSS VSS sky130_fd_pr__res_high_po w=1 l=150
xmnsp VSP VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=3.78 ps=3.78
xmpsp VSP VSP ssp VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrsp ssp VDD VDD sky130_fd_pr__res_high_po w=1 l=150
.ends


.subckt ftfn_follower Y X XN IBF VBNU VBPD VCN VCP VSN VSP VDD VSS

* FOLLOWER INPUT PAIRS
* 5 to 6 uA a side in weak inversion, so the two pairs overlap at 1.62 V and -40 C.
* The NMOS pair stays at 60/0.5. At 120/1 its gate capacitance, which changes as the pair hands
* over, moved the searched f0 by 2.5 % at slow_cold against the 10 pF on Y.
xmn1 a2 Y tn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
xmn2 a1 XN tn VSS sky130_fd_pr__nfet_01v8 w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
xmnt tn VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* short PMOS for the lowest threshold
xmp1 b2 Y tp VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
xmp2 b1 XN tp VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6 ad=17.4 as=17.4 pd=123.5 ps=123.5
xmpt tp IBF VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ undegenerated, for 0.2 V more room at slow_cold

* HANDOVER SWITCHES
* Each idle tail is steered into its own fold nodes in equal halves, so the fold currents stay constant.
xmsn1 a1 VSN tn VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
xmsn2 a2 VSN tn VSS sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
xmsp1 b1 VSP tp VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
xmsp2 b2 VSP tp VDD sky130_fd_pr__pfet_01v8 w=30 l=0.15 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74

* FOLDED SUMMING STAGE
* 11 uA sources, so the cascodes keep 6 uA for slewing while a handover switch holds the fold
xmp3 a1 VBPD sp3 VDD sky130_fd_pr__pfet_01v8 w=44 l=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
xrp3 sp3 VDD VDD sky130_fd_pr__res_high_po w=1 l=55.09
xmp4 a2 VBPD sp4 VDD sky130_fd_pr__pfet_01v8 w=44 l=0.5 ad=12.76 as=12.76 pd=88.58 ps=88.58
xrp4 sp4 VDD VDD sky130_fd_pr__res_high_po w=1 l=55.09
xmp5 ng VCP a1 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmp6 gn VCP a2 VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn5 ng VCN b1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn6 gn VCN b2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmn3 b1 ng sn3 VSS sky130_fd_pr__nfet_01v8 w=8.8 l=2 ad=2.552 as=2.552 pd=18.18 ps=18.18
xrn3 sn3 VSS VSS sky130_fd_pr__res_high_po w=1 l=69.07
xmn4 b2 ng sn4 VSS sky130_fd_pr__nfet_01v8 w=8.8 l=2 ad=2.552 as=2.552 pd=18.18 ps=18.18
xrn4 sn4 VSS VSS sky130_fd_pr__res_high_po w=1 l=69.07

* CLASS-A OUTPUT
* A floating class-AB control needs two PMOS Vsg under VDD, which 1.62 V at -40 C does not give.
* The 34 uA source covers the peak into R and Cc and the NMOS sinks 70 uA within 0.2 V of VSS.
xmpo X IBF VDD VDD sky130_fd_pr__pfet_01v8 w=68 l=0.5 nf=4 ad=19.72 as=19.72 pd=138.3 ps=138.3
xmno X gn VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* Miller cap with a nulling resistor that puts the zero near 25 MHz
xcc cz X sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrz gn cz VSS sky130_fd_pr__res_high_po w=1 l=20.37

.ends


.subckt ftfn_current W WA WG Z VR VBNU VBN VBPD VBC VDD VSS

* REGULATION AMPLIFIER
* about 10 MHz of bandwidth
xma1 da VR ta VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xma2 WA W ta VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xmat ta VBNU VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xma3 da da VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xma4 WA da VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcwa WA VSS sky130_fd_pr__cap_mim_m3_1 w=17 l=17

* COMMON-GATE INPUT
* common-gate input at 11 uA and W sink at 7.5 uA, 0.4 V (W sits at 0.64 V at slow_cold)
xmcg fold WG W VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmnw W VBN snw VSS sky130_fd_pr__nfet_01v8 w=12 l=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xrnw snw VSS VSS sky130_fd_pr__res_high_po w=1 l=163

* FOLD INTO Z
* 22 uA source with 0.24 V, the most that fits under Z at its peak at slow_cold. It is wide so that
* its Vsd,sat leaves room for the extra 40 mV.
xmpf fold VBPD spf VDD sky130_fd_pr__pfet_01v8 w=160 l=0.5 nf=8 ad=46.4 as=46.4 pd=324.6 ps=324.6
xrpf spf VDD VDD sky130_fd_pr__res_high_po w=1 l=35
xmpc Z VBC fold VDD sky130_fd_pr__pfet_01v8 w=60 l=0.35 nf=4 ad=17.4 as=17.4 pd=122.3 ps=122.3
xmnz Z VBN snz VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 5 uA, keeps the cascode on at the tone's negative peak
xrnz snz VSS VSS sky130_fd_pr__res_high_po w=1 l=244.5

.ends
