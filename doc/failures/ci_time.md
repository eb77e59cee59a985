# CI time failures

CI runs `.ci/run` on one machine of 8 cores and stops it after 120 minutes. The whole `signoff run` takes
almost all of that time, in two phases: the benches of every row at every corner, then the planted
faults, each in a patched copy. Each note below gives the symptom, the cause, the fix and the run that
showed it.

## Landing stopped at 120 minutes

The CI run of commit 61596be was stopped after 120 minutes, during the fault phase. The release run of
commit 1c590b2 on the same scripts had taken 118.3 minutes, 80 of them in the spec phase and 38 in the
fault phase. Two things made it long.

signoff queues the benches in the order of the rows, and lock_wire2x is the last row of the locked list
that uses a transistor bench. Its loop run, 28 minutes of CPU after an 8-minute preset, therefore started
only after every other corner's bench had started, and ran alone at the end of the spec phase with seven
cores idle. The loop bench at tt runs the same way earlier, so the two loops set the spec phase's length
with whatever is queued ahead of the second one.

signoff divides its workers evenly among the planted faults. With 8 workers and five faults each fault
got one, so the two faults aimed at bandwidth_high ran the model bench at tt, ss and ff one after the
other, 38 minutes each, while the three short faults had long finished.

The fix cuts what is queued ahead of the second loop and the time of both loops, and shortens the fault
phase:
- The loop bench and the phases bench measure their preset at their own 2 ps step, not 1 ps, which
  halves the two preset runs of each.
- The oscillator bench no longer repeats its frequency at half its step in every run. That check now
  runs at the ring's fastest point in its own bench, `make oscillator-step`, which gave -0.015, -0.010
  and -0.019 % at tt, ss and ff (band 15 at VMID + 0.13 V, schematic, 635 to 702 s of CPU a corner).
- The V-to-I fault runs in release runs only, so CI plants the four faults that the specification asks
  for, and `make check` runs signoff with twelve workers, which gives each of them three. The model
  bench then runs its three corners side by side.

## More workers slow the last loop

A whole run of commit dbe972f with fifteen workers on the eight cores (five faults, three workers each)
showed the limit of that. While fifteen benches shared the cores, each ran at about half a core, and
their CPU time grew as well (the loop at tt took 2891 s of CPU, the cycles bench 2532 to 2726 s). The
second loop started 45 minutes into the run and shared its core for most of its own run. The noise bench,
whose time-out was 40 minutes, stopped 38 minutes after it started without printing its jitter, and the
spec table read the jitter rows as not measured. Alone on the same commit it took 1036 s of CPU. The spec
phase of that run took 107 minutes and its fault phase, with three workers for each of five faults, 26
minutes, so the whole run took 133 minutes. Twelve workers
keep the sharing to 1.5 times, which every bench's time-out allows.

## Landing stopped at 120 minutes again

The CI run of commit 746091b, with twelve workers and four faults, was stopped after 120 minutes during its
fault phase. Its spec phase had finished and printed every row (jitter 4.31 ps at ss among them), so that
phase alone took most of the two hours. Twelve workers on eight cores still left the loop with doubled wire
load to start after fourteen other runs had ended, and while it ran it shared the cores with every bench
still queued, so it ran at about two thirds of a core for its 48 minutes of CPU.

A single loop run shows why nothing else can shorten the critical path much. The loop deck cut to 20 ns at
tt took 375 s of CPU, 338 s of which was spent evaluating the devices (38 200 Newton iterations over 10 022
time points of 2 ps, 1959 equations). The run is held at its maximum step throughout, so its cost follows
its length in simulated time.

The fix takes the run order out of signoff's hands:
- `make check` gives signoff 36 workers, one for each run of the spec phase, so that every bench starts at
  once and the loop with doubled wire load no longer waits.
- Every bench except `loop` and `cycles` runs under `nice -n 19`. The five transistor loop runs then keep a
  core each, and the other benches share what is left and fill every core once the loops end. At nice 10
  the scheduler still placed three low-priority runs beside each loop, which then got about 78 % of a core.
- Every simulation's time-out is one figure, `sim.MINUTES` (110 minutes), and each low-priority bench's
  signoff time-out is 110 minutes, because a run that shares three cores with twenty others can take several
  times its CPU time on the clock.

The whole `.ci/run` of commit 6107ca0 on a clean clone with an empty HOME, on an otherwise idle machine of
8 cores, then ran from 18:07:55 to 19:45:53 on 2026-12-21, 98 minutes, and printed `SIGNOFF PASS durix`.
Its spec phase took 4831 s and its fault phase 1024 s. The loops at tt ended 57 minutes in, after
3022 s (kit wire load) and 2932 s (doubled) of ngspice CPU, and the cycles benches 42 to 45 minutes in.
The spec phase then ran on for 24 minutes, last of all the three divider benches, whose 1510 to 1536 s of
CPU had mostly waited behind the loops. In the fault phase the model bench of the pump fault took 1001 s
and the flow of the SDC fault 1023 s.

Three changes after that run cut both phases:
- The noise bench prints the ring's line of the jitter budget (ring_jitter_ps) from its own ring run, which
  the `ring_noise` bench repeated at ss for 1082 s of CPU. The project row ring_jitter now reads the noise
  bench, and `ring_noise` left CI. The noise bench at ss printed the same 3.16103 ps.
- The model bench runs its three closed-loop runs side by side, which takes about 240 s off its wall time
  when it runs alone, as under a planted fault.
- The flow runs OpenROAD with four threads instead of two.

The whole `.ci/run` of commit 7f46fe1, which has all three, ran on a clean clone in the same way from
20:01:54 to 21:36:37 on 2026-12-21, 95 minutes, and printed `SIGNOFF PASS durix` with the same figures.
Its spec phase took 4905 s and its fault phase 753 s, in which the pump fault's model bench took 700 s and
the SDC fault's flow 752 s. The spec phase is now set by the sum of the CPU times more than by the loops.
The loops ended 59 minutes in (3023 s and 3004 s of ngspice CPU), and the three divider benches, at low
priority with 1517 to 1538 s of CPU each, ended last, 82 minutes in.

| Bench | CPU time in that run |
|---|---|
| loop, tt, kit and doubled wire load | 3023 s and 3004 s of ngspice CPU in the transistor run, plus about 300 s of preset |
| cycles, tt, ss, ff | 2665 s, 2583 s, 2763 s |
| divider, tt, ss, ff | 1538 s, 1517 s, 1533 s |
| flow | 1528 s (889 s on the clock) |
| noise, ss | 1215 s |
| model, tt, ss, ff | 1151 s, 1159 s, 1179 s |
| phases, tt, ss, ff | 1113 s, 1055 s, 1177 s |
| oscillator, tt, ss, ff | 1043 s, 1120 s, 1084 s |
| pfd, tt, ss, ff | 293 s, 302 s, 291 s |
| pump, tt, ss, ff | 171 s, 167 s, 174 s |
| logic | 17 s |

The prescaler bench prints no CPU time. The sum of the other figures, with 300 s for each loop's preset, is
about 33 500 s, or 70 minutes of the eight cores.

## The run of commit bc663a3

The loop bench now settles for 230 ns after the reference starts (244 ns of transistor time against
164 ns), so that its hold window lies past the tail of the filter's zero, and the model bench adds forced
time points around the reference edges. The whole `.ci/run` of commit bc663a3 ran on a clean clone with an
empty HOME on a machine of 8 cores from 05:22:48 to 06:13:31 on 2026-12-22, 51 minutes, and printed
`SIGNOFF OPEN durix (not signed off)`, with the four rows at ss and -40 °C on the open list as its only
failures. One core also ran `make loop-start150` at nice 19 for the whole run. Its spec phase took 2557 s
and its fault phase 466 s. The loops ended 36 minutes in and the divider benches, last again, 42 minutes
in. Every bench's CPU time was about half of that in the run of commit 7f46fe1, the loops' too, although
the loop now simulates 49 % more time. Both ran on machines of 8 cores, and what made the difference was
not traced, so a run on another host can take twice as long.

| Bench | CPU time in that run |
|---|---|
| loop, tt, kit and doubled wire load | 1995 s and 1980 s of ngspice CPU in the transistor run, plus the preset |
| cycles, tt, ss, ff | 1356 s, 1304 s, 1380 s |
| divider, tt, ss, ff | 676 s, 681 s, 649 s |
| model, tt, ss, ff, ss at -40 °C | 614 s, 639 s, 614 s, 684 s |
| flow | 612 s (346 s on the clock) |
| noise, ss | 518 s |
| phases, tt, ss, ff | 481 s, 449 s, 496 s |
| oscillator, tt, ss, ff | 456 s, 483 s, 475 s, and the run at ss and -40 °C, which stops |
| pfd, tt, ss, ff | 124 s, 127 s, 123 s |
| pump, tt, ss, ff | 72 s, 70 s, 72 s |
| logic | 7 s |

The prescaler benches, the loop's preset and the failing oscillator run at ss and -40 °C print no CPU
time. The sum of the others is about 17 100 s (285 CPU-minutes) before the faults, over the 240
CPU-minutes that CI aims at with them. The longest bench is the loop at tt, about 35 minutes of CPU.
## Cutting the sign-off to 240 CPU-minutes

The whole sign-off cost about 285 CPU-minutes before the faults in the run of commit bc663a3 above, and
up to 580 in earlier runs on another host. The plan's budget is 240 CPU-minutes with the faults and
45 minutes on 8 cores (aim: 30), with no bench over 20 CPU-minutes at a corner and each transistor loop
under 40. These changes were made, each keeping every row, figure and fault:

- Every tuning run (oscillator, the presets of the loop, phases and divider benches, the model's and the
  cycles bench's band runs, the noise bench's ring run) starts from the operating point with two ring
  nodes held apart, and settles its first window for 2 ns instead of 20 ns (`durix/tuning.py`).
- The oscillator bench runs at 2 ps instead of 1 ps: its rows read only frequencies, and 2 ps is 72 steps
  a cycle at the fastest band's 6.9 GHz.
- The model bench runs its closed loops at 4 ps instead of 2 ps, with forced time points 0.5 ps apart
  around the edges, and reads the PFD's timing from a run of three reference cycles instead of nine. Its
  band centres stay at 2 ps (`doc/failures/model.md`).
- The cycles bench runs 10 reference cycles after the 30 ps step instead of 16, so its transistor run
  simulates 85.5 ns instead of 109.5 ns. The halving time, about five reference cycles, lies well inside.
- The divider bench runs the seven values of N as seven dividers in one deck at each of its two ring
  points, one driven by the ring and six by ideal copies of its clock, instead of one release after
  another, and its half-step rerun became `make divider-halfstep`. Each divider first runs and is reset
  while it counts, as the controller's search and align states reset it, before its judged release, which
  the bench of commit 891f46b had left out (`doc/divider.md`).
- The prescaler bench judges 12 periods instead of 24 and searches fmax over 8 instead of 16, and its
  half-step rerun became `make prescaler-halfstep`.
- The noise bench runs its ring and front end at 2 ps instead of 1 ps, and ends its divider run after the
  second FB edge; the kicks keep 1 ps.
- The pfd bench runs its phase cases at 1.5 ps instead of 1 ps and its reset run at 2 ps without the LATE
  sampler; the pump bench runs at 5 ps instead of 2 ps.
- The pump fault is aimed at the pump bench's `pump_current` instead of the model bench.
- Every simulation except the two transistor loops' waits for one of the machine's cores less two (core
  slots in `durix/sim.py`), so that the machine never runs more simulations than it has cores.
- Every bench prints its CPU time as its last line, and each ngspice run its own.

Every lengthened step was run once at half its length as a make target, and each figure moved by less
than a tenth of its row's margin:

| Bench, step | Make target, run | Figure at the new step | At half the step |
|---|---|---|---|
| model, closed loop 4 ps | `make model-halfstep CORNER=tt` on the bench of commit 891f46b with the band centres at 2 ps | relock 303.89 ns, cold start 1.538 us | 305.04 ns, 1.538 us |
| divider, 2 ps kept, its in-run rerun at 1 ps dropped | `make divider-halfstep CORNER=tt` on commit 891f46b | every count and wake right, band 15 at the top of the window | the same counts, the ring's fastest frequency +0.04 % |
| noise, 2 ps | `make noise-halfstep` (ss) on commit 891f46b | jitter 4.3723 ps, ring's line 3.2107 ps | 4.3846 ps, 3.1922 ps |
| pfd phase cases, 1.5 ps | `make pfd-halfstep` (tt, ss, ff) on commit 891f46b | reset pulse 36.71, 49.16, 29.32 ps | 36.64, 49.11, 29.20 ps |
| pump, 5 ps | `make pump-halfstep` (tt, ss, ff) on commit 891f46b | currents and mismatch | within 0.02 % |
| oscillator, 2 ps | `make oscillator-halfstep` (tt, ss, ff) on commit 1ba052b | highest 5.802, 5.080, 6.903 GHz; lowest 1.2075, 0.9196, 1.7972 GHz; overlap 62.663, 45.023, 68.220 % | 5.805, 5.083, 6.907 GHz; 1.2076, 0.9196, 1.7973 GHz; 62.666, 45.024, 68.228 % |

The pfd bench's reset run went from 1 ps to 2 ps with no switch of its own; it counts UP or DN pulses while
RST is high, and read 0 at every corner both at 1 ps (the run of commit bc663a3) and at 2 ps. The
prescaler and cycles benches keep their steps and judge fewer periods, and `make prescaler-halfstep` runs
the prescaler at 0.5 ps: on commit 1ba052b at tt it gave the same ratios 3 and 4 and fmax at the top of
its search, 20 GHz, with the kit's and with doubled wire load.

### The runs of this change

Commits 1ba052b and ffe466e, named in this note, were made in a session that was cut off before its work landed, so they
are not in the history. Their changes landed unchanged as commits 57483c0 (code, benches and tests, the
content of ffe466e) and 6235455 (the notes and plots of those runs). Commit ffe466e differed from 1ba052b only in
dropping the benches' own closing CPU prints and moving the divider's run check into a tested function.

The whole `.ci/run` of commit 6235455 ran on a clean clone with an empty HOME, alone on this session's
machine of 8 cores, from 21:40:47 to 22:39:45 on 2026-12-22: 58 minutes 58 seconds, 349.2 minutes of user
and 7.7 minutes of system CPU time in all, and `SIGNOFF OPEN durix (not signed off)` with exit code 0. The
spec phase took 2900 s, and 41 of its 45 items passed; the four that failed are the rows at ss and -40 °C
on the open list. The fault phase caught all four faults in 598 s, the time of the SDC fault's flow. Every
figure of every row was the same, at the precision that the README prints, as in the runs of commits
1ba052b and ffe466e before it. The two transistor loops set the length of the spec phase.

Each bench prints its CPU time, its own and its simulations', as its last line. The table gives those
figures, and the flow's and logic bench's own, in seconds. The runs of commits bc663a3 and 1ba052b were on
other machines (1ba052b on the machine of an earlier session here), so the bc663a3 column is set beside
two benches that did not change between the runs: the flow took 612 s there and 931 s in the run of
6235455, and the loop's 244 ns transistor runs 1995 and 1980 s there and 2842 and 2826 s here. This
machine therefore gave each bench 1.42 to 1.52 times the CPU time of that one, and the last column divides
the run of 6235455 by 1.46, the mean of those three ratios, to compare like with like. That column is an
estimate.

| Bench, corner | Commit bc663a3, other machine | Commit 1ba052b | Commit 6235455, this machine | Divided by 1.46 |
|---|---|---|---|---|
| loop, tt | 1995 (transistor run) + preset | 3183 (3128 in the transistor run, 53 in the preset) | 2894 (2842, 50) | 1982 |
| loop, tt, doubled wire | 1980 (transistor run) + preset | 3137 (3084, 50) | 2884 (2826, 56) | 1975 |
| cycles, tt, ss, ff | 1356, 1304, 1380 | 1692, 1489, 1705 | 1504, 1414, 1519 | 1030, 969, 1040 |
| divider, tt, ss, ff | 676, 681, 649 | 775, 824, 875 | 800, 761, 718 | 548, 521, 492 |
| model, tt, ss, ff, ss at -40 °C | 614, 639, 614, 684 | 527, 559, 573, 577 | 464, 433, 462, 543 | 318, 296, 317, 372 |
| flow | 612 | 1054 | 931 | 638 |
| noise, ss | 518 | 517 | 429 | 294 |
| phases, tt, ss, ff | 481, 449, 496 | 599, 634, 715 | 570, 553, 607 | 390, 379, 415 |
| oscillator, tt, ss, ff, ss at -40 °C | 456, 483, 475, not printed | 350, 397, 355, 539 | 274, 289, 304, 503 | 188, 198, 208, 345 |
| pfd, tt, ss, ff | 124, 127, 123 | 130, 120, 123 | 97, 104, 105 | 66, 72, 72 |
| pump, tt, ss, ff | 72, 70, 72 | 61, 50, 60 | 47, 40, 41 | 32, 27, 28 |
| prescaler, tt, ss, ff and each with doubled wire | not printed | 52, 52, 54, 54, 142, 52 | 43, 39, 40, 44, 136, 53 | 29, 27, 27, 30, 93, 36 |
| logic | 7 | 17 | 16 | 11 |
| Spec phase in all | about 17 100, without the loops' presets and the prescaler | 22 043 (367 minutes) | 19 659 (328 minutes) | 13 465 (224 minutes) |
| Fault phase: flow, prescaler x 3, pump x 3, logic | not recorded | 1 330 + 254 + 164 + 18 = 1 766 | 1 203 + 248 + 170 + 21 = 1 642 | 1 125 |
| Whole run | | 23 809 (397 minutes) | 21 301 (355 minutes) | 14 590 (243 minutes) |

The longest bench is the loop at tt, 48 minutes of CPU here. On two cores the run would take at least half
the sum, about 178 minutes, which is computed from this table and was not run: a run under `taskset -c
0,1` of that length did not fit in the session beside the work above. It is over CI's 120 minutes, so CI
on a machine of two cores like this one would stop this sign-off. Under `taskset` the core slots count
the cores that the process may use, so such a run holds one slot beside the two loops.

So on this machine the run misses the 45 minutes and the 240 CPU-minutes, and each transistor loop misses
its 40 minutes of CPU. Divided by 1.46, an estimate for the machine of the run of commit bc663a3, the sum
comes to about 243 CPU-minutes and each loop to 33 minutes.
The attempts so far:
1. CI of commit 891f46b, on the session machine of that stop: 1847 s, failed, because the model bench's
   band centres at 4 ps stopped at ff (`doc/failures/model.md`).
2. `.ci/run` of commit 891f46b on a clean clone here, with other runs beside it: the same failure; the
   loops took 3455 s and 3255 s of ngspice CPU.
3. `.ci/run` of commit 1ba052b on a clean clone, alone on the machine of an earlier session: green
   (SIGNOFF OPEN), 64 minutes, 397 CPU-minutes with the faults. The run of commit ffe466e after it, with
   the same figures, took 61 minutes and 376 CPU-minutes.
4. `.ci/run` of commit 6235455, above, the same code: green (SIGNOFF OPEN), 59 minutes, 355 CPU-minutes
   with the faults. It is the best run; the machine, not the code, made it shorter.

What holds the time: the two loops, each 244 ns of the whole transistor PLL at a 2 ps step, about 11.6 s
of CPU a simulated nanosecond here; and behind them the fault phase, 598 s of flow on the clock. The loop
could drop nothing without changing its row: the supply ramp, the divider's release and the first FB
period time its reference start (14 ns); the 230 ns of settling put its hold window past the tail of the
filter's zero (R1 C1 = 96 ns), which a shorter run would read as error; and a longer step moves the phase
error (about 25 ps at 5 ps). Its preset is already the short search (50 s). The fault phase could drop the
SDC fault's 10 minutes of flow only by aiming that fault at a bench other than the flow, and no other bench
reads the SDC.

### Figures against the run of commit bc663a3

Every figure of a row was compared with the run of commit bc663a3. These moved by more than a tenth of
their margin:

- `lock_typical`, loop at tt: 3.14 ps to 4.37 ps (margin 1.86 ps before, 0.63 ps now). The loop bench's
  preset, now measured from the operating point, is 0.3451 V against 0.3448 V, 0.2 mV below the settled
  0.34533 V instead of 0.5 mV. The loop started 36.6 ps off as before, but undershot to -8.2 ps at 96 ns
  instead of -4.7 ps at 104 ns, and the hold window reads -4.37 to -2.46 ps. A ring started slow keeps
  adding FB lag during the pull-in, which works against the type-2 loop's overshoot; started nearer lock,
  the loop overshoots further. The loop with doubled wire load, whose preset did not move (0.3393 V), held
  within 2.51 ps against 2.58 ps.
- `model_agreement`: 5.66 to 8.28 % at tt and 6.59 to 8.26 % at ff (margin 14.3 and 13.4 points). The
  transistors' halving time rose from 20.96 to 21.58 ns at tt and their first phase error went from
  -8.76 to -10.95 ps, while the model's from their state stayed at 19.8 ns; at ff the model's from the
  transistors' state rose from 18.46 to 18.69 ns. The transistors start from the model's settled filter,
  fitted to band runs that now start from the operating point, and the halving time holds what is left of
  their pull-in (`doc/cycles.md`). A run of the bench before the cycles were cut, on commit 1cf1c06, gave
  the same 8.284 % at tt, so the cut of 16 to 10 cycles did not move it there.
- `loop_gain_spread`: 5.75 to 4.80 % at ss and 12.40 to 13.58 % at ff (margin 9.25 and 2.60 points). The
  typical constant was retaken at tt, 721.126 MHz against 711.546 MHz, while ss and ff read 755.77 and
  623.20 MHz against 752.49 and 623.34 MHz. A scratch run at tt of the model's band runs started with
  `uic` and a 20 ns settle, as before, read band 10 at VMID - 0.13 V 0.39 % fast against the start from
  the operating point, with its centre and top within 0.05 %, and so gave a slope at the lock point of
  3.679 GHz/V against 3.729 GHz/V: the 1.35 % by which the typical gain rose (`doc/model.md`).
- `ring_jitter`, noise at ss: 3.161 to 3.211 ps (margin 0.34 ps before). Halving the noise bench's new
  2 ps step moves it by 0.019 ps; the rest came with the ring run's start from the operating point, which
  was not run apart.

All other figures of the rows moved by less than a tenth of their margin.

## The run of commit f34ee04

The CI run of commit f34ee04 on a clean clone, with an empty HOME, took 83 minutes 49 s (05:38:20 to
07:02:09 on 2026-12-23) and 452.5 CPU-minutes of user and 8.2 of system time. Scratch and crossing runs
shared the machine for its first 55 minutes, so these times are not clean. Its spec phase took 3882 s
and its fault phase 551 s. The benches that the flat reference brought add about 83 CPU-minutes: drift
447, 507 and 500 s, hold_restart at ss 3489 s and bias_startup 8 to 10 s a corner. The loop at tt stays the
longest bench (3171 s, 3059 s with doubled wire load). The run ended in SIGNOFF FAIL, because the loop
bench refused both transistor runs for a start under its 30 ps floor (`signoff/pending`).

## Attempt 5: the first search window, and the run of commit 5309d0f

The hold_restart bench was the largest single cut left. It counted the first two search windows from each
rail at 2 ps (3489 s of CPU at ss in the run of commit f34ee04). It now counts the first window at 3 ps,
which still times every PH0 edge, and stops 153 ns in. At ss the count missed by 0.176 counts at 4 ps, 0.163
at 3 ps, 0.153 at 2 ps and 0.150 at 1.5 ps, against the row's one count (signoff sim on the tree of commit
8b45b07, `doc/crossings.md`). The two-window form is `make hold-restart-long`. At ff every run stops with
"Timestep too small" on the pump's UPB and DNB net (0.9 ns in at 4 ps, 15 ns in at 3 ps, at the operating
point of the start from 0 V at 2 ps), so the 4 ps step was not taken. The cause is not traced, and the case
stays open (`case.hold_restart_corners`).

Two other cuts were weighed and not made. The flow with one OpenROAD thread took 486 s of CPU against 531 s
with four, but 488 s on the clock against 301 s (signoff sim, both beside other runs). Taking the cycles
bench's spur, counts and step response at tt from the loop bench's run is not possible, because signoff
judges each figure from the bench of its own name and benches share no results.

The whole `.ci/run` of commit 5309d0f ran on a clean clone with an empty HOME on a machine of 8 cores from
15:08:46 to 15:49:40 on 2026-12-23, 40 minutes 54 s, with 14 222 s of user and 457 s of system CPU (245
CPU-minutes). Scratch runs of the cycles and hold_restart benches shared the machine for its first 15
minutes. It printed `SIGNOFF OPEN durix (not signed off)` and exited 0. The spec phase passed 49 of its 52
items in 2087 s, and the three that failed are in `signoff/pending` (band_overlap_rc_low, temperature_span,
supply_pushing). The fault phase caught all four faults in 339 s. This machine gives unchanged benches
about 0.45 to 0.5 times the CPU time of the machine of the run of commit f34ee04 (pump 28 to 30 s against
52 to 60 s, oscillator at tt 180 s against 359 s).

| Bench, corner | CPU time (s) |
|---|---|
| loop tt, kit and doubled wire load | 1681, 1719 |
| cycles tt, ss, ff | 894, 769, 865 |
| hold_restart ss | 780 |
| divider tt, ss, ff | 460, 451, 488 |
| model tt, ss, ff, ss at -40 °C | 304, 315, 299, 415 |
| phases tt, ss, ff | 283, 280, 300 |
| oscillator tt, ss, ff | 180, 194, 179 |
| oscillator ss at -40 °C, ss with R and C at -20 %, ff with R and C at +20 % | 291, 207, 298 |
| drift tt, ss, ff | 226, 249, 270 |
| noise ss | 239 |
| pfd tt, ss, ff | 59, 73, 65 |
| pump tt, ss, ff | 30, 28, 30 |
| prescaler tt, ss, ff, then each with doubled wire load | 34, 28, 25, 33, 75, 31 |
| bias_startup tt, ss, ff | 5, 5, 5 |
| flow | 516 |
| logic | about 16 |
| spec phase | 13 692 |
| fault phase (flow 681, prescaler 138, pump 91, logic about 16) | 926 |
| whole run, benches | 14 618 s = 244 CPU-minutes |

The longest bench is the loop with doubled wire load, 1719 s (29 CPU-minutes), under the 50 allowed. The
sum, 244 CPU-minutes, is over the 220 aimed at, so `case.bench_time` stays open. The run on two cores
(`taskset -c 0,1`) was not made in this session. Half the whole run's CPU is about 122 minutes, computed,
which is over the 110 minutes aimed at. The two loops are 56 of the 244 CPU-minutes, and the cycles,
divider and model benches at every corner are another 85.

## Attempt 6: shared runs, cores by the running loops, and the run on two cores

### What a machine of two cores did with the slots

The core slots counted the cores less two for the loops, and at least one. Under `taskset -c 0,1` that left
one slot, so three simulations ran on two cores while the loops ran, and one core stood idle once they had
ended, for most of the spec phase. The loop bench now holds one of two loop files while it runs, and the
other simulations count the cores less the loops running now (`durix/sim.py`, `loop_core` and
`slot_count`). On two cores the loops take both cores first and everything else waits, then every
simulation has both. The benches that CI runs had 110 minutes of time-out each; on two cores a bench waits
for the loops and its slots and can spend most of the spec phase on the clock, so they take CI's own 120.

### Runs that several benches repeated

Signoff judges each figure from the bench of its own name, so the benches stay apart, but several of them
ran decks that are the same at a corner. `sim.run` now keys a deck by a hash of its text with every include
read in place, comments out and only the subcircuits that the deck calls (each bench's netlist holds its own
list of cells, in its own order), with its control lines, the `.spiceinit` and the ngspice binary. The first
bench to ask for a key holds its lock while ngspice runs, keeps the data, events and log in
`build/shared_runs/`, and the next bench that asks waits on the lock and reads them (0 s of its own CPU,
and its log names the run it read). A run that failed any check is not kept. Tests: one deck under two
stems, titles and header paths runs once; a called cell whose content differs runs again; an uncalled cell
does not; a failed run is not kept; a missing include fails; an unfinished entry is run again; a second
asker waits for the lock; outside signoff nothing is shared.

The first run on two cores (commit fbab335, started 18:14 on 2026-12-23) showed one loop bench waiting on a
preset deck's key that the phases bench held while it waited for a slot, which the two running loops left at
none: the second loop could start only once the first had ended, with one core idle meanwhile. It was
stopped after ten minutes. Since commit fa776b4 a bench takes a deck's key only while it holds a core slot,
so that every holder is running; a bench that finds the key held waits on it without a slot, then reads the
kept run (tests: a run waiting for its slot holds no key, and an unslotted loop runs the deck meanwhile; a
run waits for the holder and reads its kept run).

To make the decks the same, the model bench now measures every band at both window ends and VMID in the
oscillator bench's own 48-point run at 2 ps, where it had run the 16 centres and then the window ends of the
bands around each target (173 to 217 s of CPU at tt in its own two runs, signoff sim on the tree of commit
efd4cb0). The cycles bench fits the model from the model bench's own block runs (bands, pump at codes 12, 16
and 18, PFD, divider at N = 16 and fmax) and then measures only its lock band at the lock point, in a run of
its own (21 s at tt); before, it ran its own bands, pump, PFD, divider and fmax, 273 s of CPU at tt in a
signoff sim beside other runs. The loop, phases and noise benches share the preset's probe runs, and the
loop and cycles benches at tt the reference buffer's delay run. With the 48-point bands the model's typical
loop gain was retaken (665.85 MHz against 661.93 MHz), and at tt its bandwidths moved from 8.908 and 11.910
MHz to 8.981 and 12.024 MHz, its worst relock from 302.54 to 302.42 ns and its cold start not at all. The
cycles bench at tt read 0.61 % of model agreement against 1.73 % in the CI run of commit 5309d0f, and at ss
7.69 % against 7.04 %, with the spur at -61.39 against -61.34 dBc and the settled hold error at 2.125
against 2.38 ps (signoff sim on the tree of commit 2ed475f).

### Steps and lengths weighed

- Divider releases at 3 ps: taken. Every N divided and woke aligned at ss and ff (`ratio_errors` and
  `wake_count_errors` 0, signoff sim with DURIX_DIVIDER_STEP=3e-12 on the tree of commit efd4cb0), as at 2 ps
  in the CI run of commit 5309d0f. The survey keeps 2 ps, and `make divider-halfstep` runs the releases at
  1.5 ps. The bench took 695 and 756 s of CPU at ff and ss there, beside other runs, against 887 s at tt at
  2 ps beside the same runs.
- Transistor loop at 3 ps: not taken. At tt the hold error read 2.78 ps against 3.32 ps at 2 ps, 0.54 ps
  apart against a tenth of the row's 1.68 ps margin, and the start 35.9 ps against 40.2 ps (signoff sim
  with DURIX_LOOP_STEP=3e-12 on the tree of commit efd4cb0, 2766 s of CPU beside other runs). At 4 ps the
  reference buffer's delay run stopped with "Timestep too small" on REFCLK.
- Transistor cycles at 3 ps: not taken. At ss two reference cycles had a wrong count (`cycle_errors` 2) and
  the model agreement read 10.69 % against 7.69 % at 2 ps; at tt 4.19 % against 0.61 % (signoff sim with
  DURIX_CYCLES_STEP=3e-12 on the tree of commit 2ed475f).
- Five cycles in lock before the cycles bench's step, where it has eight: not taken. The transistors' pull-in
  from their supply ramp is then not over at the step, and the model agreement read 34.77 % at ss and
  11.83 % at tt, against the row's 20 % (signoff sim on a copy of the tree of commit 2ed475f with
  LOCKED_CYCLES = 5).

What is left to cut is the transistor runs: the two loops and the cycles bench's three corners are about 55
% of the CPU. The cycles bench's run at tt could be the loop bench's own, extended by the step, only if the
loop's hold window were no longer the last 16 cycles of its run, which its row's text names.

### The run on two cores, stopped at 70 minutes

`.ci/run` of commit fa776b4 ran on a clean clone with an empty HOME under `taskset -c 0,1` from 18:28:58 on
2026-12-23, alone on the machine. Its pytest suite passed (711 tests in 36 s), and the spec phase started
with both transistor loops side by side, one a core, while every slotted simulation waited, as designed. The
loops read the same figures as in the run of commit 5309d0f: 3.32 ps of hold error started 40.22 ps off
(static offset unchanged), 4.57 ps with doubled wire load started 41.03 ps off, 7.43 mW. The phases bench at
tt read the loop's preset runs from the shared store. But the benches took far more CPU on this session's
machine than on the machine of the run of commit 5309d0f, with nothing else running:

| Bench, corner | CPU time (s), two cores here | CPU time (s), run of commit 5309d0f |
|---|---|---|
| loop tt, kit and doubled wire load | 2789, 2855 | 1681, 1719 |
| oscillator ss with R and C at -20 % | 397 | 207 |
| pfd ff | 106 | 65 |
| prescaler ff, and with doubled wire load | 59, 60 | 25, 31 |

That is 1.6 to 2.4 times the CPU for the same decks (the pump bench at tt, run alone on this machine at 17:59,
took 41 s against 30 s). The two loops alone held both cores for about 50 minutes, so at these rates the
whole run would need about three hours on two cores. The run was stopped at 19:39:26, after 70 minutes,
with the loops and six other runs done, because it could not finish inside CI's 120 minutes or this
session, and the cores were wanted for the run on eight cores below. It is the only two-core run so far,
and it has no whole CPU table.

### The run of commit e090169 on eight cores

`.ci/run` of commit e090169 (the tree of attempt 6, with the text of the design review's T5 row) ran on a
clean clone with an empty HOME on a machine of 8 cores, alone, from 20:41:25 to 21:28:45 on 2026-12-23:
47 minutes 20 s. Its pytest suite passed (711 tests in 19 s). The spec phase passed 49 of its 52 items in
2386 s, and the three that failed (band_overlap_rc_low, temperature_span and supply_pushing) are in
`signoff/pending`; the fault phase caught all four faults in 414 s, and the run printed `SIGNOFF OPEN
durix (not signed off)` and exited 0. Each figure below is the bench's own "bench CPU time" line (the
flow's "CPU time of the flow", the logic bench's "CPU time of the simulations"). A shared run's CPU
counts in the bench that ran it, so the cycles benches carry the model's block runs at tt and ss and the
48-point band runs, and the model and oscillator benches at those corners read them at no CPU of their own.

| Bench, corner | CPU time (s) |
|---|---|
| loop tt, kit and doubled wire load | 2320, 2381 |
| cycles tt, ss, ff | 1229, 1289, 1192 |
| hold_restart ss | 1026 |
| divider tt, ss, ff | 454, 468, 543 |
| model tt, ss, ff, ss at -40 °C | 135, 158, 228, 571 |
| phases tt, ss, ff | 390, 378, 426 |
| oscillator tt, ss, ff | 42, 49, 52 |
| oscillator ss at -40 °C, ss with R and C at -20 %, ff with R and C at +20 % | 95, 282, 527 |
| drift tt, ss, ff | 280, 357, 336 |
| noise ss | 388 |
| pfd tt, ss, ff | 121, 115, 102 |
| pump tt, ss, ff | 41, 38, 36 |
| prescaler tt, ss, ff, then each with doubled wire load | 28, 31, 36, 31, 109, 42 |
| bias_startup tt, ss, ff | 8, 8, 8 |
| flow | 546 |
| logic | 7 |
| spec phase | 17 610 |
| fault phase (flow 842, prescaler 169, pump 123, logic 10) | 1 143 |
| whole run, benches | 18 754 s = 313 CPU-minutes |

The same decks took about 1.38 times the CPU of the run of commit 5309d0f here (the loop with the kit's
wire load 2320 s against 1681 s, unchanged in its deck; the pump 36 to 41 s against 28 to 30 s; the
prescaler at ss with doubled wire load 109 s against 75 s). At that ratio the 313 CPU-minutes are about
227 of the machine of the run of commit 5309d0f, against 244 there: the shared runs and the divider's
3 ps releases cut about 7 %. The longest bench is the loop with doubled wire load, 2381 s (40
CPU-minutes), under the 50 allowed. The sum is over the 220 aimed at on either machine, so
`case.bench_time` stays open.

Every figure of the results table in the README moved by less than a tenth of its margin from the runs
that it named before (commits 5309d0f and f34ee04), except one: the model's loop gain at ss read 6.40 %
from typical against 7.82 % (margin 7.18 %, so 1.42 % is two tenths). Its two ends moved: the typical
constant was retaken with the 48-point bands (665.85 MHz against 661.93 MHz), and the loop gain at ss
fell from about 713.7 MHz to 708.5 MHz, since Kvco at the lock point is the slope of the lock band's fit
through its window ends and VMID, and those points now come from the oscillator's 48-point run at 2 ps,
where the model had run the 16 centres and then the window ends of the bands around each target in runs
of its own. The rest, for
the record: the cold start at ss 1.538 µs against 1.666 µs, the settled hold error at ss 2.125 ps against
2.375 ps, the smallest bandwidth at ss 8.43 MHz against 8.62 MHz, the model agreement 0.61, 7.69 and
1.29 % against 1.73, 7.04 and 0.49 %, the spur at ff -71.29 dBc against -72.45 dBc.

### The run of commit e090169 on two cores, cut off by the machine's stop

`.ci/run` of commit e090169 ran on a clean clone with an empty HOME under `taskset -c 0,1` from 21:34:58 on
2026-12-23. The two transistor loops ran side by side, one a core, and ended at about 22:20 with 2173 and
2241 s of CPU (less than the 2320 and 2381 s of the run on eight cores, where six other simulations shared
the machine with them); the flow ran beside them with 618 s. At 23:25, 111 minutes in, 35 benches had ended
with 11 468 s of CPU summed, and the cycles bench at ff and ss, the model at ss and -40 °C, the noise bench,
the phases bench at ff and ss and bias_startup at ff and ss were still to run, and then the fault phase.
The session's machine was shut down at about 23:35, so the run has no end, no wall time and no whole table,
and its build folder was lost with the machine; the figures above were read from its bench logs while it
ran. CI would have stopped it at 120 minutes, at 23:35, with ten spec benches and the fault phase left.

### The run of commit f6a6006 on two cores: 115 minutes, and bias_startup timed out

`.ci/run` of commit f6a6006 (the tree of the run of commit e090169 above, with text changes only) ran on a
clean clone with an empty HOME under `taskset -c 0,1` on a machine of 8 cores, alone, from 23:48:47 on
2026-12-23 to 01:43:44 on 2026-12-24: **114 minutes 57 s**, with 13 177 s of user and 416 s of system CPU
(`/usr/bin/time -v`). Its pytest suite passed (711 tests in 18 s). The spec phase took 6372 s and passed 48
of its 52 items; the fault phase caught all four faults in 490 s. The run ended in `SIGNOFF FAIL` with exit
2, because one spec item gave no value: the bias_startup bench at ss had not finished after its 30 minutes.
Its log holds only its first line: it waited that long for a core slot behind the loops and the other
benches, and signoff stopped it before its one run (about 4 s of ngspice CPU at each corner) began. Every other bench that CI runs had CI's
own 120 minutes as its time-out since attempt 6, and bias_startup had been left at 30. It now has 120 too
(`signoff/durix.toml`). The three other failed items are the rows in `signoff/pending`
(band_overlap_rc_low 14.14 %, temperature_span 98.58 °C at tt, supply_pushing 1.70 MHz/mV at ff), the same
figures as the run on eight cores.

| Bench, corner | CPU time (s) |
|---|---|
| loop tt, kit and doubled wire load | 1537, 1583 |
| cycles tt, ss, ff | 916, 952, 800 |
| hold_restart ss | 780 |
| divider tt, ss, ff | 393, 404, 386 |
| model tt, ss, ff, ss at -40 °C | 117, 150, 326, 244 |
| phases tt, ss, ff | 305, 307, 344 |
| oscillator tt, ss, ff | 34, 38, 40 |
| oscillator ss at -40 °C, ss with R and C at -20 %, ff with R and C at +20 % | 304, 228, 319 |
| drift tt, ss, ff | 261, 276, 269 |
| noise ss | 228 |
| pfd tt, ss, ff | 65, 68, 65 |
| pump tt, ss, ff | 32, 31, 32 |
| prescaler tt, ss, ff, then each with doubled wire load | 29, 28, 28, 30, 76, 28 |
| bias_startup tt, ss, ff | 6, not run, 6 |
| flow | 518 |
| logic | 6 |
| spec phase | 12 589 |
| fault phase (flow 634, prescaler 153, pump 94, logic 6) | 887 |
| whole run, benches | 13 476 s = 225 CPU-minutes |

The longest bench was the loop with doubled wire load, 1583 s (26 CPU-minutes). This machine ran the same
loop deck in 1537 s on two cores, where the machine of the run of commit e090169 took 2173 s on two cores
and 2320 s on eight: it gives these decks about 0.7 times that machine's CPU, so the 313 CPU-minutes of that
run and the 225 of this one are the same work on two machines. The shared runs fell to other benches than
on eight cores (the model at ff read none of the cycles bench's runs, the oscillator at tt, ss and ff read
the 48-point band runs), which moves CPU between rows of the table but not its sum.

Against the aims: 225 CPU-minutes is over the 220, and 115 minutes over the 110, though under CI's 120. On
two cores the spec phase is the CPU of its benches over two: the loops held both cores for their first 26
minutes with the flow beside them, and from then until 106 minutes both cores ran the other benches in
turn, with none idle. The two aims are 5 CPU-minutes and 5 minutes away on this machine, and nothing of the
run's order is left to cut: only the transistor runs' CPU is (the loops and cycles are 47 % of it).
`case.bench_time` stays open with this run as the best on two cores.

### The run of commit 4548e5e on two cores: green, in 121 minutes

`.ci/run` of commit 4548e5e (the tree above with bias_startup's time-out at 120 minutes) ran on a clean clone
with an empty HOME under `taskset -c 0,1` on the same machine, alone, from 01:48:07 to 03:49:30 on
2026-12-24: **121 minutes 23 s**, with 13 847 s of user and 467 s of system CPU. Its pytest suite passed (711
tests in 20 s). The spec phase passed 49 of its 52 items in 6690 s, the three failed items being the rows in
`signoff/pending` (the same figures as above), and bias_ready read 59.5 ns at ss. The fault phase caught all
four faults in 565 s. The run printed `SIGNOFF OPEN durix (not signed off)` and exited 0: green, but a
minute and 23 s over CI's 120 minutes, so on a machine of two cores CI would have stopped it.

| Bench, corner | CPU time (s) |
|---|---|
| loop tt, kit and doubled wire load | 1732, 1762 |
| cycles tt, ss, ff | 761, 763, 840 |
| hold_restart ss | 795 |
| divider tt, ss, ff | 376, 374, 407 |
| model tt, ss, ff, ss at -40 °C | 327, 256, 112, 539 |
| phases tt, ss, ff | 280, 288, 336 |
| oscillator tt, ss, ff | 48, 187, 204 |
| oscillator ss at -40 °C, ss with R and C at -20 %, ff with R and C at +20 % | 65, 208, 322 |
| drift tt, ss, ff | 254, 273, 270 |
| noise ss | 255 |
| pfd tt, ss, ff | 73, 76, 77 |
| pump tt, ss, ff | 41, 34, 40 |
| prescaler tt, ss, ff, then each with doubled wire load | 33, 38, 29, 29, 85, 35 |
| bias_startup tt, ss, ff | 5, 7, 7 |
| flow | 536 |
| logic | 7 |
| spec phase | 13 184 |
| fault phase (flow 739, prescaler 170, pump 96, logic 6) | 1 011 |
| whole run, benches | 14 195 s = 237 CPU-minutes |

The same decks took 5 % more CPU than in the run of commit f6a6006 two hours before on the same machine
(the loops 1732 and 1762 s against 1537 and 1583 s, the flow in the fault phase 739 against 634 s), and the
shared runs fell to other benches (the model at ss and -40 °C ran the band runs that the oscillator there
read, where in the run before the oscillator ran them). The longest bench was the loop with doubled wire
load, 1762 s (29 CPU-minutes). The two runs of the same decks on one machine, 225 and 237 CPU-minutes and
115 and 121 minutes on two cores, show that the sign-off sits at CI's limit on two cores: it needs about
10 % less CPU to finish inside 110 minutes on a machine like this one. `case.bench_time` stays open.

## Attempt 7: no shared runs, one characterisation a corner

The run store of attempt 6 broke the sign-off's rule that benches share no results, so it was taken out of
`durix/sim.py`, and every bench now runs every deck that its figures come from. To keep the CPU that the
store saved, the oscillator, model and cycles benches at tt, ss and ff became one bench, `characterise`
(`benches/characterise.py`). It measures the bands (one 48-point run), the pump, the PFD, the divider and
its fmax once, reports the ring's range, overlap and supply pushing from that band run, fits the model,
starts the three closed-loop model runs and, beside them, runs the model's settling run and the transistor
cycles. The oscillator bench (bands, range and the ring's start from a supply ramp) and the model bench
(blocks and model) are the same script without the cycles, and run only at the points of their rows: ss at
-40 °C, ss with R and C at -20 % and ff with R and C at +20 % for the oscillator, ss at -40 °C for the model.
At ss and -40 °C both run the 48-point band run, since each needs it and they share nothing. The faults are
unchanged but for the V-to-I legs fault, which is aimed at the model bench's row at ss and -40 °C.

| Bench at one corner | CPU time (s), signoff sim beside other runs on 8 cores |
|---|---|
| characterise tt, ss, ff | 1436, 1399, 1446 |
| oscillator ss at -40 °C, with pushing and start-up | 439 to 453 |
| model ss at -40 °C | 639 |
| loop tt | 1913 |

These were signoff sim runs on the trees of commits 47856cc and e8e077f. The characterise bench costs about
1450 s a corner against 1058 to 1113 s for the cycles bench alone in the CI run of commit 667d6bc, where the
model and oscillator benches at the same corners read the cycles bench's runs. Every figure that it gives
is the same as the separate benches gave within a tenth of its margin (loop gain at tt 665.735 MHz, relock
302.53, 426.46 and 193.55 ns, agreement 0.80, 9.26 and 1.18 %).

### The run of commit fc9d735 on two cores: stopped by the benches' time-outs

`.ci/run` of commit fc9d735 ran on a clean clone with an empty HOME under `taskset -c 0,1`, alone, from
17:02 to 19:13 on 2026-12-24 (131 minutes, more than CI's 120). Its pytest suite passed (747 tests). The
spec phase ended at its benches' 120-minute time-outs with characterise at tt, ss and ff, phases at tt, ss
and ff, noise at ss, pump at tt, flow and logic unfinished: every bench starts at once, so a bench's
time-out runs while it waits for a core slot behind the two loops and the other benches. The fault phase
caught three of its four faults; the fourth, the pump fault, counted as not caught because pump_current had
no figure at tt. The run printed `SIGNOFF FAIL` and exited 2.

| Bench, corner (finished runs only) | CPU time (s) |
|---|---|
| loop tt, kit and doubled wire load | 2269, 2394 |
| hold_restart ss | 985 |
| divider tt, ss, ff | 425, 404, 474 |
| model ss at -40 °C | 674 |
| oscillator ss at -40 °C, ss with R and C at -20 %, ff with R and C at +20 % | 423, 210, 408 |
| drift tt, ss, ff | 265, 342, 325 |
| pfd tt, ss, ff | 100, 88, 91 |
| pump ss, ff | 35, 44 |
| prescaler tt, ss, ff, then each with doubled wire load | 33, 48, 46, 44, 97, 42 |
| bias_startup tt, ss, ff | 10, 8, 12 |
| faults: prescaler tt, ss, ff; pump tt, ss, ff | 64, 61, 58; 91, 35, 42 |
| finished runs | 10 647 s = 177 CPU-minutes |

The machine gave the loop deck 2269 s where the two-core run of commit 4548e5e took 1732 s of the same
deck, 1.31 times as much, and the whole run of 237 CPU-minutes there would take about 310 here, 155 minutes
on two cores. With the unfinished benches at about their eight-core CPU (below), this run would have
needed about 270 CPU-minutes. The sign-off does not fit two cores of this machine, and `case.bench_time`
stays open with this run and its table. What is left to cut is the transistor runs (the two loops and the
three corners' cycles take about 45 % of the CPU): a cycles run shorter than eight locked cycles plus ten
after the step, or a loop run that starts nearer lock, would change rows' figures and were not tried here.

### The run of commit 5b286f5 on eight cores

`.ci/run` of commit 5b286f5 (the tree above with comment and README changes) ran on a clean clone with an
empty HOME on all 8 cores of the same machine, alone, from 19:21 to 20:06 on 2026-12-24: **45 minutes
22 s**. Its pytest suite passed (747 tests). The spec phase passed 49 of its 53 items in 2294 s, the four
failed items being rows in `signoff/pending` (band_overlap_rc_low, temperature_span, supply_pushing and
pump_icp_spread), and the fault phase caught all four faults in 400 s. The run printed `SIGNOFF OPEN durix
(not signed off)` and exited 0, and it left no `build/shared_runs`.

| Bench, corner | CPU time (s) |
|---|---|
| loop tt, kit and doubled wire load | 2011, 2023 |
| characterise tt, ss, ff | 1253, 1245, 1266 |
| hold_restart ss | 1033 |
| divider tt, ss, ff | 363, 390, 454 |
| model ss at -40 °C | 561 |
| oscillator ss at -40 °C, ss with R and C at -20 %, ff with R and C at +20 % | 371, 238, 417 |
| phases tt, ss, ff | 341, 332, 360 |
| drift tt, ss, ff | 310, 319, 334 |
| noise ss | 315 |
| pfd tt, ss, ff | 85, 78, 81 |
| pump tt, ss, ff | 78, 40, 43 |
| prescaler tt, ss, ff, then each with doubled wire load | 35, 37, 35, 34, 90, 33 |
| bias_startup tt, ss, ff | 6, 11, 8 |
| flow | 653 |
| logic | 7 |
| spec phase | 15 286 |
| fault phase (flow 796, prescaler 163, pump 147, logic about 6) | 1 112 |
| whole run, benches | 16 398 s = 273 CPU-minutes |

The longest bench was the loop with doubled wire load, 2023 s (34 CPU-minutes). The sum is 273 CPU-minutes
against the 220 that two cores allow, where the CI run of commit 667d6bc with shared runs took 253 on a
machine of the same kind. The characterise benches take 3764 s where the cycles, model and oscillator
benches at tt, ss and ff took 3984 s there (cycles 1113, 1058 and 1104 s, model 216, 228 and 97 s,
oscillator 50, 57 and 61 s), so the merge saves CPU on its own. The rest of the rise comes from the decks
that benches no longer read from the store, since the oscillator and model benches at ss and -40 °C each
run the band run and the phases, noise and loop benches each run their own preset, and from the machine,
which varied through the day (the loop deck took 1913 s in a signoff sim beside a few other runs, 2011 s
here and 2269 s on two cores).

### The run of commit abafdf6 on eight cores

`.ci/run` of commit abafdf6 (the V-to-I's transmission-gate legs, the pump unit drawn with less of the PTAT
core, the new bandwidth bench at ff and 125 °C, and the loop settling for 260 ns) ran on a clean clone with
an empty HOME on all 8 cores of the same machine, alone, from 08:40 to 09:21 on 2026-12-25: **40 minutes
42 s**. Its pytest suite passed (758 tests). The spec phase passed 52 of its 56 items in 2035 s, the four
failed items being rows in `signoff/pending` (band_overlap_rc_low, temperature_span, supply_pushing and
pump_icp_spread), and the fault phase caught all four faults in 371 s. The run printed `SIGNOFF OPEN durix
(not signed off)` and exited 0. The CPU times are those that each bench printed.

| Bench, corner | CPU time (s) |
|---|---|
| loop tt, kit and doubled wire load | 1953, 2000 |
| characterise tt, ss, ff | 1234, 1238, 1250 |
| hold_restart ss | 783 |
| model ss at -40 °C | 632 |
| divider tt, ss, ff | 353, 341, 347 |
| phases tt, ss, ff | 323, 308, 338 |
| oscillator ss at -40 °C, ss with R and C at -20 %, ff with R and C at +20 % | 307, 186, 319 |
| bandwidth ff at 125 °C | 296 |
| drift tt, ss, ff | 246, 273, 256 |
| noise ss | 261 |
| pfd tt, ss, ff | 60, 60, 60 |
| pump tt, ss, ff | 66, 27, 33 |
| prescaler tt, ss, ff, then each with doubled wire load | 27, 27, 27, 26, 72, 26 |
| bias_startup tt, ss, ff | 7, 7, 7 |
| flow | 529 |
| logic | 6 |
| spec phase | 14 311 |
| fault phase (flow 745, prescaler 144, pump 129, logic 7) | 1 025 |
| whole run, benches | 15 336 s = 256 CPU-minutes |

The longest bench was the loop with doubled wire load, 2000 s (33 CPU-minutes). Against the run of commit
5b286f5 the new bandwidth bench adds 296 s and the loops settle for 260 ns instead of 230 ns, yet the
loop at tt took 1953 s against 2011 s there, and most other benches less too, so the machine gave the same
decks less CPU than on 2026-12-24. The sum of 256 CPU-minutes is
still over the 220 that two cores allow, so `case.bench_time` stays open; this tree was not run on two
cores.

### The run of commit 827c4c4 on eight cores

`.ci/run` of commit 827c4c4 (the tree above with the logic bench's band table and pump unit retaken, and
documents) ran on a clean clone with an empty HOME on all 8 cores of the same machine, alone, from 09:30 to
10:16 on 2026-12-25: **46 minutes 8 s**, exit 0, `SIGNOFF OPEN`. Its 758 tests passed, the spec phase
passed 52 of its 56 items in 2298 s with the same four pending rows, and the fault phase caught all four
faults in 444 s. Every row's figure at every corner was the same as in the run of commit abafdf6. The
benches took 16 222 s in the spec phase and 1 266 s in the fault phase (flow 871, prescaler 190, pump 195,
logic 9), 17 488 s = 291 CPU-minutes in all, about 14 % more than the same decks took an hour before: the
loop at tt 2251 s against 1953 s, with doubled wire load 2292 s against 2000 s, characterise 1334, 1354
and 1434 s, hold_restart 878 s, model at ss and -40 °C 691 s, bandwidth 336 s. The longest bench was the
loop with doubled wire load, 2292 s (38 CPU-minutes).
