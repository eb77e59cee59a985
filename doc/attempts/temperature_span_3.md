# Temperature span, attempt 3: a 0.4 mA flat reference

The reference now runs at 0.4 mA with 2048-fin devices and feeds the fixed branch about twice directly.
To keep the beta multiplier's noise out, its share in the reference fell from about a third to a small
start current (16 fins), so the reference's own negative slope now shows. The ring's band centres fall
by about 8 % from -40 to 125 °C at tt.

| Corner | `temperature_span_c` | Smallest case |
|---|---|---|
| tt | 98.58 °C | 4.0 GHz in band 7, picked at -40 °C, holds to 58.6 °C |
| ss | 122.4 °C | 4.5 GHz in band 12, picked at -40 °C, holds to 82.4 °C |
| ff | 115.0 °C | 4.5 GHz in band 5, picked at -40 °C, holds to 75.0 °C |

The runs are the drift bench at tt and ff on the tree of commit 9d19d05, and at ss on that of commit c73e94a, which changed no cell (schematic). The row is missed after
three recorded attempts and stands in `signoff/pending`. A PTAT share taken from a larger, quieter core, or
a denser M11 nearer its zero-temperature-coefficient point, would flatten the slope again; neither was
tried.
