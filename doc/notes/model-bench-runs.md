# Model bench runs that failed, and why

Four failures of the model bench's own runs, each met once the bench ran over every corner and
sample.

## A null run that never finished

After a few analyses in one deck, the null run waited on a lock with no CPU time until signoff's
30 minute limit. Cause: the block runs held the sequencer's d_cosim element, and ngspice cannot start
a co-simulation again for a second analysis ("This VVP simulation has already run and can not be
reused"); once it did not return. Fix: the block runs leave out the co-simulation element, whose
outputs they force anyway, and every ngspice run of the bench has a time limit of 1500 s. Every
kit device stays in place, so the threshold check still passes.

## Null sweeps that lost their operating point

After the main amplifier's resizing, two ss samples stopped in the sweep of vcn with "The
operating point could not be simulated successfully". Cause: the sweep passes through the null
amplifier's full gain, where the main run's tolerances (reltol 1e-6, vntol 1e-10, gmin 1e-15) were
too tight for Newton's method to converge. Fix: the null run has its own, reltol 1e-5 and vntol
1e-9 with the default gmin. Its crossings are interpolated between points tens of millivolts apart
at no, so they lose nothing by it, and the figures of the other samples did not move.

## A first sweep point that the null run could not solve

After the null core's resizing for flicker noise, ss sample 3 stopped at the first point of the
sweep of vcn with "The operating point could not be simulated successfully" (`signoff sim
signoff/narcaz.toml model --corner ss --schematic`, commit f993f54), and every model row reported
that run as not measured. Cause: the sweep starts from the fine sweep's last point, where no sits in
its limit, and ngspice solves a sweep's first point under itl1 (default 100), not under the itl2 of
500 that the null run set. Neither gmin nor source stepping found the point from there. Fix: the null
run sets itl1 to 1000 as well (commit 4bc3596). The deck of that sample then converges with dynamic
gmin stepping, and sweeping in 5 uV steps or downwards had passed too.

## A co-simulation that did not start in CI

In a fresh clone under a temporary folder with capital letters in its name, every offset run of
the bench showed READY low throughout, and the bench stopped with "no rise through 0". Cause: ngspice
lowers the case of a model's string parameters, so the absolute path of the co-simulation in
sim_args named a folder that did not exist, and d_cosim reported only "Unable to open input file".
Fix: the path is given relative to the run folder, as signoff gives its own, and the bench refuses
a run whose log holds that message.
