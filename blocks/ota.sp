.subckt ota INP INN OP ON TBA TBB THA THB T0A T0B T1A T1B T2A T2B T3A T3B T4A T4B T5A T5B IBO VDD VSS

* INPUT SEGMENTS
* Unit pair W/L = 32/0.5 sits near gm/ID 25 so that the tail nodes keep headroom at slow_cold
xna_base_1 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_2 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_3 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_4 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_5 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_6 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_7 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_8 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_9 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_10 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_11 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_12 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_13 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_14 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_15 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_16 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_17 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_18 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_19 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_20 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_21 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_22 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_23 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_24 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_base_25 da INP TBA VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_1 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_2 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_3 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_4 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_5 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_6 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_7 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_8 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_9 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_10 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_11 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_12 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_13 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_14 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_15 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_16 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_17 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_18 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_19 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_20 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_21 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_22 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_23 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_24 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_base_25 db INN TBB VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xrs_base TBA TBB VSS sky130_fd_pr__res_high_po w=0.35 l=19.02
xna_half_0 da INP THA VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xnb_half_0 db INN THB VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xrs_half THA THB VSS sky130_fd_pr__res_high_po w=0.35 l=998
xna_bit0_1 da INP T0A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit0_1 db INN T0B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xrs_bit0 T0A T0B VSS sky130_fd_pr__res_high_po w=0.35 l=498.5
xna_bit1_1 da INP T1A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit1_2 da INP T1A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit1_1 db INN T1B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit1_2 db INN T1B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xrs_bit1 T1A T1B VSS sky130_fd_pr__res_high_po w=0.35 l=248.8
xna_bit2_1 da INP T2A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit2_2 da INP T2A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit2_3 da INP T2A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit2_4 da INP T2A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit2_1 db INN T2B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit2_2 db INN T2B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit2_3 db INN T2B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit2_4 db INN T2B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xrs_bit2 T2A T2B VSS sky130_fd_pr__res_high_po w=0.35 l=123.9
xna_bit3_1 da INP T3A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit3_2 da INP T3A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit3_3 da INP T3A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit3_4 da INP T3A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit3_5 da INP T3A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit3_6 da INP T3A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit3_7 da INP T3A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit3_8 da INP T3A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit3_1 db INN T3B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit3_2 db INN T3B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit3_3 db INN T3B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit3_4 db INN T3B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit3_5 db INN T3B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit3_6 db INN T3B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit3_7 db INN T3B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit3_8 db INN T3B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xrs_bit3 T3A T3B VSS sky130_fd_pr__res_high_po w=0.35 l=61.48
xna_bit4_1 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_2 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_3 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_4 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_5 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_6 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_7 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_8 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_9 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_10 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_11 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_12 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_13 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_14 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_15 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit4_16 da INP T4A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_1 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_2 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_3 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_4 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_5 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_6 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_7 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_8 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_9 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_10 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_11 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_12 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_13 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_14 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_15 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit4_16 db INN T4B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xrs_bit4 T4A T4B VSS sky130_fd_pr__res_high_po w=0.35 l=30.26
xna_bit5_1 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_2 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_3 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_4 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_5 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_6 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_7 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_8 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_9 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_10 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_11 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_12 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_13 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_14 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_15 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_16 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_17 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_18 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_19 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_20 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_21 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_22 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_23 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_24 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_25 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_26 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_27 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_28 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_29 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_30 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_31 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xna_bit5_32 da INP T5A VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_1 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_2 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_3 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_4 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_5 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_6 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_7 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_8 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_9 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_10 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_11 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_12 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_13 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_14 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_15 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_16 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_17 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_18 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_19 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_20 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_21 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_22 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_23 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_24 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_25 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_26 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_27 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_28 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_29 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_30 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_31 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xnb_bit5_32 db INN T5B VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xrs_bit5 T5A T5B VSS sky130_fd_pr__res_high_po w=0.35 l=14.65

* PMOS MIRRORS
* Low-voltage cascodes hold every mirror device at the same Vsd, which allows L = 0.18 and keeps
* the pair drains high enough for Z at its peak at slow_cold.
xmpa_1 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_2 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_3 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_4 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_5 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_6 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_7 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_8 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_9 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_10 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_11 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_12 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_13 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_14 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_15 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpa_16 sa da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_1 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_2 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_3 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_4 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_5 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_6 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_7 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_8 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_9 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_10 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_11 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_12 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_13 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_14 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_15 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpa_16 da IBO sa VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_1 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_2 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_3 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_4 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_5 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_6 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_7 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_8 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_9 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_10 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_11 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_12 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_13 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_14 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_15 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb_16 sb db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_1 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_2 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_3 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_4 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_5 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_6 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_7 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_8 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_9 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_10 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_11 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_12 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_13 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_14 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_15 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpb_16 db IBO sb VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_1 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_2 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_3 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_4 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_5 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_6 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_7 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_8 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_9 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_10 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_11 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_12 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_13 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_14 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_15 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc_16 sc da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_1 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_2 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_3 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_4 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_5 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_6 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_7 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_8 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_9 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_10 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_11 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_12 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_13 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_14 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_15 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpc_16 ng IBO sc VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_1 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_2 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_3 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_4 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_5 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_6 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_7 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_8 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_9 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_10 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_11 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_12 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_13 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_14 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_15 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd_16 sd db VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_1 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_2 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_3 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_4 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_5 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_6 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_7 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_8 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_9 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_10 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_11 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_12 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_13 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_14 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_15 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpd_16 ON IBO sd VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpe_1 se da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpe_2 se da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpe_3 se da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpe_4 se da VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.18 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpe_1 OP IBO se VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpe_2 OP IBO se VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpe_3 OP IBO se VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcpe_4 OP IBO se VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CASCODE BIAS
xbias IBO IBO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* O- SINK MIRROR
xnd_1 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_2 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_3 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_4 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_5 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_6 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_7 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_8 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_9 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_10 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_11 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_12 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_13 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_14 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_15 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnd_16 ng ng snd VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnd snd VSS VSS sky130_fd_pr__res_high_po w=2 l=7.655
xno_1 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_2 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_3 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_4 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_5 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_6 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_7 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_8 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_9 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_10 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_11 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_12 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_13 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_14 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_15 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xno_16 ON ng sno VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrno sno VSS VSS sky130_fd_pr__res_high_po w=2 l=7.655

* O+ LOAD
* O+ is a quarter copy of the INP side and ends on a diode matched to the O- mirror
xnl_1 OP OP snl VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl_2 OP OP snl VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl_3 OP OP snl VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnl_4 OP OP snl VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnl snl VSS VSS sky130_fd_pr__res_high_po w=2 l=33.5

* WIRE ESTIMATES
cw_da da VSS 50f  $ wire estimate
cw_db db VSS 50f  $ wire estimate
cw_ng ng VSS 30f  $ wire estimate
cw_ibo IBO VSS 50f  $ wire estimate
cw_on ON VSS 30f  $ wire estimate
.ends
