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

The vco is drawn (`layout/vco.tcl`, picture in `doc/vco_layout.png`) and every bench simulates its extraction (Magic, capacitance only), with the other blocks as schematics with estimated wire loads. The figures below come from one whole `signoff run signoff/culsbpll.toml` in a fresh clone, the CI run of commit a38c8b4 ("CI run" below), bench as named, except where a row names another run. In that run the model and loop benches stopped at ff, on a check of the preset bench that read d2s's first, short clock period as a stall; with the check mended (commit 22f6132) the model bench at ff was run by hand, and its figures stand in the ff column of the model rows. "loop" is the transistor loop (1.5 us from a 45 degree step at 600 MHz, ratio 12, band as the search takes it); its tt and ss columns are the CI run's, and its ff column comes from a run by hand of the same bench at commit c66d1b7, which differs from a38c8b4 only in the tail switches (half as wide) and the preset bench, since the CI run's loop stopped at ff on the preset bench's check. "model" is the behavioural loop fitted to that corner's block benches in the same command, with the control logic in Icarus for the cold start. "logic" runs the RTL around the model on the recorded fits in `tests/cases/` and has no corner.

The drawn vco passes the kit's DRC and LVS through signoff (`make layout`, by hand at commit 332a351), the planted missing via between the replica and the opamp fails its LVS as it must (`signoff run signoff/vco.toml`, by hand on the drawing of commit 217eafc), and the ring bench on the extraction covers up to 889 MHz at ss (drawn_range_high asks for 600 MHz; ring bench of the CI run). The cell is 185.5 by 36.4 um (6753 um2). The drawn ring runs at 0.646 to 0.674 of its bare schematic (`make ratio` at commit 332a351), and 712.0 MHz at ss in band 3 at the preset level, against the 675.6 MHz that the band search needs.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Loop locked (lock_tt, lock) | 1 | 1 | 1 | 1 | loop |
| Bandwidth | 1.5 to 3.5 MHz | 2.37 | 2.11 | 2.17 | loop |
| Damping | at least 0.7 | 0.794 | 0.730 | 0.717 | loop |
| Reference spur | at most -35 dBc (stretch -40) | -49.3 | -46.6 | -77.3 | loop |
| Power in lock, 600 MHz | at most 8 mW at tt (stretch 5) | 2.00 | 1.79 | 2.34 | loop |
| Mean phase error, last 16 cycles | (printed) | -34.9 ps | -101.1 ps | -12.0 ps | loop |
| First enabled phase error | 2500 ps within 10 % | 2472 | 2489 | 2456 | loop |
| Band used for 600 MHz | | 1 | 2 | 1 | loop |
| CPU of the settling run (988 to 1006 devices) | 30 min before the fallback | **47.3 min** | **44.1 min** | **44.4 min** | loop |
| Model against loop, bandwidth | within 20 % (stretch 10) | 7.7 % | **60.0 %** | 14.9 % | loop |
| Model against loop, damping | within 20 % (stretch 10) | 8.0 % | 5.3 % | **24.1 %** | loop |
| Model speed-up over the transistor run | stretch at least 1000 | 15906 | 14468 | 12974 | loop |
| Bandwidth, ratio 8 | 1.5 to 3.5 MHz | 2.21 | **4.16** | 2.22 | model |
| Damping, ratio 8 | at least 0.7 | 0.94 | 0.83 | 1.03 | model |
| Bandwidth, ratio 10 | 1.5 to 3.5 MHz | 2.18 | **3.81** | 2.19 | model |
| Damping, ratio 10 | at least 0.7 | 0.91 | 0.80 | 0.96 | model |
| Cold start, worst of ratios 8, 10 and 12 | at most 20 us | 10.3 us | 9.1 us | 10.3 us | model with logic |
| Lowest frequency covered | at most 400 MHz | 182 | 197 | 247 | ring |
| Highest frequency covered | at least 600 MHz | 1016 | 889 | 1354 | ring |
| Smallest band overlap | at least 10 % | 141 | 105 | 137 | ring |
| Supply sensitivity | at most 0.25 %/% | 0.148 | 0.220 | 0.119 | ring |
| Smallest band span (own row) | at least 1.56 | 2.90 | 2.44 | 2.87 | ring |
| Static phase error, nominal devices, worst band and window end | within 150 ps | -36.7 | -41.4 | -27.6 | pfdcp |
| Pump error over the window | at most 20 % | 6.3 | 7.4 | 2.5 | pfdcp |
| Frequency detection (own row) | at least 0.25 | 0.470 | 0.476 | 0.488 | pfdfd |
| Start-up time (own row) | at most 1280 ns | 888 | **1320** | 694 | startup |
| Preset level error (own row) | within 10 mV | 0.36 | **19.1** | **22.9** | startup |
| Search miscounts (own row) | 0 | 0 | 0 | 0 | search |
| Logic bench failures (33 cases and the Yosys check) | 0 | 0 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |

Figures in bold miss their row and stand in `signoff/pending` with the reason and the attempts made. The CI run of a38c8b4 did not pass. Besides the rows already on the open list, its model and loop benches stopped at ff on the preset bench's stall check (mended in 22f6132), and the model's bandwidth at ss at ratios 8 and 10 and its agreement with the loop's bandwidth at ss missed their rows. Those rows went on the open list after the run, and the head that carries these changes has not been through CI. That run's spec check took 5312 s (89 minutes) of wall time on 8 cores, most of it the transistor loop at 44 to 47 minutes of CPU a corner; its faults and signoff/vco.toml were still running, past 95 minutes in all, when these figures were written, so its whole wall time is not recorded.

The loop's sizing on the drawn ring is the open design work. The ring lost a third of its gain to the wiring, so the proportional pump went from five units to seven and C1 from 60 to 90 pF, sized from the model fitted to the extraction with its pump currents scaled by hand. The transistor loop then settled with damping near the 0.7 limit, the model's damping ran up to 24 % above the transistors', its settling at ss at ratios 8 and 10 came out over 3.5 MHz, and the larger C1 made the start-up at ss 40 ns longer than the bias wait. `doc/failures.rst` (Loop on the drawn ring) gives the figures and the next step. The lock transient in `doc/lock_transient_tt.png` is still the schematic loop's (CI run of 37dadd9), and `doc/cold_start_ss.png` the schematic fits' (commit a592179).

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
