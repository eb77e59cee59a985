# Model agreement, attempt 4: compare both runs at their PFD inputs

## Starting point

The release before this one met the row at every corner, 11.87 %, 3.29 % and 19.92 % at tt, ss and ff in
the CI run of commit 7f46fe1, with 0.08 % to spare at ff. This release changes three things that the
comparison rests on: the filter is 8 kohm and 12 pF, the model's settling run reads its phase error at
its PFD's inputs, and the loop bench's reference start times the first FB period. The cycles bench, with
its model step runs still read at REFCLK's source and FB after a 10 ps bridge, then gave these figures
(`signoff sim signoff/durix.toml cycles`, 2026-12-22, model against schematic):

| Bench state | tt | ss | ff |
|---|---|---|---|
| Reference timed from the first FB period | 6.39 % | 6.14 % | 21.40 % (unmet) |
| Reference timed from the nominal period, as before | 5.99 % | 1.29 % | 30.21 % (unmet) |

With the timed start the transistors began 19.7, 10.0 and 21.4 ps off at tt, ss and ff, because their
first FB period runs fast from the supply ramp's kick on VTUNE, so the bench went back to the nominal
period, which began them -8.8, -12.2 and -5.4 ps off. At ff the model from the transistors' state then
halved the 30 ps step in 22.55 ns against the transistors' 17.32 ns.

## Cause

The bench starts the model from the transistors' filter state and moves its reference until its first
phase error lies within 2 ps of the transistors'. The transistors' error is read at their PFD's inputs,
but the model's was read at REFCLK's source and after a bridge with 10 ps edges, about 6 ps later than its
PFD sees it. The model therefore started about 6 ps further from its own lock than the transistors from
theirs and was still pulling in when the step came. Attempt 3 found the same reading offset at ff and did
not try to remove it.

## What was changed

Every model run of the bench now reads REF and FB from their digital edges where they enter the model's
PFD, written by ngspice as a VCD file, as the settling run already did, and takes a 0.25 ps maximum step,
so that its bridges place both edges within 0.25 ps. The step, the cycle counts, the transistor deck and
the computation of `agreement_pct` are unchanged.

## Runs and figures

One `signoff sim signoff/durix.toml cycles --corner tt,ss,ff` run (2026-12-22, model against schematic).
The transistor cycles are the same as in the second row above, since their start follows from the model's
settling run, which did not change.

| Figure | tt | ss | ff |
|---|---|---|---|
| Model's first phase error from its own lock | -0.83 ps | -2.37 ps | -0.27 ps |
| Halving time, model from its own lock | 15.53 ns | 17.02 ns | 15.73 ns |
| First phase error, transistors and model | -8.76, -9.16 ps | -12.16, -12.20 ps | -5.40, -7.35 ps |
| Halving time, model from the transistors' state | 19.77 ns | 23.76 ns | 18.46 ns |
| Halving time, transistors | 20.96 ns | 27.40 ns | 17.32 ns |
| `agreement_pct` | 5.66 % | 13.29 % | 6.59 % |

## Verdict

Met at every corner, with 6.7 % to spare at ss. The model now starts as close to its own lock as the
transistors to theirs, and the difference at ff fell from 30.2 % to 6.6 %. The ss figure grew from 1.3 %
to 13.3 %, with the model now faster than the transistors there, which was not analysed further.
