# Supply pushing, attempt 2: a fixed current from a Vgs-over-R reference

## Change

The fixed branch became a 125:1 mirror (M2 of `vtoi`) of IVTOI, and IVTOI came from a new reference in
the bias: M11 senses its own Vgs across R4, an LVT follower M12 of 16 fins closes the loop, and M13 and M14
mirror the current back onto M11. VMID no longer sets the fixed current, so the supply reaches the ring
only through the reference's own supply sensitivity, the mirrors' drain voltages and the ring itself.

## Runs

Scratch transients of the bias and ring at 1 ps, band 10 at VMID, VDD - 10 mV and + 10 mV:

| Point | Pushing | Frequency |
|---|---|---|
| tt | +2.02 MHz/mV | 4.37 GHz |
| ss | +1.94 MHz/mV | 3.53 GHz |

Operating points at VDD and VDD + 10 mV put the rest of the pushing in the reference: IVTOI moved 0.83 %
for 10 mV at tt and 2.90 % at ss and -40 °C, where M11's drain sat 0.59 V above VSS and left the mirror
device M14 in triode. A 300 nm M9 or 300 nm mirror devices did not help (+1.56 MHz/mV at 2.33 GHz, and
+2.39 MHz/mV at tt). The row is still missed.
