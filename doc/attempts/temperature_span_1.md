# Temperature span, attempt 1: the cells before the flat reference

The V-to-I's fixed starving current was a copy of its VMID branch, (VDD/2 - Vgs) over 208 ohm, and the
offset that its legs cancel came from the beta multiplier, whose current follows absolute temperature.
The ring ran about 20 % faster at 125 °C than at -40 °C in every band, against a control window that reaches
about ±0.5 GHz.

| Corner | `temperature_span_c` | Smallest case |
|---|---|---|
| tt | 55.40 °C | 3.0 GHz in band 4, picked at 125 °C, holds from 69.6 °C up |
| ss | 66.23 °C | 3.0 GHz in band 8, picked at 125 °C, holds from 58.8 °C up |

The runs are the drift bench at tt and ss on commit d52cb40 (schematic). ff was not run.
