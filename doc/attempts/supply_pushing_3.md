# Supply pushing, attempt 3: the reference in saturation, at 0.4 mA

## Change

The reference's follower M12 became an SLVT device, which drops less and keeps the mirror device M14 in
saturation at ss and -40 °C (0.56 % of IVTOI for 10 mV of supply there, against 2.90 %). For its noise the
reference then went to 0.4 mA with 2048-fin devices and feeds the V-to-I's fixed branch about twice
directly (doc/failures/bias_pump.md). Nothing else on the supply path changed.

## Runs

| Bench, point | `pushing_mhz_per_mv` | Run |
|---|---|---|
| oscillator, ss | +1.36 MHz/mV | `signoff sim` on the tree of commit c4755a5 |
| oscillator, ff | +1.70 MHz/mV | same |

The runs are schematic. Scratch operating points at VDD and VDD + 10 mV with the SLVT follower, before the
reference went to 0.4 mA, moved the reference's own current by 0.30 to 0.56 %, IVTOI by 0.56 to 0.87 %
and the V-to-I's fixed current by 0.76 to 1.09 % (tt, ss, ss at -40 °C and ff), so the reference and the
drains of its output devices, which follow the supply, share the rest; those points were not repeated
at 0.4 mA. The row is still missed after three recorded attempts and stands in `signoff/pending` with
these figures. A cascode on the output devices, or a small current taken from VBN that rises with the
supply, are the next steps; neither was tried.
