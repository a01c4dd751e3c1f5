Design review
=============

The plan was read, with the specification alone, by reviewers who had no part in it. Each worked concrete cases by hand and reported faults with a failing case. Nothing was simulated in the review itself. A second reading of the plan added five cases (R1 to R5 below), a reading of the first transistor loop and the updated plan added findings 12 to 20, a reading of the drawn loop, the crossings and two whole transistor runs added findings 21 to 34, a reading of the jitter budget, the detector bench and whole transistor runs at the crossings added findings 35 to 51, and whole transistor runs on the landed design added findings 52 to 62, of which those on the loop bench are listed (43, which concerns the logic's timing, is not listed yet). The table gives each finding, the fix now in the design, and the run that covers it. Where the part is not built yet, the row says so, and the case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A control window drawn on absolute pump current holds a band to about 1.35 to 1, and four bands then cover 2.4 to 1 against the 4.5 to 1 that a threefold corner spread needs.
     - high
     - The window is set by headroom (``spice/window.spice``). Pump error is the pump current over the stage current against its value at mid-window, and up against down.
     - Ring bench rows range_low, range_high, band_overlap and the own row band_span at every corner; pfdcp row pump_window.
   * - 2
     - A binary search on the count at mid-window sends a 600 MHz target to a band whose top is 550 MHz, and the loop never locks.
     - high
     - Search with vctrl preset to the fast end of the window, and take the lowest band whose count reaches the target with the search margin. The loop and model benches pick their band the same way from the block fits.
     - Logic bench cases search_band0 to search_band3 and search_top_short, and the cold starts on the generated case files, where each of bands 0 to 3 and CAL_FAIL is the right answer for some ratio.
   * - 3
     - Pumps biased from vbn without band segments lose x_i and x_p as 1/n in the upper bands, so damping falls to about 0.6 at ss.
     - high
     - The pump unit carries band0 and band1 and the same segments as a ring stage.
     - pfdcp row pump_window over every band; loop rows bandwidth and damping at every corner.
   * - 4
     - C1 sized for 20 fF stages gives a damping of 0.24 to 0.4 with a 1 mW ring, or leaves 2 uA in the pump, where 0.5 fC of switch charge costs 200 ps.
     - high
     - C1, x_i and the ring current are sized together from the measured stage capacitance and pump current.
     - Loop rows bandwidth and damping; pfdcp row static_phase_error with 30 mismatch samples.
   * - 5
     - Swapping equal devices of a symmetric load leaves the netlist unchanged, so a planted ring fault is never caught, and after layout no schematic patch to vco reaches a bench.
     - high
     - Circuit faults go into blocks that stay schematic (pump, detector, divider, d2s).
     - The two pump faults stay in blocks that remain schematic (tests/faults/pump_switches.patch and pump_mirror.patch) and change the netlist that their bench simulates. The layout fault is not built yet (pending).
   * - 6
     - An rppd divider makes the preset ratiometric, 15 % slow at ss and 19 % fast at ff, beyond the 10 % band overlap.
     - medium
     - vpreset refers its level to vdd.
     - Startup bench, own row preset_level (within 10 mV) at every corner.
   * - 7
     - At power-up vctrl sits near vdd, the replica is told to run at zero current, and the start-up circuit releases into the off state.
     - medium
     - preset rises with en, and the bias wait covers five time constants of vpreset into C1 plus the bias start-up.
     - Startup bench, own row startup_time at every corner. Model bench row cold_start, which starts with vctrl at vdd and the bias off.
   * - 8
     - In lock the fb count changes next to the ref edge that samples it, so an exact-count lock rule takes about 30 windows.
     - medium
     - Lock is judged on the fb-minus-ref count accumulated over eight windows, which must stay within one count, and lost when it drifts by two (finding 17 replaced the first rule of four windows).
     - Logic bench, case straddle_100ps: fb edges placed up to 100 ps either side of ref lock within the cold-start bound.
   * - 9
     - A schematic that reaches 750 MHz at ss survives only a 20 % extraction loss, while extracted rings run at 0.45 to 0.8 of the schematic.
     - medium
     - The layout started with one extracted stage, and the ring was made 1.5 times wider once the drawn ring's ratio (0.642 at ss) was known. The schematic no longer carries wire-load estimates, and every bench simulates the extraction.
     - ``make ratio`` (drawn ring at 0.645 to 0.668 of the bare schematic at commit 217eafc); ring rows range_high in ``signoff/culsbpll.toml`` and drawn_range_high in ``signoff/vco.toml`` on the extracted vco at every corner.
   * - 10
     - Switched load segments raise C_B, so damping falls from 1.02 at tt to 0.67 in the ss top band.
     - medium
     - The loop is sized with C_B measured per band, for damping of at least 0.8 in the top band at ss. On the drawn ring the loop has seven proportional units and C1 of 90 pF, sized from the model fitted to the extraction. The transistor loop's damping came out 0.759 at tt and 0.717 at ff, below the model's by 14 to 24 %, so the sizing is not closed (open list).
     - Ring bench prints C_B per band; loop row damping at every corner, and the model rows damping_n8 and damping_n10, on the extracted vco.
   * - 11
     - A loop run started from .ic on vctrl alone starts with a cycle or more of phase error, not a clean 45 degree step.
     - medium
     - The ring starts running, pump_en stays low for two reference cycles, and the reference is placed 2.5 ns ahead of an fb edge.
     - Loop bench prints first_error_ps and stops when it is not 2.5 ns within 10 %.
   * - R1
     - A band whose fast end reaches 606 MHz at 1.26 V is accepted, and after the supply falls to 1.14 V and the die heats, 600 MHz needs a swing beyond the window.
     - medium
     - The search accepts a band only if its count exceeds the target by a margin (LOCKCFG, 5 counts of 32 by default, 15.6 %) that covers the supply and temperature drift plus the count and preset errors.
     - Logic bench cases search_inside_margin and search_top_inside_margin (a band inside the margin is refused).
   * - R2
     - A ring stuck at 591 MHz reads 31 or 32 counts in every 32-cycle window, so lock is declared and never lost while the phase slips.
     - medium
     - Lock is judged on the accumulated fb-minus-ref count over eight windows, and lost when it drifts by two.
     - Logic bench cases stuck_slow (a ring 1.5 % slow at eight starting phases never locks).
   * - R3
     - A ratio written while locked keeps a band that cannot reach the new frequency.
     - medium
     - An accepted change of ratio, manual_band or band while enabled drops locked and restarts from BIAS, with the divider held in reset while its select changes.
     - Logic bench case ratio_pairs (every ordered pair of ratios written while locked).
   * - R4
     - Static phase error measured at mid-window misses the fast corner at 400 MHz, where the pump current is lowest.
     - medium
     - The pfdcp bench reports the worst static phase error over every band and both ends of the window.
     - pfdcp rows static_phase_error and static_phase_error_corners.
   * - R5
     - The search runs d2s and the divider far above 600 MHz, where no bench shows that they count correctly.
     - medium
     - Own bench search: ring, d2s and divider at the preset level in every band, at the three ratios.
     - Own row search_count at every corner.
   * - 12
     - The landed detector is a latch of NOR gates with a resistor-delayed reset, not the tri-state NAND detector of the block list, and its reset timing was tuned at the corners it was run at.
     - high
     - pfd is now a nine-NAND tri-state detector with an rppd delay into PMOS gate capacitance in its reset path.
     - pfdcp prints the reset pulse at every corner; loop and frequency_detection rows at every corner on the new detector.
   * - 13
     - Nothing shows the detector working as a frequency detector, so a detector that loses an edge far from lock passes CI while only the ideal model shows cold start.
     - high
     - Own bench pfdfd: the detector with one pump unit, fb 20 % and 50 % above and below ref.
     - Own row frequency_detection at every corner (mean integral current over 40 cycles pulls toward lock with at least a quarter of the pump current).
   * - 14
     - pfdcp drove fb through a kit buffer, so its nominal static phase error (-39 ps) missed the loop's settled error (-75 ps) by 36 ps.
     - medium
     - pfdcp drives fb from the divider's output flop cell with the loop's fb load.
     - pfdcp nominal at tt against the loop's static_error_ps at tt. At the loop's band and swing (band 1, 0.59 V) a pfdcp run by hand gives -22.5 ps against the loop's -23.8 ps. pfdcp's own figure (-40.3 ps) is its worst point, band 0 at vs_max.
   * - 15
     - The 28-minute loop bench started last in CI.
     - medium
     - The loop bench is listed first in ``signoff/culsbpll.toml``.
     - CI's wall time and each corner's loop CPU, recorded in the README. In the CI run of 8d4fa72 signoff started the deck benches first and the commands 7 minutes later, the loop bench first among them.
   * - 16
     - A drawn ring at 0.66 of the schematic passes a gate set at vs_max, but the search counts at the preset level and refuses band 3 at ss.
     - high
     - The layout gate is 600 x 1.126 / 970, about 0.70, before the temperature term. The model and the loop bench take the preset level measured at the same corner and pick the band as the search does.
     - ``make ratio`` prints the gate against the ss top band at the preset level: 710.0 MHz against 675.6 MHz at commit 217eafc (660.8 MHz before the ring was widened). Model row cold_start at every corner, on the fits of the extracted vco.
   * - 17
     - Four lock windows declare lock on a ring stuck 1.5 % slow when its first fb edge falls near the block's start.
     - medium
     - Lock over eight windows of accumulated difference within one count, loss at a drift of two.
     - Logic bench cases stuck_slow at eight starting phases.
   * - 18
     - A bench on one tt fit only ever steps the search down, so a search that steps the wrong way after a failing count passes.
     - medium
     - The logic bench runs on case files generated from the ss and ff fits and a tt fit with the ring scaled down, so that each of bands 0 to 3 and CAL_FAIL is the right answer for some ratio, and checks each band chosen against the model's own curves.
     - Logic bench cold-start cases; the planted fault tests/faults/search_direction.patch, caught by logic_bench.
   * - 19
     - A cold start that ends in CAL_FAIL after the ACQUIRE timeout stops at 14.1 us, so a bench printing that time passes the 20 us row under the swapped-pump fault.
     - medium
     - A cold start that ends in CAL_FAIL or without lock prints the run's whole length (40 us) as its time.
     - tests/test_loop.py runs the model's cold start with the pump's sign swapped and reads the run's whole length (40 us), not locked, beside the same start locking in 9.06 us with the right sign; tests/test_logic_bench.py reads the whole length for a trace that ends in CAL_FAIL. The planted fault tests/faults/pump_switches.patch, which this row first named, now aims at pfdfd's frequency_detection at every corner, the shorter bench that shows it (its units held on carry current of the wrong sign, and no ratio is printed).
   * - 20
     - The crossings would run before the detector and the ring are final.
     - medium
     - The crossings run once, last in the layout work, on the final design.
     - ``make crossings`` (``signoff/crossings/culsbpll.toml``) ran every block's shortest bench and the model bench at the four crossings on the present design (Crossings). The range, search and preset rows hold at all four. At ss, 1.14 V, -40 C the pump error (28.95 %), the ring's supply sensitivity in band 0 at vs_min (4.74 %/%), the pfdcp case of band 3 at vs_min and the model's bandwidth and cold start miss, and at ss, 1.14 V, -40 C with fast passives the ring bench stops on vbp; these stand in ``signoff/pending`` as crossings.
   * - 21
     - The preset follows the PMOS threshold over temperature, from 77 mV beyond the window's top at ss, 1.14 V, -40 C to 144 mV short of it at ff, 1.14 V, 125 C, so the search counts outside the window and the model bench stops at ff hot.
     - high
     - The window's top is 0.57 of the supply (``spice/window.spice``), and vpreset is a divider of twelve equal rppd units with its foot switch counted in the ratio, so the level follows neither threshold nor temperature.
     - Startup bench, own rows preset_level at every corner and preset_level_temperature and startup_time_temperature at -40 and 125 C; the crossings (Crossings).
   * - 22
     - Band 3 at ss, 1.14 V, -40 C tops at 632.9 MHz against the 693.75 MHz that the search needs at ratio 12, and band 0 at ff, 1.14 V, 125 C bottoms at 510.9 MHz.
     - high
     - The window's bottom is 0.45 V, and the band1 segment of every stage, replica and pump unit is twice its old size (bands of 3, 4.5, 9 and 10.5 units).
     - Ring bench, own rows range_low_temperature, search_reach and search_reach_temperature; ``signoff run signoff/vco.toml`` on the redrawn cell; the crossings.
   * - 23
     - At ratio 8 the loop settles at 4.0 MHz at ss on transistors.
     - high
     - Not mended yet. The loop's gain does not follow the ratio. With seven proportional units and C1 of 120 pF the model settles at ratio 8 with 2.06, 2.97 and 2.28 MHz at tt, ss and ff (model bench run by hand at commit 7d1f8b2), but the model reads 36 to 38 % low against the settling run in bands 0 and 1 (finding 34).
     - Row bandwidth_n8 on the model at every corner, and own rows loop_bandwidth_n8, loop_damping_n8, model_bandwidth_n8 and model_damping_n8 on the loop bench's settling run at ratio 8 (4.52, 4.61 and 3.51 MHz at tt, ss and ff, in ``signoff/pending``). The whole transistor loop at ratio 8 gives 2.75 MHz at tt and 4.63 MHz at ss (``make whole RATIO=8``, run by hand at commit dba3260).
   * - 24
     - The integral path's charge per unit of lag near lock is 3.83, 1.38 and 2.58 times the unit current at tt, ss and ff and 0.0018 times at ss, 1.14 V, -40 C.
     - high
     - Not mended. The detector's pulses do not reach the supply, so the charge follows their height; stronger drivers with a longer reset met the gain at tt, ss and ff (0.30 to 0.88 at ss, 1.14 V, -40 C, with 60 to 100 squares of reset) but spread the static phase error past its row, because the pump's up and dn currents differ by 10.8 % at the window's ends. Parking the pump's sink on a symmetric load gated by the output (attempt 4) gave 1.22 at tt and -0.42 at ss, 1.14 V, -40 C, where the long-device load sat 133 mV above vctrl. The park nodes need a buffer from the output (Design failures, Integral gain near lock (open)).
     - Rows integral_gain_near_lock and integral_gain_near_lock_temperature on the detector bench (open list).
   * - 25
     - The model is judged against the fallback's settling run, whose damping is itself 10 to 13 % under the whole transistor loop.
     - medium
     - Not mended yet.
     - Rows model_damping (met, 14.6, 18.7 and 14.9 % at tt, ss and ff) and model_bandwidth (in ``signoff/pending``) against the settling run. ``make whole`` runs the whole transistor loop at one corner. On the present design it gives 2.37, 2.09 and 2.46 MHz and damping 1.00, 0.787 and 1.16 at tt, ss and ff, so the settling run reads the bandwidth 13 to 35 % high and the damping 8 to 31 % low, further off than the model (Design failures, Fallback against the whole transistor loop). ``make kick`` puts a proportional pulse's charge on vbp and a step on C1 of the extracted vco: vbp's share at the pulses' time scale agrees with the hold bench within 4 % and the integral step with the band's fit within 2 % at tt, ss and ff, so the cause is not the ring's gain in either path. Not mended.
   * - 26
     - A loop calibrated hot loses its band as the die cools, since band 3 at ss runs 29 % slower at -40 C than at 125 C.
     - medium
     - Two band bits cannot cover the drift, so the drift that the loop follows inside the window is stated from the model. At tt and ff the loop follows -40 to 125 C at every ratio from either end; at ss a loop calibrated at 125 C at ratio 8 or 10 loses lock as the die cools past 49.8 and 41.4 C (datasheet, Temperature drift after calibration).
     - ``make drift`` on the ring's fits at -40, 27 and 125 C (and 45 C at ss), run by hand; tests/test_drift.py in CI.
   * - 27
     - CI takes 83 minutes.
     - medium
     - Not mended yet. The temperature ends on the ring and startup benches and the startup bench's second run at ss at -40 C took the CI run of commit 1f8a809 to 90 minutes.
     - CI's wall time in the README.
   * - 28
     - pfdfd stopped with a time step too small at ff, 1.26 V, -40 C.
     - medium
     - The bench put vctrl at 0.584 of the supply rather than mid-window, and left fb without the top level's wire load, so it rang from step to step under trap. Both are mended in the bench (Design failures, Detection bench stopped at ff, 1.26 V, -40 C).
     - Own row frequency_detection at every corner; the crossings.
   * - 29
     - A ratiometric preset against a fixed window misses the 10 mV row by 22.5 mV at 1.14 and 1.26 V.
     - high
     - The window's top is defined in proportion to the supply (finding 21).
     - As finding 21.
   * - 30
     - Proportional units selected by the ratio cannot bring ratio 8 into the bandwidth row.
     - medium
     - Not mended yet.
     - Row bandwidth_n8 stands in ``signoff/pending``.
   * - 31
     - Bands that overlap by 10 % leave targets between band k's reach less the margin and band k+1's bottom, which lock below the window.
     - medium
     - Adjacent bands overlap by at least the search margin and one count (18.75 %), and the model holds its curves at the window's ends, so such a target ends in CAL_FAIL rather than a lock below the window.
     - Own rows search_overlap and search_overlap_temperature; logic bench case band_gap.
   * - 32
     - A model that extrapolates its tuning curves reports a lock beyond the window as held.
     - high
     - The model's ring holds its window-end frequency beyond the window. The drift figures and what happens beyond the window are in the datasheet (Temperature drift after calibration).
     - Unit tests test_ring_held_at_window_ends and test_no_lock_beyond_window_top; logic bench case band_gap.
   * - 33
     - The whole transistor loop at ss settles at -120.2 ps, where pfdcp reads -40.8 ps.
     - high
     - Not mended yet. On the present design the whole transistor loop settles at -63.0, -96.1 and -40.9 ps at tt, ss and ff, and pfdcp at the loop's own band and swing reads -28.9, -31.6 and -24.0 ps, 17 to 64 ps apart against 15 ps; the fallback's settling run at tt reads -33.5 ps, so the extra lag comes with the transistor ring, d2s and divider; a deck run by hand at tt with the ring running and held seemed to show the running ring adding about 0.3 fC a cycle to the integral unit's charge near lock, but the same comparison repeated with fb from the divider's flop in both runs finds no such charge, and the earlier offset fits a fast fb in the held run (finding 46; Design failures, Fallback against the whole transistor loop).
     - ``make whole`` at tt, ss and ff, recorded; own row static_phase_error_ss (30 mismatch samples of pfdcp at ss, -78.3 to -8.5 ps run by hand).
   * - 34
     - At ratio 8 at tt the transistors settle at 3.70 MHz and the model at 2.48 MHz.
     - high
     - Not mended in the model. With the band1 segment at six units ff takes band 0 at ratio 12 as well, where the settling run gave 3.97 MHz with eight proportional units; seven units and C1 of 120 pF bring it to 3.22 MHz, with damping 0.723 at ss (Design failures, Loop bandwidth at ff in band 0). The model still reads 36 to 38 % low in bands 0 and 1.
     - Loop bench at ratio 12 in CI, in band 0 at ff, and its settling run at ratio 8 in band 0 at every corner; rows model_bandwidth and model_bandwidth_n8 stand in ``signoff/pending``. Against the whole transistor loop at ratio 8 the model reads 39.3 % low at tt and 58.3 % low at ss (``make whole RATIO=8``, run by hand at commit dba3260).
   * - 35
     - The budget shaped every source with the loop of the pumps' DC currents and an ideal detector, 1.55 to 1.72 MHz, where the transistors settle at 2.1 to 2.5 MHz, which overstated the bias generator's term.
     - medium
     - The budget's linear loop takes the natural frequency and damping of the model's own settling from the 45 degree step at ratio 12, so it carries the detector's gain near lock and the switching charge. The bench prints the noise loop's bandwidth beside the model's (2.09 and 2.03 MHz at tt, run by hand at commit 7fe54d3).
     - Unit tests of the matched loop in ``tests/test_budget.py``; the budget bench at every corner.
   * - 36
     - The vbp half-buffer's own noise moves vbp alone, yet the budget gave it the ring's whole gain.
     - low
     - vbp's noise is read by device from .noise, the half-buffer's part (its devices found in the extraction by their nets) is taken at vbp's share of the ring's gain as the fallback measures it, and the rest at the whole gain. The bench prints each device group's share of vbp's power at 100 kHz, 1 MHz and 10 MHz.
     - Unit tests of the split and of the grouping; the budget bench.
   * - 37
     - The ring's eight nodes were summed as independent sources, although pair noise lands on clkp and clkn with opposite signs and tail noise with the same sign.
     - low
     - Stage 4's noise is read into clkp, clkn and their difference, and each stage's two outputs are summed with their correlation. The correlation is weak on this ring (about -0.03 to -0.17), so the ring's term moved by well under 1 %.
     - Unit tests on correlated pair and tail sources; the budget bench.
   * - 38
     - The bias generator's noise on vbp alone put the jitter estimate over 15 ps: vbp carried 82, 29 and 15 nV/rtHz at 100 kHz, 1 MHz and 10 MHz at tt, from an opamp near threshold at 11 uA and replicas of one stage half.
     - high
     - Both replicas are six stage halves wide in the stage's own fingers, the opamp's pair is 128/1 um at about 96 uA a side, and the proportional pump is one cell of 42 units' current, so its gain on the sixfold half-buffer's 1/g_m stays; C2 is six plates (about 16 pF). On the drawn vco vbp carries 30.0, 10.6 and 5.8 nV/rtHz at tt in band 1, and the estimate is 12.49, 10.14 and 13.26 ps at tt, ss and ff (budget bench, run by hand at commit 33c92bc). Eight halves gave 11.93 to 12.51 ps but 5.66 mW at tt (Design failures, Random jitter over the limit).
     - The jitter row at every corner; the budget bench prints vbp's density at the three frequencies and each device group's share; the budget at both crossings is recorded in Design failures, Random jitter over the limit.
   * - 39
     - With ref and fb together the detector's up and dn reach 1.00 V at tt and 0.74 V at ss, so the integral charge per ps of lag near lock is 0.18 times the unit's DC current at ss (0.0031 at ss, -40 C) and 2.7 to 3.8 times elsewhere.
     - high
     - Not mended. Drivers tapered for the switches' 28 fF with a 12-square reset give full swing at every corner and both temperature ends (attempt 5), but the difference of the pulse widths still grows 1.4 to 1.9 times as fast as the lag, and that detector lost lock at ff in the loop bench; a reset gate that does not depend on which edge came first (attempt 6) stretched the in-phase pulse at ss (Design failures, Integral gain near lock (open)).
     - Own rows pulse_height and pulse_height_temperature (at least 90 %, in the open list), integral_gain_near_lock and integral_gain_near_lock_temperature (in the open list); the detector bench prints width_slope_near_lock; ``fits.pulse_height`` and ``fits.width_slope_near_lock`` with unit tests.
   * - 40
     - A 100-square reset with three-times drivers met the integral-gain row but spread pfdcp's 30 mismatch samples at tt to -314.5 and +261.1 ps.
     - high
     - Not mended. pfdcp now prints up against dn alone, which is 1.70, 1.62 and 2.45 % at tt, ss and ff on the present unit, so the spread comes from mismatch and not from a systematic difference. Series copies of the sink at the tail's length do not track the ring's tail (35.6 % pump error at tt), so a sixteenfold sink was not built; an integral unit that copies its parked sink through held park nodes (attempt 7) met the gain row at all nine points with attempt 2's detector but spread the samples to -165.6 and +229.7 ps at tt.
     - static_phase_error and static_phase_error_ss with 30 samples; own row pump_matching (3 %, met) with its unit test on the deck's own computation.
   * - 41
     - The model gives each pulse pair's switching charge to C1 alone, while the proportional path carries DC current times width.
     - medium
     - Not mended yet.
     - model_bandwidth and model_damping against the settling run; the row pair at ratio 8 stands in the open list.
   * - 42
     - The fallback's settling run reads the whole loop's bandwidth 13 to 35 % high.
     - high
     - Not mended yet. With attempt 5's full-swing detector the model came within 8.8 to 10.5 % of the settling run at ratio 12 (run by hand), which was not landed.
     - ``make whole`` against the fallback and the model, recorded in Design failures, Fallback against the whole transistor loop.
   * - 45
     - A larger opamp alone does not cut vbp's thermal noise at 10 MHz, which near threshold goes as n U_T / I whatever the size.
     - medium
     - The opamp's tail mirrors twenty times the reference current (about 0.19 mA at tt) besides the sixteenfold gate area. At 10 MHz the opamp's pair and mirror now hold 27 and 14 % of vbp's power at tt, and the replica and half-buffer 29 and 30 %.
     - vbp's densities and each group's share from the budget bench; the jitter row; power at tt from the loop bench (4.70 mW, run by hand at commit 33c92bc).
   * - 46
     - A longer overlap and a weaker near-lock slope push the static phase error past 150 ps; the running ring was thought to add 0.3 fC a cycle to the integral unit.
     - high
     - The overlap was kept at the present reset's width in every attempt. The 0.3 fC was looked for again and is not there: on the six-half design and on the design that recorded it, the running ring moves the unit's charge by 0.004 fC or less through vbn, vbp or the supply, and the recorded offset fits fb's edge from the divider's flop (110 ps) against a fast bench edge (Design failures, Fallback against the whole transistor loop).
     - static_phase_error, static_phase_error_ss and pump_matching; decks run by hand, not kept.
   * - 47
     - The larger replicas and proportional cell load vbn several times over, which could pull the bias loop's pole under ten times the loop's bandwidth.
     - medium
     - The opamp's larger current carries the load. On the drawn vco vbp's response to vctrl at the window's middle falls 3 dB at 39.0 to 148 MHz at tt, 26.2 to 95.1 MHz at ss and 66.9 to 258 MHz at ff from band 0 to band 3, with no peaking (the model bench's bias deck, run by hand at commit 33c92bc).
     - The model bench prints the pole and peaking in every band at every corner (``fits.bias_loop``, with unit tests); own rows bias_loop_pole (at least 25 MHz) and bias_loop_peaking (at most 20 %).
   * - 48
     - Scaling the proportional path with repeated pump units would add 37 devices a unit to the detector, loop and budget benches and take CI to about 150 minutes.
     - medium
     - The proportional pump is one cell, ``proportionalpump``, with 42 units' width in fingers, switches of seven units' width so that the detector's load stays, and a hold path of half the width, which sinks the dn current and as much again (0.61 mA standing at tt in band 1 at the window's middle, operating point run by hand). The replicas' extra fingers would have more than doubled the extracted vco, so ``make pex`` merges exact parallel fingers of signoff's extraction before the culsbpll benches simulate it (1153 devices in 271 lines).
     - Unit tests of ``layout/merge.py``; test_proportional_pump_agrees_between_top_level_pump_bench_and_model; CI's wall time and the README's table of each bench's CPU.
   * - 49
     - Adding the held-output proportional charge at vbp repeats a recorded failure.
     - medium
     - Not built, so not repeated. The proportional path's near-lock charge on the real half-buffer is not measured yet.
     - model_bandwidth and model_damping.
   * - 50
     - At ss, 1.14 V, -40 C the whole transistor loop settles with damping 0.68.
     - high
     - Not mended; waits for the near-lock path. On commit add29e1 the whole loop there gives 1.49 MHz and damping 0.678 at ratio 12 (band 3), 1.37 MHz and 0.763 at ratio 10, and at ratio 8 1.21 MHz without lock in its 1.5 us run (Design failures, Whole loop at the crossings (open)).
     - Whole transistor runs at that crossing at ratios 12, 10 and 8, recorded there.
   * - 51
     - At ff, 1.14 V, 125 C the whole transistor loop settles at 6.26 MHz, and at ff at ratio 8 at 3.99 MHz.
     - high
     - Not mended. On commit add29e1 the whole loop at ff, 1.14 V, 125 C settles at 3.85, 4.39 and 4.93 MHz at ratios 12, 10 and 8 (band 0), the larger integral share in band 0 having raised ratio 12 from 4.19 MHz; at ff at ratio 8 it settles at 2.65 MHz in CI (Design failures, Whole loop at the crossings (open)).
     - Whole transistor runs at that crossing at ratios 12, 10 and 8, recorded there; loop_bandwidth_n8 at ff in CI.
   * - 44
     - CI takes 92 minutes: the loop, model and budget benches each repeat the block fits, and pfdcp's 60 mismatch samples take 136 run-minutes.
     - medium
     - The whole loop's two ratios share one set of fits in the loop bench, and the other steps are in finding 59. ``make signoff`` runs the culsbpll and vco configurations side by side.
     - CI's wall time and CPU in the README's table.
   * - 52
     - At ff the whole transistor loop does not lock within its 1.5 us run, while CI's fallback says locked.
     - high
     - The fallback is retired and CI judges lock on the whole loop. The ratio-12 run lasts 2 us, since the specification has the loop run until it has settled and at ff the tail settles after 1.7 to 1.9 us; the whole loop then locks at tt, ss and ff (Design failures, Lock at ff within the run). Sizing the loop to settle within 1.5 us (damping 0.75 to 1.0 at every corner) is begun: the proportional pump weighted by band was reverted, and the integral unit's larger share in bands 0 and 1 (commit add29e1) gives damping 0.874, 0.789 and 0.998 at tt, ss and ff, with the ratio-12 records meeting the lock rule at 1.5 us at 30.1, 80.9 and 35.1 ppm when cut there (Design failures, Damping over the bands (open)). The run stays at 2 us while ss keeps only 19 % of the rule's margin at 1.5 us.
     - lock and lock_tt on the whole loop at tt, ss and ff; the loop bench prints run_ns and the tail's ppm.
   * - 53
     - The whole transistor loop takes 15 to 19 CPU-minutes a corner, under the 30 past which the specification allows the fallback.
     - high
     - The loop bench runs the whole loop at ratios 12 and 8 after its block fits, with the model from the same steps; the behavioural ring and divider, the lock check and their rows and tests are removed (Design failures, Two-run fallback retired).
     - Every loop row in CI; the loop bench's log names settling_run = transistors and prints loop_cpu_s for each ratio.
   * - 55
     - Damping of 0.75 to 1.1 does not make the loop lock inside its 1.5 us run.
     - medium
     - Partly mended. Weighting the proportional pump by band raised the damping at ss to 0.889 but slowed the tails at tt and ff, and was reverted. The integral unit's base of three units and band1 segment of three (commit add29e1) brought the damping at ratio 12 to 0.874, 0.789 and 0.998 at tt, ss and ff, inside 0.75 to 1.0, with 2.03, 1.71 and 2.21 MHz, and the loop at ff now meets the lock rule at 1.5 us on its record cut there; bandwidth at ss stays under 2.0 MHz and ss keeps only 19 % of the rule's margin at 1.5 us, so the ratio-12 run lasts 2 us, 16 to 18 CPU-minutes a corner in the CI run of add29e1 (Design failures, Damping over the bands (open)).
     - lock on the whole loop at tt, ss and ff; the loop bench's CPU in the README's table.
   * - 56
     - The static error is read as the mean of the last 16 cycles, which sits (drift a second) times the tail's time constant from the settled value.
     - high
     - The settling fit's free final value is the static error (loop.static_error_ps), with the mean printed beside it (tail_mean_ps).
     - Unit tests of ``measure.fit_settling``: a moving tail of known final value (-60 and +45 ps, within 2 ps, with its last 16 cycles' mean over 10 ps away), the same with ref and fb swapped (sign flips) and a record of 12 cycles, which must fail.
   * - 57
     - Retiring the fallback would leave ratio 8 judged only by the model.
     - high
     - The loop bench runs the whole loop at ratio 8 beside ratio 12 at every corner, and the own rows loop_bandwidth_n8, loop_damping_n8, model_bandwidth_n8 and model_damping_n8 read it.
     - Those own rows in CI.
   * - 58
     - The static phase error is judged in ratio 12's band, but the whole loop's worst figure is at ratio 8.
     - high
     - pfdcp's nominal run finds the lock band and swing of ratios 8, 10 and 12 on the corner's own ring and reads the static phase error there beside the two points that bound every band and swing. The mismatch samples run at the bounding points alone, and the nominal run prints the share of their largest error that the lock points reach (lock_share), which must stay at or under 1, so the samples stay where the nominal error is largest. The slipping offsets of the measure still read up to 12.7 ps apart at ss depending on where a pass places them (Design failures, Static phase error at each ratio's lock point).
     - static_phase_error, static_phase_error_ss and static_phase_error_corners; the own row static_error_lock_share; ``tests/test_pfdcp_lock.py`` (lock swing and share on values with a known answer); loop.static_error_ps and loop.static_error_n8_ps beside pfdcp's spe_n12_ps and spe_n8_ps in the README.
   * - 59
     - The CI budget counted the block fits once, though they run in the loop, model and budget benches and in the pump fault's rerun of the model bench.
     - medium
     - The loop and budget benches fit the preset level without the ring's start, which only the model's cold start reads. pfdcp's search starts where the nominal crossings lie, so most points take one pass. The drawn vco's configuration runs only the band-3 top chain of the ring bench, which its one row reads. The budget keeps its divider fit, because its loop model places fb by the divider's delay. The README's CPU table counts every bench as run, fault reruns included, from one CI run. The swapped-switch fault aims at pfdfd rather than the model bench's fits and cold start, and the loop deck finds its operating point with KLU, which halves the placement runs; the CI run of add29e1 took 320.0 CPU-minutes in 46.9 minutes.
     - The README's table against the CI log.
   * - 60
     - At ratio 10 and at the crossings with slow passives the whole loop's damping reaches 1.6 and it does not lock within its run.
     - medium
     - Not mended. On commit add29e1 ratio 10 at ss, 1.14 V, 125 C with fast passives locks (2.01 MHz, damping 0.909), but at ff, 1.26 V, -40 C with slow passives the block fits stop in the ring's tuning run (a floating band-1 load node under trap), so no loop runs there. Listed in ``signoff/pending`` (crossings).
     - The loop bench through copies of ``signoff/crossings/culsbpll.toml`` at the four crossings at ratios 12, 10 and 8 (Design failures, Whole loop at the crossings (open)).
   * - 61
     - At ss, 1.14 V, -40 C at ratio 10 the loop deck fails at its operating point.
     - medium
     - The loop deck puts a 1 Tohm shunt on every node (rshunt), and the operating point converges; ngspice's own message, which names the node, is in the bench's error (Design failures, Loop deck without an operating point at ss, 1.14 V, -40 C).
     - The placement run in band 2 at 0.62 V at that crossing, run by hand; the whole loop at ratio 10 there ran in full on commit add29e1 (1.37 MHz, damping 0.763, locked).
