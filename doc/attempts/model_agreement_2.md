# Model agreement, attempt 2: pin the lock band to a settled point

## What was changed

Attempt 1 left the model's own lock at a different VTUNE from the transistors', so that after the start
from the transistors' state the model pulled towards a frequency that the ring does not have there. At tt
the ring in the CI run's transistor cycles ran 1.18 MHz slower than 4.0 GHz at the model's settled VTUNE
(0.3394 V), and 3.61 MHz slower at ff.

Two things make up that miss at tt. The quadratic through the window ends and VMID of band 10 gives
3.99845 GHz at VMID - 0.0113 V, while the ring alone, held there for 20 ns, runs at 3.99745 GHz. The ends
are measured 0.25 ns after a step of VTUNE, and the fit bends through them. The model's own quadrature
oscillator also runs about 1 MHz (0.025 %) slower than its frequency parameter at the 2 ps step, which
matches the trapezoidal rule's phase error of (omega h)^2 / 12, so the model settles 0.27 mV above its
fitted lock point.

The cycles bench now measures the lock band at its estimated lock point as the first point of a tuning
run, so that it has the run's 20 ns settle, and moves that band's fit by a constant onto the point. The
estimate comes from the band's VMID frequency and the nominal 3.6 GHz/V. Only the window ends of the lock
band and of band 15 (for the divider's fmax test) are measured, instead of those of every band around
3.0 to 4.5 GHz. The pump is measured at code 16 alone, so the fit holds the loop's own current, which at
tt differs from the fit over codes 12, 16 and 18 by under 0.01 %. Attempt 1 stays in place.

## Runs and figures

One `signoff sim signoff/durix.toml cycles` run at each corner, with attempts 1 and 2 in place.

| Figure | tt | Run |
|---|---|---|
| Lock band's own point | 3.99745 GHz at VMID - 0.0113 V, 1.02 MHz below the fit through the ends | schematic, ring alone |
| Settled VCTRL, VTUNE | 0.33967 V | model |
| Filter state at the pump enable (VCTRL, C1, VTUNE) | 0.34171, 0.34024, 0.34200 V | transistors |
| First phase error | -14.12 ps, model -12.12 ps | transistors and model |
| Halving time, model from its own lock | 15.12 ns | model |
| Halving time, model from the transistors' state | 23.43 ns | model |
| Halving time | 20.75 ns | transistors |
| `agreement_pct` | 12.9 % | model and transistors |

The ring in the CI run's transistor cycles needed 0.33967 V for 4.0 GHz at tt, which is where the model
now settles. Over the run the transistors' C1 and the model's C1 stay within 0.05 mV of each other, and
the phase errors before the step within 4 ps:

| Reference edge | 1 | 3 | 5 | 7 | 9 | 10 (after the step) | 12 | 14 | 16 | 18 | 20 | 25 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Transistors (ps) | -14.1 | -20.8 | -16.3 | -10.5 | -6.3 | 25.1 | 20.3 | 12.2 | 5.0 | -0.5 | -4.2 | -7.2 |
| Model (ps) | -12.1 | -18.1 | -14.1 | -10.1 | -6.0 | 26.0 | 22.0 | 16.0 | 8.0 | 4.0 | 2.0 | -0.6 |

At ss and ff the runs gave 28.65 ns (model) against 27.44 ns (transistors), 4.4 %, and 20.62 ns against
16.90 ns, 22.0 %. The VTUNE that the ring needs for 4.0 GHz comes from the CI run's transistor
cycles at each corner (PH0's frequency against VTUNE over the run).

| Corner | Lock band's own point against the fit through its ends | Model's settled VTUNE | VTUNE that the ring needs | Ring at the model's VTUNE |
|---|---|---|---|---|
| tt | -1.02 MHz | 0.33967 V | 0.33967 V | 0.0 MHz |
| ss | +0.69 MHz | 0.33630 V | 0.33648 V | about 0.5 MHz slow |
| ff | -5.17 MHz | 0.33737 V | 0.33702 V | about 1.5 MHz fast |

Before this attempt the ring ran 1.18 MHz slow at tt, 0.19 MHz fast at ss and 3.61 MHz slow at ff.

## Verdict

Met at tt (12.9 %) and ss (4.4 %), unmet at ff (22.0 % against 20 %). What is left is in the decay after the step. Over edges 11 to 16 the
transistors' error falls by about 3.5 ps a cycle and the model's by about 2.9 ps, and at the last edge
the model's error lies 6.6 ps above the transistors'. The model's errors also come in steps of about 1 ps,
from its edge timing at the 2 ps step, which moves its halving time by up to a quarter of a cycle.

The first phase error is matched, but the two runs settle to static phase errors about 12 ps apart at tt
(the model's own lock reads +6.2 ps, and the transistors head for about -7 ps), because FB and REF are
read at different points in the two decks. The model therefore starts further from its own lock than the
transistors do from theirs. Neither this nor the faster decay was traced further.

At ff the model settles 0.35 mV above the VTUNE that the ring needs, so the lock band's own point, measured
on the ring alone, now overshoots the ring in the loop by about 1.5 MHz. The remaining difference at ff was
not traced further.
