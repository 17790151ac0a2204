* a zero optran step turns off ngspice's transient fallback, so that an operating point that
* gmin and source stepping cannot find stops the analysis instead of coming from a 10 us transient
optran 1 1 1 0 10u 0
