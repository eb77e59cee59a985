# Temperature drift after calibration

The band search picks the ring's band once, and afterwards the loop moves only VTUNE, inside the control
window of VMID +-0.13 V. When the chip's temperature drifts after calibration, the ring's frequency in that
band moves with it, and the loop holds lock only while the target stays inside the band's window. The
`drift` bench measures how far the temperature can move before that happens. Its figures come from the
schematic of the bias, V-to-I, ring, band banks, taps and loaded phase buffers, in the tuning fixture of the
oscillator bench.

## What is measured

At each corner the bench keeps the corner's process, supply, rscale and cscale, and runs every transient
at one of three temperatures of its own: -40, 42.5 and 125 °C. The corner's temperature is not used.
For each target (3.0, 4.0 and 4.5 GHz) and each calibration temperature (-40 and 125 °C, the ends of the
specified range) it takes:

| Quantity | Definition |
|---|---|
| Band | The band whose frequency at VMID is nearest the target at the calibration temperature, the lower one on a tie, as the search's last step keeps it |
| Held range | The range of temperatures within -40 to 125 °C, containing the calibration temperature, over which the band's frequency at VMID - 0.13 V is at or below the target and its frequency at VMID + 0.13 V at or above it |
| Span | The width of the held range in °C, or 0 when the band misses the target at the calibration temperature itself |

`temperature_span_c` is the smallest of the six spans, and the row `temperature_span` asks for the whole
165 °C at every corner. Between the three temperatures each window end is taken as quadratic in
temperature, through its three measured points.

## How the bench works

1. The 16 band centres are simulated at -40 °C and at 125 °C, one transient at each, and the band for
   every target and calibration temperature is picked from them.
2. Only the bands picked are measured further: both window ends at all three temperatures, and the
   centre at 42.5 °C, again one transient at each temperature.
3. The bench prints each band's three frequencies at each temperature, writes them to `drift.csv` in its
   run folder, and prints the held range and span of every target and calibration temperature.

Two transients run side by side. A window too short for two PH0 edges, which a band far below the
guessed tuning curve can give, is measured again over more periods, as in the model bench. The maximum
step is 2 ps, as in the oscillator bench, and `DURIX_DRIFT_STEP` sets another.

## Running at another temperature

The tuning deck sets its temperature with a second `.temp` card after the corner's header, which
ngspice 45 takes in place of the header's. A `.options temp=` line after the header is dropped without a
warning, and the run stays at the header's temperature, so it must not be used for this. A one-transistor
deck showed both: the current of an `nmos_lvt` of two fins at 0.7 V gate and drain was 86.68 uA with the
header's `.temp 25`, 91.61 uA with `.temp -40` in the header, 91.61 uA with the header at 25 °C and a
later `.temp -40`, and 86.68 uA with a later `.options temp=-40` instead. The bench's band centres at tt
and -40 °C also equal those of the model bench run with `--at temp=-40` (3.295 GHz in band 8 and
3.987 GHz in band 11).

Every tuning run at a temperature of its own reads ngspice's `Doing analysis at TEMP` line from its log
and fails unless the temperature is the one asked for.

Run the bench with:

```
make drift CORNER=ss
```

## Results

The V-to-I's fixed starving current copies a 0.4 mA reference whose current falls slightly with
temperature, so the ring's band centres fall by about 8 % from -40 to 125 °C (band 7 at tt: 3.858, 3.679
and 3.548 GHz at VMID at -40, 42.5 and 125 °C), against a rise of 20 % with the earlier VMID branch. The
window reaches about 0.4 GHz either side of the centre, so a band picked at -40 °C for the top of its
window loses the target first.

| Corner | Span | Smallest case | Bench CPU time |
|---|---|---|---|
| tt | 98.55 °C | 4.0 GHz, band 7 picked at -40 °C, held to 58.6 °C | 281 s |
| ss | 122.37 °C | 4.5 GHz, band 12 picked at -40 °C, held to 82.4 °C | 260 s |
| ff | 114.98 °C | 4.5 GHz, band 5 picked at -40 °C, held to 75.0 °C | 273 s |

| Target | Calibrated at | Band, tt | Span, tt | Band, ss | Span, ss | Band, ff | Span, ff |
|---|---|---|---|---|---|---|---|
| 3.0 GHz | -40 °C | 4 | 165.0 °C | 7 | 165.0 °C | 1 | 165.0 °C |
| 4.0 GHz | -40 °C | 7 | 98.6 °C | 11 | 165.0 °C | 4 | 165.0 °C |
| 4.5 GHz | -40 °C | 9 | 132.6 °C | 12 | 122.4 °C | 5 | 115.0 °C |
| 3.0 GHz | 125 °C | 5 | 165.0 °C | 8 | 165.0 °C | 2 | 165.0 °C |
| 4.0 GHz | 125 °C | 9 | 158.9 °C | 12 | 150.2 °C | 5 | 165.0 °C |
| 4.5 GHz | 125 °C | 11 | 153.5 °C | 14 | 130.3 °C | 7 | 164.8 °C |

The runs are the drift bench at tt and ss on the tree of commit d25c06f and at ff on that of commit
7281679 with the same tuning deck (schematic). The V-to-I's reference filter is in these cells, and its
bypass is closed in the tuning runs, so the spans match those before it to 0.03 °C. The row is missed at
every corner and stands in `signoff/pending`; the first figures, on the VMID branch, were 55.4 °C at tt
and 66.2 °C at ss (`doc/attempts`).
