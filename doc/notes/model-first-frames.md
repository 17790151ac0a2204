# Disagreements of the model in the first frames

The rows that compare the model with the transistors over the first two frames after CLEAR falls
(doc/notes/model.md) showed five disagreements on their first runs. Four came from the model's
equations or from how it took a parameter, and were fixed there. The fifth is open.

## Forced phase lines at the combined edge

HOLD falls with the first PH1 fall. In the first runs of the rows (`signoff sim
signoff/narcaz.toml model --corner tt`, commit aac4821 with the measurement of the first frames
added and the model unchanged) the model's step of VCN - VCNR there was 0.9 to 4.4 uV above the
transistors', while the second frame agreed within 0.41 uV. The edge run then forced the
phase lines at the sequencer's buffer outputs with 0.5 ns ramps, and at this edge it differed from
the whole circuit by 4.8 uV on the pair (tt, 20 ns after the edge). The model also took the null
pair's step from the second PH1 fall alone.

Fix: the edge run leaves the output bridges out and drives the buffer inputs with the bridges' own
1 ns ramps, so that every phase line reaches null_core with the buffered edge and skew of the whole
circuit, and the model adds the extra step of VCN and VCNR where HOLD falls (step_vcn_hold,
step_vcnr_hold). The edge run and the whole circuit now agree at that edge within 0.01 uV (ss
sample 2: -15262.78 uV before and -15270.95 uV 1 us after, in both).

## Steps read 20 ns after the edge

The model's steps were read 20 ns after each edge. VCN - VCNR moves on by 0.4 uV over the next 300
ns, while VREF recovers from its kick (tt, edge run on commit aac4821: -111.53 uV at 20 ns, -111.13
uV at 1 us), and the comparison reads the step 1 us after the edge, as the offset bench's step rows
do.

Fix: each storage node's step is read 1 us after the edge, less its droop over that microsecond,
which the model adds itself. The step of no is still read at 20 ns, because no moves on under the
null amplifier's own current. The second frame's steps now agree within 0.03 uV (commit 3eeedbd,
tt, ss and ff).

## An unlimited null output

While CLEAR is high and PH1 low, the null amplifier has no loop. The model's no ran towards a_null
times the null offset, about 10 V at tt sample 1, so that the first PH1 shared it with VCN as a kick
of 102 mV. The transistors' no stops at its limit (0.44 V above VREF there), and VCN moves by at
most 20 mV. The model's null loop was then still settling at the first PH1 fall, by about 1.5 uV
over the 50 ns before it at ss sample 2, and model_step_null read 1.46 uV against 1 (ss, the bench
as it stood before commit ecaed42 added the output limits).

Fix: no, and the storage node that it drives, stay within the limits that the null run's coarse
sweep reaches (no_low and no_high, -0.99 and +0.67 V from VREF at tt). model_step_null reads
-0.05 to +0.03 uV at ss since (commit 3eeedbd).

## Twins refreshed at once

The model set each twin to VREF the moment its phase began. The twins reach VREF through their
150 kOhm resistors, and at ff the leakage of the dummy drains holds them 2.1 mV above it. In the
first phase 2, where VCMR leaves HOLD at VREF, VCM - VCMR then ran 0.7 mV beyond its final level
for about 1 us, and OUT dipped by up to 60 uV (ff sample 2, 1 us into phase 2). The model, without
it, was 7 uV high on the first frame's mean (model_frame1 at 0.30 to 0.35 of its band) and missed
model_startup_ripple by that dip (run on commit 80a109c, ff).

Fix: in its phase each twin approaches a level with a time constant. The level is read from the
edge run over the last 0.5 us of the twin's first phase, and the time constant from an AC run with
the phase switch closed (capacitance over the conductance that the resistor adds, at 200 kHz: 0.77
and 1.33 us at tt, 0.63 and 1.08 us at ff). On commit 3eeedbd the model's dip is -63.6 uV against
the transistors' -60.7 uV at ff sample 2, and model_frame1 reads -0.043 to -0.025 at ff.

## The null amplifier's kick on OUT at wake (open)

As CLEAR falls, PH1 joins no, which sits at its limit, to VCN, and the null amplifier comes out of
its limit within about 100 ns. OUT moves with it, by up to 82 uV for about 100 ns (tt sample 1: -374
uV against a level of -292 uV, 50 ns after CLEAR falls); in phase 1 both null inputs sit on INN,
which is OUT. The bench's edge deck of tt sample 1, run by hand with OUT saved, shows the same kick
(-374.00 uV, against -374.12 uV in the whole circuit). The model has no path from the null amplifier
to OUT in phase 1, so model_startup_ripple misses at every corner (doc/notes/model.md), and the row
is listed in signoff/pending. A term for it would take its size from the edge run; none is written
yet. The model holds no switch feedthrough at OUT either, and the part of it left after the row's
low-pass (up to 13 uV an edge) would nearly fill the row's band even without the kick.