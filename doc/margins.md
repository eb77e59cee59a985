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
| `make loop-wire2x` | The loop bench with doubled wire load at ss and ff, with the 150 ns of settling that the CI run also uses. |
| CI run of commit 7f46fe1, and the oscillator at wire = 3e-16 on commit d5f1eda | The oscillator with both loads and the loop at tt with both loads, on the 1440-fin cells of this release. |

The first three runs were made on the 96-fin starving devices of an earlier release. The pfd cells have
not changed since, and the pfd bench printed the same kit-load figures in the CI run of 7f46fe1. The loop
at ss and ff was not run again on the 1440-fin cells.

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
for 4.0 GHz, with the reference 150 ps ahead of FB, and judges the last 16 of 38 reference cycles. The
CI run has the loop at tt only, so the kit-load figures at ss and ff have no run.

| Row | Limit | Corner | Kit load | Doubled load | Margin change | Doubled-load run |
|---|---|---|---|---|---|---|
| Hold error | at most 5 ps | tt | 4.27 ps | 3.82 ps | +0.45 ps | CI run of 7f46fe1 (1440-fin cells) |
| | | ss | not run | 5.20 ps | | `make loop-wire2x`, 96-fin cells |
| | | ff | not run | 13.47 ps | | `make loop-wire2x`, 96-fin cells |
| Power, all phases loaded | at most 13 mW | tt | 5.25 mW | 5.23 mW | +0.03 mW | CI run of 7f46fe1 (1440-fin cells) |
| | | ss | not run | 5.02 mW | | `make loop-wire2x`, 96-fin cells |
| | | ff | not run | 6.36 mW | | `make loop-wire2x`, 96-fin cells |

Power moves by 0.03 mW at tt. The hold error at ss and ff needs its own explanation, given below.

### Hold error at ss and ff

The hold error at ss and ff comes from the bench, not from a margin lost in the loop. A 150 ns run ends
while the loop is still in the slow tail of its response to the 150 ps step, and the hold window sits
inside that tail. The figures below are read from the saved waveforms of the runs with
`tools/settling.py run FOLDER`, and the linear loop is taken with `tools/settling.py linear`.

| Figure | tt, kit load | tt, doubled | ss, doubled | ff, doubled |
|---|---|---|---|---|
| Band, VTUNE - VMID | 10, -0.011 V | 12, -0.015 V | 15, +0.070 V | 6, +0.010 V |
| First phase error | 123.1 ps | 121.9 ps | 117.7 ps | 122.4 ps |
| Deepest undershoot | -12.7 ps at 100 ns | -10.4 ps at 104 ns | -27.6 ps at 80 ns | -39.0 ps at 80 ns |
| Phase error over the hold window | -12.6 to -7.1 ps | -10.4 to -6.2 ps | -24.7 to -15.4 ps | -32.9 to -8.1 ps |
| PH0 frequency in the last reference period | 3.9996 GHz | 3.9997 GHz | 3.9995 GHz | 3.9988 GHz |
| Filter zero, R1 C1 | 90 ns | 90 ns | 130 ns | 58 ns |
| Phase error per mV of filter offset, T_ref / (Icp R1) | 18.4 ps | 18.4 ps | 13.3 ps | 23.1 ps |
| Linear loop, deepest undershoot | -20.4 ps | -20.2 ps | -18.1 ps | -26.7 ps |
| Linear loop, hold error over the last 16 of 38 cycles | 5.5 ps | 5.4 ps | 4.1 ps | 9.2 ps |
| Linear loop, hold error over the last 16 of 63 cycles | 1.5 ps | 1.5 ps | 1.5 ps | 1.2 ps |

The tt runs are the CI run's and the ss and ff runs are those of `make loop-wire2x`, all from the
schematic. The linear loop (model) is the fitted model's loop at N = 16 with the corner's filter, the pump current
that the CI run's model bench fitted at code 16 (24.17, 27.77 and 24.07 µA at tt, ss and ff) and the gain
of the band from the loop bench's own preset points (3.74, 3.73, 2.48 and 4.08 GHz/V), started from the
same first error.

Three things show that the loop had not settled. The PH0 frequency is still below 4.0 GHz in the last
reference period, by 0.5 MHz at ss and 1.2 MHz at ff, and the phase error still moves by 0.6 ps (ss)
and 1.6 ps (ff) a cycle on average over the window. The -19.5 ps final offset at ss is the mean of that moving error, not a static
offset, because the PFD's static offset is 0.3 ps at ss (CI run, pfd bench) and the pump's up and down
currents differ by 0.4 %. The fitted linear loop, whose phase margin is 59.7 to 61.9° at these four points, also
reads 4.1 to 9.2 ps over the same window, and 1.2 to 1.5 ps once the run is 25 cycles longer.

The preset is not the cause. It is read with the doubled wire load, since its decks include the run's
corner header, and the VTUNE at which PH0 passes 4.000 GHz during the run lies within about 1 mV of it
(+1.0 and +1.2 mV at tt, -0.6 mV at ss and under 0.1 mV at ff). Neither band sits at its window's edge. The ss run lands in band 15 because doubled wire load slows
the top bands, as the oscillator figures above show. A
millivolt still matters, though. It is worth 13 to 23 ps of phase error that leaves through the same slow
tail, and VTUNE also sits 2.0 to 2.5 mV above the preset just before the pump is enabled, from charge
coupled onto the filter while VDD ramps. These start errors, of either sign, are the likely reason why
the transistor undershoot is smaller than the linear loop's at tt and larger at ss. At ff the preset is within 0.1 mV, yet the
transistors undershoot by 39 ps against the linear loop's 27 ps, and the cause of that difference is not
found.

The hold error at tt has the same cause, so the 2.97 ps of that CI run on the 96-fin cells held less margin than it showed.
The linear loop alone reads 5.5 ps over that window, and the transistors likely read less because their
start error partly cancels the tail.

`make loop-wire2x` now sets `DURIX_LOOP_SETTLE=250e-9`, so the loop bench settles 250 ns (63 reference
cycles) before the hold window ends, and costs about 60 % more CPU time. The CI run keeps 150 ns and its
rows are unchanged. The rerun with 250 ns has not been made yet.

## Running it

```
make netlists
make wire2x
make loop-wire2x WIRE2X_CORNERS=ff
python3 tools/settling.py run build/signoff/loop-wire2x/spec/loop/ff_wire_3e-16
```

`make wire2x` writes to `build/signoff/wire2x/oscillator` and `build/signoff/wire2x/pfd`, one simulation at a
time. `make loop-wire2x` runs ss and ff unless you set `WIRE2X_CORNERS`. The CPU times below are the
ngspice times that each bench printed.

| Run | tt | ss | ff |
|---|---|---|---|
| `make wire2x`, oscillator bench | 1341 s | 1598 s | 1803 s |
| `make wire2x`, pfd bench | 245 s | 274 s | 244 s |
| `make loop-wire2x`, 150 ns of settling | | 1762 s | 1921 s |
