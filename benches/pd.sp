narcaz power-down supply current, with each block's share
.include narcaz.inc
.include ../spice/narcaz_analog.spice
.include stimulus.inc

vsource source 0 {vdd/2}

* clock running, power-down held
vpd pd_source 0 {vdd}

* each block alone in power-down, fed as the level above feeds it there
vbias_supply bias_avdd 0 {vdd}
xbias_alone bias_avdd 0 PD bias_vbn bias_vbnt bias_vbp bias_vbnc bias_vbpc bias_vref bias
vmain_supply main_avdd 0 {vdd}
xmain_alone main_avdd 0 INP main_out 0 0 main_out 0 main_avdd PD main_amp
cmain_load main_out 0 20p
vnull_supply null_avdd 0 {vdd}
xnull_alone null_avdd 0 INP null_inn 0 0 0 PD PD PD null_vcm null_vcmr null_vcn null_vcn 0 0 null_avdd null_core
rnull_inn null_inn 0 100k

.control
save v(READY) v(DVDD) vavdd#branch vbias_supply#branch vmain_supply#branch vnull_supply#branch
tran 10n 50u 0 100n
let current = i(vavdd)
let bias = i(vbias_supply)
let main = i(vmain_supply)
let null = i(vnull_supply)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata pd.txt current bias main null
.endc
.end
