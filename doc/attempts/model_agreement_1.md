# Model agreement, attempt 1: start the model from the transistors' state

## Starting point

The `cycles` bench compares the time for the phase error to halve after a 30 ps reference step, model
against transistors (`agreement_pct`, at most 20 % at every corner). The CI run of commit 098ab64 read:

| Corner | Model | Transistors | `agreement_pct` |
|---|---|---|---|
| tt | 15.57 ns | 20.38 ns | 23.6 % |
| ss | 18.00 ns | 27.55 ns | 34.7 % |
| ff | 12.74 ns | 15.10 ns | 15.7 % |

## What was found

Four causes were proposed: capacitance on VTUNE or VCTRL that the model's filter lacks, a band fit or Kvco
that misses the ring at the operating point, a pump current that differs from its fit away from VMID, and
timing of the PFD or divider. Each was checked against the schematic at tt, and one cause that was not on
the list was found in the transistor run itself.

| Check | Run | Result |
|---|---|---|
| VTUNE input capacitance | AC analysis of bias and ring (V-to-I, stages, banks, taps) at VTUNE 0.3394 V, band 10, tt | 10.7 fF, flat from 1 MHz to 1 GHz, against C3 = 300 fF |
| Pump output capacitance | AC analysis of bias and pump, enabled and idle at code 16, tt | 0.5 fF |
| HOLD switch capacitance | AC analysis of the filter's clamp pair with HOLD low, tt | 0.4 fF |
| Pump current against VCTRL | The bench's own DC sweep of the pump at code 16 (CI run, tt) | 24.17 µA at VMID, 23.26 µA at VMID - 0.13 V. The loop settles 11 mV below VMID, so the error is under 0.3 %. |
| Kvco in the loop | PH0 period against VTUNE, averaged over each reference cycle, in the CI run's transistor cycles | 3.785 GHz/V at tt against the fit's 3.725 GHz/V (1.6 %) |
| Ring frequency at the model's settled VTUNE | Same transistor cycles, at tt, ss and ff | 1.18 MHz slow at tt, 0.19 MHz fast at ss, 3.61 MHz slow at ff |
| Filter state at the pump enable | The first 13 ns of the CI run's transistor deck, rerun with VCTRL and C1 saved, at tt, ss and ff | C1 0.57 mV (tt), 0.33 mV (ss) and 0.97 mV (ff) above the model's settled C1 |

The capacitances and the pump current are too small to move the halving time by more than a few percent,
and the PFD and divider timing only shift the static phase offset. The cause is that the transistors do not
start in lock. Their supply ramps from 0 V in 100 ps while the filter nodes start from `.ic`, and the ramp
kicks VTUNE from 0.3394 V to 0.3599 V at 0.1 ns (tt). By the pump enable at 11.2 ns the kick has spread into
C1, which then holds the ring about 2 MHz fast, and the band fit's own miss adds to or takes from that.
The transistor loop therefore pulls in while the 8 cycles before the step run. At tt its phase error moves
from -17.5 ps to -1.2 ps over those cycles and is still rising by 1.9 ps a cycle at the step. That pull-in
adds to the step's decay with the opposite sign, so the transistors halve the step later. The model starts
in its own lock, so it sees the step alone.

The model deck of the CI run was rerun with its Verilog-A filter replaced by the same R and C as SPICE
elements, so that C1 can take an `.ic` (the replacement gives 15.57 ns from the settled state at tt, as the
CI run did). Started from the transistors' filter state at their pump enable, with its reference moved so
that its first phase error matches theirs, the model follows the transistors' pull-in and gives the
halving times below.

## What was changed

The bench now runs the transistors first and then runs the model's step from the transistors' filter
state, taken 50 ps before their pump enable, and from their first phase error. The model's filter is set at
time 0 so that, left alone, it reaches that state at the pump enable. The fastest filter mode (about
0.4 ns) is dropped from that trace, since it has died out by the enable. The model's reference is moved
until its first phase error lies within 2 ps of the transistors' (at most three model runs of about 5 s
each). C1's node of `model/filter.va` became a terminal (`c1top` in the model deck), so that `.ic` can set
it. The model's equations are unchanged, and the step run from the model's own settled state is still made
and printed as `model_locked_halving_ns`.

## Runs and figures

Model reruns of the CI run's model deck, from the filter state of a 13 ns rerun of its transistor deck at
each corner, against the CI run's transistor cycles. The model's fit is the CI run's.

| Corner | First phase error, transistors | First phase error, model | Model | Transistors | `agreement_pct` |
|---|---|---|---|---|---|
| tt | -12.55 ps | -10.55 ps | 23.60 ns | 20.38 ns | 15.8 % |
| ss | -13.14 ps | -13.14 ps | 28.53 ns | 27.55 ns | 3.6 % |
| ff | -3.89 ps | -4.33 ps | 17.68 ns | 15.10 ns | 17.1 % |

At tt and ff the model now halves more slowly than the transistors. Its errors before the step sink to
-10 ps (tt) and -11 ps (ff) instead of rising to near 0 ps, because the band fit puts the model's own lock
at a different VTUNE from the transistors' (1.18 MHz at tt and 3.61 MHz at ff). A rerun at tt with the
start shifted by the 0.31 mV that this miss amounts to gave 20.24 ns (0.7 %), and 20.91 ns (2.6 %) with the
first phase error also matched.

## Verdict

The row is met at every corner in these reruns, at tt and ff with little margin. The band fit's miss at the
operating point is the remaining difference, which attempt 2 takes up. Note that the halving time now
measures the step together with the pull-in from the kicked start, in both runs alike. A transistor start
without the supply ramp's kick would let both runs measure the step alone, but that is a change to the
transistor deck and was not made.
