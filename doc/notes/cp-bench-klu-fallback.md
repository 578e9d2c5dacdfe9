# Pump bench operating points under KLU

## Seen

In the clean-clone CI run of 484bf63 the cp bench took 464 s of CPU at tt, above half its 15-minute limit,
where it had taken 358 s in the CI run of 4769267. Its log at tt and ff showed every transient's operating
point failing dynamic gmin, true gmin and source stepping under KLU and converging only in ngspice's
transient operating point. At ss all five converged by dynamic gmin stepping. The pump circuit had not
changed; the DAC reference of the bias block had (13:16, for the drawn line), which moves vbn_c and vcasc.

## Cause

Not traced to one node. SPARSE solved the same operating points by dynamic gmin stepping at every corner,
and a shunt of 1 TOhm from every node to ground let KLU solve them too, so the KLU matrix is close to
singular at the start of the stepping (a node held only by gates or capacitors, most likely in the pump
drivers or the detector held off by pump_en).

## Fix

`.options rshunt=1e12` on the deck, KLU kept for the transients. CPU time of `ngspice -b run.sp` on the
deck that `signoff sim signoff/bridl.toml cp` wrote, with four to six other runs on the machine:

| corner | KLU, as in CI | SPARSE throughout | KLU with rshunt=1e12 |
|---|---|---|---|
| tt | 451 s (`signoff sim`) | 300 s | 269 s |
| ss | 264 s (CI run of 484bf63) | 326 s | 247 s |
| ff | 420 s | 350 s | 346 s |

With the shunt every figure agrees with the SPARSE run within 0.00001 points of mismatch (0.0117305 against
0.0117392 % at tt) and 0.0001 fC of charge. A shunt of 1 GOhm ran faster still at ff (294 s) but moved the
mismatch from 0.0174 to 0.0251 % and the net charge by 0.07 fC, so it was not used.
