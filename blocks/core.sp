.subckt core W Z X XN WA WG TB TH T0 T1 T2 T3 T4 T5 VREF IBF IBO PRE VDD VSS

* FTFN
xftfn Y X XN W WA WG Z IBF PRE VDD VSS ftfn

* OTA
* O+ ends on its own load inside the OTA.
xota Z VREF op Y TB TH T0 T1 T2 T3 T4 T5 IBO VDD VSS ota

* FILTER PASSIVES
xr X Z VSS sky130_fd_pr__res_high_po w=2 l=122
* 8.8 pF of MIM. With the 4.6 pF that the OTA array, the FTFN and the drawn wiring add at Z, the
* band stays inside 380 to 660 kHz at both ends of supply and temperature. It is widest with low
* R and C at -40 C and 1.98 V, because R's temperature coefficient takes 6 % off R from 85 C.
xc1 Z VSS sky130_fd_pr__cap_mim_m3_1 w=80 l=55
* Rlead (200 ohm) balances the shared mirror's lag over the codes, so the bandwidth at codes 0 and
* 63 stays within 2.5 % of the reset code's at the sign-off corners. A larger Rlead widens the band
* at the high codes.
xrlead Y yc VSS sky130_fd_pr__res_high_po w=5 l=1.8
* 10.3 pF of MIM, so that f0 at code 0 stays below 1 MHz with ff, 1.98 V and -40 C, and at code 63
* above it with ss, 1.62 V and 85 C. Y and yc carry about 1.1 pF more once drawn.
xc2 yc VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=73.7

.ends
