# Locked cycles

The whole transistor loop takes about 40 minutes of CPU a corner, so at every corner the `cycles` bench
stands in for it with two shorter runs. The behavioural model settles the loop from a phase step, and the
transistors then run 24 reference cycles from the model's settled state. The bench judges four rows:
`lock_corners` from the model, and `lock_cycles`, `ref_spur` and `model_agreement` from the transistors.
`benches/cycles.py` runs it, with its measurements in `durix/cycles.py`.

## Runs

Every run is at N = 16 and 4.0 GHz, in the band and at the VTUNE that the model's fit gives for 4.0 GHz.
The divider is released 4 ns after VDD ramps from 0 V, and the reference starts from the second FB edge
after the release, as in the `loop` bench, so that its first rising edge meets the third FB edge at a
chosen phase. The pump is enabled a quarter period before that edge.

1. The blocks are measured on transistors at the corner and the model is fitted as in the `model` bench:
   every band of the ring, the pump and HOLD clamp at DC, the PFD's reset pulse and offset, and the
   divider's delay and fmax.
2. The model settles from a 150 ps phase step for 400 ns. It has the Verilog-A oscillator and filter,
   the fitted pump, XSPICE PFD and an XSPICE counter as divider. No controller runs, so the codes are fixed
   and the pump is enabled once.
3. The model restarts with every filter node at its settled voltage, taken just before the last reference
   edge of step 2. Its first reference edge is placed at its settled phase error. After 8 reference cycles
   the reference is advanced by 30 ps while REFCLK is high, and 16 more cycles follow.
4. The transistor deck (`durix_pll` with every block, as the `loop` bench builds it) runs the same cycles
   from the same state, with the filter's three nodes set by `.ic` and a 2 ps maximum step. Its reference
   edge is placed 10 ps later than the model's, because the transistors' REF is taken after the reference
   buffer.

## Figures

| Figure | Run | Rule |
|---|---|---|
| `settle_hold_ps` | model, step 2 | Largest deviation of the phase error from its mean over the last 16 reference cycles |
| `cycle_errors` | transistors, step 4 | Reference periods of the 24 whose PH0 rising-edge count is not 16, plus one when the correction after the step has the wrong sign |
| `ref_spur_dbc` | transistors, step 4 | First sideband at 250 MHz offset, from PH0's edge times over the 8 cycles before the step |
| `agreement_pct` | model and transistors, steps 3 and 4 | Difference of the halving times, in percent of the transistors' |

The phase error is FB minus REF at each reference edge. The correction has the right sign when the first
error after the step carries the step's sign (FB lags, because REF comes early) and the mean over the
last 8 cycles lies nearer the settled error. The halving time runs from the first reference edge after
the step to the point at which the error, less its mean over the 4 cycles before the step, falls to half
its first value. The error is interpolated linearly between reference edges, so the time is not quantised
to a reference cycle.

The spur is read from the edges of PH0, not from a spectrum of its waveform, because 8 cycles are too
short for a clean FFT. The edge times are fitted by least squares to a start, a period, a slow drift of
the period and every harmonic of the reference. The fundamental's peak timing error a gives a phase
modulation of peak beta = 2 pi a f, where f is the carrier frequency, and the sideband is taken as beta / 2
of the carrier, as for narrow-band phase modulation. The figure is therefore the spur of the periodic
timing error that the transistors show over those 8 cycles. It holds no noise, since the devices are
silent in a transient.

## Running it

```
make netlists model
signoff sim signoff/durix.toml cycles --corner tt
```

`make cycles-halfstep CORNER=tt` reruns the bench with the transistor deck's maximum step halved to 1 ps,
to show that its figures have converged. It takes about twice the transistor run's CPU time and is not
part of CI.

## Results
Each figure below comes from one `signoff sim signoff/durix.toml cycles` run at the corner, on the
schematic of this release, with a 2 ps maximum step on the transistors. The run at ff was stopped
during its transistor cycles, so it gave only the model's figures: `settle_hold_ps` 1.27 ps and a halving
time of 9.39 ns, in band 4 at VTUNE 0.3837 V. The step-halving run (`make cycles-halfstep`) has not been
made at any corner.

| Figure | Limit | tt | ss | Run |
|---|---|---|---|---|
| `settle_hold_ps` | at most 5 ps | 1.21 ps | 1.66 ps | model |
| `cycle_errors` | 0 | 0 | 0 | transistors |
| `ref_spur_dbc` | at most -35 dBc | -67.7 dBc | -59.8 dBc | transistors, periodic timing error as narrow-band phase modulation |
| Halving time after the 30 ps step | | 14.80 ns | 21.20 ns | model |
| Halving time after the 30 ps step | | 12.81 ns | 15.08 ns | transistors |
| `agreement_pct` | at most 20 % | 15.6 % | 40.6 % (unmet) | model and transistors |
| Band, settled VTUNE | | 8, 0.3272 V | 10, 0.3911 V | model |
| CPU time | | 2832 s | 2876 s | whole bench |

Of the CPU time, the block measurements took about 1070 s at tt and 1170 s at ss, the two model runs
about 15 s, and the transistor cycles 1749 s and 1704 s. The bench therefore takes about 47 minutes a
corner, against about 30 minutes in the plan (12 for the transistor cycles).

At ss the transistors do not start in their own lock. At the model's settled VTUNE their ring runs at
4.0029 GHz over the 8 cycles before the step (one run of `durix.tuning.curves` outside the
bench, on the ring alone with the same ss netlist, read 4.0034 GHz there), while the model's fit puts 4.000 GHz at that voltage. The quadratic through the
window ends and VMID of band 10 misses the ring by about 0.08 % near VMID + 0.059 V. The transistor
loop therefore pulls in from a 3 MHz frequency error while it answers the step. Its phase error drifts by
about -2.5 ps a cycle before the step and goes on towards -23 ps after it, so the error halves sooner
than the step alone would make it. The model's halving time at ss is not in question, because the model
starts in its own lock. At tt the same drift is about -0.8 ps a cycle and the agreement holds.

Note that at tt a PH0 edge lies 29 ps ahead of each reference edge in lock. The 30 ps step brings the
next reference edge to within 3.2 ps of that PH0 edge, so a step a few picoseconds larger would move one
PH0 edge into the previous reference period and read as two cycle errors, although the divider counts
correctly.
