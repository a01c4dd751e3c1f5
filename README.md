# culsbpll

culsbpll is the fabric clock PLL of a network-on-chip on IHP SG13G2, built from 1.2 V sg13_lv devices. It multiplies a 50 MHz reference by 8, 10 or 12 to give 400, 500 or 600 MHz, with a loop bandwidth near 2.5 MHz. It is a Maneatis self-biased ring PLL: both charge pumps and the ring take their bias from one replica, so the damping and the ratio of bandwidth to reference follow current and capacitance ratios rather than process. A two-bit band switch in every ring stage, replica and pump unit covers the threefold spread of ring speed across corners.

```
            +-----+ up/dn  +-------------+ vctrl  +---------------------------+
 ref ------>| pfd |------->| cp integral |---+--->|  vco                      |
      +---->|     |---+    +-------------+   |    |  bias generator: opamp,   |
      |     +-----+   |    +-------------+  C1    |  replica, start-up        |
      |               +--->| cp prop. x5 |------->|  ring: 4 symmetric-load   |
      |                    +-------------+  vbp   |  stages, band<1:0>        |
      |                                           +------------+--------------+
      |    +---------+        +-----+                 clkp/clkn|
      +----| divider |<--+----| d2s |<-------------------------+
   fb      | 8/10/12 |   |    +-----+
           +---------+   +--> outbuf --> clk_out (250 fF)
```

## Results

All figures come from the schematic with estimated wire loads (nothing is drawn yet), from one whole `signoff run signoff/culsbpll.toml` in a fresh clone (the CI run of this design), benches as named. The loop figures are from the transistor loop run (1.5 us from a 45 degree step at 600 MHz, ratio 12). Random jitter, cold start and the other ratios need the behavioural model, which is not built yet.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Loop locked (lock_tt, lock) | 1 | 1 | 1 | 1 | loop |
| Bandwidth | 1.5 to 3.5 MHz | 2.31 | 1.95 | 2.31 | loop |
| Damping | at least 0.7 | 0.90 | 0.80 | 0.83 | loop |
| Reference spur | at most -35 dBc (stretch -40) | -55.8 | -53.2 | -57.8 | loop |
| Power in lock, 600 MHz | at most 8 mW at tt (stretch 5) | 1.40 | 1.20 | 1.69 | loop |
| Mean phase error, last 16 cycles | (printed) | -75 ps | -77 ps | -43 ps | loop |
| First enabled phase error | 2500 ps within 10 % | 2483 | 2493 | 2476 | loop |
| Band used for 600 MHz | | 0 | 1 | 0 | loop |
| CPU of the settling run (647 devices) | budget 20 min | 25.8 min | 22.8 min | 27.6 min | loop |
| Lowest frequency covered | at most 400 MHz | 205 | 227 | 273 | ring |
| Highest frequency covered | at least 600 MHz | 1176 | 1043 | 1539 | ring |
| Smallest band overlap | at least 10 % | 137 | 102 | 133 | ring |
| Supply sensitivity | at most 0.25 %/% | 0.145 | 0.174 | 0.136 | ring |
| Smallest band span (own row) | at least 1.56 | 2.86 | 2.41 | 2.82 | ring |
| Static phase error, 3 sigma of 30 mismatch samples | within 150 ps | **-217.6** | | | pfdcp (tt only) |
| Static phase error, nominal devices, worst band and window end | within 150 ps | -39.1 | -44.3 | -46.8 | pfdcp |
| Pump error over the window | at most 20 % | 6.5 | 7.7 | 2.5 | pfdcp |
| Start-up time (own row) | at most 1280 ns | 592 | 881 | 463 | startup |
| Preset level error (own row) | within 10 mV | 0.36 | **19.1** | **22.9** | startup |
| Search miscounts (own row) | 0 | 0 | 0 | 0 | search |
| Fastest ring seen by the search | (printed) | 1185 MHz | 970 MHz | 1377 MHz | search |

Figures in bold miss their row and stand in `signoff/pending` with the reason. The lock transient at tt is in `doc/lock_transient_tt.png`, drawn by `model/plots.py` from the tt loop run of the same CI run.


## Use

Two commands do everything on a machine with the tools below. The first runs the main job, the closed loop on transistors at the typical corner; the second runs the unit tests and then the whole sign-off.

    make loop CORNER=tt
    make test

`make loop` netlists the xschem leaves into `build/netlist/`, makes a Python environment in `build/venv/` (numpy, scipy, matplotlib, pytest and cocotb from PyPI), and runs the loop bench through `signoff sim`. `CORNER` may be tt, ss or ff. `make ring`, `make pfdcp`, `make startup` and `make search` run the other benches the same way. `make logic` synthesises the control logic in Yosys (any latch fails), runs its reset test in Icarus and then its cocotb bench, which closes the RTL around the loop model on the parameter case files `tests/cases/logic_*.json`.

## Tools

The project needs these tools, which it does not install: the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, Icarus Verilog 13, Yosys with read_slang, and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/culsbpll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's locked rows in `signoff/culsbpll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| blocks/ | xschem leaves: pfd, chargepump, vco, vpreset, d2s, divider, outbuf |
| spice/ | top level (culsbpll.spice) and the control window (window.spice) |
| benches/ | ngspice decks: ring, pfdcp, startup, search |
| model/ | loop bench command, ring tuning fit, measurement code, plots |
| rtl/ | control logic culsbpll_ctrl (SystemVerilog) |
| tb/ | the logic's Yosys check, Icarus reset test and cocotb bench around the loop model |
| signoff/ | sign-off configuration, the locked limits, the open list |
| tests/ | unit tests, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, failure notes, plots |
