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
