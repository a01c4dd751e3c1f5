# culsbpll

culsbpll is the fabric clock PLL of a network-on-chip on IHP SG13G2, built from 1.2 V sg13_lv devices. It multiplies a 50 MHz reference by 8, 10 or 12 to give 400, 500 or 600 MHz, with a loop bandwidth near 2.5 MHz. It is a Maneatis self-biased ring PLL: both charge pumps and the ring take their bias from one replica, so the damping and the ratio of bandwidth to reference follow current and capacitance ratios rather than process. A two-bit band switch in every ring stage, replica and pump unit covers the threefold spread of ring speed across corners.

```
            +-----+ up/dn  +-------------+ vctrl  +---------------------------+
 ref ------>| pfd |------->| cp integral |---+--->|  vco                      |
      +---->|     |---+    +-------------+   |    |  bias generator: opamp,   |
      |     +-----+   |    +-------------+  C1    |  replica, start-up        |
      |               +--->| cp prop. x8 |------->|  ring: 4 symmetric-load   |
      |                    +-------------+  vbp   |  stages, band<1:0>        |
      |                                           +------------+--------------+
      |    +---------+        +-----+                 clkp/clkn|
      +----| divider |<--+----| d2s |<-------------------------+
   fb      | 8/10/12 |   |    +-----+
           +---------+   +--> outbuf --> clk_out (250 fF)
```

## Results

RESULTS_TABLE

## Use

Two commands do everything on a machine with the tools below. The first runs the main job, the closed loop on transistors at the typical corner; the second runs the unit tests and then the whole sign-off.

    make loop CORNER=tt
    make test

`make loop` netlists the xschem leaves into `build/netlist/`, makes a Python environment in `build/venv/` (numpy, scipy, matplotlib, pytest from PyPI), and runs the loop bench through `signoff sim`. `CORNER` may be tt, ss or ff. `make ring`, `make pfdcp`, `make startup` and `make search` run the other benches the same way.

## Tools

The project needs these tools, which it does not install: the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), ngspice 45, xschem, and `signoff`, the project's sign-off command (`signoff help`). `signoff run signoff/culsbpll.toml` runs every bench at the typical, slow and fast corners and holds each figure to the specification's locked rows in `signoff/culsbpll.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the open list, `signoff/pending`, which CI prints.

## Files

| Folder | Contents |
|---|---|
| blocks/ | xschem leaves: pfd, chargepump, vco, vpreset, d2s, divider, outbuf |
| spice/ | top level (culsbpll.spice) and the control window (window.spice) |
| benches/ | ngspice decks: ring, pfdcp, startup, search |
| model/ | loop bench command, ring tuning fit, measurement code, plots |
| signoff/ | sign-off configuration, the locked limits, the open list |
| tests/ | unit tests, with their inputs in tests/cases/ |
| doc/ | datasheet, design review, failure notes, plots |
