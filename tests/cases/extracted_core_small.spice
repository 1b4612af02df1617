* core, extracted by Magic
.subckt core W Z X XN WA WG TB TH T0 T1 T2 T3 T4 T5 VREF IBF IBO PRE VDD VSS
X0 xota_da Z xota_sa_base xota_sa_base sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.5
X1 net_1_0 xota_vg VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
X2 net_1_0 VDD VDD sky130_fd_pr__res_high_po w=1 l=48.5
X3 Z net_2_0 VSS sky130_fd_pr__res_high_po w=2 l=61
X4 net_2_0 X VSS sky130_fd_pr__res_high_po w=2 l=61
X5 Y yc VSS sky130_fd_pr__res_high_po w=5 l=20
X6 xftfn_xcf_fold xftfn_xcf_vb Z VDD sky130_fd_pr__pfet_01v8 w=8 l=0.5
X7 xftfn_xvf_a1 XN xftfn_xvf_tn VSS sky130_fd_pr__nfet_01v8
+ w=10 l=0.5
X8 yc VSS sky130_fd_pr__cap_mim_m3_1 l=25 w=25
X9 IBF IBF VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5
Cw0 Z VSS 1.2e-14
.ends core
