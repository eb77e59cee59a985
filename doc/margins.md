# Margins with doubled wire loads

Nothing analog is drawn on the ASAP7 PDK, so every analog cell is judged as a schematic with an estimated
wire load. The netlister places `{wire}` on every local net of each leaf cell, and the corners set it to
1.5e-16 F (0.15 fF), the kit's wire load, at tt, ss and ff alike. To see how much room the design leaves
for real parasitics, you rerun every row that wire loads touch with `wire = 3e-16` and compare. Those
rows are the oscillator's range and band overlap, the prescaler's ratios and speed, the PFD's reset pulse
and LATE sampler, and the transistor loop's hold error and power.

Every figure here is from the schematic at the corner given, except the lines marked as the linear loop,
which come from the model's fitted linear loop. Each schematic figure comes from one of the runs below.

| Run | Benches and loads |
|---|---|
| CI run of commit 098ab64 | Every bench with the kit's wire load at tt, ss and ff. The prescaler at tt, ss and ff and the loop at tt, also with doubled wire load. |
| `make wire2x` | The oscillator and pfd benches with doubled wire load at tt, ss and ff, on the cells and benches of that commit. |
| CI run of commit 7f46fe1, and the oscillator at wire = 3e-16 on commit d5f1eda | The oscillator with both loads, on the 1440-fin cells of this release. |
| CI run of commit abafdf6 | The loop at tt with both loads, on the cells of this release (the V-to-I's tuning legs switched through transmission gates). |
| `make loop-wire2x` on an earlier release | The loop bench with doubled wire load at ss and ff, with a 48 ps lead and 300 ns of settling, on the cells before the Vgs-over-R reference. |

The first two runs were made on the 96-fin starving devices of an earlier release. The pfd cells have
not changed since, and the pfd bench printed the same kit-load figures in the CI runs of 7f46fe1 and
bc663a3.

The margin of a figure is its distance from the limit, positive while the row is met. The tables give
the margin change, which is the margin with doubled wire load less the margin with the kit's load. A
negative change means that margin was lost.

## Oscillator

The oscillator bench measures all 16 bands at VMID and at both ends of the control window (VMID ± 0.13 V).
On the 1440-fin cells of this release, kit-load figures are from the CI run of commit 7f46fe1 and
doubled-load figures from `signoff sim signoff/durix.toml oscillator --corner tt,ss,ff --at wire=3e-16 -j 3`
on commit d5f1eda, the oscillator part of `make wire2x` run three corners at a time.

| Row | Limit | Corner | Kit load | Doubled load | Margin change |
|---|---|---|---|---|---|
| Lowest frequency | at most 3.0 GHz | tt | 1.208 GHz | 1.203 GHz | +0.005 GHz |
| | | ss | 0.920 GHz | 0.917 GHz | +0.003 GHz |
| | | ff | 1.797 GHz | 1.790 GHz | +0.007 GHz |
| Highest frequency | at least 4.5 GHz | tt | 5.806 GHz | 5.033 GHz | -0.773 GHz |
| | | ss | 5.084 GHz | 4.337 GHz | -0.747 GHz |
| | | ff | 6.906 GHz | 6.111 GHz | -0.795 GHz |
| Smallest band overlap | at least 30 % | tt | 62.69 % | 63.57 % | +0.88 % |
| | | ss | 45.02 % | 46.16 % | +1.14 % |
| | | ff | 68.22 % | 69.13 % | +0.91 % |

Doubled wire load slows the fast bands far more than the slow ones. At tt band 0 at VMID drops from 1.428
to 1.423 GHz, while band 15 drops from 5.168 to 4.494 GHz (13 %). The bank adds the least capacitance in
the fast bands, so the same wire load is a larger share of each ring node there. The lowest frequency
barely moves and the overlap even grows, but the top of the range loses 0.7 to 0.8 GHz at every corner.

At ss this costs the range. Band 15 reaches only 4.337 GHz at the top of the window on these cells (4.143 GHz
on the 96-fin cells), short of 4.5 GHz, so
with doubled wire load N = 18 can't lock at ss, and 4.0 GHz needs band 15 at VMID + 0.070 V (loop bench
preset of `make loop-wire2x`). The row is met with the kit's load and stays in CI there, but signoff reports it
as missed with doubled wire load, so `make wire2x` ends with an error. The fix belongs
to the ring and the bank and is not made here. The capacitance left on a ring node in band 15 must fall by
about 8 %, or the ring's current in the top bands must rise by about 9 %, to bring 4.5 GHz back inside
band 15 at ss. Raising every band by that share keeps the low end met, because band 0 starts at 0.78 GHz at
ss and 1.50 GHz at ff against the 3.0 GHz that the range needs.

## Prescaler

The prescaler bench divides a 4.5 GHz clock through a tap buffer and then searches for the highest
frequency at which /3 and /4 both hold, up to 20 GHz. Every figure is from the CI run.

| Row | Limit | Corner | Kit load | Doubled load | Margin change |
|---|---|---|---|---|---|
| Ratio in /3 at 4.5 GHz | 2.99 to 3.01 | tt, ss, ff | 3 | 3 | none |
| Ratio in /4 at 4.5 GHz | 3.99 to 4.01 | tt, ss, ff | 4 | 4 | none |
| fmax (stretch) | at least 5.4 GHz | tt | ≥ 20 GHz | ≥ 20 GHz | none seen |
| | | ss | ≥ 20 GHz | 15.88 GHz | at least -4.1 GHz |
| | | ff | ≥ 20 GHz | ≥ 20 GHz | none seen |

The search stops at 20 GHz, so a kit-load figure is a lower bound and the change at ss is at least the one
given. With doubled wire load the prescaler keeps 10.5 GHz over the stretch limit at ss, and 11.7 GHz over
the top of the ring's band 15 at ss with the same load (4.143 GHz).

## PFD reset pulse and LATE

The pfd bench takes the reset pulse as the common minimum width of UP and DN with REF and FB in phase,
and checks that LATE stays low at ±100 ps of phase error and is set at ±400 ps.
Kit-load figures are from the CI run and doubled-load figures from `make wire2x`.

| Row | Limit | Corner | Kit load | Doubled load | Margin change |
|---|---|---|---|---|---|
| Reset pulse | at most 50 ps | tt | 36.65 ps | 43.31 ps | -6.66 ps |
| | | ss | 49.12 ps | 58.94 ps | -9.82 ps |
| | | ff | 29.23 ps | 33.78 ps | -4.55 ps |
| LATE readings wrong at ±100 and ±400 ps | 0 | tt | 0 | 0 | none |
| | | ss | 0 | 1 | -1 |
| | | ff | 0 | 0 | none |

With doubled wire load the reset pulse at ss grows to 58.94 ps, over the 50 ps limit of its row, and
the margin of 0.88 ps that it had with the kit's load is gone. The same run misses the late_sampler row
once. The LATE chain from REF grows from 433 to 535 ps at ss, so LATE stays low for a 400 ps lag, while it
still catches a 400 ps lead through its 356 ps chain from DN. At tt and ff both rows stay met, with LATE
chains from REF of 376 and 270 ps.

Both delays are chains of gates whose delay grows with the load on every node, and both already sat
near their limits at ss. The fix belongs to the PFD and the late sampler and is not made here. The reset
delay must spread less over corners, because 29.2 ps at ff and 49.1 ps at ss with the kit's load leave
no room in the 30 to 50 ps window for the 20 % that doubled wire load adds at ss. The LATE chain must be
shortened at ss, where it is 433 ps with the kit's load against the 150 to 300 ps planned for it, so that
a 400 ps lag is caught with room to spare.

## Transistor loop

The loop bench starts the whole transistor loop at N = 16 from the band and VTUNE that its preset finds
for 4.0 GHz, with the reference timed to lead the third FB edge, and judges the largest absolute phase
error over the last 16 reference cycles. The CI run has the loop at tt only, with a 36.5 ps lead and 260 ns
of settling. `make loop-wire2x` runs ss and ff with doubled wire load for 300 ns, because the tail of the
filter's zero is slowest at ss. Its runs below were made with a 48 ps lead, before the lead was cut to
36 ps, so they start further off than the CI run.

| Row | Limit | Corner | Kit load | Doubled load | Margin change | Doubled-load run |
|---|---|---|---|---|---|---|
| Hold error | at most 5 ps | tt | 2.80 ps | 3.60 ps | -0.80 ps | CI run of commit abafdf6 |
| | | ss | not run | 3.50 ps | | `make loop-wire2x`, 48 ps lead |
| | | ff | not run | 0.41 ps | | `make loop-wire2x`, 48 ps lead |
| Power, all phases loaded | at most 13 mW | tt | 7.26 mW | 7.33 mW | -0.07 mW | CI run of commit abafdf6 |
| | | ss | not run | 4.98 mW | | `make loop-wire2x` |
| | | ff | not run | 6.73 mW | | `make loop-wire2x` |

| Figure | tt, kit load | tt, doubled | ss, doubled | ff, doubled |
|---|---|---|---|---|
| Band, VTUNE preset | 8, 0.3513 V | 9, 0.3604 V | 15, 0.3424 V | 6, 0.3902 V |
| First phase error | 38.9 ps | 40.4 ps | 39.8 ps | 49.0 ps |
| Deepest undershoot | -6.5 ps at 112 ns | -10.1 ps at 100 ns | -4.7 ps at 124 ns | -32.6 ps at 60 ns |
| Phase error over the hold window | -2.80 to -1.72 ps | -3.60 to -2.07 ps | -3.50 to -2.99 ps | -0.41 to +0.04 ps |
| Static offset (mean over the window) | -2.22 ps | -2.72 ps | -3.24 ps | -0.17 ps |
| ngspice CPU time of the transistor run | 1901 s | 1948 s | 2419 s | 2636 s |

The tt runs are those of the CI run of commit abafdf6, and the ss and ff runs those of `make loop-wire2x`
on an earlier commit, all on the schematic. The ss and ff runs were made on the cells before the Vgs-over-R
reference and have not been run again on this release. At tt the doubled load undershoots
further than the kit's load and its window sits 0.5 ps lower, so it keeps 1.4 ps of margin where the kit's
load keeps 2.2 ps. At ss the window still holds about 0.5 ps of tail over a static offset of about -3 ps, which
the PFD and pump set (-2.07 ps at ss, model bench), and the hold error of 3.50 ps keeps 1.5 ps of margin.
At ff the loop undershoots deeply, to -32.6 ps from a 49 ps start, and rings out by 150 ns. The loop then
holds within 0.41 ps.

## Running it

```
make netlists
make wire2x
make loop-wire2x WIRE2X_CORNERS=ff
```

`make wire2x` writes to `build/signoff/wire2x/oscillator` and `build/signoff/wire2x/pfd`, one simulation at a
time. `make loop-wire2x` runs ss and ff unless you set `WIRE2X_CORNERS`. The CPU times below are the
ngspice times that each bench printed.

| Run | tt | ss | ff |
|---|---|---|---|
| `make wire2x`, oscillator bench | 1341 s | 1598 s | 1803 s |
| `make wire2x`, pfd bench | 245 s | 274 s | 244 s |
| `make loop-wire2x`, 300 ns of settling | | 2419 s | 2636 s |
