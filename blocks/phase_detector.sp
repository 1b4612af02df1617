.subckt phase_detector Z CLK EN PRE OUT VDD VSS

* INPUT INVERTERS
xipp preb PRE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xipn preb PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xitp pret preb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xitn pret preb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xicp clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xicn clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xiep enb EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xien enb EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xifp ent enb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xifn ent enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* STROBE
* EN reaches the gate two inverters after CLK, so the rising clock edge that raises EN cannot fire the comparator
xsnp phib clkb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnq phib ent VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsna phib clkb sn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsnb sn ent VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsip phi phib VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsin phi phib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The dummies get a slow rising edge that follows the pair's own charge draw through the weak tail
xsdp phid phib VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsdn phid phib VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE LOW-PASS
* Two 1 Mohm sections, 8 pF then 16 pF, leave under 0.1 mV of a 0.22 V tone at 1 MHz on REF.
* REF gets about the capacitance of Z, so the kick is nearly common to both inputs.
xr1a Z r1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr1b r1 r2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr1c r2 r3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr1d r3 r4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr1e r4 r5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr1f r5 r6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr1g r6 r7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr1h r7 r8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr1i r8 r9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr1j r9 mid VSS sky130_fd_pr__res_high_po w=0.35 l=100
xc1 mid VSS sky130_fd_pr__cap_mim_m3_1 w=63 l=63
xr2a mid q1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2b q1 q2 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2c q2 q3 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2d q3 q4 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2e q4 q5 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2f q5 q6 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2g q6 q7 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2h q7 q8 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2i q8 q9 VSS sky130_fd_pr__res_high_po w=0.35 l=100
xr2j q9 REF VSS sky130_fd_pr__res_high_po w=0.35 l=100
xc2 REF VSS sky130_fd_pr__cap_mim_m3_1 w=89 l=89
cwz Z VSS 50f  $ wire estimate, Z into the block

* PRECHARGE BYPASS
xb1n Z pret mid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The PMOS wells sit on the filter side. With the well at VDD neither device conducts near 0.9 V
* at slow_cold, and REF then took over 40 us to reach Z.
xb1p Z preb mid mid sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xb2n Z pret REF VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2p Z preb REF REF sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* INPUT PAIR
* About 30 um^2 a side for an offset sigma near 1 mV. The Z side is 1.28/1.2 longer, which sets the
* designed threshold. A width ratio gives little here, because the drain capacitance scales with it.
xmz1 dz Z tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1.28 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmz2 dz Z tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1.28 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmz3 dz Z tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1.28 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmz4 dz Z tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1.28 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr1 dr REF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr2 dr REF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr3 dr REF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmr4 dr REF tail VSS sky130_fd_pr__nfet_01v8 w=6 l=1.2 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmt tail phi VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ weak tail, a few ns of integration

* KICKBACK DUMMIES
* Each input carries a 0.45 scale copy of its own pair half with source and drain on phid. The copy's
* channel empties as the pair's channel forms and returns most of the gate charge that the strobe
* draws from Z and REF. The scale was set from the kick at tt, slow_cold and fast_hot.
xkz1 phid Z phid VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1.28 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkz2 phid Z phid VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1.28 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkz3 phid Z phid VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1.28 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkz4 phid Z phid VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1.28 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkr1 phid REF phid VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1.2 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkr2 phid REF phid VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1.2 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkr3 phid REF phid VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1.2 ad=0.783 as=0.783 pd=5.98 ps=5.98
xkr4 phid REF phid VSS sky130_fd_pr__nfet_01v8 w=2.7 l=1.2 ad=0.783 as=0.783 pd=5.98 ps=5.98

* LATCH
* Latch devices are 3/0.5 because their mismatch set most of the offset spread at fast_hot
xln1 om op dz VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xln2 op om dr VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp1 om op VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp2 op om VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* RESET
xrs1 om phi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 op phi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3 dz phi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4 dr phi VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* SR LATCH
* Both comparator outputs sit high in reset, which is the hold state of the NAND pair
xqp1 q om VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqp2 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn1 q om qn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xqn2 qn qb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp1 qb op VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn1 qb op bn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbn2 bn q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT
xop OUT qb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xon OUT qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdp qd q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ balances the load on q
xdn qd q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends
