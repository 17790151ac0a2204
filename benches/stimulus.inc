* whole circuit in unity gain, fed and loaded
* each bench adds its own source (node source) and power-down drive (node pd_source)
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {vdd}
rbridge source INP 1.5k
cload OUT 0 20p
rload OUT 0 100k
vclock clock_source 0 pulse(0 {vdd} 1u 2n 2n 2.498u 5u)
rclock clock_source CLK 100
rpd pd_source PD 100
xdut AVDD 0 DVDD 0 INP OUT OUT CLK PD READY narcaz
