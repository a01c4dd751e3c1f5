Design review
=============

The plan was read, with the specification alone, by reviewers who had no part in it, and each fault was reported with a failing case worked by hand. Later readings added findings as the design grew: R1 to R5 on the plan, 12 to 20 on the first transistor loop, 21 to 34 on the drawn loop and the crossings, 35 to 51 on the jitter budget and the detector, 52 to 62 on whole transistor runs, 63 to 74 on a CI run of commit cdac349, whose loop figures equal those of the CI run of add29e1, and 75 on the documents. The table gives each finding, its fix or the reason for none, and the test or run that covers it. A finding that is not mended says open, and its rows stand in ``signoff/pending``.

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
     - The pump faults tests/faults/pump_switches.patch and pump_mirror.patch in CI, and the vco configuration's planted missing via, caught by LVS (CI run of add29e1).
   * - 6
     - An rppd divider makes the preset ratiometric, 15 % slow at ss and 19 % fast at ff, beyond the 10 % band overlap.
     - medium
     - The window's top is 0.57 of the supply, and vpreset is an rppd divider at the same ratio (finding 21).
     - Startup bench, own row preset_level (within 10 mV) at every corner.
   * - 7
     - At power-up vctrl sits near vdd, the replica is told to run at zero current, and the start-up circuit releases into the off state.
     - medium
     - preset rises with en, and the bias wait covers five time constants of vpreset into C1 plus the bias start-up.
     - Startup bench, own row startup_time at every corner. Model bench row cold_start, which starts with vctrl at vdd and the bias off.
   * - 8
     - In lock the fb count changes next to the ref edge that samples it, so an exact-count lock rule takes about 30 windows.
     - medium
     - Lock is judged on the fb-minus-ref count accumulated over eight windows, which must stay within one count, and lost when it drifts by two (finding 17).
     - Logic bench, case straddle_100ps: fb edges placed up to 100 ps either side of ref lock within the cold-start bound.
   * - 9
     - A schematic that reaches 750 MHz at ss survives only a 20 % extraction loss, while extracted rings run at 0.45 to 0.8 of the schematic.
     - medium
     - The ring was made 1.5 times wider once the drawn ring's ratio (0.642 at ss) was known, and every bench simulates the extraction.
     - ``make ratio`` (0.645 to 0.668 of the bare schematic at commit 217eafc); range_high and drawn_range_high on the extracted vco at every corner.
   * - 10
     - Switched load segments raise C_B, so damping falls from 1.02 at tt to 0.67 in the ss top band.
     - medium
     - The loop is sized on the whole transistor loop with the extracted vco, in the band that each corner takes. The CI run of add29e1 gives damping 0.874, 0.789 and 0.998 at ratio 12 at tt, ss and ff, and the cold crossing's 0.678 in band 3 is finding 50.
     - Loop row damping and own row loop_damping_n8 at every corner; damping_n8 and damping_n10 on the model.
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
     - pfdcp at each ratio's lock point against the whole loop's settled error (README, Static phase error at each ratio's lock point).
   * - 15
     - The 28-minute loop bench started last in CI.
     - medium
     - The loop bench is listed first in ``signoff/culsbpll.toml``.
     - CI's wall time and each bench's minutes in the README.
   * - 16
     - A drawn ring at 0.66 of the schematic passes a gate set at vs_max, but the search counts at the preset level and refuses band 3 at ss.
     - high
     - The layout gate is 600 x 1.126 / 970, about 0.70, before the temperature term. The model and the loop bench take the preset level measured at the same corner and pick the band as the search does.
     - ``make ratio``: 710.0 MHz against 675.6 MHz at commit 217eafc. Model row cold_start at every corner.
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
     - tests/test_loop.py (the model's cold start with the pump's sign swapped reads 40 us, not locked) and tests/test_logic_bench.py (a trace that ends in CAL_FAIL reads the whole length). The planted switch fault now aims at pfdfd (finding 63).
   * - 20
     - The crossings would run before the detector and the ring are final.
     - medium
     - The crossings run once, last in the layout work, on the final design.
     - ``make crossings`` on the present design (Crossings). The range, search and preset rows hold at all four crossings, and the misses at ss, 1.14 V, -40 C stand in ``signoff/pending`` as crossings. The whole loop at the crossings is findings 50, 51, 60 and 73.
   * - 21
     - The preset follows the PMOS threshold over temperature, from 77 mV beyond the window's top at ss, 1.14 V, -40 C to 144 mV short of it at ff, 1.14 V, 125 C, so the search counts outside the window and the model bench stops at ff hot.
     - high
     - The window's top is 0.57 of the supply (``spice/window.spice``), and vpreset is a divider of twelve equal rppd units with its foot switch counted in the ratio.
     - Startup bench, own rows preset_level at every corner and preset_level_temperature and startup_time_temperature at -40 and 125 C; the crossings (Crossings).
   * - 22
     - Band 3 at ss, 1.14 V, -40 C tops at 632.9 MHz against the 693.75 MHz that the search needs at ratio 12, and band 0 at ff, 1.14 V, 125 C bottoms at 510.9 MHz.
     - high
     - The window's bottom is 0.45 V, and the band1 segment of every stage, replica and pump unit is twice its old size (bands of 3, 4.5, 9 and 10.5 units).
     - Ring bench, own rows range_low_temperature, search_reach and search_reach_temperature; ``signoff run signoff/vco.toml`` on the redrawn cell; the crossings.
   * - 23
     - At ratio 8 the loop settles at 4.0 MHz at ss on transistors.
     - high
     - Mended at the sign-off corners. The whole loop at ratio 8, in band 0, settles at 2.22, 2.70 and 2.65 MHz at tt, ss and ff (CI run of add29e1). ff, 1.14 V, 125 C is finding 51.
     - Own rows loop_bandwidth_n8 and loop_damping_n8 on the whole loop; bandwidth_n8 on the model.
   * - 24
     - The integral path's charge per unit of lag near lock is 3.83, 1.38 and 2.58 times the unit current at tt, ss and ff and 0.0018 times at ss, 1.14 V, -40 C.
     - high
     - Not mended (open). The CI run of add29e1 gives 3.75, 1.39 and 3.05 at tt, ss and ff and 0.365 to 6.14 at the temperature ends. Seven attempts are recorded (Design failures, Integral gain near lock (open)), and findings 64, 65, 70 and 71 carry the mend.
     - integral_gain_near_lock and integral_gain_near_lock_temperature on the detector bench (open list).
   * - 25
     - The model is judged against the fallback's settling run, whose damping is itself 10 to 13 % under the whole transistor loop.
     - medium
     - The fallback is retired (finding 53), and the model is judged against the whole transistor loop: 10.7, 17.4 and 14.9 % in bandwidth and 9.3, 10.0 and 16.4 % in damping at ratio 12 at tt, ss and ff (CI run of add29e1).
     - model_bandwidth, model_damping, model_bandwidth_n8 and model_damping_n8 against the whole loop.
   * - 26
     - A loop calibrated hot loses its band as the die cools, since band 3 at ss runs 29 % slower at -40 C than at 125 C.
     - medium
     - Two band bits cannot cover the drift, so the drift that the loop follows inside the window is stated from the model. The model's figures come from ring fits of an earlier design, and the transistor loop past the window's top is not characterised (datasheet, Temperature drift after calibration).
     - ``make drift`` on the ring's fits at -40, 27 and 125 C (and 45 C at ss), run by hand; tests/test_drift.py in CI.
   * - 27
     - CI takes 83 minutes.
     - medium
     - Mended. The CI run of add29e1 took 46.9 minutes and 320.0 CPU-minutes with the temperature ends and the whole loop in it (findings 44 and 59).
     - CI's wall time in the README.
   * - 28
     - pfdfd stopped with a time step too small at ff, 1.26 V, -40 C.
     - medium
     - The bench set vctrl at 0.584 of the supply and left fb without its wire load, so fb rang under trap. Both are mended (Design failures, Detection bench stopped at ff, 1.26 V, -40 C).
     - Own row frequency_detection at every corner; the crossings.
   * - 29
     - A ratiometric preset against a fixed window misses the 10 mV row by 22.5 mV at 1.14 and 1.26 V.
     - high
     - The window's top is defined in proportion to the supply (finding 21).
     - As finding 21.
   * - 30
     - Proportional units selected by the ratio cannot bring ratio 8 into the bandwidth row.
     - medium
     - Not built. The whole loop at ratio 8 meets the bandwidth row at tt, ss and ff (finding 23), and ff, 1.14 V, 125 C is finding 51.
     - loop_bandwidth_n8 on the whole loop; bandwidth_n8 on the model.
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
     - Mended at ratio 12, open at ratio 8. pfdcp reads the error at each ratio's lock point (finding 58), and at ratio 12 the whole loop's last 16 cycles sit 0.6, 15.4 and 0.7 ps from it at tt, ss and ff. At ratio 8, on its shorter run, they sit 27.8, 56.6 and 13.7 ps below it (CI run of add29e1). The running ring adds no charge (finding 46).
     - pfdcp's lock points and the loop bench's tail mean, in the README; static_phase_error_ss.
   * - 34
     - At ratio 8 at tt the transistors settle at 3.70 MHz and the model at 2.48 MHz.
     - high
     - Mended. With its lock points (findings 67 to 69) the model reads ratio 8 within 5.4, 6.9 and 10.1 % of the whole loop's bandwidth at tt, ss and ff (CI run of 2a117ad), where it read 25.0, 30.6 and 14.0 % low (CI run of add29e1).
     - model_bandwidth_n8.
   * - 35
     - The budget shaped every source with the loop of the pumps' DC currents and an ideal detector, 1.55 to 1.72 MHz, where the transistors settle at 2.1 to 2.5 MHz, which overstated the bias generator's term.
     - medium
     - The budget's linear loop takes the natural frequency and damping of the model's own settling from the 45 degree step at ratio 12, so it carries the detector's gain near lock and the switching charge.
     - Unit tests of the matched loop in ``tests/test_budget.py``; the budget bench at every corner.
   * - 36
     - The vbp half-buffer's own noise moves vbp alone, yet the budget gave it the ring's whole gain.
     - low
     - vbp's noise is read by device from .noise, and the half-buffer's part is taken at vbp's share of the ring's gain and the rest at the whole gain.
     - Unit tests of the split and of the grouping; the budget bench.
   * - 37
     - The ring's eight nodes were summed as independent sources, although pair noise lands on clkp and clkn with opposite signs and tail noise with the same sign.
     - low
     - Each stage's two outputs are summed with their correlation, which is weak on this ring (about -0.03 to -0.17).
     - Unit tests on correlated pair and tail sources; the budget bench.
   * - 38
     - The bias generator's noise on vbp alone put the jitter estimate over 15 ps: vbp carried 82, 29 and 15 nV/rtHz at 100 kHz, 1 MHz and 10 MHz at tt, from an opamp near threshold at 11 uA and replicas of one stage half.
     - high
     - Both replicas are six stage halves wide in the stage's own fingers, the opamp's pair is 128/1 um at about 96 uA a side, the proportional pump is one cell of 42 units, and C2 is six plates. The CI run of add29e1 gives 12.13, 9.98 and 12.7 ps at tt, ss and ff and 4.70 mW at tt (Design failures, Random jitter over the limit).
     - The jitter row at every corner; the budget bench prints vbp's density and each device group's share.
   * - 39
     - With ref and fb together the detector's up and dn reach 1.00 V at tt and 0.74 V at ss, so the integral charge per ps of lag near lock is 0.18 times the unit's DC current at ss (0.0031 at ss, -40 C) and 2.7 to 3.8 times elsewhere.
     - high
     - Mended. The detector's output chains taper to the switches' load without a skewed stage, and the proportional cell drives its switches through its own inverters, so the pulses reach 101.7 to 103.6 % of the supply at tt, ss and ff and at both temperature ends (detector bench by hand at e4428a9; Design failures, Near-lock path).
     - pulse_height and pulse_height_temperature (open list); the detector bench prints width_slope_near_lock.
   * - 40
     - A 100-square reset with three-times drivers met the integral-gain row but spread pfdcp's 30 mismatch samples at tt to -314.5 and +261.1 ps.
     - high
     - Mended. The dn side's park node is held at out by an amplifier (finding 66), and pfdcp's 30 samples read -103.3 to -9.5 ps at tt (3 sigma, by hand at e4428a9) and -101.0 to -10.3 ps at ss (by hand at a333a74), with pump_matching at 1.33 and 1.49 %.
     - static_phase_error and static_phase_error_ss with 30 samples; pump_matching.
   * - 41
     - The model gives each pulse pair's switching charge to C1 alone, while the proportional path carries DC current times width.
     - medium
     - Mended with finding 68. The proportional cell's charge beyond DC now kicks vbp's excess at each pair, from the lock point's table.
     - model_bandwidth, model_damping and the row pair at ratio 8 against the whole loop.
   * - 42
     - The fallback's settling run reads the whole loop's bandwidth 13 to 35 % high.
     - high
     - The fallback is retired (finding 53).
     - The loop rows on the whole loop.
   * - 43
     - ref and fb are declared asynchronous clock groups, which removes the Gray-code count into the two-flop synchroniser from timing, so a routed skew between its bits longer than one fb period would go unseen.
     - medium
     - The clock groups give way to a false path from ref to fb (the counter's reset, released while fb is stopped), no hold check from fb to ref, and a max delay of one fb period (3.5 ns) of data path, without the clocks' insertion delays, on every path from fb into ref. ``flow/gray.tcl`` reports each of the synchroniser's ten endpoints after the final report, and the flow prints the worst as ``gray_slack_ns``.
     - Own row gray_slack in the flow bench (2.94 ns at the slow corner, ``make flow`` by hand on the commit that added it); ``tests/test_flow_reports.py`` reads the report's worst endpoint in any place and fails a short, garbled or repeated one.
   * - 44
     - CI takes 92 minutes: the loop, model and budget benches each repeat the block fits, and pfdcp's 60 mismatch samples take 136 run-minutes.
     - medium
     - The whole loop's two ratios share one set of fits in the loop bench, the other steps are in finding 59, and ``make signoff`` runs both configurations side by side.
     - CI's wall time and CPU in the README's table.
   * - 45
     - A larger opamp alone does not cut vbp's thermal noise at 10 MHz, which near threshold goes as n U_T / I whatever the size.
     - medium
     - The opamp's tail mirrors twenty times the reference current (about 0.19 mA at tt) besides the sixteenfold gate area.
     - vbp's densities and each group's share from the budget bench; the jitter row; power at tt.
   * - 46
     - A longer overlap and a weaker near-lock slope push the static phase error past 150 ps; the running ring was thought to add 0.3 fC a cycle to the integral unit.
     - high
     - The overlap was kept at the present reset's width. The 0.3 fC is not there: with fb from the divider's flop in both runs the running ring moves the unit's charge by 0.004 fC or less, and the recorded offset came from fb's slower edge (Design failures, Fallback against the whole transistor loop).
     - static_phase_error, static_phase_error_ss and pump_matching; decks run by hand, not kept.
   * - 47
     - The larger replicas and proportional cell load vbn several times over, which could pull the bias loop's pole under ten times the loop's bandwidth.
     - medium
     - The opamp's larger current carries the load. The bias loop's pole is 39.0, 26.2 and 66.9 MHz at worst at tt, ss and ff, with no peaking (model bench's bias deck in the CI run of add29e1, extracted vco).
     - The model bench prints the pole and peaking in every band at every corner (``fits.bias_loop``, with unit tests); own rows bias_loop_pole (at least 25 MHz) and bias_loop_peaking (at most 20 %).
   * - 48
     - Scaling the proportional path with repeated pump units would add 37 devices a unit to the detector, loop and budget benches and take CI to about 150 minutes.
     - medium
     - The proportional pump is one cell, ``proportionalpump``, with 42 units' width in fingers and switches of seven units' width. ``make pex`` merges exact parallel fingers of signoff's extraction (1153 devices in 271 lines).
     - Unit tests of ``layout/merge.py`` and of the proportional cell against the model; the README's CPU table.
   * - 49
     - Adding the held-output proportional charge at vbp repeats a recorded failure.
     - medium
     - Not built, so not repeated. Finding 68 measures the proportional charge with vbp on its real half-buffer.
     - model_bandwidth and model_damping.
   * - 50
     - At ss, 1.14 V, -40 C the whole transistor loop settles with damping 0.68.
     - high
     - Mended. With the linear near-lock path and the band-weighted proportional cell the whole loop there settles at 1.94, 1.96 and 1.88 MHz with damping 0.783, 0.951 and 1.025 at ratios 12, 10 and 8, locked in each 2 us run (``make whole`` by hand at d82bc68; Crossings, The whole loop at the crossings).
     - Whole transistor runs at that crossing at ratios 12, 10 and 8, recorded there.
   * - 51
     - At ff, 1.14 V, 125 C the whole transistor loop settles at 6.26 MHz, and at ff at ratio 8 at 3.99 MHz.
     - high
     - Mended. The whole loop at ff, 1.14 V, 125 C settles at 2.50, 2.46 and 2.52 MHz with damping 1.252, 1.399 and 1.559 at ratios 12, 10 and 8, locked in each 2 us run (``make whole`` by hand at d82bc68), against 3.85 MHz at ratio 12 before; at ff ratio 8 settles at 2.14 MHz (CI run of 9fee054). The damping lies above the aim of 0.75 to 1.0, since vbp's transimpedance grows with temperature in band 0.
     - Whole transistor runs at that crossing at ratios 12, 10 and 8, recorded there; loop_bandwidth_n8 at ff in CI.
   * - 52
     - At ff the whole transistor loop does not lock within its 1.5 us run, while CI's fallback says locked.
     - high
     - Mended. The fallback is retired, the ratio-12 run lasts 2 us (Design failures, Lock at ff within the run), and the whole loop locks at tt, ss and ff (CI run of add29e1). Ratio 8's settling within its 1.5 us run is Design failures, Ratio 8 tail within its run (open).
     - lock and lock_tt on the whole loop; the bench prints run_ns and the tail's ppm.
   * - 53
     - The whole transistor loop takes 15 to 19 CPU-minutes a corner, under the 30 past which the specification allows the fallback.
     - high
     - The loop bench runs the whole loop at ratios 12 and 8 after its block fits, with the model from the same steps, and the behavioural ring, divider and lock check are removed (Design failures, Two-run fallback retired).
     - Every loop row in CI; the loop bench's log names settling_run = transistors and prints loop_cpu_s for each ratio.
   * - 54
     - The README held two results tables, the second from earlier designs with the jitter in bold at 25.51 to 32.07 ps, and its results section opened with a paragraph of commit ranges.
     - medium
     - The README opens with what the IP is, its block diagram and one results table that ``make datasheet`` writes from the final CI run, every row at tt, ss and ff with its limit, status and source; the crossings follow as a table of their own runs, then the CPU table. History stays in the failure notes and the datasheet.
     - The README's table and prose read against the CI log of the commit that it names (see the README's Results).
   * - 55
     - Damping of 0.75 to 1.1 does not make the loop lock inside its 1.5 us run.
     - medium
     - Mended. On the linear near-lock path the proportional cell is weighted by band (0.8, 1, 4/3 and 4/3 of the stage's share), and ratio 12 settles at 2.07, 1.91 and 2.26 MHz with damping 0.857, 0.993 and 0.805 at tt, ss and ff and locks at each within 2 us (loop bench by hand at ec44267). Ratio 8 settles with damping 0.977, 1.21 and 0.986 in the CI run of 9fee054, but its tail at tt and ss still moves 222 and 256 ppm at the end of 1.5 us (Design failures, Ratio 8 tail within its run (open)).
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
     - pfdcp's nominal run finds the lock band and swing of ratios 8, 10 and 12 on the corner's own ring and reads the error there beside the two bounding points, where the mismatch samples run. lock_share must stay at or under 1. The slipping offsets read up to 12.7 ps apart at ss (Design failures, Static phase error at each ratio's lock point).
     - static_phase_error, static_phase_error_ss and static_phase_error_corners; static_error_lock_share; ``tests/test_pfdcp_lock.py``.
   * - 59
     - The CI budget counted the block fits once, though they run in the loop, model and budget benches and in the pump fault's rerun of the model bench.
     - medium
     - The preset fit without the ring's start, pfdcp's search from -80 ps, the vco configuration's single ring chain, KLU on the loop deck and the switch fault on pfdfd. The CI run of add29e1 took 320.0 CPU-minutes in 46.9 minutes, and the README counts every bench as run, fault reruns included. Since commit 4bc3b94 the loop, budget and model benches at one corner share the fits and lock points that they measure alike through a cache keyed by the corner, the netlists and the sources; the CI run of 5149294 took 383.2 CPU-minutes in 54.2 minutes, the budget bench 197 to 211 CPU-seconds a corner.
     - The README's table against the CI log.
   * - 60
     - At ratio 10 and at the crossings with slow passives the whole loop's damping reaches 1.6 and it does not lock within its run.
     - medium
     - Mended. On the present design the loop at ff, 1.26 V, -40 C with slow passives settles at 2.14, 2.13 and 2.08 MHz with damping 0.882, 0.946 and 1.048 at ratios 12, 10 and 8, and at ss, 1.14 V, 125 C with fast passives at 1.98, 1.86 and 1.78 MHz with damping 0.884, 0.908 and 1.020, each locked in its 2 us run (``make whole`` by hand at d82bc68).
     - ``make whole`` with ``WHOLE=signoff/crossings/whole.toml`` at the four crossings and ratios 12, 10 and 8 (Crossings, The whole loop at the crossings).
   * - 61
     - At ss, 1.14 V, -40 C at ratio 10 the loop deck fails at its operating point.
     - medium
     - The loop deck puts a 1 Tohm shunt on every node (rshunt), and the operating point converges; ngspice's own message, which names the node, is in the bench's error (Design failures, Loop deck without an operating point at ss, 1.14 V, -40 C).
     - The placement run in band 2 at 0.62 V at that crossing, by hand at 54c227e; the whole loop at ratio 10 there ran in full on commit add29e1 and again at d82bc68 (1.96 MHz, damping 0.951, locked).
   * - 62
     - ``make loop CORNER=tt``, the README's first command, ended in a make error on a clean clone because an own row of the loop bench missed, and the README did not say so.
     - medium
     - Every row that the loop bench prints is met at tt, ss and ff, so the command ends cleanly; the README says that make stops with an error while any row at the corner misses. The exit status is signoff's.
     - ``make loop CORNER=tt`` in a fresh clone of 7edc521 with an empty HOME: all 18 rows met, exit status 0, after 1312 s of wall time.
   * - 63
     - No circuit fault moves a row of the model any more: the switch fault fails frequency_detection on pfdfd and the mirror fault pump_window on pfdcp.
     - high
     - Mended. The swapped switches fail cold_start on the model bench again (40 us at tt, ss and ff against 20 us, ``signoff sim`` by hand on the patched copy of b8cf100 and of the lock points' code), with four faults in all.
     - CI's planted faults, one of them with fails = spec:cold_start or another model row.
   * - 64
     - The detector's width difference grows 1.44 to 1.91 times as fast as the lag (attempt 5, which kept the reset). The reset NAND's 2.8 um of gate on up_edge and dn_edge, pulled up by 0.3 um PMOS, answers a lone lagging edge later than two together, skewed stages stretch short pulses differently from long ones, the in-phase pulse spreads from 129 ps (ff, 125 C) to 197 ps (ss, -40 C), and the 1.2/0.6 um drivers reach 71 % of the supply at ss.
     - high
     - Mended. Per-side NAND2s of the edge and latch nodes feed a reset NAND2, with 2 squares of rppd, a small MOS capacitor and an even 3/2 um inverter after it, and the output chains taper without a skewed stage. The width slope is 1.04 to 1.12 at tt, ss and ff and both temperature ends, and the in-phase pulse 183, 252 and 134 ps (detector bench by hand at e4428a9).
     - Own rows width_slope_near_lock and width_slope_near_lock_temperature (0.9 to 1.2); pulse_height rows; the in-phase pulse printed by the detector bench.
   * - 65
     - At ss, 1.14 V, -40 C in band 0 the integral unit runs 0.4 uA, so 20 ps of lag is 8 aC, while each switch edge moves about 0.5 fC into a sink node of about 7 fF that slews for about 1 ns, and the mirror node's 20 to 35 ns time constant exceeds the reference cycle. The gain near lock spans 0.365 to 6.14 over the temperature ends.
     - high
     - Mended. The unit holds park_up at out with an NMOS-pair amplifier that sets the gate of the dn source and its replica, and park_dn with a second one, and a long keeper defines park_up while up is held on. The integral gain near lock is 1.15 to 1.19 at tt, ss and ff and 1.09 to 1.20 at the six temperature ends (detector bench by hand at e4428a9), and the whole loop at ss, 1.14 V, -40 C and ff, 1.14 V, 125 C settles at 1.95 and 2.52 MHz at ratio 12 (by hand at ec44267).
     - integral_gain_near_lock and its temperature row; the whole loop at both temperature crossings.
   * - 66
     - The dummy node, where the dn source parks, is set open loop about 30 mV off vctrl by M24 (2.2/1.04 um) against M29 (16/4 um). One sigma of M24's threshold is about 3.9 mV, some 22 ps of static error with a long reset, and with the sink M1 this explains an estimated third to two thirds of the 96 ps sigma of the 60-square reset.
     - medium
     - Mended by holding the node. park_dn is now held at out by an amplifier that sets the PMOS returning what the dummy sink takes beyond the dn current, so its devices' mismatch moves the node by the amplifier's offset, not their own (Design failures, Static phase error's mismatch by device group, ranked on the earlier unit). The ranking has not been rerun on the new unit.
     - The ranking, recorded in Design failures; static_phase_error and static_phase_error_ss.
   * - 67
     - The model adds vbp's excess to the swing and gives it the ring's whole gain, while the ring's gain to vbp alone is 0.73 to 1.18 of its gain to the swing by band and corner (``make kick``). vbp's share is measured only in the budget bench, in ratio 12's band, and the model reads ratio 8 25.0 and 30.6 % low at tt and ss.
     - high
     - Mended. The loop, model and budget benches measure each ratio's lock point, where a charge kick on vbp with the ring running gives vbp's share (0.73 to 1.15 in the CI run of 2a117ad) and its transimpedance, and the model's frequency is f_b(V_s) + sigma_b (f_b(V_s + x) - f_b(V_s)) (Design failures, Model's loop gain over the bands).
     - model_bandwidth_n8, model_bandwidth and model_damping at tt, ss and ff.
   * - 68
     - The model gives the proportional path only its DC current times the pulse width, while the integral unit carries 0.365 to 6.14 times its DC charge near lock. An unmeasured common factor of 1.2 on the proportional path brings all six whole-loop runs within 11 % (CI run of add29e1).
     - medium
     - Mended. The detector deck and the lock points' deck sense the proportional cell's current into vbp, and the model adds its charge beyond DC current times width to vbp's excess at each pulse pair. No factor is fitted to the whole loop.
     - The proportional charge printed beside the integral one; the model rows.
   * - 69
     - The near-lock charge is measured in band 0 at the window's middle and scaled by DC current into the band that each ratio takes (ratio 12 runs in band 1 at tt, band 2 at ss and band 3 at ss, 1.14 V, -40 C), though switch charge and node slewing do not scale with it. The table is dense only within 20 ps of zero, while the loop settles at -7 to -95 ps.
     - medium
     - Mended. One transient at each lock point steps fb over nine lags from -100 to +20 ps, two reference cycles each, and the model takes both pumps' charge from the table of the band where it runs. The open list's reason is corrected.
     - The model rows; the open list read against the code.
   * - 70
     - Both pumps take the same up and dn, so removing the detector's width gain of 1.44 to 1.91 also weakens the proportional path while the integral path is restored by current. From the landed runs at ratio 12 the damping would fall to 0.46 to 0.61 at tt, 0.41 to 0.55 at ss and 0.52 to 0.69 at ff, with ss at 1.37 to 1.47 MHz (estimate).
     - high
     - Mended. The proportional cell holds its park nodes at vbp, drives its pass gates through its own inverters and carries 54 units weighted by band, so its charge per ps of lag is 0.94 to 1.16 of its DC current (detector bench by hand at e4428a9). The loop draws 4.95 mW at tt (loop bench by hand at ec44267).
     - The loop bench's damping, bandwidth and lock rows at tt, ss and ff.
   * - 71
     - At ratio 12 the bandwidth's spread is carried mostly by the proportional gain, and at the slow corners the weak integral gain holds the damping up. With a gain near one and three times today's integral current the damping would fall to 0.39 to 0.54 at ss and 0.24 to 0.29 at ss, 1.14 V, -40 C (estimate).
     - high
     - Mended. The integral unit carries twice the current of the earlier unit, set on whole runs at tt, ss and ff and at ss, 1.14 V, -40 C (loop bench and ``make whole`` by hand at 5e44aaa and ec44267), where the loop settles at 1.91 and 1.95 MHz with damping 0.993 and 0.787 at ratio 12. The cold crossing's lever is the proportional cell's weight in bands 2 and 3. The model's cold start at ss takes 10.34 us (model bench by hand at e4428a9); at the cold crossing it has not been run on this design.
     - Loop rows at ss; ``make whole`` and the model's cold start at ss, 1.14 V, -40 C.
   * - 72
     - A near-lock table of 13 to 25 lags at about half a CPU-minute a lag, in two or three lock bands, in the loop, model and budget benches at three corners, would add 156 to 450 CPU-minutes to CI's 278.
     - medium
     - Mended. Each lock point costs one near-lock transient (77 to 85 CPU-seconds) and one kick run of two 160 ns transients (62 to 109 CPU-seconds), in the points that the bench's ratios take, and the loop bench measures them beside its whole-loop runs. The CI run of 2a117ad took 54.6 minutes and 376.3 CPU-minutes with every row, corner, ratio and sample of the run before. The CI run of 1c6bf5b took 406.9 CPU-minutes; with each lock point measured once a corner and read by the other benches (commit 4bc3b94), the CI run of 5149294 took 54.2 minutes and 383.2 CPU-minutes.
     - The README's CPU table from the CI run.
   * - 73
     - At ff, 1.26 V, -40 C with slow passives the ring's tuning run in band 0 at vs_min stops at 2.5 ns on xvco.lb1_3, a band-1 load node that its switch leaves floating, so the block fits stop and the crossing has no whole-loop figure.
     - medium
     - Mended. The tuning deck takes the loop deck's 1 Tohm shunt, and the whole loop there locks at ratios 12, 10 and 8 at 2.05 to 2.14 MHz with damping 1.15 to 1.20 (``make whole`` by hand at 349593b and b8cf100, Design failures, Whole loop at the crossings (open)).
     - ``make whole`` at ff, 1.26 V, -40 C with slow passives.
   * - 74
     - The failure notes, this review and the datasheet had grown into logs, and the datasheet's prose stated an earlier design (C1 of 120 pF, eight proportional units, a detector table from the CI run of f8408ce).
     - medium
     - Mended. Each failure note says in a few lines what failed, why, what mended it and which run shows it, with the history left to git (about a quarter of the former size). The datasheet's prose states the present design from the netlists, and every figure names its run.
     - Reading the documents against the netlists and the CI run that they name.
   * - 75
     - fb's load was unstated, and the loss of lock past the window's top came from the model on an earlier design.
     - low
     - Mended. fb's load, pfdcp's reading conditions and the loop's uncharacterised behaviour there are stated.
     - Reading the documents.
