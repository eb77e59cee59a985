# Oscillator failures

The ring has four pseudo-differential stages. Each stage is a pair of SLVT inverters with cross-coupled keepers, all on two starved rails that a 96-fin PMOS and a 96-fin NMOS feed from VBP and VBN. Every ring node carries a band bank of 15 graded capacitors. The bottom plate of each unit is switched to VDD by a PMOS whose gate is the band bit, so a high bit removes its unit and band 15, with every bit high, is the fastest. The V-to-I sets one centre current for every band and adds a VTUNE - VMID current to it. That tuning current is the same in bands 6 to 15, and legs switched with the band bits add more of it in bands 0 to 5, so Kvco follows frequency in the bands that the loop uses (see the last section).

Each note below gives the symptom, the cause, the fix and the run that showed it. Every run is a schematic simulation, in a scratch deck unless it names the oscillator bench.

## Bank load halved the fastest band

With every bit high, an 8-fin stage ran at 7.8 GHz at 100 uA a stage with the banks on its nodes and at 17.2 GHz without them. Each floating bottom plate carries its 0.15 fF wire load and the switch drain, in series with its unit, so the bank still loads its node with about 3 fF in band 15. The stage and its current are now sized for about 11 fF a node in band 15 (16-fin inverters at about 190 uA a stage), and the band centres are graded from that load. A scratch transient at tt with ideal bias currents showed it.

## Low bands compressed at the top of the window

With tuning legs that carried the offset current as well as the tuning current, band 0 drew 2.5 times the current of band 15 and reached the region where the inverters, not the rails, set the delay. Band 0 then moved 0.37 GHz over the lower half of the window and 0.22 GHz over the upper half. Each leg now also sinks its share of the offset through an NMOS copy of M4, so every band runs at the same centre current and the legs add only the VTUNE - VMID current. Scratch band runs at tt showed it.

## Tuning gain fell by a third at ss

The fixed starving current was a copy of IVTOI, which rises 10 % at ss, while the tuning current follows R1 and falls 21 % there. The relative swing over the window was 0.68 of its typical value. M2 now copies the VMID branch (M8), so the fixed and tuning currents both scale with R1 and R2, and the relative swing stays within -7 % and +1 % of typical. DC sweeps of vtoi with the bias at tt, ss and ff showed it.

## Latched common-mode state

With keepers a quarter of the inverter (6 of 24 fins), a ring started with the stage outputs alternately high and low in pairs stayed there, at 0.47 V and 0.16 V, for the whole 4 ns run, and a DC sweep of one stage gave a common-mode gain of -3.4 (a loop gain of 130). This is the latch of finding R8 in the design review. Keepers returned to the supply rails, or SLVT keepers on LVT inverters, removed the latch but lost a third of the band 15 frequency or half of Kvco at ss. The keepers now have 20 fins against 16 in the inverters, on the same starved rails. The common-mode loop gain is 0.27 to 0.33 at tt, ss and ff, for 25 to 75 uA into VBN, so no latched state exists, and the forced latched state breaks within 1 ns. The start from a supply ramp in the oscillator bench checks it at every corner.

## Band overlap below 30 % at ss

At ss the band steps grew where the switch size fell from 2 fins to 1 (29.0 % between bands 7 and 8 in one iteration, 29.8 % between bands 10 and 11 in the next), because a one-fin switch loses more of its unit at 125 C than a larger one. Kvco at ss is also only about 0.55 of its typical value, so the spans shrink more than the steps. The switches now have about 0.5 fF a fin and at least 2 fins, so every unit has the same RC, band 15 is centred at 6.35 GHz rather than 6.7 GHz to shorten the step to 0.32 GHz, and Kvco is about 3.6 GHz/V at typical. The smallest overlap at ss is now 35 %. Scratch band tables at ss showed the failure, and the oscillator bench at ss shows the fix.

## Operating point failed at ff

The transient operating point of the bias and the ring failed at ff for some band and VTUNE settings, with "Timestep too small; initial timepoint: trouble with node xbias.vbp", even with `itl1=2000`. The tuning curves now start with `uic`, with VMID and one ring pair set by `.ic`, and settle 1.5 ns before the first measurement. Scratch band sweeps at ff showed it.

## Ring jitter over its budget at ss

The first run of the `ring_noise` bench at ss (band 10, 4.0 GHz) estimated 6.94 ps of ring jitter after the loop against a budget of 3.5 ps, with 0.58 mW in the ring level. The V-to-I gave 6.3 ps of it and the stages 2.8 ps, because the V-to-I ran a quarter of the stage current through a chain of mirrors whose thermal noise moves every stage's current together. The bias reached the ring as well, at 11.8 ps, because M11 copied the offset current from IVTOI into VBN and nothing removed it there. Scaling the stages and banks with the V-to-I was tried in scratch band runs at ss, and it moved band 15 up by 16 % at twice the size and by 29 % at five times, since the wire loads and the tap and phase-buffer inputs do not scale. The stages and banks are therefore unchanged, and the V-to-I takes the current instead. In a first step every V-to-I device except the bias diode M1 got 12 times its fins, with R1 and R2 divided by 12, so that it ran 12 times its current at the same voltages. M60 was added to remove the share of the offset that M11 carries, so the noise of the bias current cancels in every band, and M2 grew from 183 to 239 fins before the factor to keep the centre current at tt. A scratch band run at tt moved bands 0, 8 and 15 by under 1 %. The `ring_noise` bench script at ss, run by hand on the corner's header and cells, then gave 3.79 ps (stages 2.81 ps, V-to-I 2.53 ps) and 2.48 mW in the ring level, still over the budget, while the bias fell from 11.8 ps to 2.3 ps. The V-to-I now has 24 times its first fins, with R1 and R2 at 208.3 ohm, and the stages mirror a sixth of its reference. The `ring_noise` bench at ss then gave 3.47 ps with 4.59 mW in the ring level. With that V-to-I the transistor loop at tt first settled too slowly to hold (17.7 ps against 5 ps in the loop bench), so it was reverted once. It is now back, with the tuning legs of the next section, and `doc/ring_noise.md` has the figures of each version.

## Slow start at ss

With the whole centre current copied from the VMID branch, the first oscillator run at ss on the scaled V-to-I saw only 5 PH0 edges between the end of the supply ramp and the end of the 10 ns start-up run, and the bench failed. VMID charges through the bias divider and its 1 pF with a time constant of about 7 ns at ss, and the centre current follows it, so the ring runs slowly for the first nanoseconds. A 20 ns scratch run at ss showed a full swing from 3.3 ns and no latched state. The start-up run now lasts 15 ns.

## Kick fit upset by a drifting period

The first `ring_noise` run on the scaled V-to-I started the kick transient with `uic`, like the tuning curves. The period at ss then drifted by 0.8 ps over 20 ns while the bias and V-to-I settled, the fit took the drift for kicks, and its residual rose from 19 fs to 157 fs. The kick run now starts from the operating point with one ring pair held and settles 3 ns before the first kick, and the bench fails when the residual exceeds 50 fs.

## Preset 1 % off in the loop

The loop bench takes its band and VTUNE from `durix.tuning.preset`. With the V-to-I scaled by 24, a scratch run of the loop bench's own deck at tt with the pump held off (band 8, VTUNE 37 mV below VMID) ran the ring at 3.960 GHz once VTUNE and VMID had settled, 25 ns after the start, while the tuning curves had put it at 4.000 GHz. The loop therefore started with a frequency error, which settles with the R1 C1 time constant of about 100 ns. That is consistent with the slow settling of the earlier loop run on this V-to-I (17.7 ps, about 0.5 % off). The tuning curves read the same point at 4.005 GHz with a 2 ps step and 4.006 GHz with 1 ps, so the loop's larger time step was not the cause. The tap's load was not either, because a prescaler on CK in place of the 2-fin inverter left the point at 4.005 GHz.

The cause is VMID. The tuning curves start with `uic`, and the start kicks VMID about 5 mV high through the gate of the V-to-I's VMID device, which has 480 fins in this V-to-I and had 20 before. VMID then recovers through the bias divider and its 1 pF in about 5 ns (7 ns at ss), but the curves measured from 1.5 ns on. Because the centre current follows VMID, the early points read the ring up to 1 % fast. The curves now settle 20 ns before the first point, and the same point then reads 3.961 GHz, within 0.03 % of the loop deck. Every bench that uses the tuning curves (oscillator, ring_noise, model, divider and loop) takes the longer settle, at a cost of about 20 ns of simulated time for each transient.

## Loop gain followed the band search

With the V-to-I at 24 times its first size and legs that followed the band capacitance, Kvco in the band centred nearest 4.0 GHz was 3.52 GHz/V at tt (band 8), 2.11 GHz/V at ss (band 11) and 6.05 GHz/V at ff (band 4). Times the pump bench's Icp x R1 at code 16, the loop gain at N = 16 was 17 % below typical at ss and 37 % above it at ff. These band tables came from scratch runs of `durix.tuning.curves` over all 16 bands at each corner (schematic).

At the lock point Kvco is about α x f x (tuning current per volt) / (centre current), where α is the ring's fractional change of frequency for a fractional change of current (about 0.6 at ss and 0.8 at tt here). Legs that follow the band capacitance hold Kvco the same in every band at one corner. The band search, however, picks a band for 4.0 GHz that moves with the ring's speed, and the tuning current in that band moved with it: the band-11 legs at ss gave 0.81 of the band-8 tuning current, and the band-4 legs at ff gave 1.6 times as much. Because ss and ff devices pick different bands at the same temperature, no reference that follows only temperature, supply or R can cancel this (see the last section of `doc/failures/bias_pump.md`).

The tuning current is therefore the same in every band from 6 to 15, where only M11 carries it, so that Kvco there follows frequency and not the band. Legs remain in bands 0 to 5, where the overlap at ss needs them. The sizes came from the three scratch band tables: each band's window was rescaled by its new tuning current, and the model's lock point and linear loop (`durix.model`) were run on the result for N = 12 to 18 with the pump bench's unit currents. The shapes tried there are listed below (figures predicted by that study, not simulated).

| Tuning current against the band-following legs | Loop gain at ss / ff | Smallest overlap | Bandwidth over N and corners |
|---|---|---|---|
| As drawn before (legs follow the band) | -18 % / +39 % | 36 % | 9.7 to 18.2 MHz |
| Legs cut to the square root of the band capacitance | -12 % at ss | below 0 at ss | not taken further |
| Same in every band, no legs | -2 % at ss | below 0 at ss | not taken further |
| Same from band 6 up, legs in bands 0 to 5 (drawn) | +1 % / +4 % | 33 % | 9.2 to 14.4 MHz, margin 57 degrees or more |

The cost is that Kvco now rises with frequency in the bands that the loop uses, by about 1.3 times from N = 12 to N = 18 at tt, so the bandwidth rises with N. The model bench's bandwidth rows cover that at every corner.

The drawn V-to-I gave these figures, each from one `signoff sim` run on the schematic. The model bench's figures are the model's, fitted to the schematic at the corner, and the typical loop gain of the `loop_gain_spread` row is now 896.123 MHz from its run at tt. Range and overlap come from the model bench's band fits, which use the 20 ns settle of the previous section. The oscillator bench at ss and ff ran before that fix and read 5.894 and 8.787 GHz for the top of band 15, against 5.876 and 8.721 GHz from the fits, with the same smallest overlap.

| Figure | tt | ss | ff |
|---|---|---|---|
| Band for 4.0 GHz and Kvco there (model) | 8, 3.71 GHz/V | 11, 2.67 GHz/V | 4, 4.80 GHz/V |
| Pump unit current (model bench's DC sweep) | 1.511 uA | 1.737 uA | 1.505 uA |
| Icp x R1 x Kvco at N = 16 (model) | 896.1 MHz | 891.7 MHz (-0.5 %) | 925.3 MHz (+3.3 %) |
| Bandwidth over N = 12 to 18 (model) | 11.10 to 14.29 MHz | 9.22 to 13.83 MHz | 13.49 to 15.22 MHz |
| Smallest phase margin (model) | 60.9 degrees | 57.5 degrees | 62.1 degrees |
| Lowest and highest frequency over the window (model bench's band fits) | 1.053 to 7.117 GHz | 0.816 to 5.876 GHz | 1.624 to 8.721 GHz |
| Smallest adjacent overlap (model bench's band fits) | 59.1 % | 35.2 % | 69.5 % |
| Start from a VDD ramp (oscillator bench) | not rerun | 3.46 ns | 3.78 ns |
| ngspice CPU time | model 1081 s | model 1038 s, oscillator 706 s | model 1091 s, oscillator 705 s |

The loop gain now holds within 3.3 % of typical at ss and ff. The bandwidth at ff still reaches 15.22 MHz at N = 12, against the specification's 15 MHz, because bands 2 and 3 carry legs that the overlap at ss needs and so give the highest Kvco at ff (5.43 GHz/V). Cutting legs 2 and 3 by about 6 % should bring it under 15 MHz, at some cost to the overlap at ss, and has not been simulated.

At the crossings only one scratch band run was made. At ss and -40 C the centre current falls with the VMID branch's overdrive, so bands 8 to 11 centre at only 2.59 to 3.39 GHz and 4.0 GHz lies in band 13 or above, outside the bands that run covered. At ff, 125 C and 0.665 V the centre current rises instead, bands 6 to 9 centre at 4.74 to 5.79 GHz, and 4.0 GHz lies in band 5 or below, again outside the run. The loop gain at both crossings is therefore not known, and neither is whether 4.5 GHz stays one band inside the range at ss and -40 C. These were scratch runs of `durix.tuning.curves` with the 20 ns settle (schematic), 264 s and 258 s of ngspice CPU time.

## Tuning windows too short at ss and -40 C

The oscillator bench at ss and -40 C stopped because the window for band 8 at VMID - 0.13 V held one PH0
edge. `durix.tuning` sized every slow window for 0.8 of the typical band line, but the bias's current
falls with temperature and the ring ran at 0.47 of typical there. The windows are now sized for 0.45 of
typical at ss below 0 C, and the decks at tt, ss and ff are unchanged (`make crossing-A-oscillator`,
schematic). At the same crossing band 15 reaches 4.507 GHz only at the window's top, so N = 18 ends the
band search in cal_fail. That miss is open (`doc/crossings.md`).

## Start-up cut short at ss and -40 °C

The start-up run used to stop at 15 ns. At ss and -40 °C the ring gave four PH0 edges after the ramp in
that time, and the bench stopped without a figure, although the ring was only slow. In the longer run
described below, it swings fully from 8.70 ns, with periods of 2.44, 1.91, 1.68, 1.55 and 1.46 ns while
VMID comes up (71 % of its final value at 10 ns), and it reaches its settled period of 1.185 ns only
about 50 ns after the ramp.

The run now lasts at most the ramp, a 60 ns allowance for the bias and VMID, and eight periods of band 0
at its slowest in the bench's own tuning table, with the windows' 0.9 margin (75.7 ns at ss and -40 °C).
A three-bit counter of XSPICE gates counts PH0's swings from below 10 % to above 90 % of VDD after the
ramp, and a `stop when` ends the run at the seventh. The counter only ends the run early. The bench still
judges `startup_ns` from the waveform, and a ring that never starts runs to the end and fails there.
ngspice cuts trtol to 1 when a deck holds XSPICE devices and says so in the log. With the step held at
2 ps this added under 1 % of time points at tt.

| Corner | Run ended at | `startup_ns` | Start-up CPU |
|---|---|---|---|
| tt | 10.62 ns | 4.386 ns (4.386 ns in the 15 ns run) | 31 s (66 s for 15 ns) |
| tt at -40 °C | 12.37 ns | 5.759 ns (5.760 ns) | 37 s (68 s) |
| ss at -40 °C | 19.14 ns | 8.696 ns | 52 s |

## Tuning windows at any point of the specification

`durix.tuning` sizes each window from a typical band line times a lower bound on the ring's speed at the
simulated point (`durix.tuning.speed`). The bound starts from the process's own sign-off corner and
scales it down for a colder chip (the bias current goes as absolute temperature), a chip over 100 °C, a
lower supply and larger R or C, and never up. At tt and -40 °C the line had been used unscaled and the
slowest window held a ring at 0.72 of its guess, which is the least for which a window of 2.5 guessed
periods and the 0.9 margin still holds two rising edges. It now gets 0.78. When a window still holds
fewer than two rising edges, `durix.tuning.curves` measures that point again over 8 and then 32 periods
in a second transient, and it fails only if the point stays short.

Every tuning run starts from the operating point with two ring nodes held apart. VMID was held to VDD/2
there as well, and with it the operating point failed at tt, -40 °C and 0.69 V (gmin and source
stepping both failed on the bias's VBP). VMID is now left to the divider, which gives the same value. The
figures at tt did not move, and those at tt with -40 °C, whose windows are now longer, moved by under
1 %.

## Supply pushing

The V-to-I's fixed branch follows VMID, which is VDD/2, so the ring's frequency follows the supply. The
bench measures this in the band centred nearest 4.0 GHz at VMID, at the VTUNE - VMID that gives 4.0 GHz
at the corner's supply, from two runs of the tuning fixture at VDD - 10 mV and VDD + 10 mV. Each run
replaces the corner's `vdd` parameter, so VTUNE follows VDD/2 with the offset held, and measures eight
periods after its 2 ns settle. The project row `supply_pushing` judges the figure against ±1.0 MHz/mV.

| Corner | Band, VTUNE - VMID | Low and high supply | `pushing_mhz_per_mv` |
|---|---|---|---|
| tt | 10, -1.9 mV | 3.94199 and 4.07882 GHz | +6.84 |
| tt at -40 °C | 11, +5.3 mV | 3.92632 and 4.09629 GHz | +8.50 |
| ss at -40 °C | 15, +38.2 mV | 3.92661 and 4.11171 GHz | +9.26 |
