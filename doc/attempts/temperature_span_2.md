# Temperature span, attempt 2: a 7 µA flat reference behind a 125:1 mirror

The fixed branch became 125 times IVTOI, and IVTOI came from a 7 µA Vgs-over-R reference with 2 fins of
the beta multiplier's current added, through 10 kohm and 1 pF. Band 15 at VMID then read 5.20 GHz at
-40 °C and 4.99 GHz at 125 °C at ss (scratch runs at 1 ps), and the drift bench at ss gave the whole
165 °C, with every target held from -40 to 125 °C in the band picked at either end (drift bench at ss on
the tree of commit e210511, schematic). tt and ff were not run. The design was dropped for its noise: the
noise bench at ss read 17.8 ps of jitter, 16.0 ps of it from the bias (doc/failures/bias_pump.md).
