culsbpll datasheet
==================

culsbpll multiplies a 50 MHz reference by 8, 10 or 12 and clocks the network-on-chip at 400, 500 or 600 MHz. It is a self-biased ring PLL after Maneatis, on IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd). The vco is drawn and simulated from its extraction, and the other blocks are schematics with estimated wire loads.

Operation
---------

The detector compares ref with the divided clock fb and drives both charge pumps with the same up, upb, dn and dnb. The integral pump, one unit (``chargepump``), charges C1, fifty cap_cmim plates of 30 by 60 um (136 pF) between vdd and vctrl. The bias generator's opamp sets vbn so that a half-buffer replica of a ring stage has its output at vctrl, and a second replica, with diode-connected loads, turns vctrl into vbp, the gate bias of every symmetric load. The proportional pump, one cell with the current of 54 units (``proportionalpump``), injects into vbp, where the second replica's 1/g_m takes the place of a loop-filter resistor, and C2 (six plates, about 16 pF) smooths its pulses. Both pumps are scaled copies of a ring stage's tail with band segments, so their currents follow the ring's in every band, and the loop's damping and bandwidth follow ratios of current and capacitance.

The control voltage is referred to vdd. The swing V_s = vdd - vctrl is the ring's output swing, and the ring gets faster as vctrl falls, so up (ref leads) sinks current from the pump outputs. The control window is V_s from 0.45 V to 0.57 of the supply (0.684 V at 1.2 V and 0.650 V at 1.14 V, ``spice/window.spice``). Its top is set by the tail's headroom at 1.14 V and 125 C.

The ring has four differential stages with symmetric loads. A stage's tail is a base of three units (a unit is 4 um of NMOS at 0.26 um), and the band bits band<1:0> (band0 and band1) switch in one and a half and six more units, so bands 0 to 3 carry 3, 4.5, 9 and 10.5 units, with the load segments switched alike. The pair (11.25/0.13 um) and every load stay connected in every band, so the stage capacitance is nearly the same in each band and the frequency scales with the units that conduct. d2s turns clkp and clkn into one clock for the divider (8, 10 or 12, from kit flip-flops) and for outbuf, which drives clk_out into 250 fF.

The bias generator is sized for noise, since its noise on vbp reaches the ring at the ring's whole gain above the loop's bandwidth. Both replicas are six stage halves wide, in fingers of the stage's own width so that they run at the stage's current density. The opamp's PMOS pair is 128/1 um on a 24/1 um mirror, with a 40/0.5 um tail that mirrors twenty times the current of a reference set by 80 squares of rppd, because near threshold only current lowers its thermal noise. The proportional cell therefore carries nine units' current for each of the six halves, which keeps its gain on the sixfold replica's smaller 1/g_m. A start-up device lifts vbn out of the all-off state while en rises. In the CI run of commit 9fee054 the bias loop's pole from vctrl to vbp is 26.1 MHz at worst (ss) with 0.1 % peaking at most (model bench's bias deck, extracted vco), and the loop draws 4.95 mW at tt (whole loop, extracted vco).

At start-up the logic raises en and preset together. vpreset, a divider of twelve equal rppd units over an 8 um NMOS foot switch, pulls vctrl through a 288 um pass gate to the window's fast end, a swing of 0.57 of the supply, while the bias starts. The band search then counts fb with vctrl at that level and takes the lowest band whose count reaches the target.

Detector and pump
-----------------

The detector is a tri-state nine-NAND phase-frequency detector. Input inverters make it act on rising edges, so up rises with ref and dn with fb. Each side has an edge gate, a NAND latch and an output gate. A small NAND2 of each side's edge and latch nodes, buffered by an inverter, tells when that side is up, and a NAND2 of the two sides (two stacks with the inputs in swapped order, so that both sides load it alike) decides the reset. The edge nodes that start the pulses therefore carry no reset gate, and a lone lagging edge answers as fast as two edges together. The decision goes through 2 squares of rppd and a small MOS capacitor into an even 3/2 um inverter that trips near half the supply, and then resets both latches. The delay makes both outputs pulse when ref and fb arrive together (183, 252 and 134 ps at tt, ss and ff), so the detector has no dead zone. Each output chain tapers to its load without a skewed stage and splits through an inverter and an always-on pass gate of equal delay, so up and upb (and dn and dnb) switch together. pump_en low holds the reset on, so up and dn stay low.

The integral unit copies six of the ring's tail units at a sixteenth of their width (1.5/0.26 um), with a band0 segment of two units and a band1 segment of six, so that bands 0 to 3 carry 6, 8, 12 and 14 units, twice a stage's share of 2, 3, 6 and 7 in the upper bands and three times in band 0, where vbp carries more of the ring's gain. up connects the sink to out through 0.6 um pass gates. While up is low the sink runs into park_up, where a PMOS replica (32/4 um) takes its current, and an NMOS-pair amplifier holds park_up at out by moving the gate that the replica shares with the dn source. So the dn current copies the parked sink at the sink's own drain voltage, and neither switched node moves between parked and on. While dn is low the source runs into park_dn, where a sink of twenty units takes it and a PMOS returns the rest, its gate set by a second amplifier that holds park_dn at out. A long NMOS keeper (0.15/10 um) defines park_up while up is held on. The proportional cell holds its park nodes at vbp in the same way. It carries 54 units in fingers, weighted by band at 0.8, 1, 4/3 and 4/3 of a stage's share, because band 0 (ratio 8 at every corner) was overdamped and bands 2 and 3 (ss and ss, -40 C) underdamped, and it drives each 4.5 um pass gate through three inverters of its own, so the detector sees a small load.

.. list-table:: Detector and pumps (CI run of commit 9fee054, extracted vco)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Static phase error, nominal, worst of the bounding points (ps)
     - -52.4
     - -56.3
     - -42.7
   * - Static phase error, mean less and plus 3 sigma of 30 samples (ps)
     - -103.3, -9.5
     - -112.3, -7.6
     -
   * - Pump error over the window (%)
     - 6.23
     - 6.00
     - 4.17
   * - up against dn (%)
     - 1.33
     - 1.48
     - 1.52
   * - Frequency detection, current toward lock over the unit current
     - 0.485
     - 0.484
     - 0.489
   * - In-phase pulse, up and dn (ps)
     - 182.6, 182.6
     - 252.5, 252.4
     - 134.3, 134.3
   * - Pulse height with ref and fb together (% of the supply)
     - 102.1
     - 102.6
     - 102.3
   * - Width slope near lock
     - 1.119
     - 1.073
     - 1.104
   * - Integral gain near lock
     - 1.186
     - 1.150
     - 1.189
   * - Proportional gain near lock
     - 1.159
     - 1.103
     - 1.011

Frequency detection is the integral unit's mean current over 40 reference cycles with fb 20 % and 50 % above and below ref, in the direction that pulls toward lock, over the unit's own current. An ideal detector gives about 0.5 at these ratios. The static phase error is read at the two points that bound every band and swing, band 0 at vs_max and band 3 at vs_min, and at each ratio's lock point (README, Static phase error at each ratio's lock point). pfdcp and the loop bench load fb with the detector, the divider's feedback gate and 10 fF of wire, but not with the logic's clock root that fb drives on the chip (Ports).

Near lock the width difference follows the lag 1.04 to 1.12 times over, and the integral unit's charge per ps of lag is 1.09 to 1.20 times what its DC current gives, at tt, ss and ff and both temperature ends, with pulses of 101.7 to 103.6 % of the supply (detector bench in the CI run of commit 9fee054, extracted vco; Design failures, Near-lock path).

Control logic
-------------

culsbpll_ctrl (``rtl/culsbpll_ctrl.sv``) is clocked by ref and drives en, preset, pump_en, band, ratio and rstb. After enable it holds the bias with vctrl preset for 64 reference cycles (1280 ns, which covers the startup bench's worst start-up with margin), then searches the band, hands vctrl to the pumps and watches lock.

.. list-table::
   :header-rows: 1

   * - State
     - en
     - preset
     - pump_en
     - rstb
     - Leaves when
   * - OFF
     - 0
     - 0
     - 0
     - 0
     - enable is written 1
   * - BIAS
     - 1
     - 1
     - 0
     - 0
     - 64 cycles have passed (SEARCH, or ACQUIRE with manual_band)
   * - SEARCH
     - 1
     - 1
     - 0
     - 1
     - the band is chosen (ACQUIRE) or band 3 is refused (CAL_FAIL)
   * - ACQUIRE
     - 1
     - 0
     - 1
     - 1
     - eight good windows in a row (LOCKED), or 24 windows (CAL_FAIL)
   * - LOCKED
     - 1
     - 0
     - 1
     - 1
     - the count drifts by two (ACQUIRE, or BIAS with restart_on_loss)
   * - CAL_FAIL
     - 1
     - 1
     - 0
     - 0
     - a write that changes the setup, or enable written 0

The search counts fb over one window after one settling window, with vctrl at the preset level. A band is accepted when its count reaches the window length plus the margin. The margin is 5 counts of 32 by default (15.6 %), which covers 2.5 % of supply drift, the ring's drift from 27 to 125 C, one count of window error and the preset level's error. We test band 1 first and then band 0 or 2, so two counts find the lowest band that is accepted. Band 3 is counted once more when it is the answer, and CAL_FAIL follows if it is refused.

fb is counted in its own clock domain by a 10-bit counter, whose Gray code crosses into ref through two flip-flops (``fb_gray_meta_sync`` and ``fb_gray_sync``). The flow's constraints give every bit of that crossing a max delay of one fb period (3.5 ns) of data path, so that a sample never holds bits of two counts more than one step apart, and ``make flow`` prints the worst slack over the ten bits as ``gray_slack_ns`` (own row gray_slack). In lock the count changes next to the ref edge that samples it, so a window reads one count high or low. For that reason lock is judged on the fb-minus-ref difference accumulated over eight consecutive windows, with the counters running on across windows. Lock is declared when the difference stays within one count over all eight, and lost when it later drifts by two. A ring stuck 1.5 % slow drifts 3.8 counts in eight windows, so it never reads as locked.

A write that changes the ratio, manual_band or band while enabled drops locked at once and restarts from BIAS. The ratio output only moves on a cycle after rstb has been low for a whole cycle, so the divider's select lines never change while it runs.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Bits
   * - 0
     - CTRL
     - 0 enable, 2:1 ratio (00 for 8, 01 for 10, 10 for 12), 3 manual_band, 5:4 band, 6 restart_on_loss
   * - 1
     - STATUS
     - 0 locked, 1 cal_fail, 2 lost (sticky, cleared by writing 1), 3 ratio_error, 5:4 band in use
   * - 2
     - COUNT
     - last window's fb count, saturating at 255 (read only)
   * - 3
     - LOCKCFG
     - 1:0 window of 16, 32, 64 or 128 cycles, 4:2 search margin in 32nds of the window, 5 lock threshold minus 1, 7:6 loss threshold minus 2; reset value 0x15

A register is written at the ref edge where sel and wr are high, and rdata shows the register that addr selects one cycle after sel is high with wr low. Ratio code 3 is illegal. Writing it leaves the ratio unchanged and sets ratio_error, which the next legal write clears.


Behavioural model
-----------------

The model (``model/loop.py``) is a time-domain loop fitted to block benches that the same command runs at the same corner (``model/blocks.py``). The detector and divider are event-driven. Between events it integrates the swing on C1, the proportional pump's excess at vbp through the bias generator's fitted transimpedance and pole, and the ring's phase at the band's alpha-power frequency. The fits are the ring's tuning in every band at four swings, the preset level and its settling, both pumps' currents against swing and band, the bias generator's transimpedance and pole, C1, the detector's pulse widths against the lag of fb (each pulse's area over the supply, so that a runt counts in proportion), the integral unit's charge per pulse pair against the same lag, and the divider's delay. The model bench prints every fit error. The cocotb bench (``tb/``) closes the RTL in Icarus around the model one reference period at a time.

Each bench that runs the model also measures the points where its ratios lock (``model/lockpoints.py``), in the band that the search takes and at the swing that the band's fit gives for the target. At each point a charge of 54 fC is kicked onto vbp with the ring running, and the phase that the ring gains over an unkicked run, against vbp's excess area, gives vbp's share of the ring's gain (sigma_b) and vbp's transimpedance there. One more transient steps fb over nine lags from -100 to +20 ps, two reference cycles each, and reads both pumps' charge per pulse pair (``model/nearlock.py``). The model's ring then runs at

   dphi/dt = f_b(V_s) + sigma_b (f_b(V_s + x) - f_b(V_s))

and at each pulse pair C1 takes the integral unit's charge beyond its DC current times the widths and vbp's excess takes the proportional cell's, from the table of the band where the loop runs. Outside that table, and in a band without a lock point, the wide detector table (band 0, window's middle) is scaled by the unit current. vbp's transimpedance in a band with a lock point is the bias bench's fit scaled to the kick's figure, since the bias bench holds the ring still. We fit no factor to the whole loop, because the model is judged against it. In the CI run of commit 9fee054 (extracted vco) vbp's share reads 0.90, 0.74 and 0.97 in ratio 12's band at tt, ss and ff and 1.03, 1.15 and 0.94 in ratio 8's, and the model comes within 1.6 to 2.5 % of the whole loop's bandwidth at ratio 12 and 0 to 4.6 % at ratio 8, and within 2.0 to 8.8 % of its damping.

Loop bench
----------

The loop bench (``model/run.py loop``, ``make loop``) first makes the block fits at its corner. It then takes each ratio's band as the logic's search would, from the same fits, and the swing that the band's fit gives for the target, and runs the whole top level on transistors with the extracted vco at ratios 12 and 8 side by side. Each run starts at that swing with the ring nodes in a running pattern. An open run of 70 ns places ref so that the first enabled phase error is 2500 ps (45 degrees at 50 MHz), and the run fails unless it is within 10 %. The loop then runs for 2 us at ratio 12 and 1.5 us at ratio 8 under trap, with 50 steps a VCO cycle. The deck finds its operating point with KLU and carries a 1 Tohm shunt on every node, without which the operating point failed at ss, 1.14 V, -40 C. The figures of ratio 12 carry plain names and those of ratio 8 the suffix _n8.

From the run's ref and fb edges the bench fits the settling with a second-order response whose natural frequency, damping, initial phase and frequency and final value are free. Bandwidth is the -3 dB point of that response, and the final value is the static phase error. The mean of the last 16 cycles is printed beside it, since on a tail that still moves it sits away from the settled value. locked is 1 when, over the last 16 reference cycles, fb's mean period is within 100 ppm of the reference's and the phase error moves less than 50 ps. The spur is read from clk_out's edges and the power from the supply over the same cycles. The model then settles from the run's own first phase error and frequency error, and its bandwidth and damping are compared with the fit.

.. list-table:: Whole loop (CI run of commit 9fee054, extracted vco)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Ratio 12: band, bandwidth (MHz), damping
     - 1, 2.06, 0.862
     - 2, 1.90, 0.991
     - 0, 2.25, 0.798
   * - Ratio 8 (band 0): bandwidth (MHz), damping
     - 1.86, 0.977
     - 1.70, 1.21
     - 2.14, 0.986
   * - Model off in bandwidth and damping, ratio 12 / ratio 8 (%)
     - 1.6, 2.0 / 0.0, 2.5
     - 2.5, 2.1 / 4.6, 7.9
     - 1.8, 2.8 / 1.6, 8.8
   * - Spur (dBc) and power (mW) at ratio 12
     - -52.7, 4.95
     - -52.5, 4.75
     - -69.5, 5.27
   * - CPU (s): block fits, lock points, ratio 12, ratio 8
     - 299, 322, 1023, 605
     - 289, 312, 934, 548
     - 275, 320, 1081, 636

The loop locks at ratio 12 at every corner. At ratio 8 its last 16 cycles move 222, 256 and 26 ppm at tt, ss and ff at the end of the 1.5 us run, so at tt and ss it has not settled by then, though no row reads lock there (Design failures, Ratio 8 tail within its run (open)). ``make whole CORNER=ss RATIO=10`` runs the same bench at one ratio outside CI, and the whole loop at the four crossings of the ranges at ratios 8, 10 and 12 locks in every 2 us run at 1.78 to 2.52 MHz with damping 0.783 to 1.559 (``make whole`` by hand at d82bc68; Crossings, The whole loop at the crossings).

Temperature drift after calibration
-----------------------------------

The band search runs once, at start-up, and from then on the loop follows the die's temperature with V_s alone. The ring speeds up as it warms, so a loop calibrated cold lowers V_s as it warms and one calibrated hot raises it as it cools. It keeps lock as long as the swing it needs stays inside the control window.

We check this on the model with ``make drift`` (``model/drift.py``). The ring's tuning curves are fitted at -40, 27 and 125 C (and 45 C at ss) and interpolated linearly in temperature between them. The other blocks keep the model bench's fits at the corner's own temperature, from the model bench run by hand at commit 7d1f8b2, whose loop had C1 of 120 pF and seven proportional units on the bias generator before the six-half replicas. The band is the one the search takes at the start temperature. A time-domain run holds the start temperature for 4 us, ramps to the other end over 400 us and back, and lock there means a phase error below 1 ns with V_s inside the window (the phase lags by 55 to 485 ps at 0.41 C/us).

.. csv-table:: Lock range after calibration (model, ``make drift`` at commits cb093ca for tt and ss and 311752d for ff)
   :header: "Corner", "Start", "Ratio", "Band taken", "V_s at start (V)", "Locked to", "V_s there (V)"

   "tt", "-40 C", "8", "0", "0.6218", "125 C", "0.5405"
   "tt", "-40 C", "10", "0", "0.6518", "125 C", "0.5803"
   "tt", "-40 C", "12", "1", "0.6413", "125 C", "0.5707"
   "tt", "125 C", "8", "0", "0.5405", "-40 C", "0.6218"
   "tt", "125 C", "10", "0", "0.5803", "-40 C", "0.6518"
   "tt", "125 C", "12", "0", "0.6168", "-40 C", "0.6788"
   "ss", "-40 C", "8", "2", "0.5965", "125 C", "0.5055"
   "ss", "-40 C", "10", "2", "0.6182", "125 C", "0.5371"
   "ss", "-40 C", "12", "3", "0.6267", "125 C", "0.5504"
   "ss", "125 C", "8", "0", "0.6090", "49.8 C", "0.6498 (vs_max)"
   "ss", "125 C", "10", "1", "0.6066", "41.4 C", "0.6498 (vs_max)"
   "ss", "125 C", "12", "2", "0.5663", "-40 C", "0.6372"
   "ff", "-40 C", "8", "0", "0.5599", "125 C", "0.4674"
   "ff", "-40 C", "10", "0", "0.5897", "125 C", "0.5050"
   "ff", "-40 C", "12", "0", "0.6169", "125 C", "0.5399"
   "ff", "125 C", "8", "0", "0.4674", "-40 C", "0.5599"
   "ff", "125 C", "10", "0", "0.5050", "-40 C", "0.5897"
   "ff", "125 C", "12", "0", "0.5399", "-40 C", "0.6169"

At tt and ff the loop follows the whole range at every ratio from either end. The closest case at tt is ratio 12 calibrated at 125 C, which needs 0.6788 V at -40 C, 5 mV below vs_max. At ss a loop calibrated hot at ratio 8 or 10 needs V_s beyond vs_max once the die cools past 49.8 and 41.4 C. The model holds its ring at the window-end frequency beyond the window, so the model's loop loses lock there and locks again at 57.8 and 48.4 C as the die warms. That loss is the model's, on ring fits of the earlier design. The transistor loop past the window's top has not been characterised on the present design, so a system should not count on the logic seeing a loss of lock there and searching again. The ring's fits are good to 0.1 to 0.7 % except cold at tt (1.2 %) and ss (7.9 %), so the ss swings hold to about 10 mV and the two edges to a few degrees.

The ring fits come from the ring_fit bench of ``model/drift.toml`` (``make drift_fits``, run by hand at commit 7609626 and at later commits that left the benches unchanged), on the vco extracted by Magic (wiring capacitance only) with d2s and outbuf as schematics, and the preset level from the startup bench at each temperature. No transistor loop was run across temperature, and the pump, bias, detector and divider fits were not measured at the other temperatures.

Layout
------

The vco is the one drawn block. ``layout/vco.tcl`` draws it in Magic with the kit's device generators, and ``make layout`` draws it, runs the kit's DRC and LVS and the extraction through signoff (``signoff/vco.toml``), and writes ``doc/vco_layout.png``, which stands at the end of Results with the run that drew it. The cell is 410.64 um by 40.00 um (16426 um2, signoff's vco.area_um2 from ``signoff run signoff/vco.toml`` at commit 33c92bc). From left to right it holds the bias block (opamp, reference with its 40 um rppd, start-up and band inverters), the replica, the vbp replica, a dummy column, the four ring stages and a second dummy column. Each replica is one side of a stage with six times its fingers, so it is about three stages long. Magic extracts each finger as its own device, 1153 in all at commit 33c92bc, and ``make pex`` merges the exact parallel copies of signoff's extraction into 271 devices with m for the culsbpll benches (``layout/merge.py``). Fingers at a device's ends keep their own lines, because their diffusion areas differ.

Every column of the row is a slice of the same height. It has four rows of devices (tails and switches, the pair, the band loads, the base loads and load switches) with a channel of horizontal Metal2 tracks between each pair of rows and at the rails. A device's source and drain stripes run straight to the track of their net in Metal1, and a net that lies in more than one channel is joined by a vertical Metal3 trunk. The shared nets (vbn, en, band0, band1, vbp, band0_b, band1_b) run the full width of every slice at the same height, so slices that abut join them. A stage draws its outp side on the left and its outn side on the right, so each output's tracks span only half the slice and hardly run beside each other, and a diode load's gate is strapped to its drain beside the device. Stage i feeds stage i+1 through a Metal4 line from its output's trunk to the next pair's gate track, and the two lines back from stage 4 to stage 1 lie 3.6 um apart.

The drawn ring is slower than its bare schematic because of its wiring and real junctions. ``make ratio`` runs the vco with its four drawn stages (extracted, capacitance only) against the bare schematic, with the d2s load, at the top of the window at tt and ff and at the preset level at ss. It also runs the four drawn stages, each as extracted in its own cell, joined by ideal wires in place of the ring cell's own wiring, which gives the stage's own ratio (``make ratio`` run by hand at commit caacd00, whose ring figures are those of commit 332a351; extracted layout against schematic):

.. list-table:: Drawn ring against its bare schematic
   :header-rows: 1

   * - Corner, V_s
     - Band 3 bare / drawn (MHz)
     - Ring ratio
     - Stage ratio
     - Band 0 bare / drawn (MHz)
     - Ring ratio
     - Stage ratio
   * - tt, 0.65 V
     - 1326.0 / 881.6
     - 0.665
     - 0.684
     - 793.5 / 515.4
     - 0.650
     - 0.672
   * - ss, 0.631 V (preset level)
     - 1080.2 / 712.0
     - 0.659
     - 0.678
     - 655.5 / 423.2
     - 0.646
     - 0.668
   * - ff, 0.65 V
     - 1728.4 / 1165.6
     - 0.674
     - 0.692
     - 1034.3 / 681.3
     - 0.659
     - 0.681

The band search counts at the preset level and needs 600 MHz plus its margin of 12.6 % before the temperature term, 675.6 MHz. The first drawing of the ring, with the stage sizes of the first schematic, ran at 0.642 to 0.659 of its schematic and gave 660.8 MHz at ss in band 3 (``layout/ratio.py`` by hand on the drawing of 491910e, extracted layout), so the stages and replicas were made 1.5 times wider before the loop was sized again (Design failures, Drawn ring too slow for the band search at ss). The final stage alone runs at 0.668 to 0.692 of the schematic, so the ring cell's own wiring between stages costs about 3 % more and the rest is each stage's wiring and junctions.


Area
----

``make area`` (``model/area.py``) gives each block's area: the drawn vco's outline, the routed die of the control logic from the stock flow, and for each schematic block a planning estimate, twice the sum of its devices' footprints (a MOS finger with its contacted diffusion and gate end caps, an rppd body with its heads, a kit cell's outline) for wells, taps and local wiring. C1 and C2 count as their cap_cmim plates with half the plate spacing around each. The figures below come from ``make area`` by hand on the present blocks, with the logic's die from the flow of the CI run of 43cace0 (the same die as ``make flow`` by hand); the schematic blocks' figures are estimates, not drawn.

.. list-table::
   :header-rows: 1

   * - Block
     - Source
     - Area (um2)
   * - vco (bias generator, replicas, four stages)
     - drawn cell, 410.64 by 40.00 um
     - 16426
   * - pfd
     - estimate from its devices
     - 338
   * - chargepump (integral unit)
     - estimate from its devices
     - 3317
   * - proportionalpump (54 units)
     - estimate from its devices
     - 11360
   * - vpreset
     - estimate from its devices
     - 609
   * - d2s
     - estimate from its devices
     - 81
   * - divider
     - estimate from its devices
     - 472
   * - outbuf
     - estimate from its devices
     - 141
   * - C1 (136 pF)
     - 50 plates of 30 by 60 um
     - 95472
   * - C2 (about 16 pF)
     - 6 plates of 30 by 60 um
     - 11457
   * - culsbpll_ctrl
     - routed die of the stock flow at 35 % core utilisation
     - 65449
   * - Sum
     -
     - 205121

C1 is 47 % of the sum and the logic's die 32 %. The logic's cells take 18489 um2 of its die.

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
     - divided clock, to the detector and the logic's clock root (one kit buffer input, sg13g2_buf_8 in the stock flow's routing) over at most the top level's 10 fF of wire. More load on fb makes the static phase error more negative.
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
     - The ring's frequency at a fixed swing spreads about threefold across corners on SG13G2. One band cannot cover 400 to 600 MHz everywhere.
   * - Pumps built from units that copy a ring stage's tail with its band segments
     - A pump biased from vbn alone keeps one current in every band while the stage current grows with the band, so x_i and x_p, and with them the damping, would fall in the upper bands.
   * - vpreset and a preset state in the start-up sequence
     - At power-up C1 holds vctrl at vdd, where the replica is told to run at zero current. The preset also holds the ring at the fast end of the window for the band search.
   * - PMOS-only opamp input
     - An opamp with NMOS and PMOS pairs in parallel moved vbn with the supply, because the NMOS half's offset follows vdd.
   * - Control voltage referred to vdd, with a window set by headroom, V_s from 0.45 V to 0.57 of the supply
     - The symmetric loads hang from vdd, so the swing is what sets the ring's speed. 1.14 V at 125 C leaves the tail too little headroom above 0.65 V, and the top follows the supply because the headroom grows with it.
   * - Preset level from a ratiometric rppd divider at 0.57 of the supply
     - A level that tracks the PMOS threshold moved from 77 mV beyond the window's top at ss, 1.14 V, -40 C to 144 mV short of it at ff, 1.14 V, 125 C (startup bench at the crossings, commit a7ba446, extracted vco), so the search counted outside the window. The divider follows the window's top within the preset row's 10 mV at every corner and at both temperature ends.
   * - Bands of 3, 4.5, 9 and 10.5 tail and load units
     - The near-threshold ring runs fastest hot, so band 0 must reach below 400 MHz at 125 C and band 3 above the search's 693.75 MHz at -40 C at the count point, with adjacent bands overlapping by the search margin plus one count (18.75 %).
   * - Nine-NAND detector with an rppd delay into a PMOS gate in its reset path
     - A delay of gates alone spreads far more between ss and ff in this kit than rppd does. With a PMOS gate as the capacitor the delay spreads only as rppd, and both outputs pulse near lock, so there is no dead zone.
   * - 50 MHz reference, ratios 8, 10 and 12, output 400 to 600 MHz
     - The network-on-chip clock, against 900 MHz in the original.
   * - Ring stages sized for their drawn wiring (base of three tail units, pair of 11.25 um)
     - The drawn ring runs at about two thirds of its bare schematic, and the band search at ss needs 675.6 MHz at the preset level. Wider stages make the wiring weigh less against the devices.
   * - Tail switches at about 20 mV drop
     - At ss and 1.14 V the ring's tails sit at the edge of saturation at the window's top, and the drawn ring's supply sensitivity reached the limit there with 40 mV switches.
   * - C1 of 136 pF, a proportional cell of 54 units and six-half replicas
     - The drawn ring has about two thirds of the schematic's gain, and the bias generator's noise on vbp put the jitter estimate over 15 ps with replicas of one stage half. Six-half replicas cut that noise and make vbp's 1/g_m a sixth, so the proportional cell carries nine units' current for each half, and C1 grew to 50 plates to hold the damping at ss (Design failures, Random jitter over the limit).
   * - Pump cells whose parked branches are held at the output by their own amplifiers, and a detector whose reset does not load the edge nodes
     - Near lock the original's detector and pumps gave 1.4 to 6 times the charge per ps of lag that their DC current gives, varying with corner and temperature, because switched nodes moved between parked and on and the reset loaded the lagging edge. The whole loop's bandwidth then spread from 1.2 to 4.9 MHz over the crossings. With held park nodes the spread at ratio 12 is 1.91 to 2.52 MHz over tt, ss, ff and both temperature crossings (loop bench by hand at commit ec44267, extracted vco).
   * - Proportional cell weighted by band at 0.8, 1, 4/3 and 4/3 of a stage's share, and an integral unit at 6, 8, 12 and 14 units
     - vbp carries more of the ring's gain in band 0, where ratio 8 runs at every corner, and less in bands 2 and 3, where ratio 12 runs at ss and ss, -40 C. The weights hold the damping at 0.79 to 1.25 over those runs.
   * - Behaviour beyond the window after calibration
     - The band is chosen once, at start-up. What the loop does when the cooling die carries its lock point past the window's top is in Temperature drift after calibration.

Results
-------

The table below is written by ``make datasheet`` from the CI run of commit 5149294 (whose circuits are those of 9fee054), with the vco simulated from its extraction and the other blocks as schematics. The ring covers 88.7 to 1347 MHz at tt inside the control window, and at both temperature ends of every corner band 0 starts below 400 MHz and band 3 reaches the 693.75 MHz that the search needs at ratio 12. The whole transistor loop locks at ratio 12 at tt, ss and ff and settles at 1.90 to 2.25 MHz with damping 0.798 or more, and every row is met.

.. generated results begin
.. Written by model/datasheet.py from the CI run of commit 5149294; make datasheet rewrites it.

The table and plots below are written by ``model/datasheet.py`` from spec/table.md and spec/values.csv of the CI run of commit 5149294. Every row gives signoff's limit and status. Where a corner holds more than one figure, those at the temperature ends or over the mismatch samples follow in their own group. In the source column, extracted vco means the vco simulated from its layout's extraction with the other blocks as schematics (the loop bench runs the whole loop on transistors), and model means the behavioural loop fitted to that corner's block benches.

.. list-table:: Results of the CI run of commit 5149294
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss
     - ff
     - Status
     - Source
   * - ``range_low``
     - at most 400 MHz
     - 88.7
     - 111.6
     - 118.2
     - met on the schematic
     - extracted vco
   * - ``range_high``
     - at least 600 MHz
     - 1347
     - 999
     - 2055
     - met on the schematic
     - extracted vco
   * - ``band_overlap``
     - at least 10 %
     - 307
     - 155.3
     - 375.4
     - met on the schematic
     - extracted vco
   * - ``supply_sensitivity``
     - at most 0.25 %/%
     - 0.1986
     - 0.1969
     - 0.1577
     - met on the schematic
     - extracted vco
   * - ``static_phase_error``
     - at least -150, at most 150 ps
     - -103.3 and -9.516 (3sigma of 30 samples)
     - not run
     - not run
     - met on the schematic
     - extracted vco
   * - ``static_phase_error_corners``
     - at least -150, at most 150 ps
     - -52.37
     - -56.3
     - -42.74
     - met on the schematic
     - extracted vco
   * - ``pump_window``
     - at most 20 %
     - 6.225
     - 5.996
     - 4.173
     - met on the schematic
     - extracted vco
   * - ``lock_tt``
     - at least 1
     - 1
     - not run
     - not run
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``lock``
     - at least 1
     - 1
     - 1
     - 1
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``bandwidth``
     - at least 1.5, at most 3.5 MHz
     - 2.06
     - 1.901
     - 2.25
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``damping``
     - at least 0.7
     - 0.8621
     - 0.9907
     - 0.798
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``spur``
     - at most -35 dBc
     - -52.66
     - -52.53
     - -69.5
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``spur_stretch``
     - at most -40 dBc
     - -52.66
     - -52.53
     - -69.5
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``power``
     - at most 8 mW
     - 4.955
     - not run
     - not run
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``power_stretch``
     - at most 5 mW
     - 4.955
     - not run
     - not run
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``model_bandwidth``
     - at most 20 %
     - 1.61
     - 2.45
     - 1.8
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``model_damping``
     - at most 20 %
     - 2
     - 2.08
     - 2.78
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``model_bandwidth_stretch``
     - at most 10 %
     - 1.61
     - 2.45
     - 1.8
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``model_damping_stretch``
     - at most 10 %
     - 2
     - 2.08
     - 2.78
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``model_speedup``
     - at least 1000
     - 6674
     - 6261
     - 7177
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``bandwidth_n8``
     - at least 1.5, at most 3.5 MHz
     - 1.888
     - 1.795
     - 2.1
     - met on the schematic
     - model
   * - ``damping_n8``
     - at least 0.7
     - 0.9464
     - 1.11
     - 0.8974
     - met on the schematic
     - model
   * - ``bandwidth_n10``
     - at least 1.5, at most 3.5 MHz
     - 1.96
     - 1.791
     - 2.174
     - met on the schematic
     - model
   * - ``damping_n10``
     - at least 0.7
     - 0.8748
     - 1.004
     - 0.8316
     - met on the schematic
     - model
   * - ``cold_start``
     - at most 20 us
     - 10.34
     - 10.34
     - 10.34
     - met on the schematic
     - model
   * - ``jitter``
     - at most 15 ps
     - 11.57
     - 11.04
     - 11.7
     - met on the schematic
     - extracted vco
   * - ``logic_bench``
     - at most 0
     - 0
     - not run
     - not run
     - met
     - RTL on the model
   * - ``logic_reset``
     - at most 0
     - 0
     - not run
     - not run
     - met
     - RTL on the model
   * - ``setup_slack``
     - at least 0 ns
     - 1.14
     - not run
     - not run
     - met
     - routed logic
   * - ``hold_slack``
     - at least 0 ns
     - 0.11
     - not run
     - not run
     - met
     - routed logic
   * - ``route_violations``
     - at most 0
     - 0
     - not run
     - not run
     - met
     - routed logic
   * - ``band_span``
     - at least 1.56
     - 5.916
     - 3.704
     - 6.823
     - met on the schematic
     - extracted vco
   * - ``gray_slack``
     - at least 0 ns
     - 2.941
     - not run
     - not run
     - met
     - routed logic
   * - ``range_low_temperature``
     - at most 400 MHz
     - 45 (-40 C), 205.1 (125 C)
     - 13.94 (-40 C), 111.6 (125 C)
     - 118.2 (-40 C), 350.6 (125 C)
     - met on the schematic
     - extracted vco
   * - ``search_reach``
     - at least 693.75 MHz
     - 1347
     - 999
     - 2055
     - met on the schematic
     - extracted vco
   * - ``search_reach_temperature``
     - at least 693.75 MHz
     - 1288 (-40 C), 1528 (125 C)
     - 719.7 (-40 C), 999 (125 C)
     - 2055 (-40 C), 2204 (125 C)
     - met on the schematic
     - extracted vco
   * - ``search_overlap``
     - at least 18.75 %
     - 307
     - 155.3
     - 375.4
     - met on the schematic
     - extracted vco
   * - ``search_overlap_temperature``
     - at least 18.75 %
     - 620.1 (-40 C), 130.7 (125 C)
     - 1131 (-40 C), 155.3 (125 C)
     - 375.4 (-40 C), 111.5 (125 C)
     - met on the schematic
     - extracted vco
   * - ``supply_sensitivity_operating_temperature``
     - at most 0.25 %/%
     - 0.1507 (-40 C), 0.1898 (125 C)
     - 0.1978 (-40 C), 0.1914 (125 C)
     - 0.1294 (-40 C), 0.1504 (125 C)
     - met on the schematic
     - extracted vco
   * - ``supply_sensitivity_window_temperature``
     - at most 0.25 %/%
     - 0.9493 (-40 C), 0.1898 (125 C)
     - 2.727 (-40 C), 0.1969 (125 C)
     - 0.1577 (-40 C), 0.1504 (125 C)
     - missed on the schematic (stretch)
     - extracted vco
   * - ``bias_loop_pole``
     - at least 25 MHz
     - 38.96
     - 26.11
     - 66.64
     - met on the schematic
     - model
   * - ``bias_loop_peaking``
     - at most 20 %
     - 0.0226
     - 0.008764
     - 0.09896
     - met on the schematic
     - model
   * - ``integral_gain_near_lock``
     - at least 0.5, at most 2
     - 1.186
     - 1.15
     - 1.189
     - met on the schematic
     - extracted vco
   * - ``integral_gain_near_lock_temperature``
     - at least 0.5, at most 2
     - 1.164 (-40 C), 1.198 (125 C)
     - 1.089 (-40 C), 1.15 (125 C)
     - 1.189 (-40 C), 1.174 (125 C)
     - met on the schematic
     - extracted vco
   * - ``pulse_height``
     - at least 90 %
     - 102.1
     - 102.6
     - 102.3
     - met on the schematic
     - extracted vco
   * - ``pulse_height_temperature``
     - at least 90 %
     - 102.7 (-40 C), 102.1 (125 C)
     - 103.6 (-40 C), 102.6 (125 C)
     - 102.3 (-40 C), 101.7 (125 C)
     - met on the schematic
     - extracted vco
   * - ``width_slope_near_lock``
     - at least 0.9, at most 1.2
     - 1.119
     - 1.073
     - 1.104
     - met on the schematic
     - extracted vco
   * - ``width_slope_near_lock_temperature``
     - at least 0.9, at most 1.2
     - 1.106 (-40 C), 1.123 (125 C)
     - 1.038 (-40 C), 1.073 (125 C)
     - 1.104 (-40 C), 1.111 (125 C)
     - met on the schematic
     - extracted vco
   * - ``static_phase_error_ss``
     - at least -150, at most 150 ps
     - not run
     - -112.3 and -7.645 (3sigma of 30 samples)
     - not run
     - met on the schematic
     - extracted vco
   * - ``static_error_lock_share``
     - at most 1
     - 0.6973
     - 0.9075
     - 0.5859
     - met on the schematic
     - extracted vco
   * - ``pump_matching``
     - at most 3 %
     - 1.333
     - 1.481
     - 1.523
     - met on the schematic
     - extracted vco
   * - ``frequency_detection``
     - at least 0.25
     - 0.485
     - 0.4839
     - 0.4885
     - met on the schematic
     - extracted vco
   * - ``startup_time``
     - at most 1280 ns
     - 801.2
     - 974.5
     - 641.5
     - met on the schematic
     - extracted vco
   * - ``preset_level``
     - at least -10, at most 10 mV
     - -2.196
     - 1.204
     - -3.37
     - met on the schematic
     - extracted vco
   * - ``preset_level_temperature``
     - at least -10, at most 10 mV
     - -3.447 (-40 C), 0.6421 (125 C)
     - -2.603 (-40 C), 1.204 (125 C)
     - -3.37 (-40 C), 1.397 (125 C)
     - met on the schematic
     - extracted vco
   * - ``startup_time_temperature``
     - at most 1280 ns
     - 843.8 (-40 C), 764.6 (125 C)
     - 1182 (-40 C), 974.5 (125 C)
     - 641.5 (-40 C), 608.3 (125 C)
     - met on the schematic
     - extracted vco
   * - ``loop_bandwidth_n8``
     - at least 1.5, at most 3.5 MHz
     - 1.86
     - 1.701
     - 2.136
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``loop_damping_n8``
     - at least 0.7
     - 0.9765
     - 1.214
     - 0.9857
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``model_bandwidth_n8``
     - at most 20 %
     - 0
     - 4.6
     - 1.61
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``model_damping_n8``
     - at most 20 %
     - 2.48
     - 7.92
     - 8.83
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``search_count``
     - at most 0
     - 0
     - 0
     - 0
     - met on the schematic
     - extracted vco
   * - ``power_corners``
     - at most 8 mW
     - 4.955
     - 4.751
     - 5.272
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco

The figure of merit is 10 log10 of the rms jitter squared in s^2 times the power in mW, from the rows on budget.rj_ps and loop.power_mw at each corner's own conditions. A figure that the run lacks is printed as missing.

.. list-table:: Figure of merit, CI run of commit 5149294
   :header-rows: 1

   * - Corner
     - Jitter (ps)
     - Power (mW)
     - FOM (dB)
   * - tt
     - 11.57
     - 4.955
     - -211.78
   * - ss
     - 11.04
     - 4.751
     - -212.37
   * - ff
     - 11.7
     - 5.272
     - -211.42

.. figure:: tuning_curves.png

   Ring tuning of every band at tt, ss, ff: the model bench's points on the extracted vco and its alpha-power fits (CI run of commit 5149294).

.. figure:: lock_transient_tt.png

   The whole transistor loop's settling at tt, ratio 12, on the extracted vco (CI run of commit 5149294).

.. figure:: phase_noise_tt.png

   Phase noise by source at tt, from the jitter budget (CI run of commit 5149294).

.. figure:: vco_layout.png

   The drawn vco, from build/layout/vco.gds as make draw left it when the datasheet was written from the CI run of commit 5149294. The benches simulate it from its extraction.

.. generated results end
