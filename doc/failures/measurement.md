# Measurement failures

Each note below is a figure that measured something other than its row, with the cause and the fix. The
tests named are in `tests/`.

## Lock read against its own mean

The lock figures of the loop and cycles benches were the largest deviation of the last 16 phase errors from
their mean. A transistor loop still in the tail of the filter's zero, with errors from -17.6 to -9.1 ps over
the hold window, read 4.27 ps against 5. Both figures are now the largest absolute error over the window,
the static offset included and printed apart. `test_measure.py` holds a tail from -12.6 to -7.1 ps, which
must fail, and 2 ps of offset with 1 ps of ripple, which must pass.

## Relock timed against a window's own mean

The model bench took the relock as the first of 32 errors within 4 ps of their own mean, so a wake that
settled onto a phase 10 ps off read as relocked. The relock now ends where the absolute error last exceeds
5 ps, with at least 16 reference edges after it in the window. `test_model.py` holds a wake that settles
10 ps off and drifts by under 4 ps a window, which must not count.

## Prescaler ratio as a mean

The prescaler bench read the mean count of input edges per output period, so a /3 that alternated 2 and 4
read 3.000. Each ratio is now the mode's own only when every output period holds it, and otherwise the
count farthest from it. `test_measure.py` holds periods of 2, 4, 2, 4, which must fail /3.

## Routing violations without opens

The flow bench counted DRC markers and antenna nets. A net left unrouted or open in the final database
would have passed. `flow/connectivity.tcl` now checks every signal net of the routed database for wiring and
for pins that the wiring does not join, and both counts join the violations. `test_flow.py` reads a clean
report and one with known faults.

## Loop started close to lock

With its reference timed from the second FB edge alone, the loop bench with a 30 ps lead started 1.9 ps off
at tt, because the ring still ran fast from the supply ramp's kick on VTUNE, and its settling said nothing
about a phase step. The reference is now timed from the first FB period, and the bench fails if the loop
starts less than 30 ps off (`doc/bringup.md`).

## Loop start placed at REFCLK

The loop bench placed REFCLK 36 ps ahead of the third FB edge but read the phase error at the PFD, after
the reference buffer. Once the flat reference stopped the ring drifting in its first FB period, the loop
started 25.8 ps off (24.9 ps with doubled wire load), under the bench's 30 ps floor, and gave no figure
(CI run of commit f34ee04). The bench now measures REF's path at the corner and places REFCLK earlier by
its delay, and the start circuit takes out its own bridge delay. `test_reference_start.py` places REF
behind a 12 ps stand-in path, which must land within 2 ps of the asked lead.
