# culsbpll

culsbpll is the fabric clock PLL of a network-on-chip on IHP SG13G2, built from 1.2 V sg13_lv devices. It multiplies a 50 MHz reference by 8, 10 or 12 to give 400, 500 or 600 MHz, with a loop bandwidth near 2.5 MHz. It is a Maneatis self-biased ring PLL: both charge pumps and the ring take their bias from one replica, so the damping and the ratio of bandwidth to reference follow current and capacitance ratios rather than process. A two-bit band switch in every ring stage, replica and pump unit covers the threefold spread of ring speed across corners.

```
            +-----+ up/dn  +-------------+ vctrl  +---------------------------+
 ref ------>| pfd |------->| cp integral |---+--->|  vco                      |
      +---->|     |---+    +-------------+   |    |  bias generator: opamp,   |
      |     +-----+   |    +-------------+  C1    |  replica, start-up        |
      |               +--->| cp prop x42 |------->|  ring: 4 symmetric-load   |
      |                    +-------------+  vbp   |  stages, band<1:0>        |
      |                                           +------------+--------------+
      |    +---------+        +-----+                 clkp/clkn|
      +----| divider |<--+----| d2s |<-------------------------+
   fb      | 8/10/12 |   |    +-----+
           +---------+   +--> outbuf --> clk_out (250 fF)
```

## Results

The CI run of commit 2a117ad (`.ci/run` in a fresh clone with an empty HOME, 8 cores) exited 0 after 3274 s (54.6 minutes) of wall time and 376.3 CPU-minutes, with 495 unit tests passed. `signoff run signoff/vco.toml` ended SIGNOFF PASS: the kit's DRC and LVS of the drawn vco, signoff's extraction, drawn_range_high on the ring bench at tt, ss and ff, and its planted missing via caught by LVS. `signoff run signoff/culsbpll.toml` ended SIGNOFF OPEN, with 47 of its 51 spec items met in 2748 s, the locked limits compared equal and its three planted faults caught in 401 s, one of them (the swapped pump switches) on the model's cold_start row. The four misses stand in the open list, `signoff/pending`, which CI prints. Only SIGNOFF PASS is signed off.

Every row below is written by `make datasheet` from that run, at every corner with signoff's limit and status. Where a cell holds more than one figure, those at the temperature ends or over the 30 mismatch samples follow in their own group. In the source column, "extracted vco" means the vco simulated from its layout's extraction with the other blocks as schematics, "whole transistor loop" the whole loop on transistors with the extracted vco (signoff's status reads "on the schematic" because the other blocks have no layout), "model" the behavioural loop fitted to that corner's block benches, and "routed logic" the control logic after the stock ORFS flow. The loop bench runs the whole loop from the preset swing with a 45 degree step, for 2 us at ratio 12, whose figures the locked rows read, and for 1.5 us at ratio 8, whose figures the own rows on ratio 8 read.

<!-- generated results begin -->
<!-- Written by model/datasheet.py from the CI run of commit 2a117ad; make datasheet rewrites it. -->

| Row | Limit | tt | ss | ff | Status | Source |
|---|---|---|---|---|---|---|
| range_low | at most 400 MHz | 88.7 | 111.6 | 118.2 | met on the schematic | extracted vco |
| range_high | at least 600 MHz | 1347 | 999 | 2055 | met on the schematic | extracted vco |
| band_overlap | at least 10 % | 307 | 155.3 | 375.4 | met on the schematic | extracted vco |
| supply_sensitivity | at most 0.25 %/% | 0.1986 | 0.1969 | 0.1577 | met on the schematic | extracted vco |
| static_phase_error | at least -150, at most 150 ps | -122.6 and -4.77 (3sigma of 30 samples) | not run | not run | met on the schematic | extracted vco |
| static_phase_error_corners | at least -150, at most 150 ps | -63.03 | -42.1 | -29.51 | met on the schematic | extracted vco |
| pump_window | at most 20 % | 8.854 | 7.797 | 6.319 | met on the schematic | extracted vco |
| lock_tt | at least 1 | 1 | not run | not run | met on the schematic | whole transistor loop, extracted vco |
| lock | at least 1 | 1 | 1 | 1 | met on the schematic | whole transistor loop, extracted vco |
| bandwidth | at least 1.5, at most 3.5 MHz | 2.024 | 1.713 | 2.213 | met on the schematic | whole transistor loop, extracted vco |
| damping | at least 0.7 | 0.8736 | 0.7885 | 0.9977 | met on the schematic | whole transistor loop, extracted vco |
| spur | at most -35 dBc | -50.99 | -60.85 | -47.52 | met on the schematic | whole transistor loop, extracted vco |
| spur_stretch | at most -40 dBc | -50.99 | -60.85 | -47.52 | met on the schematic (stretch) | whole transistor loop, extracted vco |
| power | at most 8 mW | 4.699 | not run | not run | met on the schematic | whole transistor loop, extracted vco |
| power_stretch | at most 5 mW | 4.699 | not run | not run | met on the schematic (stretch) | whole transistor loop, extracted vco |
| model_bandwidth | at most 20 % | 2.59 | 3.57 | 4.41 | met on the schematic | whole transistor loop, extracted vco |
| model_damping | at most 20 % | 2.01 | 4.99 | 5.35 | met on the schematic | whole transistor loop, extracted vco |
| model_bandwidth_stretch | at most 10 % | 2.59 | 3.57 | 4.41 | met on the schematic (stretch) | whole transistor loop, extracted vco |
| model_damping_stretch | at most 10 % | 2.01 | 4.99 | 5.35 | met on the schematic (stretch) | whole transistor loop, extracted vco |
| model_speedup | at least 1000 | 1.292e+04 | 1.28e+04 | 9319 | met on the schematic (stretch) | whole transistor loop, extracted vco |
| bandwidth_n8 | at least 1.5, at most 3.5 MHz | 2.658 | 3.213 | 2.273 | met on the schematic | model |
| damping_n8 | at least 0.7 | 0.8863 | 0.8605 | 0.9672 | met on the schematic | model |
| bandwidth_n10 | at least 1.5, at most 3.5 MHz | 2.613 | 2.286 | 2.302 | met on the schematic | model |
| damping_n10 | at least 0.7 | 0.8675 | 0.8296 | 0.929 | met on the schematic | model |
| cold_start | at most 20 us | 10.98 | 10.98 | 11.62 | met on the schematic | model |
| jitter | at most 15 ps | 10.96 | 12.11 | 11.15 | met on the schematic | extracted vco |
| logic_bench | at most 0 | 0 | not run | not run | met | RTL on the model |
| logic_reset | at most 0 | 0 | not run | not run | met | RTL on the model |
| setup_slack | at least 0 ns | 1.13 | not run | not run | met | routed logic |
| hold_slack | at least 0 ns | 0.1 | not run | not run | met | routed logic |
| route_violations | at most 0 | 0 | not run | not run | met | routed logic |
| band_span | at least 1.56 | 5.916 | 3.704 | 6.823 | met on the schematic | extracted vco |
| range_low_temperature | at most 400 MHz | 45 (-40 C), 205.1 (125 C) | 13.94 (-40 C), 111.6 (125 C) | 118.2 (-40 C), 350.6 (125 C) | met on the schematic | extracted vco |
| search_reach | at least 693.75 MHz | 1347 | 999 | 2055 | met on the schematic | extracted vco |
| search_reach_temperature | at least 693.75 MHz | 1288 (-40 C), 1528 (125 C) | 719.7 (-40 C), 999 (125 C) | 2055 (-40 C), 2204 (125 C) | met on the schematic | extracted vco |
| search_overlap | at least 18.75 % | 307 | 155.3 | 375.4 | met on the schematic | extracted vco |
| search_overlap_temperature | at least 18.75 % | 620.1 (-40 C), 130.7 (125 C) | 1131 (-40 C), 155.3 (125 C) | 375.4 (-40 C), 111.5 (125 C) | met on the schematic | extracted vco |
| bias_loop_pole | at least 25 MHz | 39 | 26.18 | 66.86 | met on the schematic | model |
| bias_loop_peaking | at most 20 % | 2.22e-14 | 2.22e-14 | 2.22e-14 | met on the schematic | model |
| integral_gain_near_lock | at least 0.5, at most 2 | 3.752 | 1.393 | 3.046 | missed on the schematic | extracted vco |
| integral_gain_near_lock_temperature | at least 0.5, at most 2 | 2.585 (-40 C), 4.812 (125 C) | 0.3646 (-40 C), 1.393 (125 C) | 3.046 (-40 C), 6.143 (125 C) | missed on the schematic | extracted vco |
| pulse_height | at least 90 % | 89.51 | 71.25 | 96.96 | missed on the schematic | extracted vco |
| pulse_height_temperature | at least 90 % | 94.08 (-40 C), 78.34 (125 C) | 81.31 (-40 C), 71.25 (125 C) | 96.96 (-40 C), 82.29 (125 C) | missed on the schematic | extracted vco |
| static_phase_error_ss | at least -150, at most 150 ps | not run | -92.14 and -1.73 (3sigma of 30 samples) | not run | met on the schematic | extracted vco |
| static_error_lock_share | at most 1 | 0.4777 | 0.8053 | 0.4757 | met on the schematic | extracted vco |
| pump_matching | at most 3 % | 1.949 | 2.261 | 2.494 | met on the schematic | extracted vco |
| frequency_detection | at least 0.25 | 0.4873 | 0.4886 | 0.49 | met on the schematic | extracted vco |
| startup_time | at most 1280 ns | 801.2 | 974.5 | 641.5 | met on the schematic | extracted vco |
| preset_level | at least -10, at most 10 mV | -2.196 | 1.204 | -3.37 | met on the schematic | extracted vco |
| preset_level_temperature | at least -10, at most 10 mV | -3.447 (-40 C), 0.6421 (125 C) | -2.603 (-40 C), 1.204 (125 C) | -3.37 (-40 C), 1.397 (125 C) | met on the schematic | extracted vco |
| startup_time_temperature | at most 1280 ns | 843.8 (-40 C), 764.6 (125 C) | 1182 (-40 C), 974.5 (125 C) | 641.5 (-40 C), 608.3 (125 C) | met on the schematic | extracted vco |
| loop_bandwidth_n8 | at least 1.5, at most 3.5 MHz | 2.223 | 2.697 | 2.65 | met on the schematic | whole transistor loop, extracted vco |
| loop_damping_n8 | at least 0.7 | 1.148 | 1.007 | 0.9593 | met on the schematic | whole transistor loop, extracted vco |
| model_bandwidth_n8 | at most 20 % | 5.44 | 6.85 | 10.07 | met on the schematic | whole transistor loop, extracted vco |
| model_damping_n8 | at most 20 % | 1.69 | 1.75 | 2.96 | met on the schematic | whole transistor loop, extracted vco |
| search_count | at most 0 | 0 | 0 | 0 | met on the schematic | extracted vco |
| power_corners | at most 8 mW | 4.699 | 4.385 | 5.012 | met on the schematic (stretch) | whole transistor loop, extracted vco |

<!-- generated results end -->

The misses are the detector's near-lock rows (integral_gain_near_lock and pulse_height, with their temperature rows), which stand in the open list with their attempts (Design failures, Integral gain near lock (open)). The model now measures where each ratio locks (vbp's share of the ring's gain, vbp's transimpedance with the ring running and both pumps' charge near lock) and comes within 2.6 to 4.4 % of the whole loop's bandwidth at ratio 12 and 5.4 to 10.1 % at ratio 8, so model_bandwidth_n8 has left the open list. At ratio 8 the whole loop locks at tt, ss and ff by the end of its 1.5 us run (its last 16 cycles moving 91, 65 and 22 ppm), though no row reads lock at ratio 8. The stretch rows on the model's agreement (10 %) are met. The datasheet carries the same table with the figure of merit at each corner, the tuning curves, the lock transient at tt, the phase noise by source and the layout picture, from the same run. The drawn vco cell is 410.64 by 40.00 um (16426 um2).

### Static phase error at each ratio's lock point

In the same run, pfdcp's nominal run finds each ratio's lock band and swing on the corner's own ring and reads the offset of zero net charge there, beside the two points that bound every band and swing, where the mismatch samples run. The whole loop's settled error comes from the loop bench's settling fit (its free final value) and from the mean of its last 16 cycles.

| Corner | Lock points, ratio 8 / 10 / 12: band, swing (V) | pfdcp at the lock point, ratio 8 / 10 / 12 (ps) | pfdcp at the bounding points, band 0 at vs_max / band 3 at vs_min (ps) | Whole loop, ratio 12: fit's final value, last 16 cycles' mean (ps) | Whole loop, ratio 8: fit's final value, last 16 cycles' mean (ps) |
|---|---|---|---|---|---|
| tt | 0, 0.602 / 0, 0.635 / 1, 0.625 | -22.5 / -30.1 / -25.5 | -39.4 / -63.0 | -27.1, -26.1 | -11.4, -50.3 |
| ss | 0, 0.611 / 1, 0.609 / 2, 0.570 | -33.9 / -32.9 / -24.2 | -42.1 / -38.6 | -51.6, -39.6 | -94.7, -90.5 |
| ff | 0, 0.565 / 0, 0.593 / 0, 0.619 | -7.1 / -10.5 / -14.0 | -18.3 / -29.5 | -7.8, -14.7 | -22.2, -20.8 |

The lock points are the bands that the whole loop took at every corner and ratio. At ratio 12 the whole loop's last 16 cycles sit 0.6, 15.4 and 0.7 ps from pfdcp's lock point at tt, ss and ff; at ratio 8, whose run is shorter, they sit 27.8, 56.6 and 13.7 ps below it, so the whole loop at ratio 8 settles further from lock than the detector and pump alone say, most at ss, which the loop's sizing must still explain (Design failures, Damping over the bands (open)). The nominal run's largest lock-point error is 0.48, 0.81 and 0.48 of the bounding points' largest (the own row static_error_lock_share), so the 30 mismatch samples at tt and ss run at the bounding points, where the nominal error is largest.

### Where CI's time goes

Each bench's runs in the CI run of 2a117ad, as wall minutes from the time signoff wrote a run's command file to the time its log closed, summed over the bench's runs (8 cores shared by every run, so a run's minutes include waiting), and the CPU seconds that the command benches print for their own simulations. The loop bench runs up to seven simulations at once (the block fits in three streams, then ratios 12 and 8 side by side with the lock points' four runs), so its CPU exceeds its wall time. CI as a whole took 376.3 CPU-minutes (user and system time of every process that `.ci/run` waited for) in 54.6 minutes. For its first 20 minutes a ranking run of `make mismatch_shares` (two ngspice runs) shared the machine.

| Bench | Runs | Wall minutes (tt / ss / ff; other runs) | Sum of runs (min) | CPU printed by the bench (s, tt / ss / ff) |
|---|---|---|---|---|
| loop | 3 | 34.8 / 32.9 / 35.8 | 103.6 | block fits 284 / 289 / 297; lock points 311 / 330 / 344; ratio 12 (2 us) 1115 / 988 / 1150; ratio 8 (1.5 us) 607 / 557 / 653; placement runs 66 / 61 / 75 |
| pfdcp | 63 | 6.1 / 6.6 / 6.9; 60 samples 0.4 to 1.8 each | 68.9 | |
| budget | 3 | 15.4 / 15.3 / 12.3 | 42.9 | block fits 298 / 304 / 342; whole bench 527 / 522 / 521, and its lock point 210 / 199 / 202 |
| model | 3 | 11.6 / 11.7 / 14.4 | 37.7 | block fits 367 / 348 / 467; lock points 506 / 498 / 602 |
| ring | 9 | 4.0 / 3.7 / 3.9; 6 temperature ends 2.5 to 3.8 | 31.0 | |
| startup | 9 | 2.3 / 2.4 / 2.7; 6 temperature ends 2.1 to 7.0 | 25.7 | |
| search | 3 | 3.6 / 2.9 / 3.0 | 9.6 | |
| detector | 9 | 0.9 / 1.0 / 1.2; 6 temperature ends 0.7 to 1.1 | 8.5 | |
| pfdfd | 3 | 2.6 / 2.6 / 3.0 | 8.3 | |
| flow | 1 | 6.8 (no corner) | 6.8 | |
| logic | 1 | 1.5 (no corner) | 1.5 | |
| planted faults | 3 | pump_mirror (pfdcp at tt, ss and ff, 4.9), pump_switches (the model bench at tt, ss and ff, 6.7) and search_direction (logic, 1.1) side by side in 401 s | | |
| vco configuration | 3 and 1 fault | ring bench's band-3 top chain 3.4 / 3.4 / 3.6; layout_via 0.3 | 10.4 | |

The lock points cost one near-lock transient (77 to 85 CPU-seconds) and one kick run (62 to 109 CPU-seconds) a point, in every bench that runs the model, and the loop bench measures them beside its whole-loop runs. The model bench measures three points a corner and runs again twice under the swapped-switch fault, whose cold_start row it judges. The CI run of e564336, with a 13.5 fC kick and three cycles a lag, took 64.8 minutes and 350.2 CPU-minutes with both ranking runs of `make mismatch_shares` beside it; on this shared machine a simulation's CPU moves by about a fifth from run to run (the ratio-12 run at tt took 875 and 1115 s in those two runs on the same deck).

## Use

Two commands do everything on a machine with the tools below. The first runs the main job, the loop bench at the typical corner (the block fits, then the whole loop on transistors at ratios 12 and 8 from the preset swing and a 45 degree step, with the model beside it); the second runs the unit tests and then the whole sign-off.

    make loop CORNER=tt
    make test

`make loop` netlists the xschem leaves into `build/netlist/`, makes a Python environment in `build/venv/` (numpy, scipy, matplotlib, pytest, cocotb and klayout from PyPI), draws the vco in Magic, and runs the loop bench through `signoff sim`, which simulates the vco from its extraction. It takes about 30 minutes of wall time on an idle machine (the ratio-12 run lasts 2 us, the ratio-8 run 1.5 us). `CORNER` may be tt, ss or ff. signoff sim exits non-zero while any row of the bench misses at that corner, so make then stops with an error after printing every row. `make model`, `make detector`, `make ring`, `make pfdcp`, `make pfdfd`, `make startup` and `make search` run the other benches the same way. `make model CORNER=ss` measures the blocks at that corner and the points where ratios 8, 10 and 12 lock (vbp's share of the ring's gain and vbp's transimpedance from a charge kick with the ring running, and both pumps' charge at nine lags near lock), fits the behavioural loop to them, and runs its settling at each ratio and its cold start with the control logic in Icarus. The loop bench measures the lock points of its two ratios beside its whole-loop runs. `make logic` synthesises the control logic in Yosys (any latch fails), runs its reset test in Icarus and then its cocotb bench, which closes the RTL around the loop model on the parameter case files `tests/cases/logic_*.json`. `make draw` draws the vco (`layout/vco.tcl`) with Magic's DRC and netgen's LVS of the ring; `make layout` adds the kit's DRC and LVS and the extraction through `signoff run signoff/vco.toml` and writes `doc/vco_layout.png`; `make ratio` runs the drawn ring against its bare schematic; `make crossings` runs each block's shortest bench at the crossings of the ranges. `make datasheet RUN=build/signoff/culsbpll LABEL="CI run of commit abc1234"` rewrites the marked results section of `doc/datasheet.rst` and the results table of this README from that run's `spec/table.md` and `spec/values.csv` (every row at tt, ss and ff with its limit and status, and the figure of merit at each corner) and draws the datasheet's tuning curves, lock transient, phase noise by source and layout picture, each naming the run. It fails when the run holds no curves of the jitter budget, unless `DATASHEET_FLAGS=--allow-missing-budget` is given. `make budget CORNER=tt` runs the random-jitter estimate (`model/budget.py`: the ring's impulse sensitivity function from 24 charge kicks, .noise of the ring, the pumps and the bias generator at the locked bias, each shaped by a linear loop with the natural frequency and damping of the model's own settling at that corner, and the vbp half-buffer's own noise taken at vbp's share of the ring's gain) and `make phase_noise CORNER=tt` plots its phase noise by source. `make kick CORNER=tt` adds a kick on vctrl to the lock points' kick on vbp and prints the integral step against the band's fit, outside CI. `make whole CORNER=tt RATIO=10` runs the same loop bench at one corner and one ratio (8, 10 or 12), outside CI, and with `WHOLE=signoff/crossings/whole.toml` at a crossing (for example `CORNER=ff_slow_passives`). `make mismatch_shares CORNER=tt` moves each device group of the integral unit and the detector by one sigma of threshold at pfdcp's two bounding points, with today's reset and a 60-square one, and prints each group's shift of the static phase error and their root-sum-square, outside CI. `make drift` runs the loop model with the ring's fits at -40, 27 and 125 C (`tests/cases/ring_ends_*.json`, written by `make drift_fits CORNER=tt`) and reports how far a loop calibrated at one end of the temperature range follows to the other (datasheet, Temperature drift after calibration). `make flow` takes the control logic through the stock OpenROAD flow (ORFS) into `build/flow/` and prints the worst setup and hold slack over the slow and fast Liberty corners with a 5 % derate, and the detailed router's violation count; with fb constrained at 3.5 ns (band 3 at the window's top at ff, 1.26 V, 125 C on the extracted ring, 2218 MHz, divided by 8) and run by hand at commit 56a0b67, it gave 1.13 ns of setup slack, 0.10 ns of hold slack and no violation, in 4.9 minutes of wall time. The Gray-code bus from the fb domain into its two-flop synchroniser is declared as an asynchronous crossing, so the flow times neither it nor the skew between its bits; that skew has not been measured on the routed netlist.

## Tools

The project needs these tools, which it does not install: the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic, Netgen, Icarus Verilog 13, Yosys with read_slang, OpenROAD with ORFS under `$FLOW_HOME` (ihp-sg13g2 platform), KLayout, Tcl, and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/culsbpll.toml` runs every bench at the typical, slow and fast corners on the extracted vco and holds each figure to the specification's locked rows in `signoff/culsbpll.limits.toml`. `signoff run signoff/vco.toml` judges the drawn vco alone (the kit's DRC and LVS, the extraction and the ring bench, against `signoff/vco.limits.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| blocks/ | xschem leaves: pfd, chargepump (the integral unit), proportionalpump (the 42-unit proportional cell), vco, vpreset, d2s, divider, outbuf |
| layout/ | the vco's Magic script, the rppd completion of its GDS, its picture, the extraction ratio script |
| spice/ | top level (culsbpll.spice) and the control window (window.spice) |
| benches/ | ngspice decks: ring, pfdcp, pfdfd, startup, search |
| model/ | behavioural loop, block benches and their fits, the lock points (vbp's share and both pumps' charge near lock), the loop and model bench command, the bias generator's vbp share for the budget, the drift case, the random jitter budget, the kick bench, measurement code, plots, the datasheet's generator |
| rtl/ | control logic culsbpll_ctrl (SystemVerilog) |
| flow/ | ORFS configuration, constraints and the flow script (Tcl) of the control logic |
| tb/ | the logic's Yosys check, Icarus reset test and cocotb bench around the loop model |
| signoff/ | sign-off configuration, the locked limits, the open list |
| tests/ | unit tests, their inputs and the generated logic case files in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, failure notes, crossings, plots |
