* both injections of Tian's method at the probe named by $probe, whose driver side is $node,
* written to loop_<probe>.txt
alter @vprobe_{$probe}[acmag] = 1
ac dec 20 0.01 1g
let {$probe}_vx1r = real(v($node))
let {$probe}_vx1i = imag(v($node))
let {$probe}_iv1r = real(i(vprobe_{$probe}))
let {$probe}_iv1i = imag(i(vprobe_{$probe}))
set first = $curplot
alter @vprobe_{$probe}[acmag] = 0
alter @iprobe_{$probe}[acmag] = 1
ac dec 20 0.01 1g
let {$probe}_vx2r = real(v($node))
let {$probe}_vx2i = imag(v($node))
let {$probe}_iv2r = real(i(vprobe_{$probe}))
let {$probe}_iv2i = imag(i(vprobe_{$probe}))
alter @iprobe_{$probe}[acmag] = 0
let {$probe}_vx1r = {$first}.{$probe}_vx1r
let {$probe}_vx1i = {$first}.{$probe}_vx1i
let {$probe}_iv1r = {$first}.{$probe}_iv1r
let {$probe}_iv1i = {$first}.{$probe}_iv1i
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop_{$probe}.txt {$probe}_vx1r {$probe}_vx1i {$probe}_iv1r {$probe}_iv1i {$probe}_vx2r {$probe}_vx2i {$probe}_iv2r {$probe}_iv2i
