* whole analog circuit in unity gain with the phase pins held at phase 1; benches alter them for phase 2
vavdd AVDD 0 {vdd}
vph1 PH1 0 {vdd}
vph2 PH2 0 0
vclear CLEAR 0 0
vhold HOLD 0 {vdd}
vpd PD 0 0
vsource source 0 {vdd/2}
rbridge source INP 1.5k
cload OUT 0 20p
rload OUT 0 100k
xdut AVDD 0 INP OUT OUT PH1 PH2 CLEAR HOLD PD narcaz_analog
