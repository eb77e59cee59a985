# Phase spacing failures

The eight phases come from the four ring stages through one phase buffer on each ring node. A phase buffer is a NAND gate on the ring node and PH_EN, followed by an inverter that drives the lane load of 6 fF plus wire. A tap buffer on every ring node gives each node the same load. Each note below gives the symptom, the cause, the fix and the run that showed it. Every run is a schematic simulation with threshold mismatch of 15 mV on one fin, divided by the root of nfin, on every device.

## Phase buffers and starving devices over their share

The first run of the `phases` bench at tt, on phase buffers of 2 and 3 fins at the ring node, printed worst spacing errors of up to 4.1 ps for single seeds. It stopped at seed 139, whose free-running period was too long for the measuring window, so it printed no figure. Scratch runs at tt (band 8, VTUNE 0.3252 V) then varied one group of devices at a time over 10 seeds and gave the sigma of each adjacent spacing, as an rms over the eight spacings:

| Devices varied | Sigma of a spacing |
|---|---|
| Phase buffers | 1.09 ps |
| Phase buffers, NAND stage only | 1.02 ps |
| Ring stages, starving devices M1 and M2 (96 fins) | 0.99 ps |
| Ring stages, inverters M3 to M6 (16 fins) | 0.32 ps |
| Ring stages, keepers M7 to M10 (20 fins) | 0.08 ps |
| Taps and their dummy loads | 0.013 ps |
| Bias, V-to-I and the testbench's bias loads | 0.015 ps |
| Band banks | 0.005 ps |

The NAND stage sees the slow edge of the starved ring node, so its threshold offset turns directly into a time offset. A starving device moves the current of both halves of its stage, and so two spacings half a period apart. The buffer's input devices now have 8 times their fins (M1 16, M3 and M4 24), and its inverter twice its fins (M5 20, M6 16), which brought the buffers' share to 0.36 ps in the same scratch runs (with M2 at 16 fins, since cut to 2 because it only holds the output low). The larger input adds load to every ring node, and the ring at band 8 and the same VTUNE ran 15 % slower (249.5 ps against 287.9 ps), so the bench's preset moved from band 8 to band 10 at tt. The `oscillator` bench with the new buffers still meets its rows at every corner:

| Corner | Lowest frequency | Highest frequency | Smallest overlap | Kvco near 4.0 GHz |
|---|---|---|---|---|
| tt | 0.922 GHz (0.976 before) | 5.545 GHz (6.823 before) | 70.9 % | 3.17 GHz/V |
| ss | 0.771 GHz (0.806 before) | 4.802 GHz (5.822 before) | 46.5 % | 1.78 GHz/V |
| ff | 1.340 GHz (1.448 before) | 6.478 GHz (8.113 before) | 79.7 % | 5.17 GHz/V |

The lower Kvco moves the loop's bandwidth and gain, and the model, loop, divider and ring noise benches have not been rerun on these buffers.

With the new buffers the `phases` bench gave 3.68 ps at tt and 4.57 ps at ff, over the 3 ps limit, and 2.64 ps at ss. The ring's starving devices now set most of the sigma, and they belong to the ring stage and the V-to-I. Five times their fins would bring their share from 0.99 ps to about 0.44 ps at the same gm/I, since the shift falls as the root of the fins. The 4:1 mirror from the V-to-I would then need its reference scaled as well, to keep the current. A scratch run of the `phases` bench script at ff, on the cells and header of the bench's ff run, drew the starving devices' shifts with the sigma of 480 fins while keeping their 96 fins, and gave 2.45 ps (largest sigma 0.77 ps) against 4.57 ps. A first scratch attempt that gave the starving devices 480 fins at five times the length changed the stage's bias instead, ran seed 101 at 312 ps and failed on seed 102 with its phases out of order, so it says nothing about mismatch and was dropped.

## Frequency spread between seeds

Bias and V-to-I mismatch moved the free-running period from 203 ps to 300 ps over the 40 seeds at tt, with VTUNE held at the preset. In the locked loop VTUNE and the band take that out, so each seed's spacing errors are scaled by 250 ps over its own period before the statistics. The spacing errors of a starved ring follow its stage delay, so this is first-order. The unscaled figure is printed too, and it was 3.63 ps against 3.68 ps scaled at tt.

## Measuring window too short for slow seeds

Seed 139 at tt ran at a period over 275 ps, and the run held only four PH0 edges after the settling time, so the measurement raised an error and the bench failed. Every seed now runs for 1.4 times the target period per measured cycle.

## Larger starving devices lost the model's lock at ss

With 1920-fin starving devices in the ring stages and 11520-fin references in the V-to-I, the phases
bench met 3 ps at every corner (2.04, 1.78 and 2.48 ps), but in the same whole signoff run of commit
1c590b2 the model bench at ss locked after its cold start and then set LOL about 340 ns later, with the
window count at 38 against 32 while VTUNE and FB stayed steady, so relock read 560 ns against 500 ns. The
bias's jitter share also rose from 1.80 to 2.86 ps, because the references sit in weak inversion. The
cause of the LOL is not found. The cells went back to 96 and 576 fins, and a model bench at ss then
relocked in 313.4 ns. The record "Phase spacing, attempt 2" gives the whole run.

The model's loss of lock was later traced to the model's logic, not to the loop. In each 1920-fin model
run at ss the controller's event log shows no REF edge for 92 to 108 ns, starting 76 to 168 ns after LOCK,
while FB edges keep arriving within 4 ps of the reference grid. The FB counter's difference then wraps and
reads 7 for one period, so the window counts 31 + 7 = 38 and LOL rises. The edges are lost in the d_cosim
link between ngspice and Icarus, and what triggers it is not found. The starving devices now have 1440
fins, with 8640-fin references, which meet 3 ps at every corner (2.16, 1.81 and 2.73 ps at tt, ss and ff,
phases bench, schematic). The model bench on those cells showed no gap at ss (relock 300.7 ns) or ff
(188.4 ns). The record "Phase spacing, attempt 3" gives the runs.
