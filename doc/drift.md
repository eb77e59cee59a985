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

| Corner | Span | Smallest case | Bench CPU time |
|---|---|---|---|
| tt | 55.4 °C | 3.0 GHz, band 4 picked at 125 °C, held from 69.6 °C up | 491 s |
| ss | 66.2 °C | 3.0 GHz, band 8 picked at 125 °C, held from 58.8 °C up | 567 s |

The ring runs faster hot on the present cells, because the starving current follows absolute
temperature: at tt, band 8 is 3.295 GHz at VMID at -40 °C, 3.595 GHz at 42.5 °C and 3.953 GHz at
125 °C, a rise of 20 %, while the window reaches about 0.5 GHz either side of the centre. At ss, band 12
rises from 3.118 to 3.892 GHz. A starving current flat in temperature is the intended fix.

| Target | Calibrated at | Band, tt | Held, tt | Span, tt | Band, ss | Held, ss | Span, ss |
|---|---|---|---|---|---|---|---|
| 3.0 GHz | -40 °C | 7 | -40.0 to 48.1 °C | 88.1 °C | 11 | -40.0 to 73.7 °C | 113.7 °C |
| 4.0 GHz | -40 °C | 11 | -40.0 to 67.9 °C | 107.9 °C | 15 | -40.0 to 90.6 °C | 130.6 °C |
| 4.5 GHz | -40 °C | 13 | -40.0 to 78.0 °C | 118.0 °C | 15 | -40.0 to 125.0 °C | 165.0 °C |
| 3.0 GHz | 125 °C | 4 | 69.6 to 125.0 °C | 55.4 °C | 8 | 58.8 to 125.0 °C | 66.2 °C |
| 4.0 GHz | 125 °C | 8 | 35.0 to 125.0 °C | 90.0 °C | 12 | 54.4 to 125.0 °C | 70.6 °C |
| 4.5 GHz | 125 °C | 10 | 21.7 to 125.0 °C | 103.3 °C | 14 | 44.9 to 125.0 °C | 80.1 °C |

At ss and -40 °C the top band, band 15, is centred at 3.810 GHz, so both 4.0 and 4.5 GHz take it, and its
window reaches 4.513 GHz, just over 4.5 GHz.
