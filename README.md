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

The vco is drawn (`layout/vco.tcl`, picture in `doc/vco_layout.png`) and every bench simulates its extraction (Magic, capacitance only), with the other blocks as schematics with estimated wire loads. The figures below come from one whole `.ci/run` in a fresh clone with an empty HOME, the CI run of commit f8408ce, bench as named. "loop" is the loop bench with the two runs of the fallback (datasheet, Loop bench): the settling run from a 45 degree step at 600 MHz (ratio 12, band as the search takes it) with a behavioural ring and divider fitted at that corner, and ten reference cycles on transistors started in lock, which give the lock check and the power. Runs of the same benches by hand at commits ebb0755 (loop) and 7dc94d0 (model at ss and ff) gave the same figures. "model" is the behavioural loop fitted to that corner's block benches in the same command, with the control logic in Icarus for the cold start. "logic" runs the RTL around the model on the recorded fits in `tests/cases/` and has no corner.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Loop locked (lock_tt, lock) | 1 | 1 | 1 | 1 | loop, settling run |
| Bandwidth | 1.5 to 3.5 MHz | 2.88 | 2.50 | 2.65 | loop, settling run |
| Damping | at least 0.7 | 0.746 | 0.731 | 0.755 | loop, settling run |
| Reference spur | at most -35 dBc (stretch -40) | -46.2 | -44.3 | -51.8 | loop, settling run |
| Power in lock, 600 MHz | at most 8 mW at tt (stretch 5) | 2.03 | 1.81 | 2.35 | loop, lock check |
| Mean phase error, last 16 cycles | (printed) | -30.3 ps | -89.9 ps | -6.1 ps | loop, settling run |
| First enabled phase error | 2500 ps within 10 % | 2376 | 2418 | 2324 | loop, settling run |
| Band used for 600 MHz | | 1 | 2 | 1 | loop |
| Cycles between fb edges in the lock check (own row) | 12 | 12 | 12 | 12 | loop, lock check |
| Correction of the right sign in the lock check (own row) | 1 | 1 | 1 | 1 | loop, lock check |
| CPU of the settling run and of the lock check | | 10.3 and 12.2 min | 10.9 and 11.2 min | 10.7 and 12.9 min | loop |
| Model against loop, bandwidth | within 20 % (stretch 10) | 9.6 % | 11.7 % | 7.7 % | loop |
| Model against loop, damping | within 20 % (stretch 10) | **21.4 %** | 17.2 % | **24.3 %** | loop |
| Model speed-up over the settling run | stretch at least 1000 | 4073 | 2804 | 4155 | loop |
| Bandwidth, ratio 8 | 1.5 to 3.5 MHz | 2.61 | **3.69** | 2.61 | model |
| Damping, ratio 8 | at least 0.7 | 0.97 | 0.86 | 1.07 | model |
| Bandwidth, ratio 10 | 1.5 to 3.5 MHz | 2.54 | 3.12 | 2.53 | model |
| Damping, ratio 10 | at least 0.7 | 0.95 | 0.86 | 1.01 | model |
| Cold start, worst of ratios 8, 10 and 12 | at most 20 us | 10.3 us | 9.1 us | 10.3 us | model with logic |
| Lowest frequency covered | at most 400 MHz | 182 | 197 | 247 | ring |
| Highest frequency covered | at least 600 MHz | 1016 | 889 | 1354 | ring |
| Smallest band overlap | at least 10 % | 141 | 105 | 137 | ring |
| Supply sensitivity | at most 0.25 %/% | 0.148 | 0.220 | 0.119 | ring |
| Smallest band span (own row) | at least 1.56 | 2.90 | 2.44 | 2.87 | ring |
| Static phase error, nominal devices, worst band and window end | within 150 ps | -36.5 | -40.8 | -27.5 | pfdcp |
| Pump error over the window | at most 20 % | 6.3 | 7.4 | 2.5 | pfdcp |
| Frequency detection (own row) | at least 0.25 | 0.470 | 0.476 | 0.488 | pfdfd |
| Start-up time (own row) | at most 1280 ns | 684 | 1023 | 544 | startup |
| Preset level error (own row) | within 10 mV | 0.36 | **19.1** | **22.9** | startup |
| Search miscounts (own row) | 0 | 0 | 0 | 0 | search |
| Logic bench failures (33 cases and the Yosys check) | 0 | 0 | | | logic |
| Unknown outputs after reset | 0 | 0 | | | logic |

Figures in bold miss their row and stand in `signoff/pending` with the reason and the attempts made. Since that run vpreset has become an rppd divider for the window's top at 0.57 of the supply: the startup bench at commit e6460af, run by hand on the schematic vpreset with the extracted vco, gives a preset error of -2.20, +1.20 and -3.37 mV and a start-up of 528, 644 and 423 ns at tt, ss and ff, and within 3.5 mV and 781 ns at both temperature ends of each (Design failures, Preset level at ss and ff). In that CI run `signoff run signoff/culsbpll.toml` ended SIGNOFF OPEN (everything that failed is on the open list; its spec check took 3259 s and its three faults 1134 s, all caught), `signoff run signoff/vco.toml` ended SIGNOFF PASS, and the whole of `.ci/run` took 4984 s (83 minutes) of wall time on 8 cores. The commits after f8408ce change only documents, the open list's reasons, and the stage case of `make ratio` with its test; the unit tests and `make draw` were run again on them in a fresh clone, the whole CI was not. Over the 30 mismatch samples of the static phase error at tt, the mean less and plus three sigma are -66.7 and -5.2 ps, against 150 ps. The whole transistor loop on the drawn vco took 47.3 and 44.1 minutes of CPU for its 1.5 us settling run at tt and ss (CI run of a38c8b4) and 44.4 minutes at ff (run by hand at commit c66d1b7), past the 30 minutes after which the two runs serve in its place.

The drawn vco passes through `signoff run signoff/vco.toml` with SIGNOFF PASS (the kit's DRC and LVS, the extraction, drawn_range_high on the ring bench at tt, ss and ff, and the planted missing via between the replica and the opamp failing LVS; CI run of f8408ce, and by hand at commit 7dc94d0). With the band1 segment of six units the cell is 206.2 by 36.4 um (7507 um2, `signoff run signoff/vco.toml` at 9a4ec43, SIGNOFF PASS). The drawn ring runs at 0.658 to 0.694 of its bare schematic and one drawn stage, in a ring of four joined by ideal wires, at 0.680 to 0.708 (`make ratio` at 1e3a9b9), and 864.3 MHz at ss in band 3 at vs_max, against the 693.75 MHz that the band search needs. The crossings of the ranges (`make crossings`) are in `doc/crossings.rst`, recorded before the band1 segment grew. Since then the ring bench gives band 0 at 354.3 MHz at vs_min at ff, 1.14 V and 125 C, and band 3 at 727.8 MHz at vs_max at ss, 1.14 V and -40 C (extracted layout of 9a4ec43). The detector and pump missed their rows at ss, 1.14 V and -40 C.

`doc/lock_transient_tt.png` shows the loop bench's settling run at tt and `doc/cold_start_ss.png` the model's cold start at ss with the control logic, both from the CI run of f8408ce (drawn with `model/plots.py` from that run's saved results).

## Use

Two commands do everything on a machine with the tools below. The first runs the main job, the loop bench at the typical corner (its settling run with a behavioural ring and divider, and ten reference cycles of the whole loop on transistors); the second runs the unit tests and then the whole sign-off.

    make loop CORNER=tt
    make test

`make loop` netlists the xschem leaves into `build/netlist/`, makes a Python environment in `build/venv/` (numpy, scipy, matplotlib, pytest, cocotb and klayout from PyPI), draws the vco in Magic, and runs the loop bench through `signoff sim`, which simulates the vco from its extraction. `CORNER` may be tt, ss or ff. `make model`, `make ring`, `make pfdcp`, `make pfdfd`, `make startup` and `make search` run the other benches the same way. `make model CORNER=ss` measures the blocks at that corner, fits the behavioural loop to them, and runs its settling at ratios 8, 10 and 12 and its cold start with the control logic in Icarus. `make logic` synthesises the control logic in Yosys (any latch fails), runs its reset test in Icarus and then its cocotb bench, which closes the RTL around the loop model on the parameter case files `tests/cases/logic_*.json`. `make draw` draws the vco (`layout/vco.tcl`) with Magic's DRC and netgen's LVS of the ring; `make layout` adds the kit's DRC and LVS and the extraction through `signoff run signoff/vco.toml` and writes `doc/vco_layout.png`; `make ratio` runs the drawn ring against its bare schematic; `make crossings` runs each block's shortest bench at the crossings of the ranges. `make flow` takes the control logic through the stock OpenROAD flow (ORFS) into `build/flow/` and prints the worst setup and hold slack over the slow and fast Liberty corners with a 5 % derate, and the detailed router's violation count; with fb constrained at 3.5 ns (band 3 at the window's top at ff, 1.26 V, 125 C on the extracted ring, 2218 MHz, divided by 8) and run by hand at commit 56a0b67, it gave 1.13 ns of setup slack, 0.10 ns of hold slack and no violation, in 4.9 minutes of wall time. The Gray-code bus from the fb domain into its two-flop synchroniser is declared as an asynchronous crossing, so the flow times neither it nor the skew between its bits; that skew has not been measured on the routed netlist.

## Tools

The project needs these tools, which it does not install: the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Magic, Netgen, Icarus Verilog 13, Yosys with read_slang, OpenROAD with ORFS under `$FLOW_HOME` (ihp-sg13g2 platform), KLayout, Tcl, and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/culsbpll.toml` runs every bench at the typical, slow and fast corners on the extracted vco and holds each figure to the specification's locked rows in `signoff/culsbpll.limits.toml`. `signoff run signoff/vco.toml` judges the drawn vco alone (the kit's DRC and LVS, the extraction and the ring bench, against `signoff/vco.limits.toml`). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| blocks/ | xschem leaves: pfd, chargepump, vco, vpreset, d2s, divider, outbuf |
| layout/ | the vco's Magic script, the rppd completion of its GDS, its picture, the extraction ratio script |
| spice/ | top level (culsbpll.spice) and the control window (window.spice) |
| benches/ | ngspice decks: ring, pfdcp, pfdfd, startup, search |
| model/ | behavioural loop, block benches and their fits, the loop and model bench command with the fallback's behavioural ring and divider, measurement code, plots |
| rtl/ | control logic culsbpll_ctrl (SystemVerilog) |
| flow/ | ORFS configuration, constraints and the flow script (Tcl) of the control logic |
| tb/ | the logic's Yosys check, Icarus reset test and cocotb bench around the loop model |
| signoff/ | sign-off configuration, the locked limits, the open list |
| tests/ | unit tests, their inputs and the generated logic case files in tests/cases/, planted faults in tests/faults/ |
| doc/ | datasheet, design review, failure notes, crossings, plots |
