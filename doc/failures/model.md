# Behavioural model failures

The model runs `durix_ctrl` in Icarus through d_cosim, between XSPICE bridges, the Verilog-A oscillator,
pump and filter, and an XSPICE PFD and divider gates. Each note below gives the symptom, the cause, the fix
and the run that showed it. Every run is a model bench run at the corner named, with the model fitted to
the schematic.

## Settled phase error read 5 to 7 ps off zero

The cycles bench's settling run read FB minus REF as +5.4 ps at ss and +6.8 ps at ff once settled, while
transistors started from that state read -11.4 and -6.5 ps. The model took REF at its source, before the
bridge into the PFD, and FB after a dac_bridge with 10 ps edges, so its phase error held about 6 ps of
bridge delay that no transistor path has. The model also balanced its PFD at the UP less DN width of the
pfd bench, which leaves out the pump. The settling run now reads REF and FB where they enter the model's
PFD, through two equal bridges, and the model's PFD is balanced at the phase offset of PFD and pump
together: the FB minus REF at which the drawn PFD and pump, with VCTRL held at VMID, deliver no net charge
in a cycle. That offset is -1.03 ps at tt, -2.07 ps at ss, -0.23 ps at ff and -2.91 ps at ss and -40 °C.

## Phase errors in steps of 2 ps

Every edge that leaves the analog part of the model passes an adc_bridge, which sees it at the first time
point after it, up to one 2 ps step late. In lock the wake errors at tt alternated between -0.08 and
-2.08 ps, 40 % of the 5 ps relock limit. The deck now holds a repeating source whose corners force a time
point every 0.25 ps within 2 ps of each REF crossing and within 12 ps of the ring edge that raises FB at
the settled error, so both edges are placed within 0.25 ps wherever the error is small. A run of the
model at tt then read the same wake as a smooth decay to -0.44 ps. The forced points cost about half as
much CPU again (65 s against 41 s for one run at N = 16).

## REF edges lost on the way into the logic

At ss the logic saw no REF edge for 8 or 12 ns at a time while the PFD, fed by the same bridge, saw every
one. The FB counter then ran on, the next window counted 35, and the controller set LOL 268 ns after LOCK,
so no wake at N = 16 relocked within its 600 ns window. d_cosim replays the inputs of an analog step in
order, and when an input makes the logic change an output more than its output delay before the end of
the step, it cuts the step short and drops the inputs queued behind it. They never come again, because
d_cosim has already recorded their new values. In lock the ring edge that raises FB reaches the logic
within a picosecond or two of REF, so REF was dropped whenever the two shared a step. The logic's output
delay is now 5 ps, more than the largest time step, so d_cosim never cuts a step, and the model bench fails
whenever the REF edges that the logic logged are not 4 ns apart. The same run at ss with the 5 ps delay
logged every REF edge and relocked every wake. The 1920-fin starving devices of an earlier release showed
the same symptom at ss, with gaps of 92 to 108 ns.

## Band centre run stopped at ff with a 4 ps step

To cut the model bench's CPU time, its run of the sixteen band centres at VMID was given a 4 ps maximum
step in place of the 2 ps of its window-end run, since the centres give no slope. At tt it read the same
bands and a typical loop gain 0.006 % away. In the whole `.ci/run` of commit 891f46b on a clean clone
(2026-12-22) the run at ff, with R and C at -20 %, stopped 49 ps after its start with "Timestep too small;
... trouble with node xbias.vbp", so the bench printed no figure there and the spec failed. The same deck
with a 2 ps step ran to its end (scratch run, 130 s of CPU). The cause is the bias's start from its
operating point, which needs short steps in its first tens of picoseconds; the loop bench's preset showed
the same at 5 ps. The fix puts the centres back at the 2 ps of the band runs, and the typical loop gain
was retaken from a tt run with them (721.126 MHz against 721.086 MHz at 4 ps). A start-up of the bias that
tolerates the longer step belongs to the bias over temperature, which is still open.
