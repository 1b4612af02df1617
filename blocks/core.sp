.subckt core W Z X XN WA WG TB TH T0 T1 T2 T3 T4 T5 VREF IBF IBO PRE VDD VSS

* FTFN
xftfn Y X XN W WA WG Z IBF PRE VDD VSS ftfn

* OTA
* O+ ends on its own load inside the OTA.
xota Z VREF op Y TB TH T0 T1 T2 T3 T4 T5 IBO VDD VSS ota

* FILTER PASSIVES
xr X Z VSS sky130_fd_pr__res_high_po w=2 l=122
* 12.8 pF of MIM, because the OTA array and the FTFN add about 3.4 pF at Z (16.2 pF in all at tt)
xc1 Z VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=80
* Rlead (1.67 kohm) leads by 6 degrees at 1 MHz, which cancels the OTA (4.2) and the follower (1.8) at tt
xrlead Y yc VSS sky130_fd_pr__res_high_po w=5 l=24.5
xc2 yc VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=71.5

.ends
