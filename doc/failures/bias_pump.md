# Bias and charge pump failures

The bias is a beta multiplier in weak inversion with a start-up branch, and the charge pump steers binary-weighted current legs into VCTRL or into a dummy node that a two-stage follower holds at VCTRL. A replica branch with its own amplifier sets the up legs' gate voltage so that up and down currents match at whatever voltage VCTRL sits. Each note below gives the symptom, the cause, the fix and the run that showed it. Every run is a schematic simulation.

## Bias start-up branch stayed on at ff

The start-up node sat at 0.28 V at ff instead of near 0 V, and IPUMP read 1.69 uA against 1.49 uA expected. The pull-up M5 had its gate at VSS, and at -40 C it outran the 4-fin detector M6, so M7 stayed partly on and added current into the core. M5 is now gated by vbn, so it weakens once the core conducts, and M6 has 8 fins. The start node now rests at 2 mV or less at every corner. The fault showed in a scratch start-up transient of the bias alone at ff (VDD ramp of 20 ns from 0 V).

## Diode-connected device placed first broke the netlist

With M1 (gate and drain both on vbn) first in bias.sch, tools/netlist.py wrote two `Cwire_vbn` capacitors and ngspice stopped with "device already exists". The netlister collected the nets of one device line before it checked for repeats. It now loads each net once, and the netlists of bias and charge_pump carry one wire capacitor for each local net. The first scratch run of the bias at tt showed it.

## Dummy follower could not absorb the up current

With the down current steered onto VCTRL, the up current flows into the dummy node, and the follower's 20 uA output sink could not take 25 uA at code 16. The dummy node rose to 0.58 V at tt with VCTRL at 0.35 V. The sink M22 now carries 40 uA (64 fins from the 5 uA tail reference), M21 has 32 fins and the first-stage loads 2 fins, so the output stage is balanced at 40 uA. A scratch DC sweep of the pump at tt with DN held high showed the failure.

## Code 12 mismatch at ss with 8-fin switches

At ss with code 12, up and down differed by 1.5 % at VMID + 0.13 V. The up legs had only 0.14 V across them there, where the current is steep against drain voltage, and the 8-fin switches dropped a different voltage at code 12 than the replica switch did at its code 16 density. The steering switches now have 16 fins and the replica switches 2 fins, which leaves more headroom and brings the worst case to 0.41 %. The pump bench at ss, rerun with CODE set to 12 and 18, showed it.

## Pump current 6 % high at code 16

The first pump gave 25.4 uA at code 16 at tt against 24 uA. The legs sit at VCTRL, about 0.1 V more drain voltage than the diode that sets their gate, and gained 4.6 % from it, while the bias delivered 1.1 % more than 1.5 uA. M2 now feeds 7.5 uA into a 21-fin diode M3 against 4 fins a unit, and R1 in the bias is 26.2 kohm. The pump bench at tt now reads 24.18 uA at code 16 and IPUMP 1.503 uA.

## Leakage sweep did not converge at ss and -40 C

The tri-stated DC sweep stopped with "Transient op failed, timestep too small" (trouble at xbias.vbp) at the ss process and -40 C, although the transients at the same point converged. The default limit of 100 DC iterations was too low for the bias loop together with the replica loop. The bench decks now set `itl1=500`. The pump bench at ss with `--at temp=-40` showed the failure.

## Operating point of the pump bench at ff with code 15

With code 15 at ff the pump bench stopped at VCTRL = VMID - 0.13 V with "singular matrix" on a device's thermal node, met during dynamic gmin stepping, although the stepping then completed. The deck now sets the nodes that follow VCTRL (the dummy node, the replica node and the two compensation nodes) to VCTRL with `.nodeset`, so the operating point converges without gmin stepping. The pump bench at ff with codes 12, 15, 16 and 18 showed the failure.

## Loop gain spread over corners

The loop gain goes as Icp x R1 x Kvco, and the plan holds that product within ±15 % of typical at every corner and crossing. The pump unit comes from the beta multiplier, whose current goes as T/R, so Icp x R1 at code 16 goes as absolute temperature. It was expected that the pump's reference alone would have to flatten this, with Kvco nearly constant. The measured Kvco is far from constant, and it moves with the process corner as much as with temperature, so the product misses the ±15 % at every corner but typical.

| Condition | Icp x R1, code 16 | Kvco near 4 GHz | Product against typical |
|---|---|---|---|
| tt | 241.8 mV | 3.60 GHz/V | 0 % |
| ss | 333.4 mV | 1.99 GHz/V | -24 % |
| ff | 192.6 mV | 6.28 GHz/V | +39 % |
| ss, -40 C | 181 mV | 4.07 GHz/V | -15 % |
| ff, 125 C, 0.665 V | 330 mV | 3.23 GHz/V | +22 % |
| ss, R and C -20 % | 347 mV | 2.06 GHz/V | -18 % |
| ff, R and C +20 % | 179 mV | 4.03 GHz/V | -17 % |

Icp x R1 at tt, ss and ff is the pump bench's icp_r1_mv (schematic). At the crossings it is 16 times the bias's unit current from a scratch .op of the bias into the pump's input diode, times R1 (schematic), because the pump bench was not run there; at tt that estimate reads 240.5 mV against the bench's 241.8 mV. Kvco at tt, ss and ff is the oscillator bench's kvco_ghz_per_v (schematic, ring cells as committed with the ring). Kvco at the crossings comes from scratch runs of `durix.tuning.curves` at each crossing, which take Kvco the way the oscillator bench does, in the band centred nearest 4.0 GHz at VMID ± 0.13 V (schematic).

The ring's tuning gain spans 1.99 to 6.28 GHz/V over the three corners, a ratio of 3.2. At 125 C and 0.665 V, ss devices give 1.99 GHz/V and ff devices 3.23 GHz/V, so a reference that follows only temperature, supply and the passive spread cannot serve both. Each candidate reference measured here changed its Icp x R1 by 12 % or less between those two conditions: the beta multiplier, a weak-inversion RVT device on the multiplier's gate (which rises faster with temperature), and SLVT and LVT followers of VMID into a resistor (which follow the V-to-I's own VMID branch), each from a scratch .op at all seven conditions. A minimax search over non-negative mixes of the first three found none better than ±32 % in the worst case, against ±38 % for the beta multiplier alone. The pump's reference is therefore left unchanged. The spread must be taken out where it arises, in the ring's tuning gain, or by a pump code that the controller sets from a Kvco measured during calibration. Until then the row that holds the product stays open.

The spread was then taken out in the V-to-I, whose tuning current is now the same in every band that the loop uses at 4.0 GHz, so that Kvco at the lock point follows frequency and not the band that the search picks. `doc/failures/oscillator.md` ("Loop gain followed the band search") has the analysis and the figures. The pump's reference is unchanged.

## Ring centre moved three bands over temperature

At ss the ring locked 4.0 GHz in band 12 at 125 °C and needed band 15 at -40 °C, where band 15 reached
4.5 GHz only at the top of its window, so N = 18 ended in cal_fail. The V-to-I's fixed starving current
was a copy of the VMID branch, (VMID - Vgs) over 208 ohm, and the offset that its legs cancel came from
the beta multiplier, whose current follows absolute temperature. A bias and V-to-I operating point over
temperature at ss gave 754 µA into VBN at -40 °C and 1140 µA at 125 °C in band 15 (scratch runs on the
cells of commit 08156c3). The same runs with the fixed branch replaced by an ideal current showed that
the ring itself, at a fixed current, moves by only 6 % (band 15) to 18 % (band 0) over the range.

The fixed branch now copies IVTOI, about 0.75 mA at tt from a Vgs-over-R reference in the bias (M11 to M15,
R4) whose current falls slightly with temperature, with 16 fins of the core's PTAT current added to start
it. The ring's band centres then move by a few percent over the range instead of 22 % (doc/drift.md gives
the runs), and the fixed branch no longer follows VDD/2, which also cut supply pushing
(`doc/attempts`).

## Reference follower in triode at ss and -40 °C

The first Vgs-over-R reference used an LVT follower of 16 fins (M12), which put M11's drain 0.59 V above
VSS at ss and -40 °C with a 0.665 V supply and left the mirror device M14 in triode. Its current then moved
2.6 % for 10 mV of supply there, against 0.6 % at tt. An SLVT follower of 32 fins drops 0.08 V less and
holds M14 in saturation at every corner (0.56 % for 10 mV at ss and -40 °C). Scratch operating points at
VDD and VDD + 10 mV showed both.

## Reference nodes ran to NaN at ss and -40 °C

The bias_startup bench stopped at 1.8 ns with "Timestep too small" at xbias.vbp, with the new reference.
Newton overshot the reference's internal nodes, which carried only their wire load, to NaN, and ngspice
names the first NaN node it meets, which is vbp. The old bias in the same deck ran through. C2 and C3 (50 fF
on M11's drain and the mirror gate) make the deck converge at ss and -40 °C and cost 15 ns of start-up.

## Dummy loads ran Newton to NaN at 2 and 5 ps

Ring runs with the new bias stopped with "Timestep too small" at xbias.vbp, with the bias static, at a
2 ps maximum step, and the loop bench's preset had stopped the same way at 5 ps. With ngspice's debug
output every retry reported "node xbias.vbp is nan". Tracing the Newton iterates showed the free outputs
of the dummy clock loads (the inverters on tap1 to tap7 in `ring.sp` and on CK in the oscillator
fixtures), which carried almost no capacitance, swinging to thousands of volts and then to NaN, after
which every smaller step started from NaN. Each dummy load's output now drives 1 fF, the gate of the
stage it stands for, on top of its wire load. Gates alone, with drain and source on their own rail, also
converged, but the model bench's operating point then stopped on a singular matrix at the dummy device's
internal drain node. With the 1 fF loads the scratch ring runs converged at 2 and 5 ps with the bias
currents unchanged and the ring frequency within 0.2 %.

## Reference noise through a 125:1 mirror

The first flat reference ran at 7 µA with 32-fin devices, and the V-to-I mirrored IVTOI (11 µA) 125
times into the ring's fixed current through 10 kohm and 1 pF. The noise bench at ss then read 17.8 ps of
jitter, 16.0 ps of it from the bias through the V-to-I, against 4.37 ps with the VMID branch (signoff sim
of the noise bench at ss on the cells of commit 1f09796, estimate). Weak-inversion devices at a few
microamperes carry a relative current noise near the root of 2q/I, and the mirror passes it whole to
the ring. A 10 pF filter (1 MHz) cut the noise at the V-to-I's output about fourfold between 2.5 and 10 MHz
(scratch .noise of the bias and V-to-I), but it settled only 0.77 µs after a supply ramp, which needed a
1 µs bias wait and broke every bench that starts its ring from a ramp. The reference now runs at 0.4 mA
with 2048-fin devices and gives IVTOI 0.75 mA directly, so the V-to-I copies it about twice with no filter,
and the start kick is kept at 16 fins, since the core's 4-fin devices were then the largest noise. The
same scratch .noise gave 3.4 nV/sqrt(Hz) at VBN from 2.5 to 10 MHz, against 16.6 and 9.0 nV/sqrt(Hz) before.
