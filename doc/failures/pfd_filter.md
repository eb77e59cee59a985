# Phase detector and loop filter failures

The PFD is built from two static master-slave flip-flops with D tied high. A NOR gate in each latch lets one reset net clear both flip-flops, and that net is driven by a NAND of the external RST and a delayed AND of the two flip-flop outputs. Each output leaves through an isolating inverter, and from there through a pass gate and a 4-fin inverter to UP (or DN), and through two inverters to UPB (or DNB). The loop filter holds R1 with C1, C2, and R3 with C3, and an RVT transmission gate clamps VCTRL to VMID while HOLD is high. Each note below gives the symptom, the cause, the fix and the run that showed it. Every run is a schematic simulation of the pfd bench with a 1 ps maximum step.

## Late pulse cut short near zero phase error

The first PFD gave UP minus DN of 102.5 ps for a 100 ps lag and 22.1 ps for a 20 ps lag at tt, which is a 10.5 % gain error. The later of the two pulses was 3 to 4 ps narrower than the in-phase pulse. The output q of the later flip-flop was still rising when the reset came, because the pass gate of the complement path placed the 4-fin driver's gate on q, and the slave NOR pulled q up through a 2-fin stack. A stronger AND gate made it worse (19 %) because it loaded q further. An isolating inverter now takes q to both output paths, and the slave NOR's PMOS stack has 6 fins. The gain error at a 20 ps offset is now 2.3 % at tt. The pfd bench at tt showed the failure.

## UP and UPB crossed at 20 % of the supply

In the first cut the pass gate sat between q and the UPB driver, and the true path used two inverters. UPB fell ahead of UP rising, and the pair crossed at 20 % of VDD, so both were low for part of every edge. Both paths now start from the isolating inverter, and the pass gate has 1 fin. The pairs cross at 48 to 54 % of VDD at tt, ss and ff. The pfd bench at tt showed the failure.

## Reset pulse spread wider than 30 to 50 ps

With LVT devices the in-phase reset pulse was 27.9 ps at ff and 50.3 ps at ss, a ratio of 1.80. The stacked NAND and NOR gates in the reset loop spread more over corners than an inverter does, and LVT spreads more than SLVT (a 7-stage inverter ring ran 1.61 times slower at ss than at ff with LVT, 1.53 times with SLVT). The PFD is now SLVT throughout, and the two delay inverters have 2 fins at 40 nm. The pulse is 29.2 ps at ff, 36.7 ps at tt and 49.1 ps at ss. Because no gate delay spreads less than about 1.5 times over these corners, the ff end stays 0.8 ps under 30 ps. You can accept this, since the gain error at ff is 1.9 % into the pump's input load and shows no dead zone. The pfd bench at ss and ff showed the failure.

The reset pulse also depends on wire load, because the reset loop runs through light nodes. With doubled wire load (3.0e-16 F) it grows to 58.9 ps at ss, above the 50 ps spur budget. This is a margin figure from the pfd bench at ss with `--at wire=3e-16`, and no fix has been made for it.

## LATE blind to a leading FB

The late sampler was planned as one flip-flop that samples UP or DN on REF delayed by about 200 ps. When FB leads, DN rises at the FB edge and falls one reset pulse after REF, so it is already low 200 ps after REF, and a lead of any size short of a whole period would have left LATE clear. This was found by working the lead case through the plan before the cell was drawn. The sampler therefore has two static flip-flops, and LATE is their OR. One samples UP on REF delayed by an inverter chain, and the other samples DN, delayed by a second chain, on REF itself, so each catches an error of its own sign that exceeds its chain's delay. Static flip-flops hold LATE through the 4 ns reference period at 125 C, where a TSPC storage node would leak.

## LATE set by a 100 ps lag at ff

With four 190 nm stages in both chains, the pfd bench at ff set LATE in the cycle with 100 ps of lag, while the chain delayed REF by 153.4 ps. UP falls one PFD delay and one reset pulse (29.2 ps at ff) after the FB edge, so the lag flip-flop sees a lag of about 94 ps as late there. The two thresholds differ by two PFD delays and a reset pulse, so the lag chain now has six stages and the lead chain keeps four. The lag threshold, the chain delay less the PFD delay and the reset pulse, then sits near 175 ps at ff and 340 ps at ss, between the 100 ps that must pass and the 400 ps that must be caught. A lead is caught once it exceeds the lead chain's delay. The pfd bench at each corner gives the delays below (schematic), and LATE is wrong in no cycle. The lead chain also swallows a pulse as short as the reset pulse, so it is timed on the 400 ps lead.

| Corner | Lag chain, REF to the delayed clock | Lead chain, DN to the delayed DN | late_errors |
|---|---|---|---|
| tt | 312.3 ps | 204.2 ps | 0 |
| ss | 433.1 ps | 285.5 ps | 0 |
| ff | 232.7 ps | 151.2 ps | 0 |

## Bandwidth at the top of its range once the PFD's delay was counted

With R1 at 9 kohm and C1 at 10 pF the linear loop gave a widest bandwidth of 13.13 MHz at tt and 13.59 MHz
at ss. Those figures left out the PFD's sampling. With half a reference period of delay in the open loop the
peaking grows, and the model bench read 14.84 MHz at tt, 14.95 MHz at ss and 14.61 MHz at ss and -40 °C,
against 15 MHz, with the smallest margin 52.8 degrees at ss. R1 is now 8 kohm and C1 12 pF, which lowers
the loop gain by 11 % and keeps the zero near 1.66 MHz. The model bench then read 8.66 to 12.97 MHz at tt,
9.18 to 13.43 MHz at ss, 9.86 to 11.38 MHz at ff and 9.13 to 13.09 MHz at ss and -40 °C, with margins of
58.5, 56.6, 55.6 and 56.9 degrees. These are the model's figures, fitted to the schematic by the model bench
at each corner on 2026-12-22. A lower loop gain lengthens the tail of the zero, so the transistor loop
settles for 230 ns.

## Clamp divider leaked into C1

The HOLD clamp first had its own 1 kohm / 1 kohm divider switched on only while HOLD was high (M7 and M8,
LVT). With HOLD low the divider's node floated, the switches' leakage set its voltage, and the difference
flowed through the open gates into VCTRL and C1: the model bench at ss read 28.8 nA of HOLD-gate leakage,
against 0.03 nA with the clamp of VMID, and no relock settled within 600 ns. The switched divider also sat
5.85 mV above VDD/2 at tt, because M8 had more on-resistance than M7. The divider is now always on, which
costs 0.35 mA at tt and gives exactly VDD/2 with the gates' off leakage back to the old clamp's order.
