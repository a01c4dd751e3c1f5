culsbpll datasheet
==================

culsbpll multiplies a 50 MHz reference by 8, 10 or 12 and clocks the network-on-chip at 400, 500 or 600 MHz. It is a self-biased ring PLL after Maneatis, on IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd). This issue of the datasheet covers the schematic with estimated wire loads. Nothing is drawn yet, and the behavioural model, the jitter budget, the control logic and its flow are still to come (see the open list, ``signoff/pending``).

Operation
---------

The detector compares ref with the divided clock fb and drives two charge pumps. The integral pump, one unit, charges C1 (60 pF of cap_cmim between vdd and vctrl). The bias generator's opamp sets vbn so that a half-buffer replica of a ring stage has its output at vctrl, and a second replica, with diode-connected loads, turns vctrl into vbp, the gate bias of every symmetric load. The proportional pump, five units, injects its current into vbp, where the second replica's output resistance (1/g_m, about 1.25 kohm at tt) takes the place of a loop-filter resistor, and C2 (1.35 pF) smooths the pulses. Because the pump units are scaled copies of a ring stage's tail, their currents follow the ring current in every band, and the loop's damping and bandwidth follow ratios.

The control voltage is referred to vdd. The swing V_s = vdd - vctrl is the ring's output swing, and the ring gets faster as vctrl falls, so up (ref leads) sinks current from the pump outputs. The control window is V_s from 0.50 V to 0.65 V. Its top is set by the tail's headroom at 1.14 V and 125 C.

The ring has four differential stages. A stage has a base of two units of tail and load, and band0 and band1 add one and two units, so bands 0 to 3 run 2, 3, 4 and 5 units. The pair and the loads stay connected in every band, so the stage capacitance is nearly the same in each band and the frequency scales with the units that conduct. The replicas and the pump units carry the same segments.

At start-up the logic raises en and preset together. vpreset pulls vctrl to vdd - vs_max while the start-up device lifts vbn out of the all-off state. The band search then counts fb with vctrl at the fast end of the window and takes the lowest band whose count reaches the target.

Control logic
-------------

The control logic (culsbpll_ctrl, clocked by ref) is not built yet. It will run OFF, BIAS, SEARCH, ACQUIRE and LOCKED, and it must keep these rules, which came out of the review of the plan:

- SEARCH accepts a band only if its count at the fast end of the window exceeds the target by the ring's drift over supply and temperature plus the count and preset errors, so that a band taken at 1.26 V still reaches 600 MHz at 1.14 V and 125 C.
- Lock is judged on the fb-minus-ref edge count accumulated over four windows, which must stay within one count, and lock is lost when that sum drifts by two. A ring stuck 1.5 % slow then never reads as locked.
- An accepted write of the ratio, manual_band or band while enabled drops locked at once and restarts from BIAS, with the divider held in reset while its select changes.
- The bias wait covers the start-up time of the startup bench (881 ns at ss with the 60 pF C1) with margin: 64 reference cycles, 1280 ns.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - ref
     - in
     - 50 MHz reference
   * - clk_out
     - out
     - output clock, 250 fF load
   * - fb
     - out
     - divided clock, to the detector and the logic
   * - en
     - in
     - bias generator and ring on
   * - preset
     - in
     - holds vctrl at the fast end of the window
   * - pump_en
     - in
     - low holds up and dn off
   * - band0, band1
     - in
     - ring band, 0 to 3
   * - sel0, sel1
     - in
     - ratio 8, 10, 12 for sel1 sel0 = 00, 01, 10
   * - rstb
     - in
     - divider reset, active low
   * - vdd, vss
     - supply
     - 1.2 V plus or minus 5 %

Changes from the 130 nm original
--------------------------------

.. list-table::
   :header-rows: 1

   * - Change
     - Why
   * - Two-bit band switch in every ring stage, both replicas and every pump unit
     - The ring's frequency at a fixed swing spreads about threefold across corners on SG13G2 (band 0 tops out at 612 MHz at ss and 874 MHz at ff). One band cannot cover 400 to 600 MHz everywhere.
   * - Pumps built from units that copy a ring stage's tail with its band segments
     - A pump biased from vbn alone keeps one current in every band while the stage current grows with the band, so x_i and x_p, and with them the damping, would fall in the upper bands.
   * - vpreset and a preset state in the start-up sequence
     - At power-up C1 holds vctrl at vdd, where the replica is told to run at zero current. The preset also holds the ring at the fast end of the window for the band search.
   * - PMOS-only opamp input
     - An opamp with NMOS and PMOS pairs in parallel moved vbn with the supply and gave 0.75 %/% of supply sensitivity.
   * - Control window set by headroom, V_s from 0.50 to 0.65 V
     - 1.14 V at 125 C leaves the tail too little headroom above 0.65 V.
   * - 50 MHz reference, ratios 8, 10 and 12, output 400 to 600 MHz
     - The network-on-chip clock, against 900 MHz in the original.

Results
-------

Every figure is from the schematic with estimated wire loads, from one whole ``signoff run`` at tt, ss and ff (the CI run of this design). The README's results table lists each row with its run. In short, the loop on transistors locks at 600 MHz at every corner from a 45 degree step, with a bandwidth of 1.95 to 2.32 MHz, damping of 0.80 to 0.90, a reference spur of -53 to -58 dBc and 1.40 mW at tt. The ring covers 205 to 1176 MHz at tt and at least 273 to 1043 MHz at the other corners, with 0.17 %/% of supply sensitivity at worst. The lock transient at tt is ``doc/lock_transient_tt.png``, drawn by ``model/plots.py`` from the loop run.

The preset level misses its own 10 mV row at ss and ff by 9 and 13 mV. The static phase error with nominal devices is within 47 ps at every corner, but with mismatch its 3 sigma at tt is -218 ps, against 150 ps. Both stand in ``signoff/pending``.
