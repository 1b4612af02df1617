.subckt anobiq IN Z IREF CLK CMP D0 D1 D2 D3 D4 D5 H T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 TEN CEN PRE VDD VSS

* FILTER CORE
* XN is joined to X and WG to WA here, so each loop can be broken on core alone.
xcore IN Z X X WA WA TAILB TAILH TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 VREF IBF IBO PRE VDD VSS core

* OTA TAIL DAC
xtail TAILB TAILH TAIL0 TAIL1 TAIL2 TAIL3 TAIL4 TAIL5 D0 D1 D2 D3 D4 D5 H IREFT VDD VSS ota_tail

* CALIBRATION TONE
xtone IN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 TEN IBT VDD VSS tone_dac

* PHASE DETECTOR
xpd Z CLK CEN PRE CMP VDD VSS phase_detector

* BIAS
xbias IREF IREFT IBF IBO IBT VREF PRE VDD VSS bias

* WIRE ESTIMATES
* Tail lines run from the DAC's row to the OTA's common-centroid array.
cw_in IN VSS 60f
cw_z Z VSS 40f
cw_vref VREF VSS 40f
cw_tailb TAILB VSS 25f
cw_tailh TAILH VSS 25f
cw_tail0 TAIL0 VSS 25f
cw_tail1 TAIL1 VSS 25f
cw_tail2 TAIL2 VSS 25f
cw_tail3 TAIL3 VSS 25f
cw_tail4 TAIL4 VSS 25f
cw_tail5 TAIL5 VSS 25f
cw_ireft IREFT VSS 20f
cw_ibf IBF VSS 20f
cw_ibo IBO VSS 20f
cw_ibt IBT VSS 20f
.ends
