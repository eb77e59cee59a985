# Crossings of the corners

The three sign-off corners pair slow devices with a hot chip and a low supply (ss), fast devices with a
cold chip and a high supply (ff), and move the resistors and capacitors with the process. The
specification's ranges (supply 0.7 V ± 5 %, -40 to 125 °C, passives ± 20 %) also allow the crossings
below. Hot is slow on this kit, but the beta multiplier's current goes as T/R, so a cold chip starves the
ring and the pump, and R and C that move against the devices change the loop gain in ways that the
corners never show. Each block's shortest bench is run once at every crossing, outside CI.

| Crossing | Process | Temperature | Supply | rscale, cscale | `signoff sim` options |
|---|---|---|---|---|---|
| A | ss | -40 °C | 0.665 V | 1.2 | `--corner ss --at temp=-40` |
| B | ff | 125 °C | 0.665 V | 0.8 | `--corner ff --at temp=125 --at vdd=0.665` |
| C | ss | 125 °C | 0.665 V | 0.8 | `--corner ss --at rscale=0.8 --at cscale=0.8` |
| D | ff | -40 °C | 0.735 V | 1.2 | `--corner ff --at rscale=1.2 --at cscale=1.2` |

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
