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

Every figure comes from the schematic with estimated wire loads (nothing is drawn yet), from one whole `signoff run signoff/culsbpll.toml` in a fresh clone, the CI run of this design at commit 8d4fa72 ("CI run" below), bench as named. "loop" is the transistor loop (1.5 us from a 45 degree step at 600 MHz, ratio 12, band as the search takes it). "model" is the behavioural loop fitted to that corner's block benches in the same command, with the control logic in Icarus for the cold start. "logic" runs the RTL around the model on the recorded fits in `tests/cases/` and has no corner.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Loop locked (lock_tt, lock) | 1 | 1 | 1 | 1 | loop |
| Bandwidth | 1.5 to 3.5 MHz | 2.27 | 2.42 | 2.17 | loop |
| Damping | at least 0.7 | 0.703 | 0.738 | 0.806 | loop |
| Reference spur | at most -35 dBc (stretch -40) | -60.3 | -50.4 | -64.6 | loop |
| Power in lock, 600 MHz | at most 8 mW at tt (stretch 5) | 1.50 | 1.26 | 1.78 | loop |
| Mean phase error, last 16 cycles | (printed) | -23.8 ps | -64.1 ps | -22.6 ps | loop |
| First enabled phase error | 2500 ps within 10 % | 2483 | 2494 | 2479 | loop |
| Band used for 600 MHz | | 1 | 1 | 0 | loop |
| CPU of the settling run (669 devices) | 30 min before the fallback | **30.4 min** | 26.0 min | **31.0 min** | loop |
| Model against loop, bandwidth | within 20 % (stretch 10) | 1.2 % | 2.3 % | 7.0 % | loop |
| Model against loop, damping | within 20 % (stretch 10 missed) | 16.2 % | 12.4 % | 14.8 % | loop |
| Model speed-up over the transistor run | stretch at least 1000 | 10441 | 12539 | 17903 | loop |
| Bandwidth, ratio 8 | 1.5 to 3.5 MHz | 2.29 | 2.98 | 2.36 | model |
| Damping, ratio 8 | at least 0.7 | 0.96 | 0.85 | 1.08 | model |
| Bandwidth, ratio 10 | 1.5 to 3.5 MHz | 2.29 | 2.63 | 2.35 | model |
| Damping, ratio 10 | at least 0.7 | 0.90 | 0.83 | 0.99 | model |
| Cold start, worst of ratios 8, 10 and 12 (each ratio 9.1 to 10.3 us) | at most 20 us | 10.3 us | 10.3 us | 10.3 us | model with logic |
| Lowest frequency covered | at most 400 MHz | 205 | 227 | 273 | ring |
| Highest frequency covered | at least 600 MHz | 1176 | 1043 | 1539 | ring |
| Smallest band overlap | at least 10 % | 137 | 102 | 133 | ring |
| Supply sensitivity | at most 0.25 %/% | 0.145 | 0.174 | 0.136 | ring |
| Smallest band span (own row) | at least 1.56 | 2.86 | 2.41 | 2.82 | ring |
| Static phase error, mean and 3 sigma of 30 mismatch samples | within 150 ps | -83.8 | | | pfdcp (tt only) |
| Static phase error, nominal devices, worst band and window end | within 150 ps | -40.3 | -44.0 | -27.6 | pfdcp |
| Pump error over the window | at most 20 % | 6.5 | 7.7 | 2.5 | pfdcp |
| Detector reset pulse at zero charge | (printed) | 195 ps | 199 ps | 177 ps | pfdcp |
| Frequency detection (own row) | at least 0.25 | 0.469 | 0.478 | 0.488 | pfdfd |
| Start-up time (own row) | at most 1280 ns | 592 | 881 | 463 | startup |
| Preset level error (own row) | within 10 mV | 0.36 | **19.1** | **22.9** | startup |
| Search miscounts (own row) | 0 | 0 | 0 | 0 | search |
| Fastest ring seen by the search | (printed) | 1184 MHz | 970 MHz | 1377 MHz | search |
| Logic bench failures (33 cases and the Yosys check) | 0 | 0 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |

Figures in bold miss their row and stand in `signoff/pending` with the reason and the attempts made. The planted faults (pump switches swapped, caught by cold_start; dn source off its mirror, caught by pump_window; search stepping the wrong way, caught by logic_bench) were all caught (faults, 3 of 3). The CI run took 70 minutes 10 s of wall time on 8 cores (signoff started the deck benches first and the project's commands 7 minutes later, the loop bench first among them as it is listed first; the faults took 19.5 minutes of the total) and ended SIGNOFF OPEN, with every failing item on the open list, after 168 unit tests passed. A second CI run, of 3636b70 (which changed only these documents), gave every row the same figure and took 72 minutes 16 s; its CPU figures show how much they move from run to run: the transistor loop took 29.6, 25.2 and 30.4 minutes at tt, ss and ff, the model 0.13, 0.15 and 0.14 s for the same settling (speed-up 13371, 10314 and 13328), and the model bench's block benches 9.6, 9.2 and 10.1 minutes, after which the model's settling at ratio 12 takes 0.11 to 0.17 s. The lock transient at tt is in `doc/lock_transient_tt.png`, drawn by `model/plots.py` from the transistor loop of the CI run of 37dadd9 (the loop's circuit has not changed since, and the CI run of 8d4fa72 gives the same figures), and a cold start at ss, ratio 12, in `doc/cold_start_ss.png`, drawn by the same script from the model with the fits of a model bench run at ss by hand at commit a592179 (with the detector's pulse widths and the integral pump's switching charge).

Static phase error: the loop settles to -23.8 ps at tt, and pfdcp's nominal figure, with fb from the divider's flop, is -40.3 ps. pfdcp reports its worst point, band 0 at vs_max, while the loop runs band 1 at a swing of 0.59 V. A pfdcp run at tt by hand on the same design, at band 1 with the window's middle and top (-19.8 and -33.2 ps), interpolates to -22.5 ps at 0.59 V, within 1.3 ps of the loop. The logic bench's case files are generated from the fits of model bench runs by hand at tt and ff (commit 1a34f62) and ss (a592179, which differs only in the fits' input checks), so the logic bench runs the model with the detector's measured pulse widths and the integral pump's switching charge.

## Use

Two commands do everything on a machine with the tools below. The first runs the main job, the closed loop on transistors at the typical corner; the second runs the unit tests and then the whole sign-off.

    make loop CORNER=tt
    make test

`make loop` netlists the xschem leaves into `build/netlist/`, makes a Python environment in `build/venv/` (numpy, scipy, matplotlib, pytest, cocotb and klayout from PyPI), draws the vco in Magic, and runs the loop bench through `signoff sim`, which simulates the vco from its extraction. `CORNER` may be tt, ss or ff. `make model`, `make ring`, `make pfdcp`, `make pfdfd`, `make startup` and `make search` run the other benches the same way. `make model CORNER=ss` measures the blocks at that corner, fits the behavioural loop to them, and runs its settling at ratios 8, 10 and 12 and its cold start with the control logic in Icarus. `make logic` synthesises the control logic in Yosys (any latch fails), runs its reset test in Icarus and then its cocotb bench, which closes the RTL around the loop model on the parameter case files `tests/cases/logic_*.json`. `make draw` draws the vco (`layout/vco.tcl`) with Magic's DRC and netgen's LVS of the ring; `make layout` adds the kit's DRC and LVS and the extraction through `signoff run signoff/vco.toml` and writes `doc/vco_layout.png`; `make ratio` runs the drawn ring against its bare schematic; `make crossings` runs each block's shortest bench at the crossings of the ranges.

## Tools

The project needs these tools, which it does not install: the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic, Netgen, Icarus Verilog 13, Yosys with read_slang, and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/culsbpll.toml` runs every bench at the typical, slow and fast corners on the extracted vco and holds each figure to the specification's locked rows in `signoff/culsbpll.limits.toml`. `signoff run signoff/vco.toml` judges the drawn vco alone (the kit's DRC and LVS, the extraction and the ring bench, against `signoff/vco.limits.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| blocks/ | xschem leaves: pfd, chargepump, vco, vpreset, d2s, divider, outbuf |
| layout/ | the vco's Magic script, the rppd completion of its GDS, its picture, the extraction ratio script |
| spice/ | top level (culsbpll.spice) and the control window (window.spice) |
| benches/ | ngspice decks: ring, pfdcp, pfdfd, startup, search |
| model/ | behavioural loop, block benches and their fits, the loop and model bench command, measurement code, plots |
| rtl/ | control logic culsbpll_ctrl (SystemVerilog) |
| tb/ | the logic's Yosys check, Icarus reset test and cocotb bench around the loop model |
| signoff/ | sign-off configuration, the locked limits, the open list |
| tests/ | unit tests, their inputs and the generated logic case files in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, failure notes, plots |
