# Supply pushing, attempt 1: the cells before the flat reference

## Design

The V-to-I's fixed starving current was a copy of its VMID branch, (VMID - Vgs) over 208 ohm, with VMID =
VDD/2 from the bias's divider. The tuning branch converts VTUNE - VMID, which the row holds, so only the
fixed branch follows the supply, by half of every mV.

## Runs

| Bench, point | `pushing_mhz_per_mv` | Band, frequency at the corner's VDD |
|---|---|---|
| oscillator, tt | +6.84 MHz/mV | band 10, 4.0 GHz |
| oscillator, tt at -40 °C | +8.50 MHz/mV | |
| oscillator, ss at -40 °C | +9.26 MHz/mV | band 15, 4.0 GHz |

The runs are `signoff sim` of the oscillator bench on commit 45d805e (schematic). Every figure misses the
1.0 MHz/mV of the `supply_pushing` row by a factor of 7 to 9.
