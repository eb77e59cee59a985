# Crossings of the corners

The three sign-off corners pair slow devices with a hot chip and a low supply (ss), fast devices with a
cold chip and a high supply (ff), and move the resistors and capacitors with the process. The
specification's ranges (supply 0.7 V ± 5 %, -40 to 125 °C, passives ± 20 %) also allow the crossings
below. Hot is slow on this kit. The ring's starving current now comes from a Vgs-over-R reference that goes as
1/R, while the pump unit's PTAT share (about 0.44 of it at tt) comes from the beta multiplier, whose
current goes as T/R, so R and C that move against the devices change the band steps and the loop gain in
ways that the corners never show. Each block's shortest bench is meant to run once at every crossing, outside CI.

| Crossing | Process | Temperature | Supply | rscale, cscale | `signoff sim` options |
|---|---|---|---|---|---|
| A | ss | -40 °C | 0.665 V | 1.2 | `--corner ss --at temp=-40` |
| B | ff | 125 °C | 0.665 V | 0.8 | `--corner ff --at temp=125 --at vdd=0.665` |
| C | ss | 125 °C | 0.665 V | 0.8 | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| D | ff | -40 °C | 0.735 V | 1.2 | `--corner ff --at rscale=1.2 --at cscale=1.2` |

Crossing A also has rows of its own, which `signoff run` judges in CI: the oscillator bench's range
and overlap, and the model bench's cold start, relock, bandwidth and margin, at ss and -40 °C. The block
bench sections further down were made on earlier cells, before the Vgs-over-R reference, and were not made again.

## Running the crossings

`make crossings` runs the pump, pfd, prescaler, oscillator and model benches at A to D, one simulation
at a time per core (`CROSSING_CORES`, 2 by default). Each run goes to `build/signoff/crossings/X-BENCH`,
with its console output in `X-BENCH.log` beside it. You can narrow a run with `CROSSINGS` and
`CROSSING_BENCHES`, or run one with `make crossing-A-model`. The divider bench is left out of the default
list because it takes about 28 minutes a run.

Give every parameter its own `--at`. A comma inside one `--at` starts a sweep, so
`--at rscale=0.8,cscale=0.8` runs rscale = 0.8 with the corner's cscale, and then a second run whose
header reads `.param rscale=cscale=0.8`. Check the first lines of `header.spice` in each run folder
(temperature, `vdd`, `rscale` and `cscale`) before you read its figures.

## Bandwidth at every crossing

The `bandwidth` bench runs the band run, the pump sweep and the ring at each N's lock point, and reports the
linear loop on the ring's own slope there (`doc/model.md`). It was run at every crossing of supply and
temperature with each process, and at C and D, on the mended V-to-I and pump unit (signoff sim on the tree
of commit 4cd87a9, 2026-12-25, schematic, the model fitted to it). CI holds the corners and ss at -40 °C
through the characterise and model benches, and ff at 125 °C and 0.735 V through this bench.

| Process | Temperature | Supply | rscale, cscale | Smallest bandwidth | Largest bandwidth | Smallest margin | Icp x R1 x Kvco at N = 16 |
|---|---|---|---|---|---|---|---|
| tt | 25 °C | 0.700 V | 1.0 | 8.64 MHz | 12.46 MHz | 58.7° | 683.2 MHz |
| tt | -40 °C | 0.665 V | 1.0 | 8.43 MHz | 11.25 MHz | 59.1° | 641.7 MHz |
| tt | -40 °C | 0.735 V | 1.0 | 9.01 MHz | 11.83 MHz | 59.0° | 645.7 MHz |
| tt | 125 °C | 0.665 V | 1.0 | 9.31 MHz | 13.30 MHz | 58.4° | 733.6 MHz |
| tt | 125 °C | 0.735 V | 1.0 | 10.10 MHz | 14.34 MHz | 57.9° | 785.2 MHz |
| ss | 125 °C | 0.665 V | 1.2 | 8.44 MHz | 12.45 MHz | 57.5° | 698.9 MHz |
| ss | 125 °C | 0.735 V | 1.2 | 9.12 MHz | 12.94 MHz | 57.1° | 755.2 MHz |
| ss (A) | -40 °C | 0.665 V | 1.2 | 7.42 MHz | 11.02 MHz | 58.7° | 616.6 MHz |
| ff | -40 °C | 0.735 V | 0.8 | 12.43 MHz | 14.08 MHz | 56.8° | 760.9 MHz |
| ff | -40 °C | 0.665 V | 0.8 | 11.36 MHz | 12.63 MHz | 56.5° | 716.6 MHz |
| ff | 125 °C | 0.735 V | 0.8 | 13.01 MHz | 14.43 MHz | 57.0° | 832.6 MHz |
| ff (B) | 125 °C | 0.665 V | 0.8 | 11.95 MHz | 13.42 MHz | 56.7° | 773.0 MHz |
| ss (C) | 125 °C | 0.665 V | 0.8 | 7.12 MHz | 9.85 MHz | 51.8° | 535.6 MHz |
| ff (D) | -40 °C | 0.735 V | 1.2 | 8.83 MHz | 13.54 MHz | 56.5° | 744.4 MHz |

Every bandwidth lies within 6 to 15 MHz, and the widest is ff at 125 °C and 0.735 V (N = 18, band 7). The
loop gain at N = 16 is +21.9 % from its typical 683.2 MHz there, +13.1 % at B and -21.6 % at C, against
the 15 % that the project row holds at tt, ss and ff, which `signoff/pending` lists as
`case.crossing_loop_gain`. The bench was not run at ss, -40 °C and 0.735 V on these cells.

## Oscillator, model and phases on the Vgs-over-R reference

The ring-dependent benches were run again at every crossing on the tree of commit 9d19d05 (`make
crossings CROSSING_BENCHES="oscillator model phases" CROSSING_CORES=6`, schematic, the model fitted to
it). The model at A ran again on the tree of commit b5e7e96, whose DC sweep no longer has the shunt that
stopped it there, and gave the figures below.

| Oscillator (`oscillator`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Lowest frequency (`f_low_ghz`) | at most 3.0 GHz | 1.03 GHz | 1.90 GHz | 1.65 GHz | 1.20 GHz |
| Highest frequency (`f_high_ghz`) | at least 4.5 GHz | 5.86 GHz | 6.77 GHz | 6.26 GHz | 6.01 GHz |
| Smallest band overlap (`overlap_min_pct`) | at least 30 % | 45.95 % | 53.53 % | 14.14 % (missed) | 60.20 % |
| Supply pushing at 4.0 GHz (`pushing_mhz_per_mv`) | at most 1.0 MHz/mV | +2.14 | +1.40 | +2.27 | +1.53 |
| Start-up from a VDD ramp (`startup_ns`) | none | 4.66 ns | 2.16 ns | 2.16 ns | 2.76 ns |

| Model (`model`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Cold start (`cold_start_us`) | at most 3 µs | 1.666 µs | 1.538 µs | 1.538 µs | 1.666 µs |
| Relock (`relock_ns`) | at most 500 ns | 466.0 ns | 193.3 ns | 239.1 ns | 358.1 ns |

| Phases (`phases`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Adjacent spacing at 3 sigma (`spacing_3sigma_ps`) | at most 3 ps | 2.18 ps | not run | 1.47 ps | not run |

The phases bench at B was stopped after 29 of its 40 seeds, and at D it was not started, to leave the
machine to CI, so neither has a figure on these cells.

Every row held at A in CI is met there: the ring starts, band 15 reaches 5.86 GHz, and N = 18 locks. The
Vgs-over-R reference follows 1/R, so at C, where R and C are 20 % low on slow devices, the starving current and
so the band steps grow while the tuning range does not, and the smallest overlap falls to 14.14 %
(case.crossing_overlap). Supply pushing misses at every crossing, as at the corners. The loop gain at the
crossings on the present cells is given under Bandwidth at every crossing.

## Oscillator and model on the 1440-fin cells

The ring stages of this release have 1440-fin starving devices and the V-to-I 8640-fin references. The
ring-dependent benches were run again at every crossing on commit d5f1eda (`make crossings
CROSSING_BENCHES="oscillator model" CROSSING_CORES=8`, schematic, the model fitted to it). The sections
further down hold the earlier runs on the 96-fin starving devices, for every bench.

| Oscillator (`oscillator`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Lowest frequency (`f_low_ghz`) | at most 3.0 GHz | 0.650 GHz | 1.97 GHz | 1.44 GHz | 1.09 GHz |
| Highest frequency (`f_high_ghz`) | at least 4.5 GHz | 4.515 GHz | 6.92 GHz | 5.81 GHz | 5.67 GHz |
| Smallest band overlap (`overlap_min_pct`) | at least 30 % | 73.95 % | 49.56 % | 43.54 % | 65.32 % |
| Start-up from a VDD ramp (`startup_ns`) | none | no start: 4 PH0 edges after the ramp | 2.80 ns | 2.41 ns | 5.77 ns |
| CPU time | | bench failed at start-up | 865 s | 854 s | 779 s |

| Model (`model`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Cold start (`cold_start_us`) | at most 3 µs | no lock at N = 18 (bound 3.212 µs) | 1.54 µs | 1.54 µs | 1.67 µs |
| Relock (`relock_ns`) | at most 500 ns | no lock at N = 18 (bound 560 ns) | 187.0 ns | 196.4 ns | 311.7 ns |
| CPU time | | 941 s | 927 s | 904 s | 892 s |

Two misses stood at the crossings on these cells. At A (ss, -40 °C)
the ring gave only 4 PH0 edges in the oscillator bench's start-up run after a 2 ns supply ramp, so the
bench failed there (case.crossing_cold_startup), and N = 18 still never locks, because band 15 reaches
4.5 GHz only at the top of its window (case.crossing_cold_top). Both were mended by the Vgs-over-R reference.

## Block benches

Every figure below is from the schematic, with wire loads, at the crossing named in its column. A dash
means that the bench was not run there. The pump and HOLD clamp benches print their own ngspice CPU
time. The pfd and prescaler benches print none, so their time is the wall time of the single-threaded
run, from the run folder's first header to its last log.

| Pump (`pump`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Up and down apart, worst over codes (`mismatch_pct`) | at most 5 % | 0.223 % | 0.290 % | 1.06 % | 0.257 % |
| Current against code x unit (`current_error_pct`) | at most 5 % | 2.55 % | 3.30 % | 1.49 % | 2.92 % |
| Leakage onto VCTRL, EN low (`leakage_na`) | at most 1 nA | 0.0182 nA | 0.0318 nA | 0.0643 nA | 0.0466 nA |
| Icp x R1 at code 16 (`icp_r1_mv`) | none | 159 mV | 305 mV | 309 mV | 166 mV |
| ngspice CPU time | | 129 s | 125 s | 140 s | 134 s |

| PFD (`pfd`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Pulses while RST is high (`rst_leak_pulses`) | 0 | 0 | 0 | 0 | 0 |
| Reset pulse (`reset_pulse_ps`) | at most 50 ps | 39.2 ps | 38.3 ps | 49.1 ps | 29.2 ps |
| LATE wrong at ±100 and ±400 ps (`late_errors`) | 0 | 0 | 0 | 0 | 0 |
| LATE lag and lead chains | none | 314, 205 ps | 360, 235 ps | 433, 285 ps | 233, 151 ps |
| Wall time | | 243 s | 193 s | 220 s | 235 s |

| Prescaler (`prescaler`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Ratio in /3 at 4.5 GHz, with 1x and 2x wire load | 2.99 to 3.01 | 3, 3 | 3, 3 | 3, 3 | 3, 3 |
| Ratio in /4 at 4.5 GHz, with 1x and 2x wire load | 3.99 to 4.01 | 4, 4 | 4, 4 | 4, 4 | 4, 4 |
| fmax, with 1x and 2x wire load (stretch) | at least 5.4 GHz | ≥ 20, 17.40 GHz | ≥ 20, ≥ 20 GHz | ≥ 20, 15.88 GHz | ≥ 20, ≥ 20 GHz |
| Wall time, both wire loads | | 495 s | 560 s | 496 s | 516 s |

Icp x R1 follows absolute temperature, as the beta multiplier sets it, and does not follow R. It is
159 mV at A against 305 mV at B, so the loop gain at the crossings depends on how well the V-to-I
tracks the same current (see the loop gain below).

## Oscillator

| Oscillator (`oscillator`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Lowest frequency of band 0 (`f_low_ghz`) | at most 3.0 GHz | 0.497 GHz | 1.71 GHz | 1.22 GHz | 0.892 GHz |
| Highest frequency of band 15 (`f_high_ghz`) | at least 4.5 GHz | 4.507 GHz | 6.58 GHz | 5.42 GHz | 5.70 GHz |
| Smallest overlap of adjacent bands (`overlap_min_pct`) | at least 30 % | 73.9 % | 46.9 % | 39.2 % | 68.0 % |
| Band centred nearest 4.0 GHz, and its Kvco | none | band 15, 5.40 GHz/V | band 6, 2.44 GHz/V | band 10, 2.40 GHz/V | band 11, 4.29 GHz/V |
| Start-up from a VDD ramp (`startup_ns`) | none | cut by the time-out | 2.23 ns | 2.74 ns | 5.56 ns |
| CPU time | | stopped at 40 min (wall) | 1809 s | 1137 s | 1131 s |

At A the oscillator figures are the ones that the bench printed in its second run. That run took longer
than the bench's 40 minutes, because its windows are longer at A, and signoff stopped it during the
start-up run that follows the band table, so signoff itself recorded no figure for the three oscillator
rows there. The highest frequency at A meets its limit by 7 MHz.

The first run of the bench at A stopped with no figure, because the window for band 8 at VMID - 0.13 V
held only one rising edge of PH0. `durix.tuning` sizes each window from a typical band line
(1.5 GHz + 0.32 GHz a band + 3.6 GHz/V) times 0.8 for every slow case. At A the band centres that the
model bench measured are 0.54 to 0.60 of that line, and lower still at the window's bottom, where the
waveform of that first run held a slow but regular oscillation in every band. The windows were then sized for 0.45 of typical at ss below 0 °C.
They now take the line times `durix.tuning.speed`, a lower bound that scales the process's own corner
down for every step that can slow the ring (a colder chip, over 100 °C, a lower supply, larger R or C),
which gives 0.47 at A. A window that still holds fewer than two rising edges is measured again over 8
and then 32 periods.

## HOLD clamp

While HOLD is asserted, a transmission gate of two 16-fin RVT devices in `loop_filter` ties VCTRL to
VMID, and C1 discharges through R1, the gate and the bias's VMID divider (10 kohm against 10 kohm, with
1 pF). At ss and -40 °C the gate has about 0.33 V of drive (VDD less VMID), the least of any case. The
`hold_clamp` bench (`make hold-clamp`, not in CI) measures the settling of VTUNE against VMID, which is
what the V-to-I converts. Its deck holds four copies of bias, tri-stated pump, filter and V-to-I (band 8),
ramps the supply from 0 V in 2 ns and starts the filter from each of these points:

- cold: every node at 0 V, with HOLD following the supply, as after power-up,
- window_low and window_high: VMID ∓ 0.13 V, with HOLD rising at 400 ns,
- rail_high: VDD, as after an acquisition that ran VTUNE into the rail, with HOLD rising at 400 ns.

The band search sets what the clamp must reach. After a restart, the first count window opens 5
reference cycles (20 ns) after HOLD rises and lasts 32 cycles. At a cold start it opens after the 64
cycles of the bias wait as well (276 ns). One count in a window is N x 7.8 MHz of VCO frequency, which
is 31 mV of VTUNE at N = 12 and Kvco 3 GHz/V, and fewer volts for a larger N. An error of less than one
count in a binary step can move the search by one band at most, and the last step, which counts the
found band and the next one up, takes that back. The clamp therefore needs less than 31 mV of mean
error over the first window, and it must be settled to 10 mV (a third of a count) before the last step
opens, 153 cycles (612 ns) after HOLD.

| Figure (schematic, `hold_clamp`) | Need | ss | A (ss, -40 °C) |
|---|---|---|---|
| Settling of VTUNE - VMID to 10 mV, worst start (rail_high) | under 612 ns | 221 ns | 355 ns |
| Settling from the window ends | under 612 ns | 5 to 15 ns | 63 to 146 ns |
| Mean error in the first window after a restart, from the window ends | under 31 mV | 6.0, 7.3 mV | 9.5, 12.4 mV |
| Same, from VDD | under 31 mV | 18.6 mV | 20.2 mV |
| Mean error in the first window of a cold start | under 31 mV | 5.0 mV | 8.4 mV |
| Largest excursion of VMID after the window opens | none set | 126 mV | 127 mV |
| ngspice CPU time | | 349 s | 378 s |

The clamp meets what the search needs at A, with the margin halved against ss. Most of the initial
error appears on VMID itself, which the divider's 5 kohm lets the filter pull by up to 127 mV from a rail.
The V-to-I converts VTUNE less VMID, so the table judges that difference, and a VMID that moves also
moves the V-to-I's fixed starving current, which this bench does not measure.

## HOLD restart

The `hold_restart` bench judges a restart by what the band search reads rather than by the filter's
voltage. CI runs it at ss under the project row `hold_restart`, and `make hold-restart` runs it at tt,
ss and ff. Each of its decks holds bias, tri-stated pump (code 12), filter and the ring with its V-to-I,
taps and loaded phases, in band 8. The filter's C1, VCTRL and VTUNE start at 0 V in one deck and at VDD in
the other, held there only while ngspice finds the operating point, and HOLD rises through an inverter
4 ns into the run.

PH0's rising edges are counted in the window of the first search step, 20 to 148 ns after HOLD, and
divided by N = 12, the smallest N and so the largest count for a given frequency error. A third deck holds
the same ring with VTUNE at an ideal VDD/2. That ring is steady, so its count is taken from its mean
frequency from 8 to 48 ns, and the bench fails if the two halves of that span differ by more than 0.05
counts. The figure `count_miss` is the largest miss over both rails, as a fraction of a count, and the row
allows one count. The run stops 153 ns in and takes a 3 ps maximum step. `make hold-restart-long` counts
the first two windows at 2 ps, as the bench did before, for about an hour of CPU a corner.

| Run (schematic, `hold_restart`, signoff sim on the tree of commit 8b45b07) | Largest miss | ngspice CPU |
|---|---|---|
| ss, first window, 4 ps | 0.176 counts | 536 s |
| ss, first window, 3 ps (the row's form) | 0.163 counts | 722 s |
| ss, first window, 2 ps | 0.153 counts | 965 s |
| ss, first window, 1.5 ps | 0.150 counts | 1284 s |
| tt, first window, 3 ps | 0.102 counts | 806 s |

At ss the ideal ring counts 32.49 a window (3.046 GHz), the run from 0 V reads 32.42 with VTUNE 6.2 mV
below VDD/2 over the window, and the run from VDD reads 32.67 with VTUNE 7.7 mV above it. At ff the bench does
not run yet. Its runs stop with "Timestep too small" on the pump's UPB and DNB net, 0.9 ns in at 4 ps,
15 ns in at 3 ps, and at the operating point of the start from 0 V at 2 ps. The cause has not been traced. On the cells before the Vgs-over-R reference the two-window form read
0.294 counts at tt and 0.343 at ss (signoff sim on commit 2c29956).

## Loop gain and band

The model bench measures the ring, pump, PFD and divider at the crossing, fits the model to them and
gives the linear loop's figures for N = 12 to 18, then runs cold start and wake at N = 12, 16 and 18.
Every figure in this section comes from the model fitted to the schematic at the crossing named.

| Model (`model`) | Limit | A | B | C | D |
|---|---|---|---|---|---|
| Cold start to LOCK, worst of N = 12, 16, 18 (`cold_start_us`) | at most 3 µs | none at N = 18 (cal_fail) | 1.67 µs | 1.54 µs | 1.67 µs |
| Relock from standby to 5 ps (`relock_ns`) | at most 500 ns | 267 ns at N = 12, none at N = 18 | 197 ns | 212 ns | 302 ns |
| Band and VTUNE - VMID at 4.0 GHz (N = 16) | | band 15, +0.042 V | band 6, -0.049 V | band 10, -0.041 V | band 11, -0.010 V |
| Band and VTUNE - VMID at 4.5 GHz (N = 18) | | band 15, +0.129 V | band 7, +0.041 V | band 12, -0.001 V | band 13, -0.006 V |
| Band 15 at VMID, and the divider's fmax | | 3.77 GHz, ≥ 5.18 GHz | 6.13 GHz, ≥ 7.56 GHz | 5.05 GHz, ≥ 6.22 GHz | 5.01 GHz, ≥ 6.55 GHz |
| HOLD clamp resistance | | 5.99 kohm | 3.15 kohm | 3.70 kohm | 4.30 kohm |
| CPU time | | 1322 s (wall) | 1142 s | 741 s | 738 s |

At B, C and D every model row is met, and signoff recorded the figures, except the 250 ns relock stretch at D (302 ns). At A the bench printed its linear-loop figures and the cold starts and wakes at N = 12 and 16, and then
stopped at N = 18, so signoff recorded no figure for any model row there. The figures in the A column are
the ones that the bench printed before it stopped.

At A the 4.0 GHz lock moved up to band 15, where Kvco grows with the band (4.3 GHz/V in band 11 to
5.9 GHz/V in band 15).

## Misses and what was done

**Oscillator bench at A.** The bench stopped on its own measuring windows, as described under
Oscillator. The window sizing in `durix/tuning.py` was changed for ss below 0 °C, with a test, and the
bench was run again at A, where it printed every band and then ran over its 40 minutes in the start-up
run. The same sizing serves the model bench, which measured every band at A with it. The oscillator,
model and other benches were not rerun at tt, ss and ff, since their decks there are unchanged.

**No lock at 4.5 GHz at A.** The beta multiplier's current goes as absolute temperature, so at ss and
-40 °C it starves the ring (the pump's unit current from the same bias is 0.94 µA at A). Band 15 centres
at 3.77 GHz and reaches 4.5 GHz only at VMID + 0.129 V, the edge of the control window. At N = 18 the band
search ends in band 15, where the fitted band puts the count at VMID at about 26.8 against 32. That miss (5.2 counts, or 93 in the controller's N-scaled units) is over
its end-band reach of 51, so the controller sets cal_fail and keeps HOLD, and LOCK never rises. The
cold-start and relock rows therefore miss at A for N = 18 (model). Widening the reach would not help,
because the loop would then hold VTUNE at the window's edge with nothing left for drift. The mend is not
local to one block. The ring needs more speed at ss and cold, from a starving current that does not fall
with temperature or from bands with headroom above 4.5 GHz, and either change moves every corner. It is
listed as open with its figure.

## Divider

The divider bench ran at A and B, where the ring is slowest and fastest, with the bench that releases
every N in one deck (`make crossing-A-divider`, `make crossing-B-divider`, schematic).

| Divider (`divider`) | Limit | A | B |
|---|---|---|---|
| Ratio misses, N = 12 to 18, at 4.5 GHz and at band 15 (`ratio_errors`) | 0 | 0 | 0 |
| Wake misses, N = 12 to 18 (`wake_count_errors`) | 0 | 0 | 0 |
| Preset for 4.5 GHz | none | band 15, VTUNE 0.4602 V | band 7, VTUNE 0.3679 V |
| Band 15 at the top of the window | none | 4.52 GHz | 6.60 GHz |
| ngspice CPU time | | 1230 s | 1074 s |

At A the ring reaches 4.5 GHz only at the top of band 15's window, which is the miss described above, but
the divider itself counts every N there.

## What was not run

The divider bench was not run at C and D, where neither the ring's top speed nor the prescaler's is at its
extreme. The oscillator bench at A ran over its 40 minutes in its start-up run, so its start-up time at A
is not known.
