Design failures
===============

Each note says what failed, why, what mended it or that it is still open, and which run shows it. Open notes come first. In the runs, "extracted vco" means the vco simulated from its layout's extraction with the other blocks as schematics, "schematic" means every block as a schematic, and "model" the behavioural loop fitted to the block benches. "By hand" means a bench run outside CI, through ``signoff sim`` or on the bench's own deck, at the commit named. The history behind each note is in git.

Open
----

Ratio 8 tail within its run (open)
   At ratio 8 the whole loop settles at 1.86, 1.70 and 2.14 MHz with damping 0.977, 1.21 and 0.986 at tt, ss and ff (CI run of 9fee054, extracted vco), but at tt and ss its last 16 cycles still move 222 and 256 ppm at the end of the 1.5 us run, against 100 ppm for lock (175 and 236 ppm in the loop bench by hand at ec44267, the same circuits but for the unit's keeper). No row reads lock at ratio 8. Ratio 8 takes band 0 at every corner, where vbp carries more of the ring's gain (share 1.03 to 1.15, transimpedance 200 to 260 ohm against 127 to 151 ohm in ratio 12's bands), so its damping sits above ratio 12's. Gain switched by the divider's ratio select lines would bring it down and is not built. In the 2 us runs at the four crossings ratio 8 moves at most 34.8 ppm at the end (ff, 1.14 V, 125 C; Whole loop at the crossings), so at 1.5 us the loop is still in its slow settling term rather than unlocked.

Preset switch leakage (open, three attempts)
   The plan asks vpreset for no current with preset low. The 8 um foot switch, whose 90 ohm the divider's ratio counts, leaks 20.5 nA at tt, 125 C and 82.9 nA at ff, 1.26 V, 125 C (operating point of vpreset alone with vctrl at 0.6 V, by hand at 9fee054). Attempt 1: two 16 um switches in series, the same 90 ohm, gave 10.0 and 40.4 nA and moved the preset level by under 0.02 mV (startup bench at tt and both temperature ends by hand), but with them the model bench's preset deck stopped at ff with a time step too small on en's drive node (CI run of 43cace0; the same deck with the 8 um foot ran through), so the foot went back to 8 um. 50 fF in place of 20 fF on the deck's en and preset drive nodes ran through at ff by hand, and has not been run at the other corners. Attempt 2: a longer foot of the same resistance leaks more in this kit, 186 nA at 16/0.26 um and 403 nA at 24/0.39 um at tt, 125 C (divider and foot alone, by hand). Attempt 3: a 24 um PMOS head switch above the divider, with the 8 um foot, leaves 18.7 nA, since the off head leaks as much as the foot (divider and switches alone, by hand). Any sg13_lv switch of about 90 ohm leaks some nanoamperes at 125 C; the 20.5 nA at tt is 1/14000 of the 280 uA that the switch cuts.

Crossings of the ranges (open)
   ``make crossings`` at 7388232 (Crossings) holds the range, search, preset, start-up, detector, frequency detection and matching rows at all four crossings, and the model's cold start now settles in 9.70 to 10.98 us. Three figures at ss, 1.14 V, -40 C miss their rows where the loop does not run: the ring's supply sensitivity is 2.2 to 2.7 %/% at the window's bottom (13.9 to 38.1 MHz) against 0.04 to 0.20 %/% at its top; the pump error over the window is 22.24 % in band 0, while bands 2 and 3, which the loop takes there, stay at 17.6 %; and the bias loop's pole is 20.05 MHz against 25, 10.2 times the loop's 1.88 to 1.96 MHz there. Before the integral unit's park loops the pump error was 28.95 % and the model's cold start did not settle in 40 us there (benches of 277b31e). The ring bench's own row over the loop's operating stretch (400 to 693.75 MHz) at both temperature ends gives 0.198 %/% there and 0.126 to 0.198 %/% at every crossing and temperature end (ring bench by hand at 4ddc85b), so the window's figure at ss, 1.14 V, -40 C misses only where the loop does not run; the run with fast passives at -40 C still stops on vbp.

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
   A preset level set by a PMOS threshold moved from -76.8 mV at ss, 1.14 V, -40 C to +143.6 mV at ff, 1.14 V, 125 C (startup bench at the crossings, commit a7ba446). The window's top is now 0.57 of the supply and vpreset a divider of twelve equal rppd units over an 8 um NMOS foot switch, with a pass gate of 288 um onto vctrl (commit 6cc0495). The CI run of add29e1 gives -3.45 to +1.40 mV over every corner and temperature end (extracted vco). With preset low the foot switch still leaks 20.5 nA at tt, 125 C (operating point of vpreset alone, by hand at e6460af), which stands in the open list (Preset switch leakage).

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

Near-lock path
   Near lock the integral unit's charge per ps of lag grew 3.75, 1.39 and 3.05 times as fast as its DC current gives at tt, ss and ff, and 0.365 (ss, 1.14 V, -40 C) to 6.14 (ff, 125 C) at the temperature ends, and the pulses reached 89.5, 71.2 and 97.0 % of the supply (detector bench, CI run of 2a117ad, extracted vco). The whole loop's bandwidth then spread from 1.21 to 4.93 MHz over the corners, crossings and ratios. Three things caused it. The four-input reset NAND loaded the edge nodes that start the pulses and skewed stages stretched short pulses, so the width difference grew 1.44 to 1.91 times as fast as the lag. The integral unit's parked sink sat at a mirror diode's voltage and its dn side's park node was set open loop, so every switch edge moved charge that did not scale with the lag or the current. The proportional cell had the same topology and carried 2.4 to 3.1 times its DC charge per ps of lag.

   Attempts 1 to 4 ran on the detector's deck by hand (extracted vco, the design of commit 2219b28 with only the detector changed, and for attempt 4 that of f76079b with the pump unit changed too), the others through ``signoff sim`` by hand.

   #. Last inverters three times as wide. 3.33 at tt and -0.80 at ss, 1.14 V, -40 C, because the lagging pulse is still a runt.
   #. The same drivers with 60 squares of reset. 1.33, 1.44 and 1.21 at tt, ss and ff, but 0.30 at ss, 1.14 V, -40 C, and pfdcp's 30 samples at tt spread to -314.5 and +261.1 ps.
   #. Resets of 36 and 44 squares. 1.66 and 1.45 at tt, but -0.07 and 0.12 at ss, 1.14 V, -40 C.
   #. The sink parked on a symmetric load gated by the output. 1.22 at tt and -0.42 at ss, 1.14 V, -40 C, where the load sat 133 mV above vctrl.
   #. Drivers tapered for the switches' load, no skewed stage and a 12-square reset (commit 5fa14a7). Full swing everywhere and 2.39, 3.58 and 1.91, with the width slope still 1.44 to 1.91. The loop lost lock at ff (commit cdeb21b).
   #. An AOI reset gate on up_slow and dn_slow (working tree at 8460b5f). Slope 1.33 to 1.61, in-phase pulse at ss 234 ps.
   #. A unit whose dn current copies its parked sink through park nodes held by amplifiers (commits c589604 and 480074c). 1.16 to 1.30 at all six ends with attempt 2's detector, but the ff tail drifted 2 to 3 ps a cycle.
   #. A reset NAND2 on buffered outputs with 12, 4 and 3 squares (working trees). Slope 1.04 to 1.14, but an in-phase pulse of 230 to 338 ps and pfdcp at tt -279.7 to +265.1 ps.
   #. Pre-drivers ended directly by a buffered reset (working tree at 96bff5e). At 2 squares the pulse was a 59 % runt, at 12 and 18 squares the slope was 1.25 to 1.36 and 1.08 to 1.13.
   #. The landed detector with the earlier unit (commit 0dd75c3). Slope 1.06 to 1.15 and full swing at every corner and end, but pfdcp's 3 sigma read -200.7 to +82.6 ps at tt and -67.5 to +172.4 ps at ss, since the unit's own charge on the switched nodes grows with the pulse.
   #. Held park nodes on the proportional cell with the detector's signals on its 7 um pass gates (hand decks at tt). Worse, 1.66 against 1.48 of the width slope, since those gates have a dead zone of about 100 ps on each edge at mid-rail, in which the sink node falls 165 mV and does not recover within the pulse.

   Three changes together mend it (commit e4428a9). The detector decides its reset in a NAND2 of per-side NAND2s of the edge and latch nodes, so the edge nodes carry no reset gate, with 2 squares of rppd, a small MOS capacitor and an even 3/2 um inverter after it, and its output chains taper without a skewed stage. The integral unit holds park_up at out with an NMOS-pair amplifier that sets the gate of the dn source and of its replica, so the dn current copies the parked sink at the sink's own drain voltage, and a second amplifier holds park_dn at out. The proportional cell holds its park nodes at vbp in the same way and drives each of its 3.5 um pass gates through three inverters of its own, which also takes the switches' gate load off the detector. On that design the integral gain near lock is 1.19, 1.15 and 1.19 at tt, ss and ff and 1.09 to 1.20 at the six temperature ends, the width slope 1.04 to 1.12, the proportional gain 0.94 to 1.16, and the pulses reach 101.7 to 103.6 % of the supply (detector bench by hand at e4428a9, extracted vco, and the same in the CI run of 9fee054). The in-phase pulse is 183, 252 and 134 ps at tt, ss and ff. pfdcp's 30 samples read -103.3 to -9.5 ps at tt (3 sigma, by hand at e4428a9) and -101.0 to -10.3 ps at ss (by hand at a333a74, without the keeper).

Loop sizing on the linear near-lock path
   With the near-lock path one for one, the loop's gain near lock fell by three to four times at tt and ff, and the model on the fits of the CI run of 2a117ad, with the detector and unit made ideal, put ss at 1.22 MHz. The unit was doubled and the proportional cell grown to 54 units (loop bench by hand at 5e44aaa, extracted vco). Ratio 12 then settled at 2.08, 1.56 and 2.58 MHz with damping 0.906, 0.755 and 1.02, but ratio 8, in band 0, at damping 1.28, 1.82 and 1.30, and the cold crossing at 0.580. So the proportional cell is weighted by band: 0.8, 1, 4/3 and 4/3 of the stage's share in bands 0 to 3 (commit ec44267). Ratio 12 now settles at 2.07, 1.91 and 2.26 MHz with damping 0.857, 0.993 and 0.805 at tt, ss and ff, and ratio 8 at 1.86, 1.71 and 2.14 MHz with damping 0.985, 1.22 and 0.986 (loop bench by hand at ec44267, extracted vco). The CI run of 9fee054 gives 2.06, 1.90 and 2.25 MHz with damping 0.862, 0.991 and 0.798 at ratio 12, meets every row, and draws 4.95 mW at tt. The band weighting was tried before on the nonlinear path (commit 59442df) and reverted, because the tails at tt and ff did not lock.

Up against dn with 0.3 um switches
   With the unit doubled, its 0.3 um switches put up and dn 4.83 % apart at band 3's window end at tt (pfdcp by hand at 5e44aaa), since the dn source's drain sits a switch drop above its replica's. The switches are 0.6 um, which gives 1.33 % at tt and 1.49 % at ss (by hand at e4428a9 and a333a74).

Operating point of pfdcp's probe unit
   pfdcp's probe unit holds up on, so no current reaches park_up and the hold loop turns the replica off. In 3 to 5 of 30 mismatch samples at tt the operating point then failed (by hand at a333a74), though 1 Tohm on every node and more gmin steps were tried. A long NMOS keeper (0.15/10 um, about a megohm) now ties park_up to out. Parked, it carries only the hold loop's offset of 1 to 2 mV. All 30 samples run (by hand at e4428a9).

Detector deck at ss, 1.14 V, -40 C
   With the new cells the detector deck's operating point stopped on band0 at ss, 1.14 V, -40 C (by hand at 71d93c1). Every transient deck of the block fits now carries the 1 Tohm shunt that the loop deck has.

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

Whole loop at the crossings
   On the design of add29e1 the whole loop at ss, 1.14 V, -40 C settled at 1.49 MHz with damping 0.678 at ratio 12 and did not lock at ratio 8, and at ff, 1.14 V, 125 C it settled at 3.85 MHz at ratio 12 and 4.93 MHz at ratio 8. With the linear near-lock path and the band-weighted proportional cell all twelve runs at the four crossings and ratios 8, 10 and 12 lock inside 1.78 to 2.52 MHz with damping 0.783 to 1.559, and the model comes within 3.9 % of the bandwidth and 19.3 % of the damping (``make whole`` by hand at d82bc68, 2 us each, extracted vco; Crossings). At ff, 1.14 V, 125 C band 0 carries every ratio and the damping, 1.25 to 1.56, lies above the aim of 0.75 to 1.0, because vbp's transimpedance there is about 212 ohm against 85 ohm at ss, 1.14 V, -40 C.

Decks at the crossings
   At ss, 1.14 V, -40 C the pfdfd deck lost its operating point (``make crossings`` at 7388232). It now puts a 1 Tohm shunt on every node, as the loop and pfdcp decks do, and gives frequency detection 0.470 there and 0.485 at tt (by hand at b3c9b65). At ss, 1.14 V, -40 C with fast passives the ring bench stops at -40 C with a time step too small on vbp (since 025ce04; one plate of C2 on vbp did not help). The same shunt let it run through there with its other figures unchanged (by hand at 7edc521), but stopped it on vbp at ff and at ff, -40 C in CI (CI run of 43cace0), so the ring bench runs without it and its temperature rows at that crossing have no figure (open, Crossings of the ranges). Gear in place of trap stopped there as well (by hand).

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
   At ratio 8, in band 0, the fallback's settling run gave 4.52 and 4.61 MHz at tt and ss (loop bench by hand at dba3260). The whole loop on the present design gives 2.22, 2.70 and 2.65 MHz at tt, ss and ff (CI run of add29e1, extracted vco), inside the row. At ff, 1.14 V, 125 C it reached 4.93 MHz on that design, and 2.52 MHz on the present one (Whole loop at the crossings).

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
   With the whole loop at two ratios CI took 68.3 minutes and 417.8 CPU-minutes (CI run of 845bdca), against 60 and 400. The preset fit without the ring's start, pfdcp's search starting at -80 ps, the vco configuration's single ring chain, both configurations side by side, KLU on the loop deck and the swapped-switch fault on pfdfd brought the CI run of add29e1 to 46.9 minutes and 320.0 CPU-minutes. With the linear near-lock path, the lock points and the ring's interior chains, the CI run of 1c6bf5b took 57.6 minutes and 406.9 CPU-minutes, 6.9 over the aim. The loop, budget and model benches at one corner measured the same block fits and lock points three times over (the budget's fits 316 to 369 CPU-seconds a corner, its ratio-12 lock point 176 to 182, the model's ratio-12 and ratio-8 points 335 to 370); they now share each through a cache keyed by the corner, the cells' netlists and the sources (commit 4bc3b94), and at tt by hand the budget read the loop bench's fits with the same figures. The CI run of 5149294, with the ring's chains over the operating stretch as well, took 54.2 minutes and 383.2 CPU-minutes, and the budget bench 197 to 211 CPU-seconds a corner. The CI runs of 575b64a and 51609f9 in fresh clones, with the same circuits, benches and sources and nothing else on the machine, took 61.4 and 74.7 minutes and 430.8 and 499.2 CPU-minutes, over both aims again, with the same simulations printing 6 to 12 % and then 22 to 31 % more CPU (the loop bench's block fits 358, 350 and 337, then 434, 415 and 403 CPU-seconds, against 331, 320 and 319). The margin under the aims is smaller than the spread between runs (open).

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
