# Locked cycles

The whole transistor loop takes about 40 minutes of CPU a corner, so at every corner the `characterise`
bench stands in for it with two shorter runs. The behavioural model settles the loop from a phase step, and the
transistors then run 18 reference cycles from the model's settled state, with a 30 ps reference step after
the first 8. The model runs the same cycles again from the transistors' own state, and the two runs are
compared. The bench judges four rows: `lock_corners` from the model, and `lock_cycles`, `ref_spur` and
`model_agreement` from the transistors. `benches/cycles.py` holds these runs, which
`benches/characterise.py` calls after the model's fit, with their measurements in `durix/cycles.py`.

## Runs

Every run is at N = 16 and 4.0 GHz. The divider is released 4 ns after VDD ramps from 0 V, and the
reference starts from the second FB edge after the release, as in the `loop` bench, so that its first
rising edge comes a chosen lead before the second FB edge plus one reference period. Unlike the loop bench
it does not time the first FB period, because on transistors that period runs fast from the supply
ramp's kick on VTUNE, and a start timed from it lands 10 to 20 ps further from lock. The pump is enabled a
quarter period before that edge.

1. The blocks are measured on transistors at the corner and the model is fitted: every band at both window
   ends and VMID in one 48-point run, the pump at codes 12, 16 and 18, the PFD's reset pulse and offset
   from the pfd bench's phase cases, the divider's delay at N = 16 and its fmax above band 15's top. The
   characterise bench measures them once at each corner and reports the ring's range, the linear loop and
   the closed-loop model's cold start and relock from the same fit before these cycles. The band nearest 4.0 GHz is then
   measured at its estimated lock point in a run of its own, and the band's quadratic fit is moved by a
   constant onto it. The pump's fit takes code 16 alone, which it then holds exactly.
2. The model settles from a 150 ps phase step for 800 ns, long enough for the tail of the filter's zero to
   die away at every corner. It has the Verilog-A oscillator and filter, the fitted pump, XSPICE PFD and an
   XSPICE counter as divider, with the same delay from a ring edge to FB as in the model bench. No
   controller runs, so the codes are fixed and the pump is enabled once. The run takes a 0.25 ps maximum
   step, so that its bridges place REF and FB within 0.25 ps, and the phase error is read from the digital
   edges of REF and FB where they enter the PFD, written by ngspice as a VCD file. The analog nodes are
   written every 10 ps, and the filter voltages are taken from them just before the last reference edge.
3. The model runs 8 reference cycles from that state, then a reference advanced by 30 ps while REFCLK is
   high, then 10 more cycles. Its halving time is printed as `model_locked_halving_ns` and judges nothing.
   This and every later model run also read REF and FB at the PFD's inputs at 0.25 ps steps, so that the
   model's phase error means what the transistors' does (`doc/attempts/model_agreement_4.md`).
4. The transistor deck (`durix_pll` with every block, as the `loop` bench builds it) runs the same cycles,
   with the filter's three nodes set by `.ic` to the model's settled state and a 2 ps maximum step. Its
   REFCLK starts 10 ps earlier than the model's, because the transistors' REF is taken after the reference
   buffer, which delays it by about that much. The run ends 1 ns after the model's last reference edge.
5. The model runs the cycles of step 3 again from the transistors' filter state 50 ps before their pump
   enable. Its filter is set at time 0 so that, left alone, it reaches that state at the enable, and its
   reference is moved until its first phase error lies within 2 ps of the transistors'. This takes two or
   three model runs.

Step 5 is needed because the transistors do not start in lock. The supply ramp kicks VTUNE up by about
20 mV at 0.1 ns, and by the pump enable the kick has left C1 about 0.6 mV high at tt, which runs the ring
about 2 MHz fast. The transistor loop therefore pulls in during the 8 cycles before the step and is still
pulling when the step comes, which slows its halving. A model that starts in its own lock does not see this
pull-in. `doc/attempts/model_agreement_1.md` gives the evidence.

## Figures

| Figure | Run | Rule |
|---|---|---|
| `settle_hold_ps` | model, step 2 | Largest absolute phase error over the last 16 reference cycles, static offset included |
| `settle_offset_ps` | model, step 2 | Mean phase error over the same cycles, printed and judged by no row |
| `cycle_errors` | transistors, step 4 | Reference periods of the 18 whose PH0 rising-edge count is not 16, plus one when the correction after the step has the wrong sign |
| `ref_spur_dbc` | transistors, step 4 | First sideband at 250 MHz offset, from PH0's edge times over the 8 cycles before the step |
| `agreement_pct` | model and transistors, steps 4 and 5 | Difference of the halving times, in percent of the transistors' |

The phase error is FB minus REF at each reference edge. The correction has the right sign when the first
error after the step carries the step's sign (FB lags, because REF comes early) and the mean over the
last 5 cycles lies nearer the settled error. The halving time runs from the first reference edge after
the step to the point at which the error, less its mean over the 4 cycles before the step, falls to half
its first value. The error is interpolated linearly between reference edges, so the time is not quantised
to a reference cycle. Note that in both runs of the comparison the halving time holds the step together
with what is left of the pull-in.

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

The CI run of commit 6235455, on the 1440-fin starving devices and the 8 kohm and 12 pF filter, gave these
figures (model and schematic), with 10 reference cycles after the step:

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock band, lock point, Kvco | 10, VMID - 0.0048 V, 3.737 GHz/V | 12, VMID + 0.0372 V, 2.827 GHz/V | 6, VMID - 0.0195 V, 4.046 GHz/V |
| `settle_hold_ps` | 1.18 ps | 2.38 ps | 0.28 ps |
| `settle_offset_ps` | -1.02 ps | -2.14 ps | -0.23 ps |
| `cycle_errors` | 0 | 0 | 0 |
| `ref_spur_dbc` | -53.82 dBc | -52.04 dBc | -55.66 dBc |
| Halving time, model from its own lock | 15.63 ns | 16.94 ns | 15.47 ns |
| First phase error, transistors | -10.95 ps | -12.80 ps | -5.56 ps |
| Halving time, model from the transistors' state | 19.79 ns | 23.77 ns | 18.69 ns |
| Halving time, transistors | 21.58 ns | 27.46 ns | 17.26 ns |
| `agreement_pct` | 8.28 % | 13.42 % | 8.26 % |
| CPU time of the bench (transistor cycles) | 1504 s (1143 s) | 1414 s (1028 s) | 1519 s (1146 s) |

The CPU times are from a machine that gave the flow and the transistor loop 1.42 to 1.52 times the CPU time
of the run of commit bc663a3 below (`doc/failures/ci_time.md`). Against that run, `agreement_pct` rose by
2.6 points at tt and 1.7 at ff. At tt the transistors started further from their lock (first phase error
-10.95 against -8.76 ps) and halved in 21.58 against 20.96 ns, while the model from their state kept
19.8 ns; at ff the model from the transistors' state halved in 18.69 against 18.46 ns. Both follow the
model fit, whose band runs now start from the operating point: the transistors start from the model's
settled filter. A run of this bench before its cut to 10 cycles, on commit 1cf1c06, gave the same 8.284 %
at tt. The halving times, about five reference cycles, lie well inside the 10 cycles after the step.

The run of commit bc663a3, with 16 cycles after the step, gave these:

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock band, lock point, Kvco | 10, VMID - 0.0049 V, 3.724 GHz/V | 12, VMID + 0.0369 V, 2.830 GHz/V | 6, VMID - 0.0195 V, 4.045 GHz/V |
| `settle_hold_ps` | 1.03 ps | 2.38 ps | 0.27 ps |
| `settle_offset_ps` | -1.01 ps | -2.16 ps | -0.23 ps |
| `cycle_errors` | 0 | 0 | 0 |
| `ref_spur_dbc` | -53.55 dBc | -52.06 dBc | -55.84 dBc |
| Halving time, model from its own lock | 15.53 ns | 17.02 ns | 15.73 ns |
| First phase error, transistors | -8.76 ps | -12.16 ps | -5.40 ps |
| Halving time, model from the transistors' state | 19.77 ns | 23.76 ns | 18.46 ns |
| Halving time, transistors | 20.96 ns | 27.40 ns | 17.32 ns |
| `agreement_pct` | 5.66 % | 13.29 % | 6.59 % |
| CPU time of the bench (transistor cycles) | 1356 s (990 s) | 1304 s (905 s) | 1380 s (993 s) |

The settled offsets are the model's phase offset of PFD and pump (-1.03, -2.07 and -0.23 ps from the
blocks at tt, ss and ff) with at most 0.1 ps of tail left over the hold window. The transistors start a few
picoseconds off their lock, because the supply ramp's kick on VTUNE leaves C1 a little high, and the
model is started from the transistors' own state at their pump enable for the comparison.

The tables below are from earlier releases. The first is the CI run of commit dbe972f on the 1440-fin
starving devices and the 9 kohm and 10 pF filter, whose `settle_hold_ps` was a deviation from the mean and
whose model step runs were read at REFCLK's source.

| Figure | tt | ss | ff |
|---|---|---|---|
| `settle_hold_ps` | 1.19 ps | 1.07 ps | 0.96 ps |
| `cycle_errors` | 0 | 0 | 0 |
| `ref_spur_dbc` | -51.33 dBc | -51.48 dBc | -53.34 dBc |
| Halving time, model from its own lock | 15.19 ns | 15.91 ns | 13.59 ns |
| Halving time, model from the transistors' state | 23.39 ns | 24.94 ns | 20.60 ns |
| Halving time, transistors | 20.91 ns | 25.79 ns | 17.18 ns |
| `agreement_pct` | 11.87 % | 3.29 % | 19.92 % |
| CPU time, with fifteen benches sharing eight cores | 2660 s | 2532 s | 2726 s |

The table below is from the 96-fin starving devices of the earlier release. Each figure comes from one
`signoff sim signoff/durix.toml cycles` run at the corner, with a 2 ps maximum step on the transistors.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| `settle_hold_ps` | at most 5 ps | 1.09 ps | 0.20 ps | 1.18 ps | model |
| `cycle_errors` | 0 | 0 | 0 | 0 | transistors |
| `ref_spur_dbc` | at most -35 dBc | -51.29 dBc | -52.20 dBc | -51.96 dBc | transistors, periodic timing error as narrow-band phase modulation |
| Halving time, model from its own lock | | 15.12 ns | 18.34 ns | 13.87 ns | model |
| Halving time, model from the transistors' state | | 23.43 ns | 28.65 ns | 20.62 ns | model |
| Halving time | | 20.75 ns | 27.44 ns | 16.90 ns | transistors |
| `agreement_pct` | at most 20 % | 12.9 % | 4.4 % | 22.0 % (unmet) | model and transistors |
| Lock band's own point against the fit through its ends | | -1.02 MHz | +0.69 MHz | -5.17 MHz | schematic, ring alone |
| Band, settled VTUNE | | 10, 0.33967 V | 13, 0.33630 V | 6, 0.33737 V | model |
| CPU time | | 2519 s | 2458 s | 2613 s | whole bench |

At tt the lock band's own point read 3.99745 GHz at VMID - 0.0113 V, 1.02 MHz below the fit through the
window ends. The model then settled at 0.33967 V, and the transistors' filter node C1 ended the run at
0.34005 V against the model's 0.34000 V. Before this point was added, the model settled at 0.33936 V, where
the transistors' ring ran 1.18 MHz slow. Note that the model's quadrature oscillator runs about 1 MHz
slower than its frequency parameter at its 2 ps step, so the model settles about 0.27 mV above the lock
point of its fit.

The CPU times above were taken while the machine ran 7 to 8 single-thread jobs on 8 cores, and the
transistor cycles took 2018 s (tt), 1789 s (ss) and 1931 s (ff) of them. A CI run of the earlier bench, on a quieter machine,
took 1530 s for 112 ns of transistor cycles and 1937 s in all at tt, 2080 s at ss and 2271 s at ff. The
bench now measures 21 oscillator points instead of 34 and the pump at one code instead of three, and ends
the transistor run 2.5 ns sooner. Under the same load the block measurements took 481 s against 505 s
before. The transistor cycles, about 1500 s a corner on a quiet machine, keep the bench well above the
20 minutes a corner in the plan.

### Step-halving run

`make cycles-halfstep CORNER=tt` was run once, on the bench as it stood before the model was started from
the transistors' state (the CI run's bench), so it is compared with that CI run. Both runs share the model
side, which the halving does not change.

| Figure | 2 ps, CI run at tt | 1 ps, `make cycles-halfstep` at tt | Run |
|---|---|---|---|
| `cycle_errors` | 0 | 0 | transistors |
| `ref_spur_dbc` | -51.50 dBc | -51.58 dBc | transistors |
| PH0 timing modulation at 250 MHz | 0.2118 ps | 0.2098 ps | transistors |
| First phase error | -12.55 ps | -13.10 ps | transistors |
| Halving time | 20.38 ns | 20.54 ns | transistors |
| `agreement_pct` | 23.6 % | 24.2 % | model (15.57 ns) and transistors |
| CPU time of the transistor cycles | 1530 s | 3405 s | transistors |

The halving time moves by 0.8 % and the spur by 0.08 dB when the step is halved, so the 2 ps step holds
these figures well within the margins of their rows.

Note that at tt a PH0 edge lies about 29 ps ahead of each reference edge in lock. The 30 ps step brings the
next reference edge to within a few picoseconds of that PH0 edge, so a step a few picoseconds larger would
move one PH0 edge into the previous reference period and read as two cycle errors, although the divider
counts correctly.
