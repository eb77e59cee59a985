# Loop bandwidth failures

The loop's bandwidth and phase margin come from the linear loop Icp Z(s) Kvco e^(-sT/2) / (N s), with the
pump's unit current and the ring's slope measured on the schematic at the corner (`doc/model.md`). Each note
below gives the symptom, the cause, the fix and the runs that showed it. Every figure is the model's,
fitted to the schematic.

## Bandwidth over 15 MHz at the fast corners

The linear loop read 13.32 MHz at most at ff, under the 15 MHz limit, while the ring at N = 12 and ff ran
faster than its fit said. The loop took Kvco as the slope of each band's quadratic through VMID and the
window's ends. In the bands with tuning legs the curve was far from a quadratic: band 1 at ff and -40 °C
ran 2.2 GHz/V at the bottom of the window and 4.4 GHz/V at VMID, so the quadratic gave 3.78 GHz/V at the
lock point of N = 12 against the ring's own 4.40 GHz/V.

Three causes added up.

- The model read Kvco from the fit, not from the ring at the lock point.
- Each tuning leg of the V-to-I was switched onto VBN by a PMOS alone. Below VMID the leg must sink current
  from VBN, and the switch's source was then VBN itself, about 0.25 V, so it barely conducted and the
  legged bands flattened at the bottom of the window. The steepest part of the curve lay where the loop
  locks.
- Half of the pump unit was a copy of the beta multiplier's core, whose current goes as T/R. At ff the
  unit rose 37 % from -40 to 125 °C (2.03 to 2.81 µA) while the ring's slope at N = 18 fell 14 %, and no
  bench ran fast devices hot at the high supply.

The linear loop now takes Kvco from one ring run at each N's lock point and 20 mV either side
(`model.measure_lock_points`), and a new bench holds bandwidth and margin at ff with 125 °C. On the cells as
drawn it read 15.18 MHz at ff (N = 12) and 16.32 MHz at ff with 125 °C (N = 12), and 15.27 MHz at tt with
125 °C and 0.735 V (N = 18, signoff sim of the bandwidth bench's decks on the tree of commit 04a9a27).

The fix has two parts. Each leg switch is now a transmission gate, with an NMOS half driven by the band bit's
inverse, so the legged bands are nearly straight, and the legs have 0.75 of their fins. That keeps the
smallest band overlap at ss with R and C at -20 % at 15.35 % against 14.14 % before, and cuts the ring's
slope at N = 12 and ff from 4.40 to 4.03 GHz/V. Smaller legs (0.65, with leg 0 at 0.85) gave 12 % at that
crossing, a listed miss made worse by more than a tenth, and were not kept. The pump unit is now 5 fins of
the Vgs-over-R reference and 3 fins of the core at twice its length (about 0.39 of the core current), so it rises
about 25 % over the temperature range. At tt it is 1.768 µA against 1.789 µA before.

| Point | Before | After |
|---|---|---|
| tt | 9.06 to 12.54 MHz | 8.64 to 12.46 MHz |
| ss | 8.93 to 13.10 MHz | 8.44 to 12.45 MHz |
| ff | 12.52 to 15.18 MHz | 12.43 to 14.08 MHz |
| ff, 125 °C | 14.37 to 16.32 MHz | 13.01 to 14.43 MHz |
| ff, 125 °C, 0.665 V | 13.10 to 14.78 MHz | 11.95 to 13.42 MHz |
| ss, -40 °C | 7.22 to 10.73 MHz | 7.42 to 11.02 MHz |
| tt, 125 °C, 0.735 V | 10.77 to 15.27 MHz | 10.10 to 14.34 MHz |
| ss, R and C at -20 % | 7.80 to 10.30 MHz | 7.12 to 9.85 MHz |

Both columns come from the bandwidth bench's decks (band run, pump sweep, lock-point run) at each point, by
signoff sim on the trees of commits 04a9a27 and 4cd87a9 (2026-12-25). The smallest margin in the second column is 51.8° at ss
with R and C at -20 %. The remaining crossings of supply and temperature on the mended cells read 11.36 to
12.63 MHz at ff, -40 °C and 0.665 V, 9.12 to 12.94 MHz at ss, 125 °C and 0.735 V, 8.43 to 11.25 MHz and
9.01 to 11.83 MHz at tt and -40 °C with 0.665 and 0.735 V, 9.31 to 13.30 MHz at tt, 125 °C and 0.665 V, and
8.83 to 13.54 MHz at ff with R and C at +20 %.

## Lock-point runs read low

The first lock-point runs waited 0.25 ns after each step, as the band run does. VTUNE comes through 3 kohm
and the V-to-I's nodes follow it, so each window still carried part of the step before it: at ss and N = 18
the slope read 2.70 GHz/V against 2.99 GHz/V after 1 ns, and 2.99 GHz/V over four times the periods (scratch
runs of the lock-point deck at ss on the tree of commit 808f9ab). The lock-point run now waits 1 ns before
each window. The band run still waits 0.25 ns. Its window ends agree within 0.01 % with a run that waits
1 ns, and its centres read up to 0.2 % low (band 14 at VMID, 4.5689 against 4.5781 GHz), which moves a
band's fitted centre but leaves range and overlap as they were (36.63 % either way; scratch band runs at ss
on the tree of commit 4cd87a9).
