.subckt narcaz_analog AVDD AVSS INP INN OUT PH1 PH2 CLEAR HOLD PD
xcore AVDD AVSS INP INN OUT PH1 PH2 CLEAR HOLD PD vcn vcn narcaz_analog_open
.ends narcaz_analog

* the null self-loop brought out, so that a loop probe can sit between vcn and naux
.subckt narcaz_analog_open AVDD AVSS INP INN OUT PH1 PH2 CLEAR HOLD PD VCN NAUX
xbias AVDD AVSS PD vbn vbnt vbp vbnc vbpc vref bias
xmain AVDD AVSS INP INN vcm vcmr OUT vbn vbp PD main_amp
xnull AVDD AVSS INP INN vref PH1 PH2 CLEAR HOLD PD vcm vcmr VCN NAUX vbnt vbnc vbpc null_core

* wire estimates
cw_vcm vcm AVSS 15f
cw_vcmr vcmr AVSS 15f
cw_vref vref AVSS 20f
cw_vbn vbn AVSS 30f
cw_vbnt vbnt AVSS 20f
cw_vbp vbp AVSS 20f
cw_out OUT AVSS 30f
.ends narcaz_analog_open
