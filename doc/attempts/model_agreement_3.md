# Model agreement, attempt 3: fit the lock band to the ring's local slope

## Starting point

After attempt 2 the `cycles` bench met the row at tt (12.9 %) and ss (4.4 %) but not at ff, where the model
halved the 30 ps step in 20.62 ns against the transistors' 16.90 ns (22.0 %). The CI run of commit bc5b087
gave the same figures again at ff. In that run the transistors' phase error fell by 3 to 4 ps a cycle
after the step, and the model's by 2 to 4 ps, in steps of about 2 ps.

A faster fall on transistors means a higher loop gain (Icp x R1 x Kvco / N) than the model's, or a start
further from the model's own lock. Each part of the gain was measured at ff before anything was changed.

## What was measured

| Check | Run | Result |
|---|---|---|
| Ring's slope at its lock point | Bias, V-to-I and ring in the tuning fixture, band 6 at ff, 2 ps step. VTUNE held 20 ns at VMID - 0.0301 V, then 8 ns at each of ±15 and ±30 mV from it and at the window ends, each read from 1 ns after its step | 4.413 GHz/V over ±15 mV and 4.402 GHz/V over ±30 mV, against the model's 4.265 GHz/V at its lock point (CI run). The ring is 3.5 % steeper. |
| Same at tt | Band 10 around VMID - 0.0103 V | 3.907 and 3.891 GHz/V against the model's 3.737 GHz/V, 4.5 % steeper |
| The band's shape | Same runs | The quadratic through the window ends and VMID lies 4.5 MHz above the ring at VMID - 0.0301 V at ff. The ring is steeper near the lock than the ends suggest, so no quadratic through them can give both its frequency and its slope there. |
| Settling after a step of VTUNE | Same runs | The ring's frequency follows a 15 mV step with a tail of about 0.2 ns and lies within 0.2 MHz of its final value after 1.1 ns. The first point, read at 20 ns, is still 0.3 MHz (ff) and 1.5 MHz (tt) fast, because VMID is still recovering from the start (time constant about 5.5 ns). |
| Pump current at the loop's VCTRL | Bias and pump at code 16 with UP held on, into a source at 0.33737 V, ff | 23.91 µA, against the model's 24.08 µA at VMID (16 x 1.5047 µA), 0.7 % lower |
| PFD and pump gain for short pulses | Two reference buffers, the PFD, the LATE sampler, bias and pump into the same source, offsets of 0, ±5, ±15, ±30, ±45 and 60 ps, charge per cycle, 1 ps step, ff | 0.993 of the static current per picosecond of offset over ±30 ps (0.986 over ±15 ps). A 30 ps lag gives 28.4 ps of charge and a 30 ps lead 31.3 ps. The pump's gain is 1.4 % below the model's, so it does not explain a faster transistor loop. |
| Model oscillator at its 2 ps step | Settled VTUNE of the CI run's model against its own band fit | The model ran 0.83, 0.92 and 0.85 MHz slower than its fit at ff, tt and ss, as the trapezoidal rule's (omega h)^2 / 12 predicts (0.84 MHz at 4 GHz). This put the model's lock 0.19 mV above the fit's. |
| Model's phase error at its 2 ps step | The CI run's locked model deck at ff, rerun at 2, 1 and 0.5 ps | The model's FB edges fall on the step grid, so its errors came in steps of about 2 ps at 2 ps. Its halving times were 13.87, 13.87 and 13.72 ns, in 2.9, 5.5 and 10.1 s of CPU. |

At ff the CI run's model settled at VTUNE 0.33737 V. The ring needs 0.33702 V for 4.0 GHz there, both
alone (from the points above) and in the transistor cycles (PH0's frequency against VTUNE over the run), so
started from the transistors' state the model ran about 1.5 MHz slower than the ring. That miss had three
parts: the fit's wrong slope between its pinned point at VMID - 0.0373 V and the lock, the pinned point's
own 0.3 MHz from VMID's recovery, and the oscillator's 0.84 MHz at the 2 ps step.

## What was changed

The `cycles` bench now fits the lock band through three points of the ring, at its estimated lock point and
15 mV either side, instead of moving the fit through the window ends onto one point. The three points are
measured in the same run as the window ends of the lock band and band 15, after them, so that VMID has
recovered. Each is read after 1.5 ns of settling over 8 periods (`tuning.curves` takes a settle and a count
of periods for each point). The lock must lie among the three points, or the bench stops. The other bands
keep their fit through the ends, and the model bench is unchanged.

The bench's model runs (the settling run and the step runs) use a 0.5 ps step instead of 2 ps. This takes
the oscillator's error down to about 0.05 MHz and the quantisation of its phase error to about 0.5 ps, and
costs about 40 s more CPU time. ngspice then writes some time points more than once where XSPICE events
settle, and those are dropped before the edges are read.

The step, the cycle counts, the transistor deck and the computation of `agreement_pct` are unchanged.

## Runs and figures

One `signoff sim signoff/durix.toml cycles` run at ff, on the schematic of commit bc5b087's cells, with
attempts 1 and 2 in place. The attempt 2 column is the CI run of commit bc5b087. A run at tt stopped
without output or log when its transistor cycles began, after its model side had run, and could not be
made again in time. ss was not run with this attempt.

| Figure | ff, attempt 2 | ff | tt, model side only | Run |
|---|---|---|---|---|
| Lock band's slope, local points against the fit through the ends | | 4.406 against 4.267 GHz/V (+3.2 %) at VMID - 0.0373 V | 3.892 against 3.747 GHz/V (+3.9 %) at VMID - 0.0113 V | schematic, ring alone |
| Lock band's frequency there, local fit against the fit through the ends | -5.17 MHz | -5.43 MHz | -2.17 MHz | schematic, ring alone |
| Lock point, Kvco | VMID - 0.0303 V, 4.265 GHz/V | VMID - 0.0305 V, 4.416 GHz/V | VMID - 0.0103 V, 3.893 GHz/V (3.737 GHz/V in attempt 2) | model |
| Settled VTUNE | 0.33737 V | 0.33702 V | 0.33973 V (0.33967 V in attempt 2) | model |
| VTUNE for 4.0 GHz in the transistor cycles | 0.33703 V | 0.33702 V | not run | schematic |
| `settle_hold_ps` | 1.18 ps | 0.35 ps | 0.35 ps | model |
| Halving time, model from its own lock | 13.87 ns | 13.53 ns | 13.87 ns | model |
| First phase error, transistors and model | -8.16, -8.16 ps | -7.43, -6.93 ps | not run | schematic and model |
| Halving time, model from the transistors' state | 20.62 ns | 18.90 ns | not run | model |
| Halving time | 16.90 ns | 16.62 ns | not run | schematic |
| `agreement_pct` | 22.0 % | 13.7 % | not run | model and schematic |
| `cycle_errors` | 0 | 0 | not run | schematic |
| `ref_spur_dbc` | -51.96 dBc | -53.64 dBc | not run | schematic |
| CPU time of the bench (transistor cycles) | 2409 s (1832 s) | 2519 s (1869 s) | 625 s before it stopped | |

At tt the ring alone needs about 0.33969 V for 4.0 GHz (from the points above), 0.04 mV from where the
model now settles.

The CPU times were taken with 12 to 13 single-thread jobs on 8 cores.

At ff the errors before and after the step, in ps at each reference edge:

| Reference edge | 1 | 3 | 5 | 7 | 9 | 10 (after the step) | 11 | 12 | 13 | 14 | 16 | 20 | 25 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistors | -7.4 | -13.9 | -14.3 | -14.3 | -14.0 | 16.3 | 13.6 | 9.4 | 5.3 | 1.5 | -4.3 | -10.0 | -10.8 |
| Model | -6.9 | -12.5 | -13.7 | -12.8 | -11.4 | 19.3 | 16.2 | 12.7 | 8.6 | 5.6 | 0.6 | -4.1 | -4.2 |

After the step both fall by 3 to 4 ps a cycle. The model's errors before the step rise by about 0.7 ps a
cycle while the transistors' stay flat, and the model then settles about 7 ps higher. The model reads its
phase error about 6 ps later than its PFD sees it (its FB is read after a bridge with a 10 ps edge), and
its settled offset is +6.07 ps, while the transistors are read at their PFD's own inputs, whose static offset is 0.19 ps (pfd phase cases of the same run). The
bench matches the raw first errors, so the model starts about 6 ps further below its own lock than the
transistors do below theirs, and drifts upward through the run. This is the largest difference between the
two runs at ff that was found. Matching the first errors less each run's settled offset would remove it, but it was
not tried.

## Verdict

Met at ff, 13.7 % against 20 %, in one run of the bench. The row is not yet shown at tt and ss with this
attempt: tt stopped before its transistor cycles and ss was not run, so the figures of attempt 2 (12.9 %
and 4.4 %) still stand there, from a bench that fitted the lock band differently. The lock band's local
slope is 3.2 % (ff) and 3.9 % (tt) above the slope of the fit through the window ends, and the fit's
frequency at the lock misses by 2 to 5 MHz, so both corners' model loop gain and lock point moved with
this attempt. Which of the two changes gave most of the gain at ff was not separated. The remaining
difference at ff follows the model's reading offset described above.


## Status in this release

The bench change of this attempt (commit 84eb87a) is kept in the history but not in the release, because
it has run at ff alone and on the 96-fin starving devices. The release carries the 1440-fin starving
devices of the third phase-spacing attempt, and on them attempt 2's bench met the row at every corner in
the CI run of commit dbe972f: 11.87 %, 3.29 % and 19.92 % at tt, ss and ff (cycles bench, model against
schematic). The margin at ff is 0.08 %, so this attempt's fit is the next step once it has run at every
corner on those cells.
