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
