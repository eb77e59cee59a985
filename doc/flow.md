# Controller layout

`durix_ctrl` is taken from its SystemVerilog to a routed layout by the stock OpenROAD flow (ORFS) on the
ASAP7 kit. The flow reads the RTL with Yosys's built-in `read_slang`, maps it to the slow library, places
and routes it on a small square die and writes the routed database, the GDS and its own reports. Nothing
analog is drawn, so this block is the only layout of the project.

You run it with `make flow`, which calls `flow/run.sh`. The script needs `FLOW_HOME` to point at the ORFS
`flow` folder, empties `build/flow` and runs ORFS there with four threads, so nothing is written into
`FLOW_HOME`. The layout picture below is drawn from the flow's GDS by `make layout-plot`
(`tools/layout_plot.py`, with the klayout module of `$PYTHON_EXE`).

## Settings

| Setting | Value |
|---|---|
| Configuration | `flow/config.mk`, with the constraints in `flow/durix_ctrl.sdc` |
| Front end | `SYNTH_HDL_FRONTEND = slang` |
| Synthesis corner | `CORNER = WC` (the kit's default is the fast library) |
| Timing corners | `CORNERS = slow fast`, from `$(WC_NLDM_LIB_FILES)` and `$(BC_NLDM_LIB_FILES)` |
| Cells | RVT, with LVT loaded so that repair can swap it in |
| Floorplan | 40 % core utilisation, aspect ratio 1, 2 µm core margin, placement density 0.60 |
| Repair margins | 20 ps setup, 20 ps hold |
| Threads | 2 |

Timing is repaired once, after the clock tree, by `flow/post_cts.tcl`, in place of the stock repairs at
floorplan, clock tree and global route (`REMOVE_ABC_BUFFERS`, `SKIP_CTS_REPAIR_TIMING`,
`SKIP_INCREMENTAL_REPAIR`). The stock repair has no iteration limit, so a constraint that can't be met
keeps it busy for a long time, while this repair is given `-max_iterations 1000` (it ended at iteration
1200 in the fault run below, which took 331 s for it). Note that
`SKIP_INCREMENTAL_REPAIR` also drops the electrical repair after global routing. The one after placement
still runs.

The LVT cells are needed because of one half-cycle path. The FB synchroniser samples on the falling edge
of REF, and its edge count runs through the window arithmetic and the band search (including the miss
times N products) into the rising-edge registers, which leaves it 2 ns. In a flow run on RVT cells
alone, with the stock repairs, that path missed the slow corner by 245 ps after detailed placement. A
rising-edge register after the synchroniser would give it a whole period, at the cost of one cycle of
latency in every count.

## Constraints

The SDC is in ps and fF, as the kit's libraries are. A 5 % derate is set in it
(`set_timing_derate -early 0.95` and `-late 1.05`), so every slack below is derated.

| Clock | Port | Period |
|---|---|---|
| ref | clk | 4000 ps (250 MHz) |
| fb | fb | 1400 ps |

FB is asynchronous to REF and clocks only the Gray counter. Its period is a little shorter than that of
the fastest divider output that the controller can meet, the ring's top band at ff (about 8.1 GHz in the
oscillator bench, schematic) over N = 12, which is about 1480 ps.

| Ports | Input delay, max and min | Output delay, max and min | Reason |
|---|---|---|---|
| addr, wdata, write | 1600, 50 ps | | The host is a block on REF and keeps 40 % of the period |
| rdata, lock, lol, cal_fail | | 1600, 0 ps | Sampled by the host on the next REF edge |
| late | 1000, 200 ps | | Its flip-flop is clocked by REF delayed by about 200 ps |
| rst_n | 1000, 50 ps | | Released by the system's synchroniser on REF |
| p, s, bandt, icp, pump_en, hold, ph_en, div_rst | | 1000, 0 ps | The divider and the PFD take DIV_RST and PUMP_EN within the period |

Inputs are driven by `BUFx2_ASAP7_75t_R`, and outputs are loaded with 2 fF (bus and status) or 4 fF
(analog controls).

Two exceptions cover the clock-domain crossing. The Gray code goes from the FB domain into the first
stage of the REF synchroniser under `set_max_delay -ignore_clock_latency` of one FB period, so that no
two bits are in flight at once, with `set_false_path -hold` because a hold check between unrelated clocks
has no meaning. The reset release is a false path into the FB domain, because DIV_RST resets high, so
the divider is held and FB is still whenever rst_n rises.

## Results

The figures come from a run of `signoff sim signoff/durix.toml flow` (the `flow` bench, which signoff
lists at tt because it has no corners of its own) on the committed RTL and constraints. An earlier run,
whose SDC and repair script differed only in comments, gave the same slack and counts. The flow now runs
with four threads, and `flow/run.sh` run by hand that way gave the same slack at both corners and no
violations, as did the CI run of commit 6107ca0 with two. The slack is
timed by the flow's own OpenSTA, with both libraries loaded, on parasitics that OpenRCX extracts from the
routed layout.

| Figure | slow | fast | Limit |
|---|---|---|---|
| Setup slack (flow_setup) | 37.75 ps | 626.41 ps | at least 0 ns, worst of the two |
| Hold slack (flow_hold) | 26.72 ps | 25.20 ps | at least 0 ns, worst of the two |

| Figure | Value |
|---|---|
| Routing DRC markers and antenna violations (flow_violations) | 0 and 0 |
| Standard cells, without fill | 2140, of which 164 are tap cells and 267 are LVT |
| Cell area | 229.5 µm² |
| Core utilisation | 46 % of 496.2 µm² |
| Die | 26.46 µm square (700.2 µm²) |
| CPU time of the flow | 1272 s with two threads, 1360 s with four |
| Wall time of the flow | 875 s with two threads on a shared machine, 690 s with four on an idle one |

Unrouted and open nets were first counted on a later `make flow` run of the same design, with four
threads. It gave the same slack at both corners, no DRC or antenna violations, and 0 unrouted and 0 open
nets among the 2113 that were checked.

![Routed controller](plots/controller_layout.png)

The picture shows metals M1 to M7 of the routed GDS. It is drawn by `make layout-plot` after `make flow`.

## Flow bench

`benches/flow.py` runs `flow/run.sh` and reads these reports in
`build/flow/reports/asap7/durix_ctrl/base`:
- `6_corner_slack.rpt`, written at the end of the final report by `flow/corner_slack.tcl`, with the worst
  setup and hold slack of each corner. The bench takes the worse corner of each, and its worst setup
  slack must equal the final report's own (`6_finish.rpt`).
- `5_route_drc.rpt`, the detailed router's DRC markers, which is empty when the routing is clean.
- `drt_antennas.log`, the antenna check after routing, which is empty when no net breaks the rule.
- `6_connectivity.rpt`, the unrouted and open nets of `6_final.odb`, written by `flow/connectivity.tcl`.

The bench prints each of these counts, and `violations` is their sum (DRC markers, antenna nets,
unrouted nets and open nets).

`flow/run.sh` runs `flow/connectivity.tcl` in OpenROAD once ORFS has finished. It checks every signal
net with two pins or more. A net is unrouted when it has no wire shapes, and the script stops with an
error if OpenROAD's own `design_is_routed` does not agree on whether any net is unrouted. Note that
the detailed routing step of ORFS already stops the flow on an unrouted net, so this count is a check
of the final database. For the other nets, the segments
and vias of the wire (read through `odb::dbWirePathItr`) and the pin shapes (`getGeometries` of each
instance pin, and the port pins) are grouped wherever two shapes touch or overlap on one layer. A net is
open when its pins fall into more than one group, and the pins outside the largest group are listed
in the report. The router's patch rectangles are not read, because the Tcl API does not give them.
They only add metal over existing shapes, so leaving them out can report a false open but can never
hide a real one.

| Report line | Meaning |
|---|---|
| `checked_nets` | Signal nets with two pins or more |
| `unrouted_nets`, then `unrouted` and the net | Nets without wire shapes |
| `open_nets`, then `open`, the net and its loose pins | Nets whose pins are not all joined |

A report that is missing, a section that is missing or a line that can't be read fails the bench with
no figure, and so does a count that does not match the number of nets listed under it. The tests are
in `tests/test_flow.py`, on the small reports in `tests/cases`.

## Layout fault

The fault `sdc_period_in_ns` (`tests/faults/sdc_period_in_ns.patch`) writes the REF period as 4, in ns,
in an SDC that the flow reads in ps, and it is aimed at flow_setup. It was run once by hand, with the patch
applied to a copy of the project and the flow bench run there. The bench printed
`setup_slack_ns = -3.4014`, `hold_slack_ns = -0.0427` and `violations = 0`, so flow_setup and flow_hold
both fail under it. The table gives its corners as the flow reported them. The bounded setup repair ended at iteration 1200, and the
hold repair that follows inserted no buffers and reported that it could not repair every hold check
within its margin.

| Figure | slow | fast |
|---|---|---|
| Setup slack | -3401.37 ps | -3302.21 ps |
| Hold slack | -42.66 ps | 5.89 ps |
| Routing DRC markers and antenna violations | 0 and 0 | |
| CPU and wall time of the flow | 1665 s and 1213 s | |

## Not covered

The flow's `make lvs` fails as installed and is not run. No DRC deck is run on the GDS beyond the
detailed router's own check. The SDC does not follow the clock tree's mean arrival for its port budgets,
and `signoff` does not time this block itself, since the project's configuration is of kind models. The
fault has been run by hand only, not yet through `signoff run`.
