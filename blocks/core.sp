.subckt core W Z X XN WA WG TB TH T0 T1 T2 T3 T4 T5 VREF IBF IBO PRE VDD VSS

* FTFN
xftfn Y X XN W WA WG Z IBF PRE VDD VSS ftfn

* OTA
* O+ ends on its own load inside the OTA.
xota Z VREF op Y TB TH T0 T1 T2 T3 T4 T5 IBO VDD VSS ota

* FILTER PASSIVES
xr X Z VSS sky130_fd_pr__res_high_po w=2 l=122
* 10.45 pF of MIM. The OTA array, the FTFN and the drawn wiring add about 4.6 pF at Z, so that the
* reset code centres f0 at tt on the extracted core.
xc1 Z VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=65.3
* Rlead (1.96 kohm) leads by 6 degrees at 1 MHz, which cancels the OTA (4.2) and the follower (1.8) at tt
xrlead Y yc VSS sky130_fd_pr__res_high_po w=5 l=28.8
* 8.5 pF of MIM. Y and yc carry about 1.1 pF more once drawn.
xc2 yc VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=60.8

.ends
