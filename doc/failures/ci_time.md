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
