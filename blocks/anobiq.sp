.subckt anobiq IN Z IREF CLK CMP D0 D1 D2 D3 D4 D5 H T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 TEN CEN PRE VDD VSS

* FILTER CORE
* XN is joined to X and WG to WA here, so each loop can be broken on core alone.
xcore IN Z X X WA WA TBA TBB THA THB T0A T0B T1A T1B T2A T2B T3A T3B T4A T4B T5A T5B VREF IBF IBO PRE VDD VSS core

* OTA TAIL DAC
xtail TBA TBB THA THB T0A T0B T1A T1B T2A T2B T3A T3B T4A T4B T5A T5B D0 D1 D2 D3 D4 D5 H IREFT VDD VSS ota_tail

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
cw_tba TBA VSS 15f
cw_tbb TBB VSS 15f
cw_tha THA VSS 15f
cw_thb THB VSS 15f
cw_t0a T0A VSS 15f
cw_t0b T0B VSS 15f
cw_t1a T1A VSS 15f
cw_t1b T1B VSS 15f
cw_t2a T2A VSS 15f
cw_t2b T2B VSS 15f
cw_t3a T3A VSS 15f
cw_t3b T3B VSS 15f
cw_t4a T4A VSS 15f
cw_t4b T4B VSS 15f
cw_t5a T5A VSS 15f
cw_t5b T5B VSS 15f
cw_ireft IREFT VSS 20f
cw_ibf IBF VSS 20f
cw_ibo IBO VSS 20f
cw_ibt IBT VSS 20f
.ends
