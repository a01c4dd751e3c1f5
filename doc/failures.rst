Design failures
===============

Each note says what failed, why, what mended it or that it is still open, and which run shows it. Open notes come first. In the runs, "extracted vco" means the vco simulated from its layout's extraction with the other blocks as schematics, "schematic" means every block as a schematic, and "model" the behavioural loop fitted to the block benches. "By hand" means a bench run outside CI, through ``signoff sim`` or on the bench's own deck, at the commit named. The history behind each note is in git.

Open
----

Integral gain near lock (open)
   The integral unit's charge per ps of lag with fb 20 ps either side of ref, over its DC current in band 0 at mid-window, must lie between 0.5 and 2 at every corner and at both temperature ends, and the detector's pulses must reach 90 % of the supply. The present detector gives 3.75, 1.39 and 3.05 at tt, ss and ff, 0.365 (ss, 1.14 V, -40 C) to 6.14 (ff, 125 C) at the ends, and pulses of 89.5, 71.2 and 97.0 % (detector bench, CI run of add29e1, extracted vco).

   The last inverters (1.2/0.6 um) drive about 28 fF of switch gates and a skewed stage shortens the pulse, so near lock the pulses stay below the supply and the charge follows their height. The reset NAND loads the edge nodes, so the reset comes sooner after a lone lagging edge than after two edges together, and the width difference grows faster than the lag. At ss, 1.14 V, -40 C the unit runs 0.4 uA and its sink node slews for about 1 ns, longer than the pulse.

   Attempts 1 to 4 ran on the detector's deck by hand (extracted vco, the design of commit 2219b28 with only the detector changed, and for attempt 4 that of f76079b with the pump unit changed too). Attempts 5 to 7 ran through ``signoff sim`` by hand. None is landed.

   #. Last inverters three times as wide. 3.33 at tt and -0.80 at ss, 1.14 V, -40 C, because the lagging pulse is still a runt.
   #. The same drivers with 60 squares of reset. 1.33, 1.44 and 1.21 at tt, ss and ff and 0.30 at ss, 1.14 V, -40 C (0.88 there with 100 squares). pfdcp's 30 mismatch samples at tt spread to -314.5 and +261.1 ps against 150 ps.
   #. Resets of 36 and 44 squares. 1.66 and 1.45 at tt, but -0.07 and 0.12 at ss, 1.14 V, -40 C, and pfdcp's 30 samples at tt spread to -218.6 ps.
   #. The sink parked on a symmetric load gated by the output, with attempt 2's drivers and 100 squares. 1.22 at tt and -0.42 at ss, 1.14 V, -40 C, where the 4 um long load sat 133 mV above vctrl, since it does not track the ring's 0.26 um load in weak inversion.
   #. Drivers tapered to 3.6/1.8 um for the switches' load, no skewed stage and a 12-square reset (commit 5fa14a7). The pulses reach 98.2 to 102.2 % at every corner and end, the gain is 2.39, 3.58 and 1.91 at tt, ss and ff, and pfdcp's 30 samples at tt read -139.8 to -9.9 ps. The width difference grows 1.44 to 1.91 times as fast as the lag. In the loop bench (commit cdeb21b) the loop lost lock at ff and the damping at ss fell to 0.698.
   #. An AOI reset gate on up_slow and dn_slow that does not depend on which edge came first (working tree at 8460b5f, not committed). The width slope fell to 1.33 to 1.61 and the gain at tt to 2.29, but the in-phase pulse at ss grew from 215 to 234 ps.
   #. An integral unit whose dn current copies its parked sink through two park nodes held at the output by PMOS-pair amplifiers (commit c589604). With attempt 2's detector it gave 1.157 to 1.295 at all six ends, but pfdcp's 10 samples at tt spread to -165.6 and +229.7 ps and park_up settled 19 mV off at ss, 1.14 V, -40 C. With attempt 5's detector (commit 480074c) it gave 1.82 at tt, pfdcp's 10 samples at tt -93.9 to +25.4 ps and damping 0.756 at ss, but at ff the loop still drifted 2 to 3 ps a cycle at the end of its run.

   The mend is the detector and pump rework of findings 64, 65, 70 and 71 of the design review: full-swing pulses whose width difference follows the lag one for one, a unit with held park nodes, and the proportional cell resized in the same change.

Damping over the bands (open)
   At ratio 12 the whole loop settled with damping 1.02, 0.769 and 1.32 at tt, ss and ff in bands 1, 2 and 0 (CI run of 845bdca, extracted vco), against an aim of 0.75 to 1.0. vbp's share of the ring's gain is about 1.04 in band 0, 0.89 in band 1 and 0.73 in band 2 (``make kick`` by hand at 6cae495), while the pumps' band segments follow the stage's.

   #. The proportional pump weighted by the inverse of that share (commit 59442df, loop bench by hand). Damping at ss rose to 0.889, but the ratio-12 tails at tt and ff still moved 102.7 and 203.6 ppm at the end of the run, so lock_tt failed. Reverted in a8d86da.
   #. The integral unit's base made three tail units and its band1 segment three, so that bands 0 to 3 carry 3, 4, 6 and 7 units against the stage's share of 2, 3, 6 and 7 (landed in add29e1). A first variant that grew the dummy branch with the base put pfdcp at -155.7 ps at tt and was dropped. The whole loop at ratio 12 now settles at 2.03, 1.71 and 2.21 MHz with damping 0.874, 0.789 and 0.998 and locks at every corner, and at ratio 8 at 2.22, 2.70 and 2.65 MHz with damping 1.15, 1.01 and 0.96 (CI run of add29e1). Cut at 1.5 us the ratio-12 records meet the lock rule (30.1, 80.9 and 35.1 ppm, loop bench by hand on a work tree of ed9759b with this unit), but ss keeps little margin, so the run stays at 2 us. The integral gain near lock at tt rose from 3.28 to 3.75.

   What stays open is ss at the bottom of the aim with 1.71 MHz, and the crossings' spread from 1.2 to 4.9 MHz (Whole loop at the crossings (open)). Both wait for the near-lock path.

Whole loop at the crossings (open)
   The loop bench at ratios 12 and 8, and again at ratio 10 alone, ran at the four crossings on commit add29e1 (``signoff sim`` by hand through copies of ``signoff/crossings/culsbpll.toml``, extracted vco). Ratios 12 and 10 run 2 us and ratio 8 1.5 us.

   .. list-table:: Whole loop at the crossings, commit add29e1
      :header-rows: 1

      * - Crossing
        - Ratio 12: band, MHz, damping, locked
        - Ratio 10
        - Ratio 8
        - Model off in bandwidth, 12 / 10 / 8 (%)
      * - ss, 1.14 V, -40 C
        - 3, 1.49, 0.678, 1
        - 2, 1.37, 0.763, 1
        - 2, 1.21, 0.876, 0
        - 11.0 / 13.9 / 13.1
      * - ff, 1.14 V, 125 C
        - 0, 3.85, 0.951, 1
        - 0, 4.39, 0.914, 1
        - 0, 4.93, 0.905, 1
        - 29.7 / 33.4 / 36.0
      * - ss, 1.14 V, 125 C, fast passives
        - 2, 1.71, 0.746, 1
        - 1, 2.01, 0.909, 1
        - 0, 2.46, 1.05, 1
        - 23.2 / 2.5 / 19.7

   At ss, 1.14 V, -40 C ratio 12 sits just under the bandwidth and damping rows and ratio 8 does not lock in 1.5 us (1461 ppm). At ff, 1.14 V, 125 C every ratio is over 3.5 MHz. The loop's gain follows the band and temperature far more than the ratio, mostly through the integral unit's charge near lock (0.365 at ss, -40 C against 6.14 at ff, 125 C), so these wait for the near-lock path.

   At ff, 1.26 V, -40 C with slow passives the block fits stopped before any loop ran. The ring's tuning run in band 0 at vs_min ended at 2.5 ns with a time step too small on xvco.lb1_3, a band-1 load node that its switch leaves floating in band 0. The tuning deck now carries the loop deck's 1 Tohm shunt (commit 349593b), and the fits run through there (fit error 0.50 %). ``make whole CORNER=ff_slow_passives WHOLE=signoff/crossings/whole.toml`` then locks at every ratio (ratio 12 at 349593b, ratios 10 and 8 at b8cf100, by hand, extracted vco):

   .. list-table:: Whole loop at ff, 1.26 V, -40 C with slow passives
      :header-rows: 1

      * - Ratio
        - Band, locked, tail (ppm)
        - Bandwidth (MHz), damping
        - Model off in bandwidth, damping (%)
        - Static error, fit and last 16 cycles (ps)
        - Spur (dBc), power (mW)
      * - 12
        - 0, 1, 22.1
        - 2.05, 1.15
        - 14.0, 15.0
        - 6.3, -14.6
        - -52.2, 4.98
      * - 10
        - 0, 1, 20.9
        - 2.07, 1.20
        - 10.1, 8.3
        - 5.5, -16.8
        - -56.5, 4.18
      * - 8
        - 0, 1, 15.1
        - 2.14, 1.20
        - 0.8, 3.4
        - -5.2, -13.0
        - -59.7, 3.41

   The model in those runs is the one before the lock points. The damping of 1.15 to 1.20 lies above the aim of 0.75 to 1.0, as at the other corners in band 0.

Crossings of the ranges (open)
   ``make crossings`` runs each block's shortest bench at four crossings of the ranges (Crossings). On the present design the range, search, preset and start-up rows hold at all four. At ss, 1.14 V, -40 C the pump error is 28.95 % against 20 %, pfdcp finds no zero of charge in band 3 at vs_min, the ring's supply sensitivity in band 0 at vs_min is 4.74 %/%, and the model's settling and cold start miss, all from the integral unit's few hundred nanoamperes in deep subthreshold (pfdcp, search and model on the benches of 277b31e, the loop of 7d1f8b2, extracted vco, by hand). At ss, 1.14 V, -40 C with fast passives the ring bench stops on vbp, and C2 added to the bench did not help (cause not found).

Bias generator and ring
-----------------------

Opamp with both input pairs
   The first opamp had NMOS and PMOS pairs in parallel and gave 0.75 %/% of supply sensitivity at tt, because the NMOS half's offset moved about 1.2 mV per 1 % of supply. A PMOS-only input cut that to 0.02 to 0.05 mV (schematic, by hand, commit not recorded).

Window top at 0.70 V
   At ss, 1.14 V, 125 C band 3 moved 0.274 %/% with the supply, because the tails leave saturation during transitions. The top was lowered to 0.65 V, which gave 0.174 %/% (schematic, by hand, commit not recorded). It is now 0.57 of the supply (Preset level at ss and ff).

Range at the temperature ends
   On the first drawn ring (bands of 3, 4.5, 6 and 7.5 units, window 0.50 to 0.65 V) band 3 at ss, 1.14 V, -40 C topped at 632.9 MHz against the 693.75 MHz that the search needs at ratio 12, and band 0 at ff, 1.14 V, 125 C bottomed at 510.9 MHz (ring bench by hand at 6cc0495, extracted vco). vs_min went to 0.45 V (6cc0495) and the band1 segment to six units in every stage, replica and pump unit, so the bands carry 3, 4.5, 9 and 10.5 units. The CI run of add29e1 gives 719.7 MHz for band 3 at ss, -40 C and 350.6 MHz for band 0 at ff, 125 C (extracted vco).

Supply sensitivity read during the bias recovery
   The ring bench read 0.345 %/% at ss, where runs held at each supply gave 0.184 %/%, because it waited only 1.9 ns after its 2 % supply step while the bias loop took about 4 ns to settle. It now waits at least 5 ns and read 0.208 %/% (``signoff run signoff/vco.toml`` at 9a4ec43, extracted vco).

Bias loop peaking in band 3
   With the six-unit band1 segment vbp's response to vctrl peaked 24 % near 100 MHz in band 3 at tt (the model bench's bias deck by hand at eea7b95, schematic). A second C2 plate cut it to 14.6 %, and the fit takes a small lead. With the present six plates the bias deck reads no peaking in any band (model bench's bias deck in the CI run of add29e1, extracted vco).

Random jitter over the limit
   The first budget estimated 31.7 to 34.7 ps at tt, ss, ff and two crossings, against 15 ps (budget bench by hand at e73b872 to 985b14f, extracted vco). The bias generator's noise on vbp carried 86 to 97 % of it, from an opamp near threshold on 11 uA and replicas of one stage half. A first quiet generator with eight-half replicas gave 11.93 to 12.51 ps but drew 5.66 mW at tt against the 5 mW stretch row (by hand at 40faf68). The landed one has six-half replicas in the stage's own fingers, a 128/1 um opamp pair at about 96 uA a side, one proportional cell of 42 units and six plates of C2 (commits 69cefca to 33c92bc). The CI run of add29e1 gives 12.13, 9.98 and 12.7 ps at tt, ss and ff and 4.70 mW at tt (extracted vco). The plan's 12 ps is missed at tt and ff and is left to the loop's resizing, since lighter starving of the ring would cost about 1 mW (analysis at c9138b8). At ss, 1.14 V, -40 C the budget bench stops because its halved ISF kicks give a Gamma 20.7 % away from the full ones (by hand at 126f73a).

Ring bench with the quiet bias generator
   With the six-half bias generator the ring bench stopped at ff on vbp with a time step too small, under trap and Gear alike (by hand at 711c4d1). Six C2 plates in the bench let it run, but then the band-1 chain at tt, -40 C found no frequency (CI run of c9138b8). With one plate every ring row runs and is met (by hand at d250397, extracted vco). Why six plates stall that chain was not looked into.

Layout of the vco
-----------------

Output tracks across the whole stage
   The first stage ran every output track across the whole slice, with outp beside outn, and outp carried 46.7 fF of wiring, 15.9 fF of it to outn (Magic extraction by hand, commit not recorded). The stage now draws its outp side left and its outn side right, which brought outp to 9.8 fF.

Drawn ring too slow for the band search at ss
   The drawn ring ran at 0.642 to 0.659 of its bare schematic and gave 660.8 MHz in band 3 at ss at the preset level, where the search needs 675.6 MHz (``layout/ratio.py`` by hand on the drawing of 491910e). Every stage and both replicas were made 1.5 times wider, so the wiring weighs less, and the ring gave 710.0 MHz there (``make ratio`` at 217eafc, extracted layout).

Supply sensitivity at ss on the drawn ring
   The widened ring reached 0.250 %/% at ss against 0.25, in band 3 at the window's top, because its tail switches dropped about 40 mV (ring bench by hand at 68fffa6, extracted vco). The switches were made twice as wide, and the same bench gave 0.220 %/% (by hand at 332a351).

Narrow, long device from the generator
   The kit's Magic generator put the gate contact row of startup_load (0.15/2 um) 0.145 um from its diffusion pads, under the 0.18 um of rule M1.b. The script draws that device with one contact on a poly tab at the gate's end.

Shared tracks of the bias block in the ring
   The script ran each shared net's track through every channel of that name, so the bias block's enable and band tracks joined the stages' local nets and netgen read the ring's ports as one net. Each channel now belongs to one row stack.

rppd in Magic's GDS
   Magic writes an rppd body without GatPoly, pSD and EXTBlock, so the kit's DRC failed its heads and its extraction found no resistor. ``layout/extblock.py`` adds those layers.

Sizes that netgen passed
   After the ring was widened the script still drew the old sizes, and netgen printed "Circuits match uniquely" over a list of property errors. ``make draw`` now fails on property errors, and signoff's LVS compares every size.

One cell name for two devices
   Magic's generator names a cell from a hash of its parameters, and the replicas' base and band1 tails drew the same name, so one replaced the other (4061 Magic DRC errors, at the commits of the six-half replicas). Every device now gets its own cell name. Wider fingers were dropped, since in weak inversion a 16 um finger carries 2.2 times the current per um of a 4 um one (operating points by hand).

Clock path and preset
---------------------

Weak cross-coupled pair in d2s
   A 0.3/0.45 um cross-coupled pair gave 40 to 45 % duty at V_s of 0.4 V. The pair is now 0.8 of the main inverters (schematic, by hand, commit not recorded).

d2s tail at minimum length
   It drew 0.5 mW at low swing. Twice the length cut this to 0.35 mW (schematic, by hand, commit not recorded).

NMOS-only preset switch
   It could not pass vctrl near vdd at power-up, so C1 never discharged. A pass gate mended it, with a 0.5/0.5 um PMOS that leaks 0.1 nA or less at 125 C (schematic, by hand, commit not recorded).

Preset level against the supply
   A resistor-fed diode moved the preset level by 18 mV over 1.14 to 1.26 V, because its current followed vdd. A Vgs/R sink brought this to 3 mV (schematic, by hand, commit not recorded), and the rppd divider has since replaced both (Preset level at ss and ff).

Preset level at ss and ff
   A preset level set by a PMOS threshold moved from -76.8 mV at ss, 1.14 V, -40 C to +143.6 mV at ff, 1.14 V, 125 C (startup bench at the crossings, commit a7ba446). The window's top is now 0.57 of the supply and vpreset a divider of twelve equal rppd units over an 8 um NMOS foot switch, with a pass gate of 288 um onto vctrl (commit 6cc0495). The CI run of add29e1 gives -3.45 to +1.40 mV over every corner and temperature end (extracted vco). With preset low the foot switch still leaks 20.5 nA at tt, 125 C (operating point of vpreset alone, by hand at e6460af), which stands in the open list.

Start-up at ss on the larger C1
   With C1 at 90 pF power-up took 1319.8 ns at ss against the 1280 ns bias wait (startup bench by hand at 6537cdf). A stronger preset source mended it then, and the divider replaced it. The CI run of add29e1 gives 1182 ns at worst (ss, -40 C, extracted vco).

Start-up bench too short at ss, 1.14 V, -40 C
   The ring there gave its tenth edge at 528 ns into a 500 ns run, so the bench printed nothing (crossings at 025ce04). The bench now runs again for 1.3 us only when ten cycles have not come in 500 ns, so a slow start reads as a miss.

Preset bench on the larger C1
   The model's preset block bench stopped 120 ns after the ring's first edge and needed five edges, and with C1 at 90 pF the ring at ss gave four. It now runs 250 ns past the first edge.

Preset block bench stopped at tt and ff
   The preset deck stopped with a time step too small on en's bare drive node, which rang under trap (loop bench by hand at eea7b95 and d8a6ee5, later budget bench at 40faf68). The deck now runs under Gear, with 20 fF on en's and preset's drive nodes and the step held to 100 ps, and waits for a falling edge as well as a rising one.

Detector and pump
-----------------

NOR detector with an armed reset
   The first detector was a NOR latch with a resistor-timed reset, tuned at the corners it was run at, not the tri-state NAND detector of the specification. It was replaced by the nine-NAND detector.

Nine-NAND detector, first cut
   An rppd pull-up into cap_cmim in the reset path gave in-phase pulses of 403, 557 and 295 ps at tt, ss and ff (schematic, by hand), a spread of 1.89. The capacitor is now an inverted PMOS gate, so the delay spreads as rppd alone, and the rppd is 25 squares.

fb from a kit buffer in pfdcp
   pfdcp read -39 ps at tt where the loop settled at -75 ps, because the loop's fb comes from the divider's flop with a slower edge. pfdcp now drives fb from a kit flip-flop of the divider's output type with the divider's load.

Two equal pump sources
   Separate up and dn copies of the tail mismatched by 31 % sigma in band 0 at vs_min. The dn current now mirrors the sink itself, which gives 1.5 % (schematic, by hand). The CI run of add29e1 gives pump_matching of 1.95 to 2.49 % (extracted vco).

Band1 share of the dummy branch
   Doubling the dummy branch's band1 share with the pump's band1 segment held the dummy node 55 mV under vctrl in band 3 at vs_min, and pfdcp read -310.2 ps at tt (by hand, pump of c91434f, extracted vco). The share stays at two units.

Shared node name in the pump unit
   One node name was used by an NMOS band segment and a PMOS diode segment, so dn stopped scaling with the band. The nodes were renamed.

Charge measured with meas integ
   A windowed ``meas ... integ`` was off by 0.15 fC a cycle at 0.5 ns steps. pfdcp reads the cumulative ``integ()`` vector at the cycle boundaries.

Lost mismatch sample
   The bracket search lost a zero that lay on a window edge. The windows now step 120 ps and the pair across each boundary is checked.

Detection bench stopped at ff, 1.26 V, -40 C
   pfdfd at that crossing stopped on a time step too small (run at 613401b). fb was a bare buffer output that rang under trap from step to step, and the bench also set vctrl at 0.584 of vdd instead of the window's middle. The bench now carries the top level's wire loads (10 fF on fb, 20 fF on vbn) and sets the middle swing. The CI run of add29e1 gives 0.487 to 0.490 at tt, ss and ff (extracted vco).

Pump bench without an operating point at ss, 1.14 V, -40 C
   pfdcp's DC sweep found no operating point there (crossings at 025ce04). A higher iteration limit finds it, and the figures at tt, ss and ff do not move (by hand at 7d1f8b2).

Search bench at ss, 1.14 V, -40 C
   The search bench's 12 ns probe of band 0 held too few cycles there, and the later bands took steps too long for band 2 (crossings at 025ce04). The probe lasts 30 ns and fails plainly, and each band's step is the band below's period over 120 (by hand on the benches of 7d1f8b2).

Static phase error with mismatch
   On the nine-NAND detector the 30 samples at tt would have spread near -400 ps, mostly from the dummy sink M24, whose 10 % moved the error by -55 ps (schematic, by hand). M24 and its band shares now carry about four times the sink's current at 1.04 um and the dummy diode is 16 um wide, which gave -83.8 ps at tt. The CI run of add29e1 gives -122.6 ps at tt and -92.1 ps at ss (extracted vco).

Static phase error's mismatch by device group
   The 30 samples' spread was not known by device, and the review estimated that the dummy sink M24 led it. ``make mismatch_shares`` moves each device group's threshold, through a source in series with the gate, by one sigma for its area (3.9 mV um for lv NMOS and 2.2 mV um for lv PMOS, from the kit's mismatch library) at pfdcp's two bounding points, and prints each group's shift of the static error and their root-sum-square. Steep groups are run at three sigma and the shift divided by three, and two static devices give the numerical floor. Only the threshold is moved, not mobility or size.

   .. list-table:: Shift of the static phase error for one sigma (ps), schematic with the extracted vco; tt at 019b8a3 and 0a5c7b4 (60 squares), ss at ebde231
      :header-rows: 1

      * - Group
        - tt, b0_hi / b3_lo
        - tt, 60 squares
        - ss, b0_hi / b3_lo
        - ss, 60 squares
      * - Sink and band segments (M1, M2, M4)
        - 1.9 / 2.5
        - 8.9 / 16.5
        - 1.6 / 0.1
        - 11.1 / 24.5
      * - Mirror diode (M6, M7, M9)
        - 0.1 / 0.4
        - 0.8 / 0.7
        - 0.1 / 0.1
        - 0.5 / 1.4
      * - dn source (M11, M12, M14)
        - 0.1 / 0.4
        - 1.2 / 1.9
        - 0.2 / 0.1
        - 1.3 / 0.9
      * - Dummy sink (M24, M25, M27)
        - 1.2 / 6.8
        - 8.2 / 15.5
        - 0.8 / 1.0
        - 7.0 / 12.9
      * - Dummy diode (M29, M30, M32)
        - 0.1 / 0.9
        - 0.5 / 1.1
        - 0.0 / 0.2
        - 0.6 / 0.1
      * - Switches (M16 to M23)
        - 2.7 / 2.9
        - 19.6 / 3.9
        - 2.2 / 1.6
        - 22.7 / 9.5
      * - Detector up output chain (M64 to M75)
        - 3.6 / 9.8
        - 3.4 / 10.4
        - 4.3 / 6.8
        - not run
      * - Detector dn output chain (M76 to M87)
        - 3.4 / 3.2
        - 6.9 / 5.2
        - 5.4 / 6.1
        - not run
      * - Detector reset path (M41 to M63)
        - 0.3 / 1.3
        - 3.5 / 1.6
        - 1.6 / 0.9
        - not run
      * - Detector up input and flop (M1, M2, M5 to M22)
        - 5.9 / 5.8
        - not run
        - 7.8 / 7.5
        - not run
      * - Detector dn input and flop (M3, M4, M23 to M40)
        - 5.5 / 5.5
        - not run
        - 10.1 / 7.9
        - not run
      * - Nominal error
        - -39.4 / -63.0
        - 96.0 / -9.1
        - -42.1 / -38.6
        - 65.3 / 33.7
      * - Root-sum-square of the groups run
        - 10.1 / 15.3
        - 24.6 / 25.9
        - 14.9 / 14.4
        - 26.3 / 29.3
      * - 30-sample sigma (CI run of e564336)
        - 10.9 / 20.2
        - not run
        - 14.8 / 17.1
        - not run
      * - Numerical floor
        - 0.01 / 0.34
        - 0.04 / 0.02
        - 2.83 / 1.40
        - 0.78 / 2.91

   With today's reset no group leads: the detector's chains and input stages come first (the narrow NMOS of the upb path, XM75 and XM69, give most of the 9.8 ps), then the dummy sink at b3_lo. The sum explains 86 to 100 % of the samples' variance at b0_hi and 57 and 70 % at b3_lo. With 60 squares the integral unit takes over (its sink, the dummy sink and the dn switch M20), and the up against dn current pair stays under 2 ps everywhere. At ss three sigma on some up-side latch and reset devices turns the up pulse into a runt (-151 ps), while one sigma moves it under 0.1 ps, so those are kept at one sigma. The 60-square columns miss the detector's inputs and flops, and at ss every detector group, and their sum of 25 to 29 ps does not explain the 96 ps sigma of the earlier 60-square trial (commit not recorded). So a resize of the dummy sink alone would not narrow today's spread; the detector's output chains and inputs must be matched with it.

Static phase error at each ratio's lock point
   The whole loop settles at ratio 8 in band 0 but pfdcp judged two bounding points only. pfdcp's nominal run now finds each ratio's lock band and swing on the corner's own ring and reads the error there, and prints lock_share, which must stay at or under 1 so that the mismatch samples run where the nominal error is largest (0.48, 0.81 and 0.48 in the CI run of add29e1, extracted vco). Since fb slips 40 ps a cycle, the measure read up to 12.7 ps apart at ss with the offsets placed elsewhere (held-offset decks and a second search by hand, commit 0109ac4). Held offsets would remove that and are not built.

Loop bench
----------

Netlists built against another kit
   The machine sets PDK to another kit, so xschem wrote placeholders for every device. The Makefile fixes PDK to ihp-sg13g2.

Kit driver missing from the loop deck
   signoff hands a command bench only the cells that the blocks use, so sg13g2_buf_1 was undefined. The loop bench copies any kit cell its own deck uses.

Lock check started off lock at ss
   The two-run fallback's lock check at ss began 1863 ppm off lock, because the swing from the fitted curve left the transistor ring fast, and its correction read as the wrong sign (loop bench by hand at eea7b95). It trimmed the swing once by the fitted gain from then on (3c5f72c), and went with the fallback (Two-run fallback retired).

Loop run time
   The first transistor loop ran 70 ns in 150 s of CPU. Dropping a tight reltol gave a factor of 1.4, and the unmerged extraction of the drawn vco (988 devices) still took 44 to 47 minutes for 1.5 us (CI run of a38c8b4). Merging the extraction's parallel fingers (``make pex``) and one proportional cell brought the whole loop to 15 to 19 minutes a corner (Two-run fallback retired). The CI run of add29e1 took 963 to 1106 s for the 2 us run at ratio 12.

Loop bandwidth at tt and ff
   The first loop (C1 23 pF, eight proportional units) settled at 3.94 MHz at tt and 4.61 MHz at ff, over 3.5 MHz, because the near-threshold ring's gain and stage capacitance were not those the plan assumed (schematic, by hand, commit not recorded). Fewer proportional units and a larger C1 mended it.

Model's loop gain over the bands
   The model read the whole loop's bandwidth 25.0, 30.6 and 14.0 % low at ratio 8 (band 0 at tt, ss and ff) and 17 % high at ratio 12 at ss (band 2), on the fits and whole-loop records of the CI run of add29e1. It gave vbp's excess the ring's whole gain, gave the proportional cell only its DC current times the pulse widths, and took the integral unit's charge near lock from band 0 at the window's middle, scaled into other bands by DC current.

   The fits now measure each ratio's lock point: vbp's share of the ring's gain and vbp's transimpedance from a charge kick on vbp with the ring running, and both pumps' charge at nine lags from -100 to +20 ps in that band and swing. In the CI run of 2a117ad (extracted vco) vbp's share runs 0.73 (band 2, ss) to 1.15 (band 0, ss), the kicked transimpedance lies 1 to 15 % above the bias bench's fit, which holds the ring still, and the proportional cell carries 2.0 to 2.7 times its DC charge per ps of lag near lock. The model now comes within 2.6, 3.6 and 4.4 % of the whole loop's bandwidth at ratio 12 at tt, ss and ff and within 5.4, 6.9 and 10.1 % at ratio 8, and within 1.7 to 5.4 % of its damping, so model_bandwidth_n8 is met. The stretch aim of 10 % is met at ratio 12 and missed at ratio 8 at ff by 0.07 %.

   A first cut of the share read a 13.5 fC kick against the band's slope. Its kicked and unkicked runs take their own time steps and drift apart by about 0.001 cycle in 100 ns, so two runs whose start differed by 1 uV read 0.92 and 1.05 in band 1 at tt (the CI run of e564336 took the first). The kick is now 54 fC and is read against the band's curve at the measured excess, and the same pair reads 0.920 and 0.886 (by hand at commit 2a117ad).

Loop on the drawn ring
   The drawn ring has about two thirds of the schematic's gain, and the model's damping ran 14 to 24 % above the transistor loop's at tt and ff (by hand at c66d1b7, extracted vco), since it gives vbp's excess the ring's whole gain. The loop was resized, and the model is now judged against the whole loop, with damping within 9.3, 10.0 and 16.4 % at tt, ss and ff (CI run of add29e1). vbp's share and the proportional charge near lock are now measured at each lock point (Model's loop gain over the bands).

Loop bandwidth at ff in band 0
   With the six-unit band1 segment ff takes band 0 at ratio 12, where vbp's share of the gain is largest, and the fallback's settling run gave 3.97 MHz (loop bench by hand at 56a0b67). Seven proportional units and C1 of 120 pF brought it to 3.22 MHz (by hand at 7d1f8b2). On the present design (42-unit cell, C1 of 136 pF) the whole loop at ff gives 2.21 MHz (CI run of add29e1, extracted vco).

Loop bandwidth at ratio 8
   At ratio 8, in band 0, the fallback's settling run gave 4.52 and 4.61 MHz at tt and ss (loop bench by hand at dba3260). The whole loop on the present design gives 2.22, 2.70 and 2.65 MHz at tt, ss and ff (CI run of add29e1, extracted vco), inside the row. At ff, 1.14 V, 125 C it still reaches 4.93 MHz (Whole loop at the crossings (open)).

Model bandwidth at ratio 8 at ss
   The model gave 4.16 MHz at ss at ratio 8 (CI run of a38c8b4), because the detector's widths were read at half level (Late reset pulse at ss read as no pulse), and then 3.69 MHz with eight proportional units (by hand at 7dc94d0). The CI run of add29e1 gives 1.92, 2.30 and 2.20 MHz at tt, ss and ff (model).

Fallback against the whole transistor loop
   The fallback's settling run (a behavioural ring and divider fitted at the corner) read the whole loop's bandwidth 13 to 35 % high and its damping 8 to 31 % low at tt, ss and ff (whole loop by hand at 9fb62a3, fallback at dba3260, extracted vco). ``make kick`` showed that vbp's share at the pulses' time scale agrees with the fallback's within 4 % and the integral step with the band's fit within 2 % (by hand at 6cae495), so the ring's gain was not the cause. A running ring was first thought to add 0.3 fC a cycle to the integral unit near lock, but decks with fb from the divider's flop in both runs find 0.004 fC or less (by hand at 952f090, decks not kept). About 29 ps of the detector's static error comes from fb's 110 ps edge against ref's 26 ps. The fallback is retired (Two-run fallback retired).

Two-run fallback retired
   Once the whole loop took 15 to 19 minutes a corner, under the 30 past which the specification lets two runs stand in for it, the fallback still read the loop as locked at ff where the whole loop was not (clean clones of 7ab1bc9, extracted vco). The loop bench now makes the block fits once and runs the whole loop at ratios 12 and 8 side by side from the preset swing and the 45 degree step, with the model from the same steps. The settling fit's free final value is the static error, and the mean of the last 16 cycles is printed beside it. The loop deck uses KLU, which finds its operating point in a tenth of the CPU (by hand at e05d9a3, set in ed9759b).

Lock at ff within the run
   At ff the ratio-12 tail still moved 138 ppm at the end of 1.5 us (CI run of 845bdca). Cut at each end time, the 3 us record at ff meets the lock rule from 1.7 us on (by hand at 40adad4), so the ratio-12 run lasts 2 us, and the ratio-8 run stays at 1.5 us for CI's time. The CI run of add29e1 locks at tt, ss and ff (extracted vco).

Loop deck without an operating point at ss, 1.14 V, -40 C
   At ratio 10 at that crossing the loop deck found no operating point, with the trouble reported on ref_drive. A 1 Tohm shunt on every node (rshunt) lets it converge (placement runs by hand at 54c227e), and leaks a picoampere against the pumps' microamperes. The bench's error names the node that ngspice reports.

CI over its time
   With the whole loop at two ratios CI took 68.3 minutes and 417.8 CPU-minutes (CI run of 845bdca), against 60 and 400. The preset fit without the ring's start, pfdcp's search starting at -80 ps, the vco configuration's single ring chain, both configurations side by side, KLU on the loop deck and the swapped-switch fault on pfdfd brought the CI run of add29e1 to 46.9 minutes and 320.0 CPU-minutes.

Band of the transistor loop
   The loop bench first took its band from the window's fast end with a 5 % margin, band 0 at tt where the search takes band 1. The loop and model benches now take the band as the search does, from the same fits.

Model and logic
---------------

Model bench stopped under the swapped-pump fault
   Under the planted swap of the pump's switches the model's loop ran away and the bench raised before the cold start, so the fault read as a crash. A ratio that does not settle now prints ``settled_n<ratio> = 0`` and the cold start prints the run's whole length (40 us). The fault now aims at pfdfd's frequency_detection, so no circuit fault moves a row of the model (open, finding 63 of the design review). To save CPU the fault was then aimed at pfdfd's frequency_detection, which left no circuit fault on a row of the model. It is aimed at cold_start again (commit b8cf100), where the block fits run with the unit's current negative and the cold start prints its whole 40 us at tt, ss and ff (CI run of 2a117ad).

Late reset pulse at ss read as no pulse
   The model settled at 3.37 MHz at ss where the transistor loop gave 2.11 MHz (CI run of a38c8b4). At ss the late side's reset pulse is a runt below half level once the lag passes about 150 ps, and the detector bench recorded it as zero width. The widths are now each pulse's area over the supply, and the model at ss gave 2.24 MHz on that run's fits (rerun by hand).

Model against the transistor loop
   With an ideal detector the model's damping ran 26 to 44 % above the transistor loop's, and with the detector's measured widths still 22 to 35 % (the first CI runs of the model, whose commits these notes did not record). The integral unit delivers more charge per pulse pair than its DC current times the widths, about 140 ps of unit current with fb 2.5 ns late at tt. The detector bench now measures that charge and the model adds it to C1 at each pulse pair (commits 1a34f62 and a592179). Against the whole loop the CI run of add29e1 gives 10.7, 17.4 and 14.9 % in bandwidth and 9.3, 10.0 and 16.4 % in damping at tt, ss and ff. The same charge added at vbp ran the bandwidth 36 % high at tt and was dropped.
