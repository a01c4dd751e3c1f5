culsbpll datasheet
==================

culsbpll multiplies a 50 MHz reference by 8, 10 or 12 and clocks the network-on-chip at 400, 500 or 600 MHz. It is a self-biased ring PLL after Maneatis, on IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim, rppd). This issue of the datasheet covers the drawn vco, simulated from its extraction, with the other blocks as schematics with estimated wire loads, the control logic, the behavioural model and the random jitter estimate.

Operation
---------

The detector compares ref with the divided clock fb and drives two charge pumps. The integral pump, one unit, charges C1 (120 pF of cap_cmim between vdd and vctrl). The bias generator's opamp sets vbn so that a half-buffer replica of a ring stage has its output at vctrl, and a second replica, with diode-connected loads, turns vctrl into vbp, the gate bias of every symmetric load. The proportional pump, one cell with the current of 42 units, injects its current into vbp, where the second replica's output resistance (1/g_m, about 0.18 kohm at tt in band 1) takes the place of a loop-filter resistor, and C2 (six plates, about 16 pF) smooths the pulses. Because the pump units are scaled copies of a ring stage's tail, their currents follow the ring current in every band, and the loop's damping and bandwidth follow ratios.

The bias generator is sized for noise, since its noise on vbp reaches the ring at the ring's whole gain above the loop's bandwidth. Both replicas are six stage halves wide, in fingers of the stage's own width so that they run at the stage's current density. This cuts their noise power six times and makes the second replica's 1/g_m a sixth, so the proportional pump carries six times the seven units' current that one half needed. The opamp's PMOS pair is 128/1 um, sixteen times the gate area of the first design, at about 96 uA a side, on a 24/1 um mirror and a 40/0.5 um tail that mirrors twenty times the reference current, because near threshold only current lowers its thermal noise. vbp then carries 30.0, 10.6 and 5.8 nV/rtHz at 100 kHz, 1 MHz and 10 MHz at tt in band 1 against 82, 29 and 15 before, and the bias loop's pole from vctrl to vbp stays at 26 MHz or more in every band and corner with no peaking (budget bench and the model bench's bias deck, run by hand at commit 33c92bc, extracted vco). The replicas, the opamp and the proportional cell draw about 2.7 mA of the 3.9 mA in lock at tt (4.70 mW, loop bench run by hand at commit 33c92bc; operating point of the schematic for the split).

The control voltage is referred to vdd. The swing V_s = vdd - vctrl is the ring's output swing, and the ring gets faster as vctrl falls, so up (ref leads) sinks current from the pump outputs. The control window is V_s from 0.45 V to 0.57 of the supply (0.684 V at 1.2 V and 0.650 V at 1.14 V). Its top is set by the tail's headroom at 1.14 V and 125 C.

The ring has four differential stages. A stage has a base of three units of tail and load, and band0 and band1 add one and a half and six units, so bands 0 to 3 run 3, 4.5, 9 and 10.5 units. The pair and the loads stay connected in every band, so the stage capacitance is nearly the same in each band and the frequency scales with the units that conduct. The replicas and the pump units carry the same segments.

At start-up the logic raises en and preset together. vpreset pulls vctrl to vdd - vs_max while the start-up device lifts vbn out of the all-off state. The band search then counts fb with vctrl at the fast end of the window and takes the lowest band whose count reaches the target.

Detector and pump
-----------------

The detector is a tri-state nine-NAND phase-frequency detector. Input inverters make it act on rising edges, so up rises with ref and dn with fb. Each side has an edge gate, a NAND latch and an output gate, and a four-input NAND (two halves with the edge inputs in swapped places, so that neither side sees the other's stack position) notices when both sides are up. Its output goes through a delay of 25 squares of rppd into the gate capacitance of an inverted PMOS, sensed by an inverter with a strong NMOS, and then resets both latches. The delay makes both outputs pulse even when ref and fb arrive together, so the detector has no dead zone. pump_en low holds the reset on, so up and dn stay low.

A delay of gates alone spreads about 1.9 times between ss and ff in this kit, and rppd into cap_cmim still 1.5 times. With the PMOS gate as the capacitor the delay spreads only as rppd does. The first inverter after each output gate has a weak PMOS, so the pulse starts a little later at ss, which offsets the slower reset there. Each output is split through an inverter and an always-on pass gate of equal delay, so up and upb (and dn and dnb) switch together.

The integral pump unit copies three of the ring's tail units at a sixteenth of the width and the ring's length, with a band0 segment of one unit and a band1 segment of three, so that bands 0 to 3 carry 3, 4, 6 and 7 units where a stage's share would give 2, 3, 6 and 7. Its current follows a stage's within each band, and bands 0 and 1 carry 1.5 and 4/3 times the stage's share, because the loop in band 0 at ff was overdamped (damping 1.25 against 0.79 in band 2 at ss, Design failures, Damping over the bands (open); commit add29e1). up connects the sink to out. While up is low the sink runs into a PMOS mirror diode, and the dn source is a copy of that diode, so dn's current is a copy of up's. While dn is low the source runs into a dummy node, held by a long NMOS that sinks about 2.7 times the base's current and a wide PMOS diode. The dummy node's voltage sets the charge that the source node brings to out when dn turns on, so the dummy sink is long and large for matching.

.. list-table:: Detector and pump unit (pfdcp and pfdfd of the CI run of f8408ce, drawn vco, eight proportional units)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Reset pulse, mean of up and dn at zero charge (ps)
     - 167 to 169
     - 113 to 119
     - 167 to 168
   * - Pump unit current, band 0 at mid-window (uA)
     - 2.18
     - 1.91
     - 3.43
   * - Pump error over the window (%)
     - 6.3
     - 7.4
     - 2.5
   * - Static phase error, nominal, worst point (ps)
     - -36.5
     - -40.8
     - -27.5
   * - Static phase error, mean and 3 sigma of 30 samples (ps)
     - -66.7 (mean -36.0)
     -
     -
   * - Frequency detection, smallest mean current toward lock over the unit current
     - 0.470
     - 0.476
     - 0.488

signoff gives the mean less and plus three sigma, -66.7 and -5.2 ps, so sigma is 10.3 ps. The reset pulses are shorter than with seven proportional units (177 to 179 ps at tt in the CI run of a38c8b4), and the eighth unit on the detector's outputs is the only change to that bench.

Near lock both outputs pulse, so there is no dead zone, but the pulse widths do not move one for one with the offset. At tt, over 80 ps around the zero-charge point, up grows by 1.1 ps and dn shrinks by 0.55 ps for each picosecond that fb lags, because the weak first inverter's ramp is cut short on the lagging side. The detector's gain near lock is then about 1.6 times that of an ideal detector, and far from lock the lagging pulse can vanish (one ss mismatch sample gave a runt dn pulse in a window well past its zero-charge point).

The 3 sigma row is judged at tt. Frequency detection is the integral unit's mean current over 40 reference cycles with fb 20 % and 50 % above and below ref, in the direction that pulls toward lock, divided by the unit's own current. An ideal detector gives about 0.5 at these exact ratios, and the own row asks for at least 0.25.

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

fb is counted in its own clock domain by a 10-bit counter, whose Gray code crosses into ref through two flip-flops (``fb_gray_meta_sync`` and ``fb_gray_sync``). In lock the count changes next to the ref edge that samples it, so a window reads one count high or low. For that reason lock is judged on the fb-minus-ref difference accumulated over eight consecutive windows, with the counters running on across windows. Lock is declared when the difference stays within one count over all eight, and lost when it later drifts by two. A ring stuck 1.5 % slow drifts 3.8 counts in eight windows, so it never reads as locked.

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

The model (``model/loop.py``) is a time-domain loop fitted to block benches that the same command runs at the same corner (``model/blocks.py``). The detector and divider are event-driven. Between events it integrates the swing on C1, the proportional pump's excess swing at vbp through the bias generator's fitted transimpedance and pole, and the ring's phase at the band's alpha-power frequency. The fits are the ring's tuning in every band at four swings, the preset level and its settling, the integral and proportional pump currents against swing and band, the bias generator's transimpedance and pole, C1, the detector's pulse widths (each pulse's area over the supply, so that a runt counts in proportion) against the lag of fb behind ref, the integral pump's charge per pulse pair against the same lag, and the divider's delay. Every fit error is printed by the model bench. The cocotb bench (``tb/``) closes the RTL in Icarus around the model one reference period at a time, and the model places each fb edge where the divided phase crosses a whole cycle.

The integral pump delivers more charge per pulse pair than its DC current times the pulse widths. The detector bench measures it with the unit's output held at the middle of the window: at tt the extra is about 140 ps of unit current once fb lags by 2.5 ns and -170 ps once it leads by as much, and near lock (fb 20 ps either side) the charge grows 2.70, 0.18 and 3.77 times as fast with lag at tt, ss and ff as the unit current alone would give, the detector's own gain included, and 1.60 and 2.91 (tt), 0.0031 and 0.18 (ss) and 3.77 and 5.63 (ff) at -40 and 125 C (detector bench in the CI run of commit 6f27030, and the same run by hand on the circuits of 2219b28; the switching figures are the model bench's switching_lag_ps and switching_lead_ps, run by hand at commit 1a34f62 at tt and ff and a592179 at ss). The rows ask for 0.5 to 2 and stand in the open list. The detector's pulses do not reach the supply near lock (1.00 V at tt and 0.74 V at ss with ref and fb together, deck run by hand), so the charge follows their height, and at ss, -40 C the unit's 0.4 uA slews its sink node for about 1 ns, longer than the pulse (Design failures, Integral gain near lock (open)). The model adds that extra charge to C1 at each pulse pair, scaled by the unit current in the loop's band and at its swing; without it the model's damping was 22 to 35 % above the transistor loop's (Design failures, Model against the transistor loop).

Loop bench
----------

The loop bench (``model/run.py loop``) measures the blocks once at its corner and then runs the whole top level on transistors, with the extracted vco, at ratios 12 and 8 side by side. Each run starts with vctrl at the swing that the band's fit gives for the target, in the band that the search takes, and the ring nodes in a running pattern. An open run of 70 ns places ref so that the first enabled phase error is 2500 ps (45 degrees at 50 MHz), and the run fails unless it is within 10 %. The loop then runs for 1.5 us under trap with 50 steps a VCO cycle. The figures of ratio 12 carry plain names and those of ratio 8 the suffix _n8.

From the run's ref and fb edges the bench fits the settling with a second-order response whose natural frequency, damping, initial phase and frequency and final value are free. Bandwidth is the -3 dB point of that response, and the final value is the loop's static phase error. The mean of the last 16 cycles is printed beside it (tail_mean_ps), because on a tail that still moves it sits (drift a second) times the tail's time constant away from the settled value. locked is 1 when, over the last 16 reference cycles, fb's mean period is within 100 ppm of the reference's and the phase error moves less than 50 ps. The spur is read from clk_out's edges and the power from the supply over the same cycles. The model settles from the run's own first phase error and frequency error, and its bandwidth and damping are compared with the fit.

At commit be9cd6f (loop bench through ``signoff sim`` at each corner, on a machine shared with other runs) ratio 12 settled at 1.92, 1.72 and 2.02 MHz with damping 1.02, 0.778 and 1.33 at tt, ss and ff, in bands 1, 2 and 0, and ratio 8 in band 0 at 2.11, 3.02 and 2.81 MHz with damping 1.40, 0.957 and 0.987. At ff the ratio-12 tail still moved 185 ppm over its last 16 cycles, so the loop had not locked when the run ended (Design failures, Two-run fallback retired), and at tt the ratio-8 tail moved 125 ppm. Each run took 10 to 15 minutes of CPU and the block fits 6 to 7.5 minutes. ``make whole CORNER=ss RATIO=10`` runs the same bench at one ratio.

Temperature drift after calibration
-----------------------------------

The band search runs once, at start-up, and from then on the loop follows the die's temperature with V_s alone. The ring speeds up as it warms (band 0 at the top of the window runs at 617.0 MHz at -40 C and 801.7 MHz at 125 C at tt), so a loop calibrated cold lowers V_s as it warms, and one calibrated hot raises V_s as it cools. It keeps lock as long as the swing it needs stays inside the control window.

We check this on the behavioural model with ``make drift`` (``model/drift.py``). The ring's tuning curves are fitted at -40, 27 and 125 C (and 45 C at ss), and between two fitted temperatures the frequency at each swing is interpolated linearly in temperature. The other blocks keep the model bench's fits at the corner's own temperature (27 C at tt, 125 C at ss, -40 C at ff, from the model bench run by hand at commit 7d1f8b2). The band is the one the logic's search takes at the start temperature, at that temperature's preset level. The lock range comes from the swing that meets the target at each temperature, in steps of 0.5 C with the window's end found exactly. A time-domain run of the model then holds the start temperature for 4 us, ramps to the other end over 400 us and comes back over 400 us, at ratio 12 at tt and at every ratio at ss and ff. The loop settles in well under a microsecond, so the swing follows this ramp within a fraction of a degree, and V_s at the far end came within 0.4 mV of the table in every run that held lock. The phase, however, lags in proportion to the ramp rate (55 to 485 ps over these runs at 0.41 C/us, the most at ff at ratio 8). With legs of 100 us (1.65 C/us) ratio 8 at tt slipped past 1 ns (``model/drift.py run --ratio 8 --timed-ratio 8 --leg-us 100``). Lock in these runs therefore means a phase error below 1 ns with V_s inside the window, and not the logic's 150 ps. A die warms far more slowly than this.

.. list-table:: Lock range after calibration (model, ``make drift`` at commits cb093ca for tt and ss and 311752d for ff)
   :header-rows: 1

   * - Corner
     - Start
     - Ratio
     - Band taken
     - V_s at start (V)
     - Locked to
     - V_s there (V)
   * - tt
     - -40 C
     - 8
     - 0
     - 0.6218
     - 125 C
     - 0.5405
   * - tt
     - -40 C
     - 10
     - 0
     - 0.6518
     - 125 C
     - 0.5803
   * - tt
     - -40 C
     - 12
     - 1
     - 0.6413
     - 125 C
     - 0.5707
   * - tt
     - 125 C
     - 8
     - 0
     - 0.5405
     - -40 C
     - 0.6218
   * - tt
     - 125 C
     - 10
     - 0
     - 0.5803
     - -40 C
     - 0.6518
   * - tt
     - 125 C
     - 12
     - 0
     - 0.6168
     - -40 C
     - 0.6788
   * - ss
     - -40 C
     - 8
     - 2
     - 0.5965
     - 125 C
     - 0.5055
   * - ss
     - -40 C
     - 10
     - 2
     - 0.6182
     - 125 C
     - 0.5371
   * - ss
     - -40 C
     - 12
     - 3
     - 0.6267
     - 125 C
     - 0.5504
   * - ss
     - 125 C
     - 8
     - 0
     - 0.6090
     - 49.8 C
     - 0.6498 (vs_max)
   * - ss
     - 125 C
     - 10
     - 1
     - 0.6066
     - 41.4 C
     - 0.6498 (vs_max)
   * - ss
     - 125 C
     - 12
     - 2
     - 0.5663
     - -40 C
     - 0.6372
   * - ff
     - -40 C
     - 8
     - 0
     - 0.5599
     - 125 C
     - 0.4674
   * - ff
     - -40 C
     - 10
     - 0
     - 0.5897
     - 125 C
     - 0.5050
   * - ff
     - -40 C
     - 12
     - 0
     - 0.6169
     - 125 C
     - 0.5399
   * - ff
     - 125 C
     - 8
     - 0
     - 0.4674
     - -40 C
     - 0.5599
   * - ff
     - 125 C
     - 10
     - 0
     - 0.5050
     - -40 C
     - 0.5897
   * - ff
     - 125 C
     - 12
     - 0
     - 0.5399
     - -40 C
     - 0.6169

At tt and ff the loop follows the whole range at every ratio from either end. The closest case at tt is ratio 12 calibrated at 125 C, where the search takes band 0 and the loop needs 0.6788 V at -40 C, 5 mV below vs_max (0.684 V). Band 0 tops out there at 617.0 MHz (measured, the fit gives 620.6 MHz), 2.8 % above 600 MHz. At ff the closest is ratio 8 calibrated at -40 C, which needs 0.4674 V at 125 C, 17 mV above vs_min, where band 0 bottoms out at 356.7 MHz.

At ss (window 0.450 to 0.650 V) a loop calibrated cold follows the whole range, but one calibrated hot at ratio 8 or 10 does not. At 125 C the search takes band 0 for 400 MHz and band 1 for 500 MHz, and as the die cools the ring slows until V_s meets vs_max at 49.8 C and 41.4 C. At -40 C those bands reach only 325.1 and 424.3 MHz at vs_max (measured). In the time-domain runs lock was lost at 49.7 and 41.3 C, vctrl then ran to ground (V_s 1.14 V) with the ring held at its window-end frequency, and on the way back the loop locked again at 57.8 and 48.4 C, once V_s had slewed back into the window. At ratio 12 the search takes band 2, which still reaches 660.6 MHz at -40 C, so that loop follows the whole range. The two edges come from the four fits. With the fit at 45 C left out they lay 3.4 and 2.7 C lower, so they hold to a few degrees.

Beyond the window the model holds the ring at its window-end frequency, because the tails run out of headroom above vs_max and the ring was not measured outside the window. When the temperature carries the lock point past vs_max, the loop loses lock and runs slow, and the integral pump drives vctrl toward ground. Past vs_min the loop would run fast in the same way, with vctrl driven toward vdd, but no case here reaches vs_min. The logic sees the lost lock as a drifting count and goes back to ACQUIRE in the same band, or with restart_on_loss to BIAS and a new search at the new temperature. Neither was simulated here with the logic.

The ring's fit errors are 0.1 to 0.7 % except at -40 C at tt (1.0 to 1.2 %) and at ss (4.2 to 7.9 %), where the alpha-power law fits the cold ring less well. The swings in those rows of the table are therefore good to a few mV at tt and about 10 mV at ss, and ratio 12 at ss calibrated hot, which needs 0.6372 V at -40 C, has less margin than the table shows (the fit gives 673.3 MHz at vs_max, the bench 660.6 MHz).

The ring fits come from the ring_fit bench of ``model/drift.toml`` (``make drift_fits``, run by hand as its separate signoff sim commands at commit 7609626 and at later commits that left the benches unchanged). It runs the model bench's ring tuning runs (four swings in every band) through signoff at each corner and temperature, on the vco extracted from its layout by Magic (wiring capacitance only), with d2s and outbuf as schematics. The preset level comes from the startup bench at -40, 27 and 125 C at tt and ss, and at -40 and 125 C at ff. The figures are the model's, fitted to those benches. No transistor loop was run across temperature, and the pump, bias, detector and divider fits were not measured at the other temperatures.

Layout
------

The vco is the one drawn block. ``layout/vco.tcl`` draws it in Magic with the kit's device generators, and ``make layout`` draws it, runs the kit's DRC and LVS and the extraction through signoff (``signoff/vco.toml``), and writes ``doc/vco_layout.png``, which stands at the end of Results with the run that drew it. The cell is 410.64 um by 40.00 um (16426 um2, signoff's vco.area_um2 from ``signoff run signoff/vco.toml`` at commit 33c92bc). From left to right it holds the bias block (opamp, reference with its 40 um rppd, start-up and band inverters), the replica, the vbp replica, a dummy column, the four ring stages and a second dummy column. Each replica is one side of a stage with six times its fingers, so it is about three stages long. Magic extracts each finger as its own device, 1153 in all, and ``make pex`` merges the exact parallel copies of signoff's extraction into 271 devices with m for the culsbpll benches (``layout/merge.py``). Fingers at a device's ends keep their own lines, because their diffusion areas differ.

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

The band search counts at the preset level and needs 600 MHz plus its margin of 12.6 % before the temperature term, 675.6 MHz. The first drawing of the ring, with the stage sizes of the first schematic, ran at 0.642 to 0.659 of its schematic and gave 660.8 MHz at ss in band 3, so the stages and replicas were made 1.5 times wider before the loop was sized again (Design failures, Drawn ring too slow for the band search at ss). The first drawing of a single stage, with its outputs across the whole slice, had run at 0.607 at tt as a ring of four. The final stage alone runs at 0.668 to 0.692 of the schematic, so the ring cell's own wiring between stages costs about 3 % more and the rest is each stage's wiring and junctions.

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
   * - Control voltage referred to vdd, with a window set by headroom, V_s from 0.45 V to 0.57 of the supply
     - The symmetric loads hang from vdd, so the swing is what sets the ring's speed. 1.14 V at 125 C leaves the tail too little headroom above 0.65 V, and the top follows the supply because the headroom grows with it.
   * - Preset level from a ratiometric rppd divider at 0.57 of the supply
     - A level that tracks the PMOS threshold moved from 77 mV beyond the window's top at ss, 1.14 V, -40 C to 144 mV short of it at ff, 1.14 V, 125 C, so the search counted outside the window. The divider follows the window's top within the preset row's 10 mV at every corner and at both temperature ends.
   * - Bands of 3, 4.5, 9 and 10.5 tail and load units
     - The near-threshold ring runs fastest hot, so band 0 must reach below 400 MHz at 125 C and band 3 above the search's 693.75 MHz at -40 C at the count point, with adjacent bands overlapping by the search margin plus one count (18.75 %).
   * - Nine-NAND detector with an rppd delay into a PMOS gate in its reset path
     - A delay of gates alone spreads about 1.9 times between ss and ff in this kit; the PMOS gate as the capacitor leaves the spread of rppd alone, and both outputs pulse near lock, so there is no dead zone.
   * - 50 MHz reference, ratios 8, 10 and 12, output 400 to 600 MHz
     - The network-on-chip clock, against 900 MHz in the original.
   * - Ring stages sized for their drawn wiring (base of three tail units, pair of 11.25 um)
     - The drawn ring runs at about two thirds of its bare schematic, and the band search at ss needs 675.6 MHz at the preset level. Wider stages make the wiring weigh less against the devices.
   * - Tail switches at about 20 mV drop
     - At ss and 1.14 V the ring's tails sit at the edge of saturation at the window's top, and the drawn ring's supply sensitivity reached the limit there with 40 mV switches.
   * - C1 of 120 pF and seven proportional units, sized from the drawn ring's measured gain
     - The drawn ring has about two thirds of the schematic's gain, which lowered the damping to 0.59 to 0.65 at ratio 10 with five units and 60 pF (model on the extraction). Eight units with 90 pF held the damping, but with the six-unit band1 segment ff takes band 0 at ratio 12, where vbp carries more of the ring's gain, and the settling run gave 3.97 MHz there. Seven units give the bandwidth, and a third more C1 gives back the damping at ss.
   * - A loop gain that follows the ratio (not built)
     - At ratio 8, in band 0, the loop settles at 4.5 to 4.6 MHz at tt and ss in the settling run and 4.63 MHz at ss in the whole transistor loop, above the 3.5 MHz of the bandwidth row, because the integral path cannot weaken with the ratio while it is one unit. Switching C1 or an integral path of several units on the divider's select lines is the planned mend, and the open list holds the rows it affects.
   * - Behaviour beyond the window after calibration
     - The band is chosen once, at start-up. When the die's temperature carries the lock point past the window, the loop loses lock and the logic sees it (Temperature drift after calibration).

Results
-------

The vco figures are from its extraction and the other blocks are schematics with estimated wire loads. They come from runs by hand of each bench at one corner at a time (loop, model and pfdcp at commit 7d1f8b2, ring, search and pfdfd at 277b31e), and the README's results table lists each row with its run; figures that name the CI run of commit f8408ce come from the design before the band1 segment doubled and the loop was resized. The ring covers 90.5 to 1357 MHz at tt and at least 120 to 1009 MHz at the other corners inside the control window, with 0.208 %/% of supply sensitivity at worst (ss), and at both temperature ends of every corner band 0 starts below 400 MHz and band 3 reaches the 693.75 MHz that the search needs at ratio 12. The detector and pump rows hold at every corner (pump error 11.0 % at worst, nominal static phase error -54.0 ps at worst, frequency detection 0.482 at worst). The search counts correctly in every case, and the model's cold start with the control logic locks within 10.3 to 12.3 us.

The whole transistor loop at ratio 12 locks at tt, ss and ff in its 2 us run, and cut at 1.5 us its records already meet the lock rule (30.1, 80.9 and 35.1 ppm). It settles at 2.03, 1.71 and 2.21 MHz with damping 0.874, 0.789 and 0.998 at tt, ss and ff, with the spur at -50.9, -60.9 and -47.5 dBc and 4.70 mW at tt, and the model agrees within 17.4 % in bandwidth and 16.4 % in damping. At ratio 8 the whole loop settles at 2.22, 2.70 and 2.65 MHz with damping 1.15, 1.01 and 0.96, and the model's bandwidth runs 25.0 and 30.6 % low at tt and ss, which stands in ``signoff/pending`` with the detector's near-lock rows and the crossings (Crossings). These figures are from the CI run of commit add29e1, as in the table below.

.. generated results begin
.. Written by model/datasheet.py from the CI run of commit add29e1; make datasheet rewrites it.

The table and plots below are written by ``model/datasheet.py`` from spec/table.md and spec/values.csv of the CI run of commit add29e1. Every row gives signoff's limit and status. Where a corner holds more than one figure, those at the temperature ends or over the mismatch samples follow in their own group. In the source column, extracted vco means the vco simulated from its layout's extraction with the other blocks as schematics (the loop bench runs the whole loop on transistors), and model means the behavioural loop fitted to that corner's block benches.

.. list-table:: Results of the CI run of commit add29e1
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
     - -122.6 and -4.77 (3sigma of 30 samples)
     - not run
     - not run
     - met on the schematic
     - extracted vco
   * - ``static_phase_error_corners``
     - at least -150, at most 150 ps
     - -63.03
     - -42.1
     - -29.51
     - met on the schematic
     - extracted vco
   * - ``pump_window``
     - at most 20 %
     - 8.854
     - 7.797
     - 6.319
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
     - 2.027
     - 1.713
     - 2.213
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``damping``
     - at least 0.7
     - 0.8737
     - 0.7885
     - 0.9977
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``spur``
     - at most -35 dBc
     - -50.85
     - -60.85
     - -47.52
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``spur_stretch``
     - at most -40 dBc
     - -50.85
     - -60.85
     - -47.52
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``power``
     - at most 8 mW
     - 4.699
     - not run
     - not run
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``power_stretch``
     - at most 5 mW
     - 4.699
     - not run
     - not run
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``model_bandwidth``
     - at most 20 %
     - 10.72
     - 17.37
     - 14.92
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``model_damping``
     - at most 20 %
     - 9.25
     - 9.98
     - 16.44
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``model_bandwidth_stretch``
     - at most 10 %
     - 10.72
     - 17.37
     - 14.92
     - missed on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``model_damping_stretch``
     - at most 10 %
     - 9.25
     - 9.98
     - 16.44
     - missed on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``model_speedup``
     - at least 1000
     - 1.642e+04
     - 1.407e+04
     - 1.553e+04
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco
   * - ``bandwidth_n8``
     - at least 1.5, at most 3.5 MHz
     - 1.921
     - 2.299
     - 2.204
     - met on the schematic
     - model
   * - ``damping_n8``
     - at least 0.7
     - 0.8744
     - 0.8519
     - 1.029
     - met on the schematic
     - model
   * - ``bandwidth_n10``
     - at least 1.5, at most 3.5 MHz
     - 1.913
     - 2.146
     - 2.075
     - met on the schematic
     - model
   * - ``damping_n10``
     - at least 0.7
     - 0.8151
     - 0.8269
     - 0.9111
     - met on the schematic
     - model
   * - ``cold_start``
     - at most 20 us
     - 10.98
     - 10.34
     - 11.62
     - met on the schematic
     - model
   * - ``jitter``
     - at most 15 ps
     - 12.13
     - 9.981
     - 12.7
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
     - 1.13
     - not run
     - not run
     - met
     - routed logic
   * - ``hold_slack``
     - at least 0 ns
     - 0.1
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
   * - ``bias_loop_pole``
     - at least 25 MHz
     - 39
     - 26.18
     - 66.86
     - met on the schematic
     - model
   * - ``bias_loop_peaking``
     - at most 20 %
     - 2.22e-14
     - 2.22e-14
     - 2.22e-14
     - met on the schematic
     - model
   * - ``integral_gain_near_lock``
     - at least 0.5, at most 2
     - 3.752
     - 1.393
     - 3.046
     - missed on the schematic
     - extracted vco
   * - ``integral_gain_near_lock_temperature``
     - at least 0.5, at most 2
     - 2.581 (-40 C), 4.812 (125 C)
     - 0.3646 (-40 C), 1.393 (125 C)
     - 3.046 (-40 C), 6.143 (125 C)
     - missed on the schematic
     - extracted vco
   * - ``pulse_height``
     - at least 90 %
     - 89.51
     - 71.25
     - 96.96
     - missed on the schematic
     - extracted vco
   * - ``pulse_height_temperature``
     - at least 90 %
     - 94.08 (-40 C), 78.34 (125 C)
     - 81.31 (-40 C), 71.25 (125 C)
     - 96.96 (-40 C), 82.29 (125 C)
     - missed on the schematic
     - extracted vco
   * - ``static_phase_error_ss``
     - at least -150, at most 150 ps
     - not run
     - -92.14 and -1.73 (3sigma of 30 samples)
     - not run
     - met on the schematic
     - extracted vco
   * - ``static_error_lock_share``
     - at most 1
     - 0.4777
     - 0.8053
     - 0.4757
     - met on the schematic
     - extracted vco
   * - ``pump_matching``
     - at most 3 %
     - 1.949
     - 2.261
     - 2.494
     - met on the schematic
     - extracted vco
   * - ``frequency_detection``
     - at least 0.25
     - 0.4873
     - 0.4886
     - 0.49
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
     - 2.223
     - 2.697
     - 2.65
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``loop_damping_n8``
     - at least 0.7
     - 1.148
     - 1.007
     - 0.9593
     - met on the schematic
     - whole transistor loop, extracted vco
   * - ``model_bandwidth_n8``
     - at most 20 %
     - 25.04
     - 30.59
     - 13.98
     - missed on the schematic
     - whole transistor loop, extracted vco
   * - ``model_damping_n8``
     - at most 20 %
     - 13.24
     - 3.92
     - 4.1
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
     - 4.699
     - 4.385
     - 5.012
     - met on the schematic (stretch)
     - whole transistor loop, extracted vco

The figure of merit is 10 log10 of the rms jitter squared in s^2 times the power in mW, from the rows on budget.rj_ps and loop.power_mw at each corner's own conditions. A figure that the run lacks is printed as missing.

.. list-table:: Figure of merit, CI run of commit add29e1
   :header-rows: 1

   * - Corner
     - Jitter (ps)
     - Power (mW)
     - FOM (dB)
   * - tt
     - 12.13
     - 4.699
     - -211.60
   * - ss
     - 9.981
     - 4.385
     - -213.60
   * - ff
     - 12.7
     - 5.012
     - -210.92

.. figure:: tuning_curves.png

   Ring tuning of every band at tt, ss, ff: the model bench's points on the extracted vco and its alpha-power fits (CI run of commit add29e1).

.. figure:: lock_transient_tt.png

   The whole transistor loop's settling at tt, ratio 12, on the extracted vco (CI run of commit add29e1).

.. figure:: phase_noise_tt.png

   Phase noise by source at tt, from the jitter budget (CI run of commit add29e1).

.. figure:: vco_layout.png

   The drawn vco, from build/layout/vco.gds as make draw left it when the datasheet was written from the CI run of commit add29e1. The benches simulate it from its extraction.

.. generated results end
