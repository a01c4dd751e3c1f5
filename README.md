# culsbpll

culsbpll is the fabric clock PLL of a network-on-chip on IHP SG13G2, built from 1.2 V sg13_lv devices. It multiplies a 50 MHz reference by 8, 10 or 12 to give 400, 500 or 600 MHz, with a loop bandwidth near 2.5 MHz. It is a Maneatis self-biased ring PLL: both charge pumps and the ring take their bias from one replica, so the damping and the ratio of bandwidth to reference follow current and capacitance ratios rather than process. A two-bit band switch in every ring stage, replica and pump unit covers the threefold spread of ring speed across corners.

```
            +-----+ up/dn  +-------------+ vctrl  +---------------------------+
 ref ------>| pfd |------->| cp integral |---+--->|  vco                      |
      +---->|     |---+    +-------------+   |    |  bias generator: opamp,   |
      |     +-----+   |    +-------------+  C1    |  replica, start-up        |
      |               +--->| cp prop. x7 |------->|  ring: 4 symmetric-load   |
      |                    +-------------+  vbp   |  stages, band<1:0>        |
      |                                           +------------+--------------+
      |    +---------+        +-----+                 clkp/clkn|
      +----| divider |<--+----| d2s |<-------------------------+
   fb      | 8/10/12 |   |    +-----+
           +---------+   +--> outbuf --> clk_out (250 fF)
```

## Results

The CI run of commit 845bdca (`.ci/run` in a fresh clone with an empty HOME, 8 cores) exited 0 after 4096 s (68.3 minutes) of wall time and 417.8 CPU-minutes, over the plan's 60 minutes and 400 CPU-minutes (open list, ci_time). `signoff run signoff/vco.toml` ended SIGNOFF PASS, and `signoff run signoff/culsbpll.toml` ended SIGNOFF OPEN with 44 of 50 spec items met in 2885 s and its three planted faults caught in 386 s; every miss stands in the open list. The loop rows now come from the whole transistor loop on the extracted vco, started from the preset swing with a 45 degree step, at ratio 12 and, for the own rows, at ratio 8:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Locked, ratio 12 (whole loop) | 1 | 1 | 1 | **0** |
| Bandwidth, damping, ratio 12 (whole loop) | 1.5 to 3.5 MHz, at least 0.7 | 1.91, 1.02 | 1.75, 0.769 | 2.03, 1.32 |
| Spur (whole loop) | at most -35 dBc | -51.2 | -51.8 | -45.1 |
| Power (whole loop) | at most 8 mW at tt (stretch 5) | 4.70 | | |
| Model against whole loop, bandwidth and damping | within 20 % | 14.9, 3.0 | 14.5, 13.6 | 17.0, 16.8 |
| Bandwidth, damping, ratio 8 (whole loop, own rows) | 1.5 to 3.5 MHz, at least 0.7 | 2.11, 1.41 | 3.04, 0.953 | 2.71, 1.02 |
| Model against whole loop at ratio 8, bandwidth and damping (own rows) | within 20 % | **27.6**, 6.3 | **39.3**, 14.2 | 17.7, 8.6 |
| Settled error by the settling fit, and the last 16 cycles' mean, ratio 12 / 8 (printed) | | -12.7, -53.1 / -20.5, -111.7 ps | -64.4, -59.1 / -128.6, -117.5 ps | +41.0, -69.8 / -47.3, -41.8 ps |
| Static phase error, pfdcp nominal; 30 mismatch samples, mean less 3 sigma | within 150 ps | -65.2; -121.2 | -41.6; -79.3 | -29.9 |
| Random jitter, estimate | at most 15 ps | 12.53 | 10.04 | 13.39 |
| Cold start (model with logic) | at most 20 us | 12.26 | 10.34 | 12.9 |
| CPU of the loop bench: block fits, whole loop at ratio 12 and at ratio 8 (s) | | 498, 1099, 778 | 478, 971, 721 | 588, 1081, 811 |

Wall minutes of each bench's runs in that CI run, summed over its runs, from each run's command file to its closed log (cores shared, so a run's minutes include waiting): loop 102.2 (3 runs), pfdcp 80.1 (63), budget 36.9 (3), ring 35.1 (9), startup 28.7 (9), model 27.4 (3), detector 14.7 (9), search 13.8 (3), pfdfd 8.2 (3), flow 6.5, logic 1.7. The planted faults' reruns took 386 s of wall time. At ff the ratio-12 fit's final value is an extrapolation of a tail that has not settled (Design failures, Two-run fallback retired). The detector rows integral_gain_near_lock and pulse_height and their temperature rows miss as before. The drawn vco cell is 410.64 by 40.00 um (16426 um2). The tables that follow come from earlier designs and runs, which they name.

The bias generator was redesigned for noise at commits 69cefca to 3d4712c: both replicas are six stage halves wide, the opamp's pair is 128/1 um at about 96 uA a side, the proportional pump is one cell of 42 units' current (`blocks/proportionalpump.sch`), C2 is six plates and C1 is 50 plates (136 pF). The culsbpll benches simulate the drawn vco from signoff's extraction with exact parallel fingers merged (`make pex`, 1153 devices in 271 lines). The `.ci/run` of commit 8926780 in a fresh clone with an empty HOME gave these figures on the extracted vco (the circuits are those of commit c9138b8, whose CI run gave the same figures, with one plate of C2 in the ring bench):

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| Random jitter, estimate (bias generator, ring) | at most 15 ps | 12.53 (9.58, 8.08) | 10.03 (7.62, 6.52) | 13.40 (10.19, 8.70) |
| vbp noise at 100 kHz, 1 MHz, 10 MHz (nV/rtHz), band of the lock | (plan 32, 11, 5) | 30.0, 10.6, 5.8 | 25.4, 10.0, 6.8 | 30.9, 10.6, 5.2 |
| Bias loop pole, lowest band (own row), no peaking | at least 25 MHz | 39.0 | 26.2 | 66.9 |
| Bandwidth, damping, spur at ratio 12 | 1.5 to 3.5 MHz, 0.7, -35 dBc | 2.23, 0.813, -63.0 | 1.87, 0.709, -51.3 | 2.18, 0.956, -55.7 |
| Power in lock | at most 8 mW at tt (stretch 5) | 4.70 | 4.39 | 5.01 |
| Model against loop, bandwidth and damping | within 20 % | 17.2, 8.6 % | 19.9, 17.0 % | 16.3, 3.0 % |
| Static phase error, 30 mismatch samples, worst of mean less and plus 3 sigma | within 150 ps | -121.2 | -79.3 | |
| Up against dn of the integral unit over the window (own row pump_matching) | at most 3 % | 1.70 | 1.62 | 2.45 |
| Detector's pulses with ref and fb together, lowest of up, dn, upb, dnb (own row pulse_height; worst temperature end) | at least 90 % | **89.5** (**78.4**, 125 C) | **71.3** (**81.3**, -40 C) | 97.0 (**82.3**, 125 C) |
| Integral gain near lock (own row; worst temperature end) | 0.5 to 2 | **3.28** (**4.74**, 125 C) | 1.17 (**0.151**, -40 C) | **3.04** (**6.53**, 125 C) |
| Slope of the pulse-width difference against the lag near lock (printed, no row) | 1 for an ideal detector | 1.93 | 2.15 | 1.51 |
| Start-up time, worst temperature end | at most 1280 ns | | 1182.2 (-40 C) | |
| Cold start, worst ratio | at most 20 us | | | 12.9 |
| CPU of the loop bench: block fits, settling runs at ratios 12 and 8, lock check on transistors (s) | (fallback past 30 min a corner) | 455, 139 and 101, 272 | 392, 137 and 100, 231 | 521, 141 and 101, 288 |

That run exited 0 after 70.7 minutes of wall time on 8 cores (400 CPU-minutes, against 82.0 minutes and 448 CPU-minutes for the CI run of c9138b8) with 451 unit tests passed: `signoff run signoff/vco.toml` ended SIGNOFF PASS with its planted fault caught, and `signoff run signoff/culsbpll.toml` ended SIGNOFF OPEN with 45 of 52 spec items met in 2645 s, its three planted faults caught in 370 s and the locked limits compared equal. Figures in bold miss their row, and all seven misses stand in the open list with their reasons: integral_gain_near_lock, integral_gain_near_lock_temperature, pulse_height, pulse_height_temperature, loop_bandwidth_n8 (4.11 MHz at ss), model_bandwidth_n8 (36.45 % at tt) and model_damping_n8 (27.05 % at ff). Three attempts on the near-lock path (full-swing detector drivers, a reset gate that does not depend on which edge comes first, and an integral unit whose dn current copies its parked sink through held park nodes) met the pulse height or the integral gain rows in runs by hand, but each broke a locked row (lock at ff and damping at ss in the loop bench, or the static phase error's mismatch samples), so none is landed (Design failures, Integral gain near lock (open)). The whole transistor loop at tt on the six-half design with C1 of 120 pF (`make whole` at 711c4d1) settles at 1.96 MHz with damping 0.952, -43.1 ps of static error and 4.70 mW, in 14.1 CPU-minutes. The drawn cell is 410.64 by 40.00 um (16426 um2). The table below comes from earlier designs, with their runs named.

The vco is drawn (`layout/vco.tcl`, picture in `doc/vco_layout.png`) and every bench simulates its extraction (Magic, capacitance only), with the other blocks as schematics with estimated wire loads. The figures below come from runs by hand of each bench through `signoff sim` at one corner at a time: the loop, model and pfdcp benches at commit 7d1f8b2 (seven proportional units, C1 of 120 pF; the loop bench at ss and ff on that change before its commit, with the same netlists and benches), the loop bench's settling run at ratio 8 at commit dba3260 (whose ratio-12 figures are those of 7d1f8b2), pfdcp's 30 mismatch samples at ss and the whole transistor loop (`make whole`, the loop bench without its fallback) at ratio 12 on the circuits of commit f76079b at commit 9fb62a3 and at ratio 8 at commit dba3260 (ff not run), the startup bench at commit 0a88556, and the ring, search and pfdfd benches at commit 277b31e, whose ring, detector and their benches are those of the present design. "loop" is the loop bench with the two runs of the fallback (datasheet, Loop bench): the settling run from a 45 degree step at 600 MHz (ratio 12, band as the search takes it) with a behavioural ring and divider fitted at that corner, and ten reference cycles on transistors started in lock, which give the lock check and the power. "model" is the behavioural loop fitted to that corner's block benches in the same command, with the control logic in Icarus for the cold start. "logic" runs the RTL around the model on the recorded fits in `tests/cases/` (from the model bench at 7d1f8b2) and has no corner. pfdcp ran without its mismatch samples, except at ss. The detector bench (the detector driving one integral and seven proportional pump units, with the integral unit's output held at the middle of the window in band 0) ran through `signoff sim` at tt, ss and ff on the circuits of commit 2219b28. Rows marked "at -40 and 125 C" run the same bench at both temperature ends at that corner's devices and supply and give the worse end; where a cell holds two figures, the first is the corner's own and the second the worse temperature end.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Loop locked (lock_tt, lock) | 1 | 1 | 1 | 1 | loop, settling run |
| Bandwidth | 1.5 to 3.5 MHz | 3.21 | 2.37 | 3.22 | loop, settling run |
| Damping | at least 0.7 | 0.762 | 0.723 | 0.804 | loop, settling run |
| Reference spur | at most -35 dBc (stretch -40) | -45.2 | -46.3 | -45.5 | loop, settling run |
| Power in lock, 600 MHz | at most 8 mW at tt (stretch 5) | 2.10 | 1.92 | 2.35 | loop, lock check |
| Mean phase error, last 16 cycles | (printed) | -33.5 ps | -60.1 ps | -25.6 ps | loop, settling run |
| First enabled phase error | 2500 ps within 10 % | 2414 | 2437 | 2380 | loop, settling run |
| Band used for 600 MHz | | 1 | 2 | 0 | loop |
| Cycles between fb edges in the lock check (own row) | 12 | 12 | 12 | 12 | loop, lock check |
| Correction of the right sign in the lock check (own row) | 1 | 1 | 1 | 1 | loop, lock check |
| CPU of the settling run and of the lock check | | 6.4 and 10.4 min | 4.7 and 7.7 min | 4.8 and 8.7 min | loop |
| Model against loop, bandwidth | within 20 % (stretch 10) | **36.1 %** | 10.6 % | **37.6 %** | loop |
| Model against loop, damping | within 20 % (stretch 10) | 14.6 % | 18.7 % | 14.9 % | loop |
| Model speed-up over the settling run | stretch at least 1000 | 5495 | 2699 | 2973 | loop |
| Bandwidth at ratio 8, band 0 (own row) | 1.5 to 3.5 MHz | **4.52** | **4.61** | **3.51** | loop, settling run at ratio 8 |
| Damping at ratio 8 (own row) | at least 0.7 | 0.816 | 0.867 | 0.810 | loop, settling run at ratio 8 |
| Model against loop at ratio 8, bandwidth (own row) | within 20 % | **53.8 %** | **34.5 %** | **34.5 %** | loop, settling run at ratio 8 |
| Model against loop at ratio 8, damping (own row) | within 20 % | 17.5 % | 0.75 % | **37.1 %** | loop, settling run at ratio 8 |
| Whole transistor loop, ratio 12: bandwidth, damping, static error | (reference) | 2.37 MHz, 1.00, -63.0 ps | 2.09 MHz, 0.787, -96.1 ps | 2.46 MHz, 1.16, -40.9 ps | make whole |
| Whole transistor loop, ratio 8, band 0: bandwidth, damping, static error | (reference) | 2.75 MHz, 1.14, -91.2 ps | 4.63 MHz, 0.845, -144.2 ps | | make whole RATIO=8 |
| Bandwidth, ratio 8 | 1.5 to 3.5 MHz | 2.06 | 2.97 | 2.28 | model |
| Damping, ratio 8 | at least 0.7 | 0.97 | 0.86 | 1.12 | model |
| Bandwidth, ratio 10 | 1.5 to 3.5 MHz | 1.97 | 2.57 | 2.11 | model |
| Damping, ratio 10 | at least 0.7 | 0.94 | 0.86 | 1.02 | model |
| Cold start, worst of ratios 8, 10 and 12 | at most 20 us | 11.6 us | 10.3 us | 12.3 us | model with logic |
| Lowest frequency covered | at most 400 MHz | 90.5 | 114.0 | 120.2 | ring |
| Lowest frequency covered at -40 and 125 C (own row) | at most 400 MHz | 209.0 | 114.0 | 356.7 | ring |
| Highest frequency covered | at least 600 MHz | 1357 | 1009 | 2067 | ring |
| Band 3 at the count point, at -40 and 125 C (own row) | at least 693.75 MHz | 1299 | 727.8 | 2067 | ring |
| Smallest band overlap | at least 10 % (own row at -40 and 125 C: 18.75) | 302.9 and 128.8 | 152.9 and 152.9 | 371.3 and 109.7 | ring |
| Supply sensitivity | at most 0.25 %/% | 0.194 | 0.208 | 0.155 | ring |
| Smallest band span (own row) | at least 1.56 | 5.85 | 3.67 | 6.76 | ring |
| Random jitter, 10 kHz to 25 MHz, estimate from the ISF and .noise (bias generator's share) | at most 15 ps | **25.51** (91.2 %) | **32.07** (94.1 %) | **31.69** (91.7 %) | budget, run by hand at commit 7fe54d3 (tt) and at commit 985b14f (ss and ff, with the loop of the pumps' DC currents) |
| Static phase error, nominal devices, worst band and window end | within 150 ps | -54.0 | -41.4 | -36.3 | pfdcp |
| Static phase error, 30 mismatch samples, mean less and plus 3 sigma (own row at ss) | within 150 ps | -102.0 and -4.5 | -78.3 and -8.5 | | pfdcp |
| Pump error over the window | at most 20 % | 10.8 | 11.0 | 5.0 | pfdcp |
| Frequency detection (own row) | at least 0.25 | 0.483 | 0.482 | 0.488 | pfdfd |
| Integral gain near lock, and at -40 and 125 C (own rows) | 0.5 to 2 | **2.70**, 1.60 and **2.91** | **0.18**, **0.0031 and 0.18** | **3.77**, **3.77 and 5.63** | detector |
| Start-up time, and at -40 and 125 C (own rows) | at most 1280 ns | 703 and 741 | 856 and 1039 | 562 and 562 | startup |
| Preset level error, and at -40 and 125 C (own rows) | within 10 mV | -2.20 and -3.45 | +1.20 and -2.60 | -3.37 and -3.37 | startup |
| Search miscounts (own row) | 0 | 0 | 0 | 0 | search |
| Logic bench failures (35 checks and the Yosys check) | 0 | 0 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |

Figures in bold miss their row and stand in `signoff/pending` with the reason and the attempts made. The whole `.ci/run` of commit 3853f50 in a fresh clone with an empty HOME gave the table's figures for the loop, model, budget, ring, pfdcp, pfdfd, detector, startup, search, logic and flow rows and exited 0 after 5509 s (92 minutes) of wall time on 8 cores, against the 60 minutes that the plan aims at: `signoff run signoff/vco.toml` ended SIGNOFF PASS with its planted fault caught, and `signoff run signoff/culsbpll.toml` ended SIGNOFF OPEN with 40 of its 47 spec items met and the seven others on the open list: model_bandwidth (37.6 % at ff), jitter (33.69 ps at tt, estimate), integral_gain_near_lock (3.77 at ff), integral_gain_near_lock_temperature (5.63 at ff, 125 C), loop_bandwidth_n8 (4.61 MHz at ss), model_bandwidth_n8 (53.8 % at tt) and model_damping_n8 (37.1 % at ff). Its spec check took 4358 s and its three planted faults 670 s, all caught. The commits after 3853f50 change the documents, the open list's wording and the datasheet generator's handling of mismatch rows away from their corner, whose unit tests pass. The whole transistor loop on the drawn vco took 47.3 and 44.1 minutes of CPU for its 1.5 us settling run at tt and ss (CI run of a38c8b4) and 44.4 minutes at ff (run by hand at commit c66d1b7), past the 30 minutes after which the two runs serve in its place.

### Where CI's time goes

Wall minutes of each run in the CI run of 3853f50, from the time its command file was written to the time its log was closed, on 8 cores shared by every bench, so a run's minutes include waiting for the cores it shares. The loop, model and budget benches run up to three simulations at once, and the loop and budget benches each measure every block again, as the model bench does, before their own runs (finding 27 of the design review). The other runs are the -40 and 125 C runs and pfdcp's 60 mismatch samples (30 at tt and 30 at ss). The runs add up to 528 minutes against the spec check's 73 minutes of wall time on 8 cores, so the check is limited by the total work and not by one bench.

| Bench | Runs | tt (min) | ss (min) | ff (min) | Other runs (count, min) | Sum of runs (min) |
|---|---|---|---|---|---|---|
| loop | 3 | 29.1 | 27.6 | 27.7 |  | 84 |
| model | 3 | 14.9 | 12.2 | 12.8 |  | 40 |
| budget | 3 | 21.8 | 19.0 | 16.5 |  | 57 |
| detector | 9 | 6.1 | 5.6 | 5.4 | 6, 5.0 to 8.0 | 51 |
| ring | 9 | 8.2 | 7.7 | 8.5 | 6, 7.8 to 13.3 | 82 |
| pfdcp | 63 | 4.7 | 1.9 | 1.8 | 60, 1.2 to 3.5 | 136 |
| pfdfd | 3 | 3.9 | 3.7 | 3.7 |  | 11 |
| startup | 9 | 3.8 | 3.5 | 4.4 | 6, 3.6 to 12.2 | 44 |
| search | 3 | 4.6 | 4.2 | 5.0 |  | 14 |
| logic | 1 | 1.5 (no corner) |  |  |  | 2 |
| flow | 1 | 6.2 (no corner) |  |  |  | 6 |

The drawn vco passes through `signoff run signoff/vco.toml` with SIGNOFF PASS (the kit's DRC and LVS, the extraction, drawn_range_high on the ring bench at tt, ss and ff, and the planted missing via between the replica and the opamp failing LVS). With the quiet bias generator the cell is 410.64 by 40.00 um (16426 um2, `signoff run signoff/vco.toml --only drc,lvs,pex` at 33c92bc); with its earlier bias generator it was 206.2 by 36.4 um (7507 um2). The drawn ring runs at 0.658 to 0.694 of its bare schematic (`make ratio` at 1e3a9b9). The crossings of the ranges (`make crossings`) are in `doc/crossings.rst`, run on the present design: the range and search rows hold at all four, and at ss, 1.14 V, -40 C the pump error (28.95 %), the ring's supply sensitivity in band 0 at the window's bottom (4.74 %/%) and the model's bandwidth and cold start miss their rows; these stand in the open list.

`doc/lock_transient_tt.png` shows the loop bench's settling run at tt and `doc/cold_start_ss.png` the model's cold start at ss with the control logic, both from the CI run of f8408ce (drawn with `model/plots.py` from that run's saved results), with eight proportional units and C1 of 90 pF. `make datasheet` redraws the lock transient from the run that it names.

## Use

Two commands do everything on a machine with the tools below. The first runs the main job, the loop bench at the typical corner (the block fits, then the whole loop on transistors at ratios 12 and 8 from the preset swing and a 45 degree step, with the model beside it); the second runs the unit tests and then the whole sign-off.

    make loop CORNER=tt
    make test

`make loop` netlists the xschem leaves into `build/netlist/`, makes a Python environment in `build/venv/` (numpy, scipy, matplotlib, pytest, cocotb and klayout from PyPI), draws the vco in Magic, and runs the loop bench through `signoff sim`, which simulates the vco from its extraction. It takes about 20 minutes of wall time on an idle machine. `CORNER` may be tt, ss or ff. signoff sim exits non-zero while any row of the bench misses at that corner, so make then stops with an error after printing every row; at tt that is model_bandwidth_n8 today, and at ff also lock (both on the open list). `make model`, `make detector`, `make ring`, `make pfdcp`, `make pfdfd`, `make startup` and `make search` run the other benches the same way. `make model CORNER=ss` measures the blocks at that corner, fits the behavioural loop to them, and runs its settling at ratios 8, 10 and 12 and its cold start with the control logic in Icarus. `make logic` synthesises the control logic in Yosys (any latch fails), runs its reset test in Icarus and then its cocotb bench, which closes the RTL around the loop model on the parameter case files `tests/cases/logic_*.json`. `make draw` draws the vco (`layout/vco.tcl`) with Magic's DRC and netgen's LVS of the ring; `make layout` adds the kit's DRC and LVS and the extraction through `signoff run signoff/vco.toml` and writes `doc/vco_layout.png`; `make ratio` runs the drawn ring against its bare schematic; `make crossings` runs each block's shortest bench at the crossings of the ranges. `make datasheet RUN=build/signoff/culsbpll LABEL="CI run of commit abc1234"` rewrites the marked results section of `doc/datasheet.rst` from that run's `spec/table.md` and `spec/values.csv` (every row at tt, ss and ff with its limit and status, and the figure of merit at each corner) and draws the datasheet's tuning curves, lock transient, phase noise by source and layout picture, each naming the run. It fails when the run holds no curves of the jitter budget, unless `DATASHEET_FLAGS=--allow-missing-budget` is given. `make budget CORNER=tt` runs the random-jitter estimate (`model/budget.py`: the ring's impulse sensitivity function from 24 charge kicks, .noise of the ring, the pumps and the bias generator at the locked bias, each shaped by a linear loop with the natural frequency and damping of the model's own settling at that corner, and the vbp half-buffer's own noise taken at vbp's share of the ring's gain) and `make phase_noise CORNER=tt` plots its phase noise by source. `make kick CORNER=tt` puts charge kicks on vctrl and vbp of the extracted vco at the loop's bands for ratios 12 and 8 and prints vbp's share of the ring's gain and the integral step against the band's fit, outside CI. `make whole CORNER=tt RATIO=10` runs the same loop bench at one corner and one ratio (8, 10 or 12), outside CI. `make drift` runs the loop model with the ring's fits at -40, 27 and 125 C (`tests/cases/ring_ends_*.json`, written by `make drift_fits CORNER=tt`) and reports how far a loop calibrated at one end of the temperature range follows to the other (datasheet, Temperature drift after calibration). `make flow` takes the control logic through the stock OpenROAD flow (ORFS) into `build/flow/` and prints the worst setup and hold slack over the slow and fast Liberty corners with a 5 % derate, and the detailed router's violation count; with fb constrained at 3.5 ns (band 3 at the window's top at ff, 1.26 V, 125 C on the extracted ring, 2218 MHz, divided by 8) and run by hand at commit 56a0b67, it gave 1.13 ns of setup slack, 0.10 ns of hold slack and no violation, in 4.9 minutes of wall time. The Gray-code bus from the fb domain into its two-flop synchroniser is declared as an asynchronous crossing, so the flow times neither it nor the skew between its bits; that skew has not been measured on the routed netlist.

## Tools

The project needs these tools, which it does not install: the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic, Netgen, Icarus Verilog 13, Yosys with read_slang, OpenROAD with ORFS under `$FLOW_HOME` (ihp-sg13g2 platform), KLayout, Tcl, and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/culsbpll.toml` runs every bench at the typical, slow and fast corners on the extracted vco and holds each figure to the specification's locked rows in `signoff/culsbpll.limits.toml`. `signoff run signoff/vco.toml` judges the drawn vco alone (the kit's DRC and LVS, the extraction and the ring bench, against `signoff/vco.limits.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| blocks/ | xschem leaves: pfd, chargepump, vco, vpreset, d2s, divider, outbuf |
| layout/ | the vco's Magic script, the rppd completion of its GDS, its picture, the extraction ratio script |
| spice/ | top level (culsbpll.spice) and the control window (window.spice) |
| benches/ | ngspice decks: ring, pfdcp, pfdfd, startup, search |
| model/ | behavioural loop, block benches and their fits, the loop and model bench command, vbp's share of the ring's gain, the drift case, the random jitter budget, the kick bench, measurement code, plots, the datasheet's generator |
| rtl/ | control logic culsbpll_ctrl (SystemVerilog) |
| flow/ | ORFS configuration, constraints and the flow script (Tcl) of the control logic |
| tb/ | the logic's Yosys check, Icarus reset test and cocotb bench around the loop model |
| signoff/ | sign-off configuration, the locked limits, the open list |
| tests/ | unit tests, their inputs and the generated logic case files in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, failure notes, crossings, plots |
