Design failures
===============

Each note gives what failed, why, and what fixed it. Figures are from the schematic unless a note says otherwise.

Bias generator and ring
-----------------------

Opamp with both input pairs
   The first bias-generator opamp had NMOS and PMOS input pairs in parallel. Supply sensitivity was 0.75 %/% at tt with V_s at 0.5 V. The NMOS half's mirror is referred to vdd while its output, vbn, is referred to vss, so its offset moved about 1.2 mV per 1 % of supply, and the steep current against V_s near threshold magnified it. A PMOS-only input, whose whole bias moves with vdd and vctrl, cut the drift to 0.02 to 0.05 mV per 1 %.

Window top at 0.70 V
   At ss (1.14 V, 125 C) band 3 moved 0.274 %/% on the low-supply side, because the ring tails leave saturation during transitions. The fast end of the control window was lowered to 0.65 V, which gives 0.174 %/% at ss.

Range at the temperature ends
   The ring runs near threshold, so it is slowest cold and fastest hot, while the locked ss corner is hot and the locked ff corner cold. On the drawn ring of 3, 4.5, 6 and 7.5 units and the window of 0.50 to 0.65 V, band 3 at ss, 1.14 V, -40 C topped at 632.9 MHz at vs_max against the 693.75 MHz that the search needs at ratio 12 (600 MHz and five counts of 32), and band 0 at ff, 1.14 V, 125 C bottomed at 510.9 MHz. Lowering vs_min to 0.45 V (6cc0495) brought band 0 there to 375.2 MHz (one transient of the extracted vco, run by hand at 6cc0495), but band 3 at ss cold still gave 631.8 MHz (ring bench at ss_cold, run by hand at 6cc0495, extracted layout). We enlarged the band1 segment only, in the stages, both replicas and the pump unit. Its loads stay on the outputs in every band, so each unit added also slows bands 0 and 1, and the slice width adds wiring on top. The attempts, as band 3 at ss cold at vs_max on signoff's extraction of each drawing (one transient each, run by hand before c91434f):

   ===========================================================  ============  ===========
   band1 segment and drawing                                    cell width    band 3
   ===========================================================  ============  ===========
   3 units (landed)                                             185.5 um      632.2 MHz
   4.5 units, loads in five 1.71 um fingers                     210.6 um      675.1 MHz
   4.5 units, loads in three 2.85 um fingers, taller P1 row     190.1 um      679.7 MHz
   5 units, loads in four 2.375 um fingers                      202.4 um      697.9 MHz
   6 units, loads in four 2.85 um fingers                       206.2 um      727.6 MHz
   ===========================================================  ============  ===========

   Five units cleared the row by 0.6 %, less than a few mV of preset error is worth at that point, so the segment is six units and the bands are 3, 4.5, 9 and 10.5 units. The ring bench on the drawing of 9a4ec43 (extracted layout) gives band 3 at 727.8 MHz at ss, -40 C and band 0 at 354.3 MHz at ff, 1.14 V, 125 C, with overlaps of 69.4 % or more. Band 1 at ss cold went from 456.8 to 424.1 MHz at vs_max, so the lower bands carry about 8 % more stage capacitance than before.

Supply sensitivity read during the bias recovery
   With the six-unit segment the ring bench at ss gave 0.345 %/% (band 3, top of the window, supply 1 % low), where runs held at each supply gave 0.184 %/% (extracted layout, run by hand on 9a4ec43). The bench steps the supply by 2 % between the last two segments of a chain and waited 1.9 ns. The larger tails on vbn slow the bias loop, and on the schematic the ring still ran 0.55 % slow 1 ns after such a step and settled after about 4 ns. The bench now waits at least 5 ns, and reads 0.208 %/% at ss (``signoff run signoff/vco.toml`` at 9a4ec43). Once, with the 1.9 ns wait, the bench at ss, -40 C stopped in band 0 at vs_min with a time step too small at vbp. The cause was not found, and the same bench has run there since.

Bias loop peaking in band 3
   With the six-unit band1 segment the vbp transimpedance of the bias generator peaked 24 % above its low-frequency value near 100 MHz in band 3 at tt, and led by 0.6 degree below the peak (model bench's bias deck, run by hand at eea7b95). The wider tails raise the replica's loop gain, and the single-pole fit refused the impedance. A second C2 plate (2.7 pF in all) cuts the peaking to 14.6 % and moves the -3 dB point from 79 to 50 MHz, still well above the loop and a fifth of the reference period in time constant (the same deck with one, two and four plates). The fit now also takes a lead of up to 1 % of the magnitude, since the opamp's zero leads by a fraction of a degree at ff in bands 2 and 3 even with two plates, and it reports the peaking as its fit error.

Layout of the vco
-----------------

Output tracks across the whole stage
   The first drawing of one delay stage ran every output track the full width of the slice, in six channels, with outp beside outn. Extracted alone (Magic, capacitance only, run by hand), outp carried 46.7 fF of wiring, 15.9 fF of it to outn, which switches the other way and so counts twice. Four such stages in a ring, with their input tracks running the slice's width, ran at 0.607 of the bare schematic at tt in band 3. The stage is now drawn with the outp side on the left and the outn side on the right, the rows on either side of a channel share it, and each diode load's gate is strapped to its drain beside the device. That brought outp to 9.8 fF with almost nothing to outn.

Drawn ring too slow for the band search at ss
   The ring of those stages ran at 0.642 to 0.659 of the bare schematic (``layout/ratio.py``, run by hand on the drawing of 491910e). The search counts with vctrl at the preset level, 19 mV short of the window's top at ss, and needs 600 MHz plus its 12.6 % margin, 675.6 MHz. The drawn ring gave 660.8 MHz there in band 3, so the search would have refused every band at ss and ended in CAL_FAIL. Every ring stage and both replicas were made 1.5 times wider, with the dummies kept at the size of the d2s input that they stand for, since the wiring then weighs less against the devices. The drawn ring now runs at 0.645 to 0.668 of its bare schematic and gives 710.0 MHz at the same point (``make ratio`` at 217eafc).

Supply sensitivity at ss on the drawn ring
   On the extraction of the widened ring the supply sensitivity at ss reached 0.250 %/% against the limit of 0.25, in band 3 at the window's top with the supply 1 % low (ring bench at ss, run by hand on commit 68fffa6), where it had been 0.174 %/% on the schematic. There the tails run closest to the edge of saturation, and their series switches took about 40 mV. The tail switches of every stage and both replicas were made twice as wide, which halves that drop, and the same bench gave 0.220 %/% (run by hand on the change, commit 332a351).

Narrow, long device from the generator
   The kit's Magic generator puts a contact row along the whole gate, and on startup_load (0.15/2 um PMOS) that row came 0.145 um from the source and drain pads, under the 0.18 um of M1.b, in both Magic's check and the kit's DRC deck. The script draws that device without the generator's gate contact and puts one contact on a poly tab at the middle of the gate's end.

Shared tracks of the bias block in the ring
   The script first ran the track of every shared net through every channel of that name, in either row stack, so the bias block's enable and band tracks were drawn through the ring's stages as well and joined each stage's local nets. netgen read the ring's ports as one net. Each channel now belongs to one stack.

rppd in Magic's GDS
   Magic writes an rppd's body as the PolyRes marker alone, with GatPoly only at its heads, and without the pSD and EXTBlock that its own output rules grow over the resistor. The kit's DRC deck then found the heads too narrow (Rppd.a, Rppd.b, Rppd.e, pSD.n) and its extraction found no resistor. ``layout/extblock.py`` adds GatPoly under the body and pSD and EXTBlock 0.18 um around the whole resistor.

Sizes that netgen passed
   After the ring was widened, the layout script still drew the old sizes, and netgen's last line read "Circuits match uniquely" over a list of property errors. ``make draw`` now fails when netgen reports property errors, and signoff's LVS compares every size in any case.

Clock path and preset
---------------------

Weak cross-coupled pair in d2s
   A 0.3/0.45 um cross-coupled pair gave 40 to 45 % duty at V_s of 0.4 V, because the amplifier output was not centred on the inverter threshold. The pair is now 0.8 of the main inverters.

d2s tail at minimum length
   It drew 0.5 mW at low swing. Twice the length cut this to 0.35 mW and improved the duty cycle at 2 GHz.

NMOS-only preset switch
   It could not pass vctrl near vdd at power-up, so C1 never discharged. A transmission gate fixed it. Its PMOS at 2/0.13 um leaked 1.7 nA (tt) and 7 nA (ff) at 125 C, so it is now 0.5/0.5 um, which leaks 0.1 nA or less. A 2 um NMOS in the same gate, slowed by body effect, made the preset settle in 981 ns at tt. It is now 12 um.

Preset level against the supply
   A resistor-fed diode moved the preset level by 18 mV over 1.14 to 1.26 V, because its current followed vdd. A sink set by a Vgs/R reference brought this to 3 mV.

Preset level at ss and ff
   The first vpreset was a diode-connected copy of the ring's load PMOS fed by a sink, so its swing followed the PMOS threshold. Three designs of that kind were tried. A resistor-fed diode with a resistor cancelling 1/g_m gave 9.7 mV over supply but +13 mV (ss) and -37 mV (ff). Adding a process-dependent NMOS to the sink gave -21 mV (ss) and -18 mV (ff) but 11 mV over supply, failing at tt. The Vgs/R sink gave 3 mV over supply and +19 mV (ss) and +23 mV (ff), and over temperature the error ran from -76.8 mV at ss, 1.14 V, -40 C to +143.6 mV at ff, 1.14 V, 125 C (crossings, startup bench at commit a7ba446). A drop set by a threshold cannot hold 10 mV over process and temperature together.

   The window's top is now 0.57 of the supply (commit 6cc0495), and vpreset is a divider of twelve equal rppd units (2 by 2.3 um) from vdd to an NMOS foot switch, seven above the tap and five below. Units of one type and shape track over process and temperature, so only the switch moves the ratio. Its 90 ohm are counted in the ratio, and its drift between -40 and 125 C moves the level by about 4 mV, which is why it is 8 um wide and not narrower. The tap drives vctrl through the same kind of pass gate, whose n side grew from 24 to 288 um, because with the tap near 0.49 V it has only about 0.1 V of overdrive at ss, -40 C. At 48 um the start-up there took 1.52 us (sizing deck by hand, with a 1 by 3 um unit). The startup bench gives the figures below (schematic vpreset with the extracted vco, run by hand at commit e6460af).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Supply (V)
        - Temperature (C)
        - preset_error_mv
        - startup_ns
      * - tt
        - 1.2
        - -40 / 27 / 125
        - -3.45 / -2.20 / +0.64
        - 557.1 / 527.9 / 504.2
      * - ss
        - 1.14
        - -40 / 125
        - -2.60 / +1.20
        - 780.7 / 643.9
      * - ff
        - 1.26
        - -40 / 125
        - -3.37 / +1.40
        - 422.7 / 400.9
      * - ff_hot_low
        - 1.14
        - 125
        - +3.05
        - 401.6

   ss at -40 C is the crossing ss_cold. The passive crossings pull furthest, +4.49 mV with fast rppd at ss, 125 C and -5.55 mV with slow rppd at ff, 1.26 V, -40 C (same commit), because the switch's share of the ratio follows the devices and not the resistors. With preset high vpreset draws 257 uA at ss, -40 C, 294 uA at tt and 340 uA at ff, -40 C (operating point of the vpreset netlist alone, run by hand at commit e6460af, which also gives the leakage below). The same deck with more C1 plates shows that 54 plates (about 147 pF) still settle within 1280 ns at ss, -40 C (1273 ns, sizing deck with the same sizes and C1 alone). With preset low the foot switch's subthreshold leakage remains (see the open list), and vctrl sees 0.15 nA (tt) and 0.63 nA (ff) at 125 C through the pass gate's small PMOS, whose source the divider pulls to vdd.

Start-up at ss on the larger C1
   When C1 grew from 60 to 90 pF for the drawn ring, power-up to within 5 mV of the preset level took 1319.8 ns at ss (startup bench, run by hand at commit 6537cdf), past the 64-cycle bias wait of 1280 ns. The last part of that time is the exponential approach through 1/g_m of the load copy M1, so we raised the sink current by 1.5 with a third copy of the reference resistor and widened M1 and the sink M2 by the same factor, which keeps the current density and so the level. Widening M1 and M2 alone by 1.25 was tried first (startup bench at ss, run by hand on the uncommitted change): the current is Vgs(M3) over the resistor and did not change, M1 sat at a lower density, and the level moved 30 mV further off (48.8 mV at ss, startup 1470.6 ns). With the three resistors the startup bench at ss gives 1022.6 ns and the preset error is unchanged at 19.07 mV (run by hand at commit a7ba446). The load copy and its sink have since been replaced by the divider (Preset level at ss and ff).

Start-up bench too short at ss, 1.14 V, -40 C
   With C2 at two plates and the band1 segment at six units, the ring in the startup bench at ss, 1.14 V, -40 C gave its tenth clock edge 528 ns into the first run, which lasted 500 ns, so the bench printed no start-up time and no preset level there, at the crossing ss_cold and at CI's ss corner at -40 C (crossings run at commit 025ce04; the same deck run by hand for 1.5 us). A first run of 1.3 us, the start-up row's 1280 ns after en, was tried at every corner, but with its 16 ps steps the run at tt had not finished after 30 minutes beside the other benches (startup bench at tt, run by hand at commit fcf68a9). The first run now lasts 500 ns as before, and only when the ring has not given ten cycles by then does it run again for 1.3 us, so a start that slow reads as a miss of the row rather than as no figure, and the bench's time limit is 60 minutes.

Detector and pump
-----------------

NOR detector with an armed reset
   The first detector built each side from NOR latches around an armed node that discharged through 22 squares of rppd, sensed at a low threshold, with a weak pull-up on the pulse node that slowed it most at ss. An earlier version with a reset path of gates alone gave an in-phase pulse of 129 ps at ff, because gates in this kit spread about 1.9 times between ss and ff. The NOR design brought the spread to 1.38 times and met every row at the locked corners, but it was not the tri-state NAND detector that the specification names, and its reset timing had been tuned at the corners it was run at. It was replaced by the nine-NAND detector below.

Nine-NAND detector, first cut
   The first NAND detector put a NAND with an rppd pull-up into 13.5 fF of cap_cmim in the reset path. Its in-phase pulse was 403 ps at tt, 557 ps at ss and 295 ps at ff (detector driving six pump units, run by hand), a spread of 1.89. The resistor's PMOS and the reset NAND were too weak, so gates set most of the delay, and the RC part alone spreads 1.5 times across the corners (rppd 5.8 kohm at ss against 4.7 kohm at ff for the same shape, cap_cmim 10 % each way). Three changes fixed it. The capacitor is now the gate of an inverted PMOS, which spreads far less across corners than cap_cmim, so the RC spreads about as rppd does (1.25). The resistor's PMOS is 2 um wide and the reset NAND's stacks are 1.2 um, so the resistor sets the ramp, and the ramp is sensed by an inverter with a strong NMOS. The first inverter after each output gate has a weak PMOS, so the pulse starts later by a gate delay that grows at ss, which offsets the slower reset there. The same runs then gave 207, 205 and 183 ps at tt, ss and ff with 27 squares of rppd. Once fb came from the divider's flop, whose edge is slower than a buffer's, the up pulse at zero offset grew to 266 ps at ss, so the resistor was cut to 25 squares.

fb from a kit buffer in pfdcp
   pfdcp drove ref and fb through equal kit buffers and read -39 ps at tt on the NOR detector, while the transistor loop settled at -75 ps. In the loop fb comes from the divider's output flop with 10 fF of wire, and its edge is slower than a buffer's, so the detector's fb input switches later after the edge crosses half the supply. On the NAND detector the buffer-driven bench read -62 ps and the same bench with fb from a whole divider at ratio 12 read -85.4 ps, offsets being measured at the detector's inputs as the loop bench measures them. A single kit flip-flop of the divider's output type, with the divider's feedback gate and the wire as its load, read -86.7 ps and runs in a quarter of the time, so pfdcp uses it. Run on this bench, the NOR detector and pump of the first loop read -75.2 ps at tt (band 0 at vs_max), against the -75 ps that the loop settled to.

Two equal pump sources
   Two separate sixteenth-size copies of the tail, one for up and one for dn, mismatched by 31 % sigma at vs_min in band 0, where they run in weak inversion. The dn current now mirrors the sink device itself, which gives 1.5 % sigma between up and dn. A double mirror tried first missed up against dn by 20 to 25 % at vs_min, and a cascode on vbn in the dn path starved the mirror at vs_max (pump error 34 to 57 %). Both were dropped.

Band1 share of the dummy branch
   When the pump unit's band1 segment went from two units to four, the dummy branch's band1 share (M27, M28, M32, M33) was first doubled with it. In band 3 at vs_min that held dummy 55 mV under vctrl, against 10 to 16 mV in the other cases, and pfdcp at tt read a static phase error of -310.2 ps there (extracted vco of 9a4ec43, pump of c91434f, run by hand). With the share left at two units pfdcp gives -46.3, -40.7 and -38.6 ps at tt, ss and ff, and pump errors of 10.8, 11.0 and 5.0 % (run by hand at e4be999). Doubling only the PMOS half (M32, M33) gave -55.3 ps at tt.

Shared node name in the pump unit
   One node name was used by an NMOS band segment and a PMOS diode segment, which tied vdd to the mirror through the band switch, and dn stopped scaling with the band. The segment nodes were renamed.

Charge measured with meas integ
   A windowed ``meas ... integ`` was off by 0.15 fC a cycle at 0.5 ns steps. The pfdcp bench reads the cumulative ``integ()`` vector at the cycle boundaries, which agrees with 50 ps steps.

Lost mismatch sample
   The bracket search lost a sample whose zero lay exactly on a window edge, because the windows overlapped. The windows now step 120 ps and the pair across each boundary is checked too.

Detection bench stopped at ff, 1.26 V, -40 C
   pfdfd at the ff_slow_passives crossing stopped 670 ns into the case with fb 50 % fast, with a time step too small on xvco.tb1_3 (run at commit 613401b). That node sits between band 1's switch, which is off, and its tail in the third stage, but it is not floating. The tail holds it at 0.07 uV in deep triode, with 0.3 mS per finger at that corner, and a lone tail device swept through zero drain bias there shows no step in current or charge. ngspice names the first node that fails its Newton test, and a node at 0 V has only the 1 uV absolute tolerance, so a tail node was named.

   The same deck, rerun with the window before commit 6cc0495, stopped again at 670.45 ns, just as the up pulse started after a ref rise that began together with an fb fall. In the steps before it the buffer outputs on ref and fb swung by up to 10 mV from one step to the next, which is trap's ringing on a node whose time constant is far below the step. fb was a bare kit buffer output into the detector's gates. The deck ran through with fb 1 ps later, with gear integration and with the new window, so the stop is numerical and not in the circuit (decks run by hand at commit 6cc0495). We first moved fb 0.4 ns off ref's edges, but the bench then stopped at ff_hot_low on vbn at 211 ns, where the edges were apart and fb and the detector's outputs rang in the same way after the reset. The bench now carries the top level's wire loads (10 fF on fb and 20 fF on vbn), which cut fb's ringing there from 8.5 to 2 mV, and both failing decks run through.

   The bench also set vctrl to 0.584 of vdd (a gain on vdd where a drop from it was meant), so the swing sat at 0.52 V at 1.26 V and 0.47 V at 1.14 V rather than in the middle of the window. vctrl is now vdd less the middle swing. At ss_cold the unit current is now 0.43 uA and the detection ratio 0.377, where the bench at commit 613401b gave 0.066. With both changes the bench gives these ratios (run at commit 5524793, drawn vco extracted, other blocks as schematics):

   .. list-table::
      :header-rows: 1

      * - tt
        - ss
        - ff
        - ss_cold
        - ff_hot_low
        - ss_fast_passives
        - ff_slow_passives
      * - 0.483
        - 0.481
        - 0.488
        - 0.377
        - 0.491
        - 0.490
        - 0.489

Pump bench without an operating point at ss, 1.14 V, -40 C
   The pfdcp bench's DC sweep found no operating point at its first point (band 0 at vs_min) at ss, 1.14 V, -40 C: dynamic gmin stepping and source stepping both failed, with trouble named at the replica's load node, and the bench gave no figure (crossings run at commit 025ce04). The pump unit there runs near 0.1 uA. Raising the iteration limit to 1000 finds it. Asking also for 100 gmin and source steps switched ngspice to its fixed gmin stepping, which then lost the operating point at ss, 1.14 V, 125 C with fast passives, so only the limit is raised. With it the DC part of the deck gives the same pump error at tt, ss and ff as before (10.79, 11.02 and 4.97 %) and 28.95 % at ss, 1.14 V, -40 C, where the row's 20 % is missed (decks cut after the DC part, run by hand at commit 7d1f8b2's bench).

Search bench at ss, 1.14 V, -40 C
   The search bench takes its first run's length and step from a 12 ns probe of band 0. At ss, 1.14 V, -40 C band 0 runs at 332 MHz at the window's top, the probe held fewer than three cycles after its 5 ns start, and the length came out negative, so ngspice refused the run (crossings run at commit 025ce04). The probe now lasts 30 ns and fails plainly when it finds no three cycles. Each band then took its step from the band below's period over 75, which assumed at most 1.5 times the speed from band to band; with the band1 segment at six units band 2 runs faster than that over band 1 (433 MHz), so band 2 and 3 had fewer than 50 steps a cycle and the bench gave no figure. The divisor is now 120, and the bench counts every ratio right there (crossing run by hand on commit 7d1f8b2's benches).

Integral gain near lock (open)
   The integral pump's charge per ps of lag with fb 20 ps either side of ref, over its DC current at the middle of the window in band 0, must lie between 0.5 and 2 at every corner and at both ends of the temperature range (rows integral_gain_near_lock and integral_gain_near_lock_temperature on the detector bench). The present detector gives 2.70, 0.18 and 3.77 at tt, ss and ff (model bench of the CI run of 1f8a809). All figures below are from the detector's deck, run by hand with the drawn vco extracted and the other blocks as schematics, on the design of commit 2219b28 with only the detector changed; the gain there is read against the slope of the charge between 600 ps and 2.5 ns of lag, which gave 2.70 at tt on the present detector, as the model bench does.

   The present detector's pulses do not reach the supply. At tt with ref and fb together up and dn peak at 1.00 and 1.02 V for some 170 ps, and the last inverter (PMOS 1.2 um) takes about 100 ps to drive the switch gates of eight pump units; at ss they peak at 0.74 V. The leading pulse grows in height with the lag and the lagging one shrinks, so the charge grows faster than the lag at tt and ff, while at ss and at ss, 1.14 V, -40 C the pump's switches barely turn on near lock.

   Attempt 1, stronger drivers. The last inverters were made three times as wide (PMOS 3.6 um, NMOS 1.8 um) and the stages before them twice as wide. The pulses then reach the supply with ref and fb together, but the lagging pulse is shorter than the in-phase one and is still a runt (0.93 V at 600 ps of lead at tt): the gain rose to 3.33 at tt and fell to -0.80 at ss, 1.14 V, -40 C.

   Attempt 2, the same drivers with a longer reset. With 60 squares of rppd in the reset path in place of 25 every pulse reaches the supply, and the gain was 1.33, 1.44 and 1.21 at tt, ss and ff, 1.31 at ff, 1.14 V, 125 C and 0.30 at ss, 1.14 V, -40 C; with 100 squares 1.27, 1.26, 1.16, 1.17 and 0.88. The detector bench through signoff at tt gave 1.355, and 1.25 and 1.40 at -40 and 125 C, with 60 squares. But pfdcp at tt then gave +61.5 ps in band 0 at vs_max and -70.9 ps in band 3 at vs_min, and its 30 mismatch samples a 3 sigma of -314.5 to +261.1 ps against 150 ps (pfdcp through signoff at tt). The up and dn currents of a unit differ by 10.8 % at the window's ends, and over a reset of some 465 ps in which both run that is about 50 ps, of opposite sign at the two ends, so the worse end changes from sample to sample. The present detector's runts hide most of that overlap (both ends -44.2 and -54.0 ps at tt).

   Attempt 3, a reset between the two. With 36 and 44 squares the gain at tt was 1.66 and 1.45, but -0.07 and 0.12 at ss, 1.14 V, -40 C; pfdcp at tt with 36 squares gave +7.5 and -92.4 ps at the two ends and a 3 sigma of -218.6 to +32.8 ps over the 30 samples, so the static phase error's locked row would fail.

   Cause. At ss, 1.14 V, -40 C the unit runs 0.4 uA at the middle of the window in band 0. While up is off the sink sits at the mirror diode, 47 mV above vctrl, and while it is on, 31 mV below vctrl across the switches; the unit current slews that node's few fF by 57 mV in about 1 ns, longer than the reset, so the charge near lock is a fraction of the current times the lag. A longer reset gives the current time to settle but lets the up and dn currents' difference act for longer. Widening the unit's eight switches from 1 to 3 um with the drivers and reset of attempt 2 made it worse there (-1.62), as their own charge grew with them. The mend lies in the pump unit, not the detector: a park node for the sink and the dn source that follows the unit's output at every corner (a scaled copy of the ring's load at its own length, or a buffer from the output), switches that stay on at mid-supply at ss, -40 C, and up and dn currents matched to a few per cent at the window's ends, after which the stronger drivers and the longer reset of attempt 2 can stand. The detector was left as it is, and both rows stand in the open list with the figures of the CI run.

   Attempt 4, a park node for the sink that follows the output. The mirror diode where the sink parks (M6, M7, M9) was made a symmetric load like the ring's: a diode half of half the old width (1.8, 0.9 and 3.6 um at 4 um) and an equal half whose gate is the unit's output, so the node sits where that load carries the sink current with its gate at the output; the dn source (M11, M12, M14) stayed as it was, twice the diode half. Run on the detector's deck with the drivers and the 100-square reset of attempt 2 (design of commit f76079b with only the pump unit and the detector changed, run by hand), the gain was 1.22 at tt, against 1.27 for attempt 2 alone, but -0.42 at ss, 1.14 V, -40 C, against 0.88. There the new node sat 133 mV above vctrl (0.723 against 0.590 V) and the dummy node 44 mV below it, so the sink's node fell 128 mV after up turned on and was still falling near the end of the 755 ps pulse, at 0.25 uA. The pump's load is 4 um long and the ring's 0.26 um, and in weak inversion at -40 C the two lengths do not carry currents in the same ratio, so a long-device copy of the load does not follow vctrl. A copy at the ring's own length would follow it, but at a twenty-fourth of the ring's load its devices are 0.12 to 0.48 um wide, and the dn source mirrors the diode half, so the up and dn currents would mismatch by tens of per cent. Two first cuts kept the old diode and added a gated half, with the dn source doubled: the dn current came out at 0.28 (gated half 3.6 um at 4 um) and 0.23 (0.9 um at 1 um) of up at tt, because a gated half that size carries more than the sink's current by itself and lifts the node off the diode. The park nodes need a buffer that holds them at the output within a few millivolts at every corner, which the unit does not have, and the rows stay open.

   Attempt 5, drivers tapered for the switches' load and the shortest full-swing reset. Each of up, upb, dn and dnb carries about 28 fF of switch gates. The chain after each output gate now tapers to a 3.6/1.8 um inverter through stages of 0.7/0.4 and 2/1 um, with 1.8/0.9 um for the upb inverter and 1.4/0.8 um for the pass gate, so that up and upb cross within 9 ps. No stage is skewed any more, so the output pulse keeps the output gate's width. The reset was then cut from 25 squares while the in-phase pulse kept some margin at ff, 1.26 V, 125 C, where the pulse is shortest. With 11, 12 and 13 squares the lowest of the four outputs there reached 97.5, 98.2 and 99.3 % of the supply, and the lagging pulse at 20 ps of lag 92.5, 94.6 and 96.8 % (the detector's deck at three lags, run by hand). This design (commit 5fa14a7) was run through the loop bench as well, below, and was not landed.

   .. list-table:: Detector bench through signoff, run by hand with the drawn vco extracted, the earlier detector (commit cf4bbba) against attempt 5 (commit 5fa14a7)
      :header-rows: 1

      * - Corner
        - Pulse height (%)
        - In-phase pulse, up and dn (ps)
        - Integral gain near lock
      * - tt
        - 89.5, 101.6
        - 183 and 188, 178 and 178
        - 3.28, 2.39
      * - tt, -40 C
        - 94.1, 102.0
        - 201 and 205, 181 and 181
        - 1.73, 1.40
      * - tt, 125 C
        - 78.4, 99.7
        - 151 and 156, 167 and 166
        - 4.74, 3.81
      * - ss (125 C)
        - 71.3, 100.4
        - 164 and 175, 215 and 215
        - 1.17, 3.58
      * - ss, -40 C
        - 81.3, 102.2
        - 197 and 203, 217 and 217
        - 0.15, -0.84
      * - ff (-40 C)
        - 97.0, 101.7
        - 169 and 169, 142 and 142
        - 3.04, 1.91
      * - ff, 125 C
        - 82.3, 98.2
        - 129 and 129, 125 and 124
        - 6.53, 4.36

   The pulse height rows (own rows on the detector bench) are met everywhere on it, at the same in-phase width as before within 40 ps. pfdcp at tt gave -72.9 ps nominal (band 3 at vs_min) and -138.7 to -14.9 ps over 10 mismatch samples, against -65.2 and -115.9 to -20.2 ps for the earlier detector (pfdcp through signoff with 10 samples, run by hand on both commits), with the pump error at 10.8 % on both. At ss the same runs gave -34.1 ps nominal and -81.3 to -4.1 ps, against -41.6 and -83.0 to -15.8 ps. With the row's full 30 samples at tt attempt 5 gives -139.8 to -9.9 ps (pfdcp through signoff at commit 5fa14a7, run by hand), against -121.2 ps for the earlier detector in the CI run of commit c9138b8, so the locked row holds with about 10 ps to spare. The full-swing pulses show the overlap that the runts hid, so the spread of the static error grew by about 30 % at tt and 15 % at ss at nearly the same width.

   Two causes keep the gain above 2. First, the lagging pulse shrinks as the lag grows, by 14 ps for 20 ps of lag at tt. The four-input reset NAND and the rppd ramp answer about 10 ps sooner after a lone lagging edge than after two edges that arrive together, so the width difference alone grows 1.65 times as fast as the lag at tt and 1.9 times at ss. Widening the edge gates' PMOS from 0.3 to 1 um made it worse at ss (4.57). Second, the switches' own charge over a pulse shorter than the sink node's settling adds the rest. A longer reset eases both. On the same drivers with 18 and 25 squares the gain was 1.81 and 1.55 at tt and 2.22 and 1.80 at ss, and with 25 squares 1.80 at tt, 125 C, 1.74 at ff, 125 C, 1.38 at ff and 0.12 at ss, -40 C (three-lag deck by hand), with in-phase pulses of 259 ps at tt and 273 ps at ss, -40 C. But pfdcp at tt with 25 squares gave -210.6 to +115.4 ps over the same 10 samples, past the 150 ps row. The overlap has to come first (finding 46 of the design review), so the short reset was kept, and the gain waits for the pump unit.

   Attempt 6, a reset gate whose delay does not depend on which edge came first. The detector bench now prints the slope of the up width less the dn width against the lag between -20 and +20 ps (width_slope_near_lock), which is 1 for a detector that clears both pulses a fixed time after the later edge. On attempt 5 it is 1.607, 1.563 and 1.820 at tt, tt, -40 C and tt, 125 C (detector bench through signoff at commit 8460b5f, run by hand), and the widths recorded by the runs of attempt 5 at ss and ff give 1.910 at ss (125 C), 1.753 at ss, -40 C, 1.437 at ff (-40 C) and 1.812 at ff, 125 C.

   A delay common to both pulses cancels in their difference, so the excess comes from what happens to one side and not the other. On the detector's deck at tt with fb 20 ps late (half-level crossings of the inner nodes against ref and fb together, run by hand), the four-input NAND answers 10 ps sooner after the lone later edge, as attempt 5 found, but that moves both pulses' ends alike. What moves the difference is its load on the edge nodes. The leading side's path to its output gate switches 2.2 ps sooner, and the lagging side's edge gate rises 3.3 ps later, than with both edges together. A lone lagging edge drives its devices in the reset stack with the other side's devices already on, so it sees more gate charge. up_out_b and dn_out_b then differ by 25.5 ps where ref and fb differ by 20.8 ps. The chain after the output gate, about 200 ps long at tt, adds 6 ps more, because its stages end a short pulse sooner than a long one, most of it in the stage from up_slow to up_pulse_b.

   The four-input NAND and the rppd delay were replaced by one AOI gate on up_slow and dn_slow (reset_b low while both are high or pump_en is low), whose NMOS pull-down is two half stacks in opposite order, with up_slow and dn_slow doubled to 1.4/0.8 um to drive it. That is 74 devices and no resistor, against 87 and one. With the edge nodes unloaded the output gates start their pulses within 0.4 ps of the inputs' lag, and the latch is set about 90 ps before reset_b rises again at tt. The leading output gate still ends 2.2 ps after the lagging one, and the chain still adds 6 ps, so the deck gave a slope of 1.47 with 171 ps in phase. The detector bench through signoff on that schematic (working tree at commit 8460b5f, run by hand, not committed) gave these figures.

   .. list-table:: Attempt 5 (commit 5fa14a7, and 8460b5f at tt) against the AOI reset (working tree at 8460b5f), detector bench through signoff, run by hand
      :header-rows: 1

      * - Corner
        - Width slope near lock
        - In-phase pulse, up (ps)
        - Pulse height (%)
        - Integral gain near lock
      * - tt
        - 1.607, 1.518
        - 178.3, 170.2
        - 101.6, 101.5
        - 2.39, 2.29
      * - tt, -40 C
        - 1.563, 1.497
        - 180.7, 168.0
        - 102.0, 101.6
        - 1.40, 1.32
      * - tt, 125 C
        - 1.820, 1.561
        - 166.5, 171.9
        - 99.7, 100.3
        - 3.81, 3.05
      * - ss (125 C)
        - 1.910, 1.435
        - 214.6, 234.2
        - 100.4, 101.3
        - 3.58, 2.38
      * - ss, -40 C
        - 1.753, 1.332
        - 216.6, 231.5
        - 102.2, 102.8
        - -0.84, -0.31
      * - ff (-40 C)
        - 1.437, 1.498
        - 141.7, 122.5
        - 101.7, 100.8
        - 1.91, 2.25
      * - ff, 125 C
        - 1.812, 1.607
        - 125.3, 127.6
        - 98.2, 99.2
        - 4.36, 3.61

   pfdcp at tt on the AOI reset gave -77.4 ps nominal in band 3 at vs_min and -20.3 ps in band 0 at vs_max, against -72.9 and -17.5 ps for attempt 5 (pfdcp through signoff without mismatch samples, run by hand on both). The slope fell by 0.07 to 0.09 at tt and tt, -40 C, and by 0.2 to 0.5 at tt, 125 C, at both ss ends and at ff, 125 C, but rose by 0.06 at ff, and the in-phase pulse at ss grew past attempt 5's 215 ps, because a reset made of gates alone spreads more across corners than the rppd ramp (datasheet, Detector). A shorter pulse does not help, since the chain's share grows as the pulse shrinks. On the deck at tt, with the AOI's half stacks at 1.6 um the pulse was 142 ps with a slope of 2.06 (half-level crossings), with the output gates' devices at 1.2 um it was 181 ps and 1.33, and with the up_pulse_b inverter at 3/1.5 um as well 199 ps and 1.20. A two-input NAND of up_slow and dn_slow ahead of the old delay stage with one square of rppd gave output gates whose pulses followed the inputs' lag within 1 ps and a slope of 1.25 at the outputs, but a pulse of 222 ps. The reset must therefore be equal after one edge and after two, and the chain must keep the width of a 170 ps pulse, both at a reset that spreads no more than rppd. The detector was left as attempt 5 has it.

   The input inverters (M1 to M4, 0.5/0.3 um) trip at 0.609 V at tt, 0.610 and 0.611 V at -40 and 125 C, 0.582 and 0.576 V at ss (1.14 V) at 125 and -40 C, and 0.639 and 0.642 V at ff (1.26 V) at -40 and 125 C (DC sweep of the inverter alone on the kit's corner models, by hand), so 12 mV above half the supply at most. fb's edge from the divider's flop rises in 110 ps from 10 to 90 %, about 9 mV a picosecond, so the trip point accounts for about 1 ps of the 29 ps by which that edge moves the detector's zero (-28.5 ps, against +0.8 ps with fb from an ideal 20 ps edge, on pfdcp's deck run by hand). A 0.45 um PMOS would bring tt to 0.603 V, which is not worth a change. The rest comes from the inverter's delay growing with its input's transition time, which sizing for the trip point does not remove. The input stage was left as it is, and pfdcp at tt stays at -72.9 ps nominal (the run above).

   Attempt 7, an integral unit whose dn current copies the parked sink through held park nodes (commit c589604, not landed). The sink keeps the ring tail's geometry (M1 to M5, 0.5 um at 0.26 um with its band segments) under a cascode M6 whose gate is the output, so its drain voltage is the same parked and on. While up is low the sink runs through park_up and M9 into the diode M7, and the dn source M8 (32 by 2 um, as M7) copies that current. An amplifier with a PMOS pair (M18 to M24) holds park_up at the output through M9, and a second one (M27 to M31) holds park_dn, where the parked dn current goes, through a fixed sink of ten units (M25) and a return (M26). Miller capacitors of 20 by 20 um across M9 and M26 set both loops' crossover below the second pole on the park nodes. The unit has 33 transistors and two capacitors against 37 transistors before, and draws about 1.5 uA in band 0 at the window's middle at tt. With the stand-in detector of attempt 2 (drivers three times as wide, 60 squares of reset, not committed) the detector bench through signoff gave 1.256, 1.238 and 1.208 at tt, ss and ff and 1.157 to 1.295 over the six temperature ends (1.157 at ss, 1.14 V, -40 C), and pfdcp's nominal static phase error was -35.4, -77.3 and -21.7 ps at tt, ss and ff, with a pump error of 11.9, 10.1 and 12.3 % and up against dn within 1.35, 1.10 and 1.78 % (own row pump_matching, 3 %). The same detector with the unit of commit 952f090 gave +127.5 ps at tt (pfdcp, nominal).
   Three findings shaped it. Series copies of the sink at 0.26 um do not follow the ring's tail over the window: four in series with sixteen times the sink's area at its W/L gave a pump error of 35.6 % at tt, and two or four in series moved 25 to 68 % against the stage current between the window's ends at ss, -40 C, while one 4 um finger at 0.26 um, the ring's own, stayed within 3.3 % (operating points of each candidate against one stage tail, run by hand). So the sink keeps its size, and its mismatch drops out of the up and dn match because dn copies the sink itself. The kit's lv NMOS carries 6 to 37 % more current at a drain of 0.75 V than at 0.3 V even at 1 to 8 um long in weak inversion, so a sink that parks at another voltage than the output, or an NMOS mirror whose diode sits at its gate voltage, mismatches up and dn by tens of per cent; hence the cascode and the PMOS copy. Every millivolt between a park node and the output moves the switched node's 10 to 25 fF once a pulse, which with the first amplifiers (an NMOS pair, gain near 20) gave 0.1 to 0.3 fC a cycle and 100 ps or more at 1 uA; the PMOS pair with 4 um NMOS loads holds park_dn within 3.5 mV and park_up within 13 mV of the output at tt, ss and ff and both temperature ends, the most at the window's top where the unit's current is least, and up against dn within 1.8 % in the unit itself (operating points of an idle unit, run by hand).
   What is still open. A 10 mV step on the output with the unit idle and vbn held leaves both park nodes within 1.5 mV of their levels before the step after 400 ns at tt and at ff, 1.26 V, 125 C, and park_dn at ss, 1.14 V, -40 C, but park_up ends 19 mV away there, so that loop is slow at the coldest corner (transients run by hand). The mismatch samples spread the static phase error well past 150 ps: ten samples through signoff gave -165.6 to +229.7 ps at tt (mean less and plus 3 sigma, with a sigma of 41.2 ps in band 3 at vs_min and 20.6 ps in band 0 at vs_max) and -197.3 to +87.7 ps at ss, and the 30-sample runs were not made. The planted fault pump_mirror gives a pump error of 61.7 % at tt on this unit (pfdcp on a patched copy, run by hand). The charge per switching event from a park node a few millivolts off and the amplifiers' own offsets carry most of that spread, so the park loops need more gain and less offset, or the switched nodes less capacitance, before the locked rows can be met. The rows on static phase error with mismatch stay as they are.

   Attempt 5's detector in the loop. The loop and model benches through signoff at tt, ss and ff on the design of commit cdeb21b (attempt 5's detector on the present pump unit, run by hand) show why it was not landed: the loop bench's settling run at ff did not hold lock (locked 0, the spur -45.5 dBc against -55.7 dBc before), and the damping at ss fell to 0.698 against the row's 0.7 (0.709 before). The agreement improved: the model's bandwidth error at ratio 12 fell to 9.66, 8.8 and 10.49 % at tt, ss and ff (17.24, 19.87 and 16.33 % before), and at ratio 8 at tt to 17.82 % (36.45 %). The settling run gave 1.87, 1.98 and 1.94 MHz at ratio 12 with damping 0.886, 0.698 and 1.059, and 2.14, 3.91 and 2.03 MHz at ratio 8. On the same commit with attempt 7's pump unit (commit 480074c, detector bench at tt through signoff, run by hand) the integral gain near lock was 1.82 at tt, 1.69 at tt, -40 C and 2.16 at tt, 125 C, against 2.39, 1.40 and 3.81 with the present unit, but attempt 7's mismatch samples already spread the static error past 150 ps. pfdcp's new figure on the present pump unit puts up against dn within 1.70, 1.62 and 2.45 % at tt, ss and ff (pfdcp without mismatch samples through signoff at commit 4bda2e6, run by hand), so the row pump_matching (3 %) is met, and the 10.8 % named under attempt 2 is the pump error, which also holds the unit's current against the stage current over the window, not the difference of up and dn; the spread of attempt 2's samples therefore comes from mismatch, not from a systematic difference. Neither the detector nor the pump unit of these attempts is landed. Both are kept in the history (commits 5fa14a7 and c589604), and the figures they add to the benches (pulse_height_pct and width_slope_near_lock on the detector bench, updn_error_pct on pfdcp) and the rows pulse_height, pulse_height_temperature and pump_matching are landed; the two pulse height rows stand in the open list on the present detector.

   Attempts 5 and 7 together (commit 480074c, loop bench at ss and ff and pfdcp at tt with 10 mismatch samples through signoff, run by hand after the CI run of 8926780) come closer. pfdcp at tt gave -38.6 ps nominal and -93.9 to +25.4 ps over the 10 samples, with up against dn within 1.35 %, so the short reset keeps attempt 7's unit inside the static error row where attempt 2's 60 squares did not. The loop bench at ss settled at 2.00 MHz with damping 0.756 and a spur of -41.5 dBc, and the model came within 16.3 and 16.9 %. At ff the settling run again did not hold lock, and its phase error shows why: over its last 20 reference cycles it was still moving from -110 to -64 ps, 2 to 3 ps a cycle, so the period error stayed above the lock check's 100 ppm (the CI run's settling ended within 1 ps a cycle at -26 ps). The lower near-lock gain slows the loop's slow pole at ff, so this is a sizing matter (C1, or the run's length) and not a failure to lock; it was not looked into further. The ratio-8 bandwidth at ss stays at 4.06 MHz.

Loop bench
----------

Netlists built against another kit
   The machine sets PDK to another kit, and the Makefile's default gave way to it, so xschem read that kit's set-up and wrote placeholders in place of every device while the subcircuit check still passed. The Makefile now fixes PDK to ihp-sg13g2.

Kit driver missing from the loop deck
   signoff hands a command bench only the cells that the blocks use, so the reference buffer (sg13g2_buf_1) was undefined. The loop bench now copies any kit cell that its own deck uses from the kit's netlist.

Lock check started off lock at ss
   On the six-unit band1 segment the fallback's lock check at ss began with fb 260.7 ps late and drifting 30 ps a cycle before the pumps were enabled, because the swing from the fitted tuning curve left the transistor ring 1863 ppm fast. Over the ten cycles the loop pulled the lag through zero to -163.3 ps and vctrl ended 4.1 uV above its start, so the correction read as the wrong sign (loop bench at ss, run by hand at eea7b95). The open run that places ref also gives fb's period, so the lock check now trims the swing once by the fitted ring gain and places ref again. The same check then started 6 ppm off and the lag fell from 199.3 to -20.7 ps with vctrl moving the right way (lock check alone at ss, run by hand at 3c5f72c).

Loop run time
   The first transistor loop (725 devices) ran 70 ns in 150 s of CPU, which would make 2.5 us about 90 minutes. A tighter relative tolerance set for every run (reltol of 1e-4) was responsible for a factor of 1.4, and it was dropped. About 4 Newton iterations per time point remain, and device evaluation takes 88 % of the time. Static control levels now reach the loop through 1 kohm instead of kit buffers, and the settling run is 1.5 us, which is long enough for the settling seen at tt (the error is within a few ps of its final value after about 1 us). The run is still over the 20-minute budget.

Loop bandwidth at tt and ff
   The first loop (C1 23 pF, one integral and eight proportional units) locked at every corner but settled with 3.94 MHz of bandwidth at tt and 4.61 MHz at ff, over the 3.5 MHz limit (damping 0.99 and 0.86, ss 3.14 MHz and 0.87). The plan sized C1 from a stage capacitance near 120 fF with the classic symmetric-load gain, but this ring runs close to threshold, where its gain is about 6 per volt of swing at mid-window, and its stage capacitance is 170 to 240 fF because the segments stay connected. The bandwidth of a self-biased loop near critical damping follows 2 zeta w_n, which is the proportional path's gain and does not depend on C1. The proportional pump was cut to five units and C1 raised to 60 pF, which keeps the damping and lowers w_n by 0.625.

Static phase error with mismatch
   The locked row holds the mean and 3 sigma of 30 mismatch samples at tt within 150 ps. Each figure below is the worst of band 0 at vs_max and band 3 at vs_min, from pfdcp.

   On the NOR detector, with fb from a kit buffer, the 3 sigma was -217.6 ps (mean near -27 ps). The pump unit's sink and dummy sink are a sixteenth of a ring tail (0.25 to 0.75 um wide), and an earlier bench with eight proportional units on the detector read -144.7 ps. A resize of the dummy diode with a shorter reset resistor read -132.6 ps on that detector but was never run in the loop, and it does not apply to the NAND detector.

   On the NAND detector, with fb from the divider's flop and the original pump, the spread grew. 27 of the 30 samples had finished when the run was stopped, with a mean of -111 ps and a sigma of 98 ps, so the figure would have been near -400 ps. Nominal runs with one device's width raised by 10 % showed where it came from (tt, band 0 at vs_max): the dummy sink M24 moved the error by -55 ps, the sink M1 by +9 ps, the mirror devices by 2 to 4 ps and the detector's weak output PMOS by -8 ps. M24 sets the voltage of the dummy node, where the dn source sits while dn is off, and widening it by 10 % pulled that node down by 39 mV. When dn turns on, the source node jumps to out, and the charge of that jump moves the error by about 1.3 ps a millivolt.

   Growing the sink devices in W and L together does not keep their current. Because of the reverse short-channel effect of this kit, an NMOS at 1.04 um carries about as much current as one of the same width at 0.26 um, so doubling W and L more than doubled the pump current. At equal current, a sink at 1.04 um missed the pump window (22 to 26 %), and a sink made of two 0.26 um devices in series came within 1 % of its limit at tt (19.1 %, against 6.5 %) with 14 % less current. Neither follows the ring tail over the control window as a single 0.26 um device does, so the sink was left as it was.

   Doubling the dummy branch's current at 0.26 um made the nominal error -98 ps, and the same 10 % on M24 still moved it by -54 ps. Four times the current at 0.26 um gave -114 ps. Neither was run with mismatch. The design that landed keeps the sink and puts the mismatch budget into the dummy branch, which does not need to follow the tail closely. M24 and its band shares carry about four times the sink's current at 1.04 um (2.2 um wide), which cuts their threshold mismatch to a third, and the dummy diode M29 and its band shares are 16, 8 and 16 um wide, which puts the dummy node about 30 mV above vctrl at vs_max. This gave a nominal error of -40 ps and a 3 sigma of -83.8 ps at tt, with the pump error unchanged. 30 samples run by hand at ss and ff gave -96.5 ps (mean -53.6 ps, sigma 14.3 ps) and -74.8 ps. At ss one sample's pulse-width measure found a runt dn pulse in a window far from its crossing, and the sign-off tool voided that run, so the ss figure was computed from the 30 printed values. The bench now lists those measures as allowed to fail.


Static phase error at each ratio's lock point
   The whole loop settles at ratio 8 in band 0 and at ratio 12 in band 1 or 2, and at ss it settled further from lock at ratio 8 (-129.4 ps by its settling fit) than at ratio 12 (-62.8 ps; loop bench at ss at commit be9cd6f), so pfdcp should judge the static error where each ratio locks. A version of the deck found each ratio's lock point itself at its corner (the band that the search takes at vdd - vs_max with its margin of 5 in 32, from short runs of the free ring loaded by d2s, the output buffer and 250 fF, and the swing at which that band runs at the ratio's frequency, by a guess from the fitted curves' shape and a secant step) and found the zero of net charge there. At tt it gave -29.0 ps at ratio 8 (band 0, V_s 0.602 V), -36.4 ps at ratio 10 (band 0, 0.635 V) and -30.1 ps at ratio 12 (band 1, 0.625 V), all inside the deck's two bounding points (-44.0 ps in band 0 at vs_max and -65.6 ps in band 3 at vs_min), in 161 s of CPU against 74 s (pfdcp through signoff sim at tt at commit 67796ed, not landed). A deck cannot see the nominal run's result, so every mismatch sample would search the ring again, which would double pfdcp's share of CI, and the lock-point code was not landed. The samples stay at the two bounding points, whose nominal error at tt is larger than at any ratio's lock point.

   The same work showed a bias in the measure itself. The deck lets fb slip 40 ps a reference cycle and reads each cycle's net charge against that cycle's offset, so a cycle carries some of the slip of the cycle before. A search that placed its three offsets elsewhere read -54.3 ps at ss in band 0 at vs_max where the present search reads -41.6 ps, and cycles held at one offset cross zero at -42.8 ps (held-offset decks run by hand on signoff's run files). At ss the charge against the offset is flat near zero (4e-18 C per ps against 2.5e-17 at tt), so the placement shows there. At tt the three agree within 0.6 ps. A cheaper search (one pass per point from the previous pass's crossing, 47 s against 74 s at tt, commit 0109ac4) was not landed for this reason. The measure is to hold each offset for a settling cycle before the cycle that is read; its cost has not been measured.

   The lock-point search is now in the deck's nominal run only, beside the two bounding points, and the mismatch samples stay at the bounding points. The nominal run prints lock_share, the lock points' largest error over the bounding points' largest, and the own row static_error_lock_share holds it to 1, so that the samples run where the nominal error is largest. The ring's d2s and output buffer, which the search needs as the ring's load, are placed last in the deck, because in front of the detector they shifted every later device's mismatch draw, and sample 2 at tt moved from -56.9 to -97.5 ps. At tt, ss and ff the lock points sit in bands 0, 0 and 1 (tt), 0, 1 and 2 (ss) and 0, 0 and 0 (ff) at ratios 8, 10 and 12, the bands that the loop bench's whole loop took, with swings within 0.6 mV of the loop bench's at tt. Their errors are -27.8, -34.6 and -29.0 ps at tt, -36.5, -35.0 and -23.8 ps at ss and -21.0, -21.0 and -24.4 ps at ff, against the bounding points' -44.5 and -63.5, -44.9 and -38.7, and -27.4 and -30.0 ps, so lock_share is 0.55, 0.81 and 0.81 (pfdcp nominal through ``signoff sim``: tt at commit 45843d6, ss and ff by hand on the same deck with the ring's load still ahead of the detector, which moves nominal figures by about 1 ps). The nominal run takes about 180 s against 57 s. The search's three offsets now start at -80 ps, where the nominal crossings lie, so most points take one pass: the tt samples took 42 to 47 s against 58 to 73 s, with tt figures within 2 ps and ss figures within 6.6 ps of the earlier start (the slip bias above; pfdcp at tt and ss with two and three samples at commit cb4c08c against its parent). Held offsets, which would remove the bias, are not built.

Loop run time on the nine-NAND detector
   With the nine-NAND detector the loop has 669 devices, and its 1.5 us settling run at tt took 34 minutes of CPU on a loaded machine, against 25.8 minutes for the NOR detector. That is past the 30 minutes a corner after which the specification's two-run fallback applies. The fallback (behavioural oscillator and dividers fitted at the corner, plus ten cycles on transistors started in lock) is not built yet, so the full transistor run still serves and its CPU stands in the open list. In the CI run of 8d4fa72 the runs took 30.4, 26.0 and 31.0 minutes at tt, ss and ff. On the drawn vco, whose extraction gives every finger its own device (988 devices in all), they took 40.1 minutes at tt and 44.4 at ff (run by hand at commit c66d1b7), and 47.3 and 44.1 minutes at tt and ss in the CI run of a38c8b4. The loop bench now makes the fallback's two runs (Loop bench in the datasheet): the settling run with a behavioural ring and divider took 10.5 minutes at tt, and the ten cycles on transistors 10.2 minutes (run by hand at commit 7dc94d0). Its first run at ss stopped because the stages' load on vbp, read at 10 MHz as the extracted vco's admittance less that of the schematic bias part, came out at -160 fF. vbp sits on about 900 ohm from its half-buffer there, so a few hundred fF is under 1 % of the admittance, and the small differences between the extracted and schematic half-buffers swamp it. At 3 GHz, where the capacitance carries the admittance, the same difference gives 238 fF at tt and 250 fF at ss, so the load is read there.

Loop on the drawn ring (open)
   The drawn ring has about two thirds of the schematic's gain, and the model fitted to its extraction gave damping of 0.67 to 0.72 at ratio 8 and 0.59 to 0.65 at ratio 10 with the landed loop (five proportional units, C1 60 pF; model bench at tt, ss and ff, run by hand at commit 217eafc with the vco drawn). The model, with its pump currents and C1 scaled by hand, put damping at ratio 12 near 0.74 to 0.80 for seven units and 0.86, 0.81 and 0.96 at tt, ss and ff with C1 at 90 pF as well, so the loop now has seven proportional units and 33 plates of C1. The transistor loop on the drawn vco then settled with damping 0.759 at tt and 0.717 at ff, bandwidth 2.18 and 2.17 MHz, and 40.1 and 44.4 minutes of CPU (run by hand at commit c66d1b7, before the tail switches were widened). The model's damping came out 14.3 % above the transistor loop's at tt and 24.1 % at ff, past the 20 % of its row. The proportional pump moves vbp alone, and the ring's gain for vbp moved alone is about 0.72 of its gain for vctrl moved (bench of the loop's two-run fallback, at tt on the schematic), while the model applies the whole gain to vbp's excess, so it overstates the proportional path and the damping. In the CI run of a38c8b4 the transistor loop at ss locked in band 2 with damping 0.730 and bandwidth 2.11 MHz, while the model fitted to the resized loop's own benches settled there at 3.37 MHz (60 % off), with 4.16 MHz at ratio 8 and 3.81 MHz at ratio 10, over the 3.5 MHz limit, where the estimate with scaled pump currents had given 2.62 and 2.46 MHz; tt stayed at 2.21 and 2.18 MHz. The fast settling at ss came from the detector's width table (Late reset pulse at ss read as no pulse), and the slow start-up from the larger C1 (Start-up at ss on the larger C1).

   With the two-run fallback in the loop bench (Loop run time on the nine-NAND detector), the settling run at tt with seven units gave damping 0.714 against the whole transistor run's 0.794 (run by hand at commit 613401b). The behavioural ring takes vbp's share of the gain from its own bench (0.787 at tt), which the whole transistor run has in full, so the fallback reads the damping about 10 % lower. Seven units left no margin there, so the proportional pump now has eight. The loop bench then gives bandwidth 2.88, 2.50 and 2.65 MHz and damping 0.746, 0.731 and 0.755 at tt, ss and ff, with the spur at -46.2, -44.3 and -51.8 dBc and 2.03 mW at tt, and the lock check counts twelve cycles with the right correction at every corner (run by hand at commit ebb0755). The model's damping is then 21.4, 17.2 and 24.3 % above the settling run's, past the 20 % of its row at tt and ff. The model applies the ring's whole vctrl gain to vbp's excess. Carrying the measured share (0.787) in the model was tried in Python on the tt fits of the same commit: the model's damping came to 0.792 against the settling run's 0.746 (6 % above), but its bandwidth fell to 2.08 MHz against 2.88 MHz (28 % below), so the miss would only move from the damping row to the bandwidth row, and it was not adopted. Something in the integral path or the bias generator's response is still missing from the model, and the row stands in the open list.

Loop bandwidth at ff in band 0
   With the band1 segment at six units the search takes band 0 for 600 MHz at ff, where it took band 1, and the loop bench's settling run there gave 3.97 MHz with damping 0.778, past the 3.5 MHz limit; tt gave 3.43 MHz and 0.771 in band 1 and ss 2.60 MHz and 0.732 in band 2 (eight proportional units, C1 of 90 pF; loop bench run by hand at commit 56a0b67). The fallback's sensitivity bench puts vbp's share of the ring's gain at 0.954 in band 0 at ff, 0.886 in band 1 at tt and 0.731 in band 2 at ss, so the proportional path is about a third stronger in band 0 than in band 2. The model, which applies the whole gain to vbp, reads 2.40 MHz at ff and misses this (finding 34 of the design review; model_bandwidth in the open list). The closed-loop bandwidth follows the proportional current and the damping goes as that current times the square root of C1, so the proportional pump went to seven units and C1 to 44 plates (120 pF), a third more, to hold the damping at ss. The settling run then gives 3.21, 2.37 and 3.22 MHz with damping 0.762, 0.723 and 0.804 at tt, ss and ff (loop bench run by hand at commit 7d1f8b2). The start-up at ss, 1.14 V, -40 C grows to 1038.9 ns with the larger C1, inside the 1280 ns bias wait (startup bench, same commit). Ratio 8 and 10 on transistors were not run.

Model bandwidth at ratio 8 at ss
   The row asks for 1.5 to 3.5 MHz from the model at each corner. Three attempts are recorded. With seven proportional units and the detector's widths read at half level the model gave 4.16 MHz at ss (CI run of a38c8b4). With the widths read from the pulses' area it gave 2.65 MHz (model bench at ss, run by hand at commit 2ebd049 with vpreset's first, dropped resize, which moves only the preset fits), but the loop's damping at tt fell to 0.714 in the fallback. With eight units it gives 3.69 MHz, and 3.12 MHz at ratio 10 (model bench at ss, run by hand at commit 7dc94d0), while tt and ff stay at 2.61 MHz. On the same ss fits the model's bandwidth at ratio 8 goes 2.20, 2.89 and 3.69 MHz for six, seven and eight units while its damping stays at 0.86, which a linear loop would not do (bandwidth should follow the proportional current and damping with it). The integral pump's charge per pulse pair at ss is almost nothing within 20 ps of lock (0.4 ps of unit current with fb 20 ps late, against 53 ps at tt, in the detector bench of the CI run of a38c8b4), so the settling tail there runs on the proportional path alone, and the fitted bandwidth reads that tail. The transistor loop was never run at ratio 8, so which figure holds there is not known. The row stayed open with 3.69 MHz. With seven units and C1 of 120 pF (Loop bandwidth at ff in band 0) the model gives 2.06, 2.97 and 2.28 MHz at ratio 8 at tt, ss and ff with damping 0.97, 0.86 and 1.12 (model bench run by hand at commit 7d1f8b2), inside the row, which has left the open list; the transistor loop at ratio 8 has still not been run on the present design.

Loop bandwidth at ratio 8 (open)
   At ratio 8 the search takes band 0 at every corner, and the settling run gives 4.52, 4.61 and 3.51 MHz with damping 0.816, 0.867 and 0.810 at tt, ss and ff (loop bench run by hand at commit dba3260), past the row's 3.5 MHz at tt and ss. The model gives 2.06, 2.97 and 2.28 MHz at the same corners and meets the locked bandwidth_n8 row. vbp's share of the ring's gain is 1.04, 1.18 and 0.95 in band 0 against 0.89, 0.73 and 0.99 in the bands that ratio 12 takes (``make kick``), which is much of why band 0 runs faster. No resize has been simulated yet. Analysis only, from a second-order loop in which the bandwidth at fixed damping goes as the natural frequency, the natural frequency as one over the square root of C1, and the damping as the proportional current times the square root of C1: five of the seven proportional units with C1 doubled at ratio 8 would bring the settling run to about 3.20, 3.27 and 2.49 MHz with damping 0.82 to 0.88, but the model to 1.47 MHz at tt, under the locked row's 1.5 MHz. Because the model reads 0.46 to 0.65 of the settling run at ratio 8, one scale that satisfies both must lie between 0.73 and 0.76 of today's bandwidth, too narrow to aim at, so the model's band-0 term (finding 34) and the settling run's error against the whole loop come first. The whole loop itself gives 2.75 MHz at tt and 4.63 MHz at ss, so at ss the design misses on transistors as well.

Preset bench on the larger C1
   The preset block bench stops 120 ns after the ring's first clock edge and needs five edges in that time. With C1 at 90 pF the ring at ss is still slow then, and it gave four, so the model and loop benches stopped at ss. The bench now runs 250 ns past the first edge.

Preset block bench stopped at tt and ff
   On the divider preset the model's preset block bench stopped with a time step too small, at 399 ns on en's 50 ohm drive node at tt and at 233 ns inside en's kit buffer at ff (loop bench, run by hand at eea7b95 and d8a6ee5). Nothing switched on en at those times. Its nets carried no wiring, so the bare source resistor and the buffer's small inner node rang from step to step under trap while the ring and C1 moved. Every bench source's drive node now has 5 fF, and en and preset have the 10 fF of their route from the logic. The deck that stopped at ff then ran through, as it did with a 100 ps step limit or with trap damped (xmu of 0.45), neither of which we kept.

   With the quiet bias generator the same bench stopped again under trap on en_drive, at 346 ns at ff, 1.14 V, 125 C (budget bench at commit 40faf68), and it had stopped at tt, 125 C before that change. The preset deck now runs under Gear, and it runs through at ff, 1.14 V, 125 C (commit 40faf68) and at tt, 125 C (commit 33c92bc), both run by hand through the bench's own function. At ss, 1.14 V, -40 C it then stopped too early instead: d2s rose once as en came up, while the ring was still off, and the run ended 250 ns after that edge with one clock edge in it. The run now waits for a fall as well, and once it ran on past the ring's start it stopped on en_drive again at tt, ss and ff, 1.14 V, 125 C, with 5 fF and with 20 fF on the drive node. With en's and preset's drive nodes at 20 fF and the step held to 100 ps it runs through at tt, ss, ff and both crossings (run by hand through the bench's own function, 109 to 170 s of CPU).

Late reset pulse at ss read as no pulse
   With the loop resized for the drawn ring the model settled at ss with 3.37 MHz against the transistor loop's 2.11 MHz (CI run of a38c8b4), and with 4.16 and 3.81 MHz at ratios 8 and 10, over the 3.5 MHz limit, while tt agreed. The model's settling was rerun in Python on that run's ss and tt fits with one parameter group swapped at a time (ring, pumps, bias transimpedance and pole, C1, switching charge, divider, preset, detector widths), and only the detector's widths moved ss to tt's figures (1.93 MHz with tt's widths, 3.24 MHz at tt with ss's). The detector bench read each pulse's width between its crossings of half the supply. At ss the late side's reset pulse is a runt that stays under half level once the lag passes about 150 ps, so it was recorded as zero, and the proportional path, which takes the widths as they are, got about 227 ps more drive every cycle in the direction of the error, against 65 ps at tt. The widths are now each pulse's area over the supply, which gives the same width for a full pulse and counts a runt in proportion. On the same records this gives 97 ps for the late pulse at ss, and the model at ss settles with 2.24 MHz in band 2, and with 2.76 and 2.44 MHz at ratios 8 and 10, while tt moves from 2.19 to 2.17 MHz.

Crossings of the ranges (open)
   The crossings (``make crossings``, Crossings) found four cases that no sign-off corner shows. At ff, 1.14 V and 125 C the near-threshold ring runs fast hot, and band 0 bottoms out at 510.9 MHz, so ratio 8 cannot lock. At ss, 1.14 V and -40 C the bias generator gives a pump unit 0.09 uA, and the pump window (21.5 %) misses its row. The frequency detector's miss there (0.066) came from its bench, which put vctrl below the window's bottom. The preset level follows the PMOS threshold over temperature too (-76.8 to +143.6 mV). pfdfd at ff, 1.26 V and -40 C stopped on a time step too small in a tail node of the third stage, which was also a fault of the bench (Detection bench stopped at ff, 1.26 V, -40 C). The other cases are not fixed yet, and they stand in the open list.

   On the present design (window bottom at 0.45 V, six-unit band1 segment, divider preset, seven proportional units and C1 of 120 pF) the range, search, preset and start-up rows hold at all four crossings. What remains is at ss, 1.14 V, -40 C: the pump error (28.95 %) and the model's settling and cold start, which wait on the pump unit's switching charge (finding 24 of the design review), and the ring's supply sensitivity in band 0 at the window's bottom (4.74 %/%); and at ss, 1.14 V, -40 C with fast passives the ring bench's stop on vbp, where C2 added to the bench did not help (Crossings).

Fallback against the whole transistor loop
   The whole transistor loop (``make whole``, the loop bench without its fallback, at ratio 12 on the circuits of commit f76079b, run by hand through ``signoff sim`` at commit 9fb62a3) settles in bands 1, 2 and 0 at tt, ss and ff with the figures below. Each run took 26 to 30 minutes of CPU for its 1.5 us (1117 devices). The fallback's settling run is that of the loop bench on the same circuits (run by hand at commit dba3260, the same figures as in the CI run of d96dbdb), and the model's figures are those that the whole run printed from the same step.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Whole loop, bandwidth and damping
        - Fallback's settling run
        - Model
        - Whole loop, static error
      * - tt
        - 2.37 MHz, 1.00
        - 3.21 MHz, 0.762
        - 1.81 MHz, 0.961
        - -63.0 ps
      * - ss
        - 2.09 MHz, 0.787
        - 2.37 MHz, 0.723
        - 2.26 MHz, 0.929
        - -96.1 ps
      * - ff
        - 2.46 MHz, 1.16
        - 3.22 MHz, 0.804
        - 1.83 MHz, 1.02
        - -40.9 ps

   The fallback reads the bandwidth 35, 13 and 31 % high and the damping 24, 8 and 31 % low, so it is not a reference within 5 %, and it is further from the whole loop than the model is (23.5 and 3.9 % at tt, 8.2 and 18.1 % at ss, 25.4 and 11.6 % at ff). The fallback's natural frequency is about 1.6 times the whole loop's at tt, which points at the integral path's gain and not at vbp's share of the ring's gain, since that share enters the proportional path. The cause is not found yet. The rows model_bandwidth and model_damping in CI still compare the model with the fallback's settling run, and model_bandwidth stands in the open list.

   At ratio 8, in band 0, the whole loop gives 2.75 MHz with damping 1.14 and -91.2 ps at tt and 4.63 MHz with 0.845 and -144.2 ps at ss (``make whole RATIO=8``, run by hand at commit dba3260; ff not run), where the settling run gives 4.52 MHz and 0.816 at tt and 4.61 MHz and 0.867 at ss. The settling run agrees with the whole loop within 0.5 and 2.6 % at ss but reads 64 % high in bandwidth at tt, so its error changes with the corner and the band, and the row loop_bandwidth_n8, which it judges, misses at tt where the whole loop meets it. At ss the whole loop misses that row as well.

   Attempt 1, vbp's share at the pulses' time scale. The settling run's ring takes vbp's share of the gain from a bench that holds vbp for 40 ns, long enough, it was thought, for the bias generator's opamp to move vbn. The kick bench (``make kick``, ``model/kick.py``) instead puts a proportional pulse's worth of charge (13.5 fC in 1 ns) on vbp of the extracted vco, with C1, C2 and the parked pump units in place, and reads the phase that the ring gains over the next 340 ns against an unkicked run; a kick of 240 fC on C1 checks the integral path the same way. Run through ``signoff sim`` at commit 6cae495, it gives vbp's share as 0.892, 0.734 and 0.988 at ratio 12 (bands 1, 2 and 0 at tt, ss and ff) and 1.037, 1.180 and 0.949 at ratio 8 (band 0), against 0.886 (band 1) and 1.015 (band 0) from the hold bench at tt (loop bench, run by hand on the same circuits) and 0.731 (band 2) and 0.954 (band 0) from it at ss and ff (loop bench run by hand at commit 7d1f8b2). The share agrees within 4 % wherever both were read, so the opamp does not move vbn on that time scale, and the settling run's proportional path is right. The integral kick's frequency step is 0.98 to 0.99 of what the band's fit gives for the measured step on vctrl at every corner and ratio, and at tt vbp follows vctrl within 10 ns of the kick. The ring's small-signal response is therefore carried correctly by the settling run in both paths, and the whole loop's lower natural frequency must come from the pumps' charge with the transistor ring running (the ring's edges kick vbn, which biases the pump units, at a fixed phase to fb) or from the detector and divider, not from the ring's gain. Not mended.

   pfdcp run at the whole loop's own band and swing (pfdcp's deck with its two points replaced by that one, run by hand at commit 9fb62a3) gives -28.9, -31.6 and -24.0 ps at tt, ss and ff, so the whole loop settles 34, 64 and 17 ps later than the detector and pump alone predict, against 15 ps. The fallback's settling run at tt gives -33.5 ps, near pfdcp, so the extra lag comes with the transistor ring, d2s and divider, not with the pumps' charge. A deck run by hand at tt shows where (not kept in the project): the detector, the integral unit into vctrl held by a source, and the seven proportional units into vbp, with the extracted vco either running in band 1 at the loop's swing (0.6231 V) and dividing through d2s and the divider, or held still with fb from a source, and ref's period 15 ps longer than fb's so that the lag moves from cycle to cycle. With the ring held, the unit's charge per reference cycle crosses zero at a lag of about -2 ps and rises 0.0175 fC per ps near lock (-0.80 fC at -56.8 ps). With the ring running, the proportional units pull fb into step with ref at a lag of -56.8 ps, where the integral unit takes -0.53 fC a cycle, 0.27 fC more than with the ring held, and over the cycles before that the offset was 0.3 to 0.47 fC at the same slope. The running ring therefore adds about 0.3 fC a cycle to the integral unit's charge near lock, which moves its zero by 15 to 27 ps toward fb early, the size of the gap between the whole loop and pfdcp at tt (34 ps). The ring's edges come at a fixed phase to fb, so their kicks on vbn, which biases the pump units, and on the supply do not average out over a pulse; which of them carries the charge was not isolated. The slope is the same in both runs, so this offset does not explain the whole loop's lower natural frequency. It is not mended.

   The same comparison was made again on the six-half design at tt (decks run by hand at commit 952f090, not kept in the project): the extracted vco in band 1 at V_s of 0.6231 V (596.2 MHz) with C2, the preset block, d2s, the divider and the output buffer in place, vctrl held against the chip's own vdd, the integral unit into its own held level, ref through 50 ohm and a kit buffer with its period 15 ps longer than fb's, and fb from the divider's flop whether the ring ran or was held (the held ring's divider was clocked from a bench buffer). It finds no such charge. With the ring held the unit's charge crosses zero at -28.5 ps and rises 0.0175 fC per ps (-0.544 fC at -56.8 ps), and with the ring running it differs by -0.003 to +0.004 fC a cycle at the same lag, within the scatter from cycle to cycle (0.03 fC), whether the proportional cell drives vbp or a held level, with the unit's vbn from a source at vbn's mean, or with vdd through 1 ohm and 1 nH (162 mV of supply ripple, -0.017 fC). The same held and running runs on the schematic design of commit 462c97d, where the 0.3 fC was recorded, also differ by 0.001 fC. vbn carries 35 uV peak to peak from the ring and 1.2 to 1.8 mV from the pumps' own switching, which moves the unit's current by 5 to 6 nA during the pulses, the same with the ring held or running. What reproduces the recorded figures is fb's edge. The divider's flop gives fb a 110 ps rise (10 to 90 %) against 26 ps for ref's buffer, and with fb from a bench source instead the held ring's zero moves to -23.4 ps (50 ohm and a kit buffer), -20.4 ps (an ideal 100 ps edge), -5.3 ps (40 ps) and +0.8 ps (20 ps). How the earlier deck fed fb was not recorded, but its held figures (-2 ps, -0.80 fC) lie in this range and its running figure (-0.53 fC) matches every run with fb from the flop, so the 0.3 fC fits a difference of fb's edges, not the ring. About 29 ps of the detector's static error therefore comes from the difference of ref's and fb's edge rates at the detector's input stage; pfdcp, the loop bench and the whole loop all drive fb from the same flop with the same load, so they carry it alike. An RC of 25.8 kohm and 1.36 pF in the unit's vbn changed the charge by 0.004 fC and was not kept. The gap of 14.6 ps between the whole loop at tt (-43.1 ps at commit 711c4d1) and these held runs (-28.5 ps, at a V_s that is not the loop's own) is not explained.

Two-run fallback retired
   Once the extraction's parallel fingers were merged (689 devices), the whole transistor loop's 1.5 us run took 15 to 19 minutes of CPU a corner, under the 30 minutes past which the specification lets the fallback's two runs stand in for it. CI still judged the loop on the fallback, and the fallback read the loop as locked at ff where the whole loop was not. Clean clones of 7ab1bc9 gave the figures below, the whole loop through the loop bench without its fallback and the fallback from the CI run of the same commit (cores shared between the two, so the CPU figures are inflated).

   .. list-table::
      :header-rows: 1

      * - Run at 7ab1bc9
        - tt
        - ss
        - ff
      * - Fallback, locked, bandwidth, damping
        - 1, 2.23 MHz, 0.813
        - 1, 1.87 MHz, 0.709
        - 1, 2.18 MHz, 0.956
      * - Fallback's CPU: block fits, settling runs, lock check (s)
        - 574, 157, 311
        - 510, 156, 264
        - 654, 155, 309
      * - Whole loop, ratio 12, locked, bandwidth, damping
        - 1, 1.92 MHz, 1.02
        - 1, 1.72 MHz, 0.78
        - 0, 2.02 MHz, 1.33
      * - Whole loop, spur and power
        - -50.9 dBc, 4.70 mW
        - -51.8 dBc, 4.39 mW
        - -46.0 dBc, 5.01 mW
      * - Model against the whole loop, bandwidth and damping
        - 15.2, 2.6 %
        - 13.5, 13.9 %
        - 16.5, 17.5 %
      * - Whole loop's phase error over its last 20 cycles
        - -90 to -43 ps
        - -91 to -51 ps
        - -112 to -43 ps
      * - CPU of the whole loop's 1.5 us run (s)
        - 1117
        - 963
        - 1121

   At ff the tail still moves 3.5 ps a cycle (175 ppm) when the run ends, so the loop is not locked by the lock rule, and at tt and ss it moves 2.4 and 2.1 ps a cycle. Run to 3 us at ff it locks (2.08 MHz, damping 1.19, 1718 s of CPU). The damping of 1.33 leaves a slow pole with a time constant near 0.5 us, which the loop's resizing must shorten. The mean of the last 16 cycles, which the bench printed as the static error, sits (drift a second) times that time constant away from the settled value, 30 ps or more on such a tail.

   The loop bench now makes the block fits once and then runs the whole transistor loop at ratios 12 and 8 side by side, each from its preset swing and the 45 degree step, with the model settling from the same measured steps. The specification's loop rows read the ratio-12 run and the own rows on ratio 8 the ratio-8 run. The behavioural ring and divider, the lock check started in lock and its two own rows (lock_check_count and lock_check_correction) are gone with their tests. The measure of vbp's share of the ring's gain, which the budget uses, moved to ``model/vbpshare.py``. The settling fit's constant term, a free final value beside the free initial phase and frequency, is now the static error, and the mean of the last 16 cycles is printed beside it. KLU was tried on the loop deck and dropped: over 200 ns at tt it took 133.0 s of CPU against 130.9 s for the default solver, run side by side on a quiet machine (an earlier 100 ns comparison on a loaded machine had read 17 % in its favour). A later run with ngspice's own counters (rusage, 100 ns at tt on the deck of commit e05d9a3, run by hand) split the two: KLU found the operating point in 2.5 s of CPU and 761 iterations where the default solver took 26.5 s and 5610 (the node voltages within 0.2 mV), and its transient took 59.5 s against 58.0 s. So the 70 ns placement runs gain about 23 s each, the 1.5 and 2 us runs about cancel, and KLU is now set on the loop deck (commit ed9759b). Lock at ff stays open until the loop is resized for settling.

   The fitted final value is an extrapolation where the record ends before the slow tail has settled. At ff the 1.5 us run's fit gives +41.0 ps while its last 16 cycles average -69.8 ps (CI run of commit 845bdca), and the same loop run to 3 us (loop bench with a 3 us run through signoff sim at ff at commit 40adad4, 1960 s of CPU) locks, with the fit at -14.7 ps and the last 16 cycles at -21.2 ps. At tt, where the 1.5 us run locks, the fit gives -12.7 ps against a tail mean of -53.1 ps (same CI run). Both figures are printed, and neither gates a row; the static error reads true only once the loop is sized to settle inside its run.

Damping over the bands (open)
   The whole loop settles with damping 1.02, 0.769 and 1.32 at tt, ss and ff at ratio 12, in bands 1, 2 and 0 (CI run of commit 845bdca), so the proportional path is stronger in band 0 than in band 2 against the integral path. vbp's share of the ring's gain is about 1.04 in band 0, 0.89 in band 1 and 0.73 in band 2 (``make kick``), while the proportional pump's band segments follow the ring stage's 1 : 1.5 : 3 exactly. Attempt 1 weighted the proportional pump's current by the inverse of that share: base 0.85 of the stage ratio, band0 segment 0.65 and band1 segment 2.8, so that band 0 carries 0.85, band 1 1.5 and band 2 3.66 (commit 59442df). The whole loop then gave 1.88 MHz and damping 1.01 at tt, 2.11 MHz and 0.889 at ss and 1.76 MHz and 1.16 at ff at ratio 12, and 1.73 and 1.32, 2.06 and 1.06, and 2.26 and 0.987 at ratio 8 (loop bench at tt, ss and ff at that commit, run by hand). Damping at ss rose as meant, but at the end of the 1.5 us run the tail at tt moved 102.7 ppm (99.8 before) and at ff 203.6 ppm (138 before), so lock_tt would fail, and the change was reverted (commit a8d86da). The tail's last slow approach is set by the near-lock charge, whose gain is 3.28 and 3.04 at tt and ff and 1.17 at ss (Integral gain near lock (open)), more than by the damping, so the bands' proportional weights alone do not settle it.

   Attempt 2, more integral current in the low bands (landed, commit add29e1). The model on the block fits of the CI run of e05d9a3 put ff's slow tail on the integral path: 1.5 times the integral current in band 0 moved its damping at ratio 12 from 0.99 to 0.82 and its last 16 cycles at 1.5 us from 26 ps off the fitted final value to 1 ps, where 0.8 times the proportional current in band 0 left them 22 ps off. The same 1.5 times in every band (as C1 two thirds as large) gave damping 0.75 at ss in the model, about 0.71 when scaled to the transistor loop, so the change stays in the low bands. The integral unit's base was made three tail units instead of two (M1 0.75 um; the mirror diode M6 and the dn source M11 5.4 um) and its band1 segment three units instead of four (M4 0.75 um; M9 and M14 5.4 um), so that bands 0 to 3 carry 3, 4, 6 and 7 units where the stage's share gives 2, 3, 6 and 7. In a first variant the dummy sink M24 and its diode M29 grew with the base (3.3 and 24 um): pfdcp then put the static error at band 3's window bottom at -155.7 ps at tt, against -63.5, with the dn pulse 329 ps long against 250, so that variant was dropped. In the second the dummy branch keeps its widths. pfdcp then gives -63.0 ps at that point at tt and -29.5 ps at ff as the worst of the nominal points, pump errors of 8.9 and 6.3 %, and -22.5 to -30.1 ps at tt and -7.1 to -14.0 ps at ff at the ratios' lock points (pfdcp through ``signoff sim`` at tt and ff, nominal). The whole loop at ratio 12 then settles at 2.03, 1.71 and 2.21 MHz with damping 0.874, 0.789 and 0.998 at tt, ss and ff, against 1.93, 1.71 and 2.06 MHz and 1.00, 0.788 and 1.25 before, locked with its last 16 cycles moving 4.2, 28.7 and 5.0 ppm at 2 us, and the model is off by 10.7, 17.4 and 14.9 % in bandwidth and 9.3, 10.0 and 16.4 % in damping. At ratio 8, in band 0 at every corner, it settles at 2.22, 2.70 and 2.65 MHz with damping 1.15, 1.01 and 0.96 and now locks at tt too (91 ppm at 1.5 us), with the model 25.0, 30.6 and 14.0 % off in bandwidth (loop bench through ``signoff sim`` at tt, ss and ff on a work tree of commit ed9759b with the second variant, run by hand). Cut at 1.5 us, the ratio-12 records meet the lock rule at 30.1, 80.9 and 35.1 ppm, against 94.3, 82.2 and 146.1 ppm on the CI run of e05d9a3, so the loop at ff now locks inside 1.5 us. The run stays at 2 us, because ss keeps only 19 % of the rule's margin at 1.5 us and the fit over the shorter record puts ff's damping at 1.02, 18.5 % from the model's. The detector bench at tt gives an integral gain near lock of 3.75, against 3.28, and 2.58 and 4.81 at -40 and 125 C, because the charge near lock grows faster than band 0's DC current. Band 2, which ss takes at ratio 12, is unchanged, so damping at ss stays at the bottom of the aim and the bandwidth there at 1.71 MHz; those and the ratio-8 rows are left to the near-lock path and the ratio's gain, and the row stays open until the crossings are run on this design.

Lock at ff within the run
   At ff the ratio-12 tail was still moving 138 ppm at the end of its 1.5 us run (CI run of commit 845bdca). On the 3 us run at ff (commit 40adad4) the lock rule over the last 16 cycles, applied to the same record cut at each end time, gives 166.1 ppm at 1.5 us, 93.9 at 1.7 us, 63.3 at 1.8 us, 21.9 at 1.9 us and 21.5 at 2.0 us, with the last 16 cycles' mean at -69.8, -43.7, -36.0, -31.3 and -29.3 ps, and -21.3 ps at 3 us, where pfdcp's lock point for ratio 12 at ff reads -24.4 ps. The specification has the loop run until its phase error has settled, so the ratio-12 run, whose figures the lock rows read, now lasts 2 us, about 24 CPU-minutes a corner, under the 30 past which two runs may stand in its place. The ratio-8 run, which no lock row reads, stays at 1.5 us to keep CI under 400 CPU-minutes. With the 2 us run the whole loop locks at tt, ss and ff, its tail moving 12.5, 28.6 and 13.5 ppm over the last 16 cycles, with 1.93, 1.71 and 2.06 MHz, damping 1.00, 0.788 and 1.25, and the last 16 cycles' mean at -34.3, -39.1 and -29.1 ps against pfdcp's -29.0, -23.8 and -24.4 ps at ratio 12's lock point; the run took 1175, 1023 and 1182 s of CPU (loop bench at tt, ss and ff, run by hand at commit f3653b4).

Loop deck without an operating point at ss, 1.14 V, -40 C
   At ratio 10 at the crossing ss, 1.14 V, -40 C the loop deck stopped at its operating point, with gmin stepping, source stepping and the transient operating point all failing and the trouble reported on ref_drive, the reference's 50 ohm drive node (finding 61 of the design review). The same placement deck in bands 1 and 2 at 0.62 V reproduced it. With a 1 Tohm shunt on every node (rshunt) the operating point converges at once, and the placement run in band 2 places the step (decks run by hand at commit 54c227e). The shunt leaks a picoampere at a volt, against the pumps' microamperes. The bench's error names the node that ngspice reports.

CI over its time
   With the whole loop at ratios 12 and 8 in the loop bench, CI took 68.3 minutes and 417.8 CPU-minutes (CI run of commit 845bdca), against the plan's 60 and 400. Four changes brought it back. The loop and budget benches fit the preset level from the run with en low alone, since only the model's cold start reads the ring's start (preset fit 14 s of CPU against 110 s at tt, the same level). pfdcp's search starts its offsets at -80 ps, where the nominal crossings lie (Static phase error at each ratio's lock point). The drawn vco's configuration, whose one row reads the top of band 3, runs that chain of the ring bench alone (125 s against 752 s at ss, the same 999.025 MHz). ``make signoff`` runs both configurations side by side. The CI run of commit dd1404e, with the ratio-12 run lengthened to 2 us and pfdcp's lock-point search added, took 49.4 minutes and 349.7 CPU-minutes. The CI run of e05d9a3, on the same circuits and benches, took 57.9 minutes and 417.0 CPU-minutes, because each simulation took about a fifth more CPU on the shared machine (the ratio-12 loop run at tt 1523 s against 1246 s). So the 400 CPU-minutes were not held with margin, and ci_time went back on the open list. Two more cuts followed: KLU finds the loop deck's operating point, which halves the placement runs (44, 41 and 48 s against 99, 75 and 86 s for the ratio-12 placement), and the swapped-switch fault aims at pfdfd, whose three runs took 4.4 minutes side by side against the model bench's fits and cold start. The CI run of commit add29e1, with the integral unit of Damping over the bands (open), attempt 2, took 46.9 minutes and 320.0 CPU-minutes, 20 % under the plan's 400, which is about the spread seen between runs, and ci_time left the open list.

Random jitter over the limit
   The budget bench (``model/budget.py``, run by hand through ``signoff sim`` at commits e73b872 to 985b14f, which differ only in what it prints) estimates 33.69, 32.07 and 31.69 ps rms from 10 kHz to 25 MHz at tt, ss and ff at ratio 12, and 34.70 and 33.89 ps at ss, 1.14 V, -40 C and ff, 1.14 V, 125 C, against 15 ps. The ring alone gives 6.3 to 12.5 ps and the pumps under 1 ps, close to the plan's 8 and 3 ps, but the bias generator's noise on vbp gives 30.3 to 34.1 ps, 86 to 97 % of the power, against the plan's 3 ps. vbp carries 84, 28 and 13 nV/rtHz at 100 kHz, 1 MHz and 10 MHz at ff, and the ring turns it into frequency noise at 3.5 to 3.8 GHz/V, which the loop removes only below its bandwidth. A .noise run by hand at ff, 1.14 V, 125 C, with each device's share, puts 36 and 29 % of it at 100 kHz and 10 MHz in the main replica, 26 and 41 % in the opamp, 26 and 19 % in the vbp half-buffer's loads and 12 % in its pair and tail, flicker below 1 MHz and thermal above. Those runs shaped the noise with the linear loop of the pumps' DC currents (1.55 to 1.72 MHz), narrower than the loop that the model and the transistors settle with. The budget now builds its loop with the natural frequency and damping of the model's own settling from the 45 degree step (0.887 MHz and 0.876 at tt, 2.09 MHz), takes the vbp half-buffer's own noise at vbp's share of the ring's gain (0.886 at tt) and sums each ring stage's two outputs with their correlation. At tt (commit 7fe54d3) it gives 25.51 ps, of which the bias generator gives 24.36 ps (20.83 ps from the opamp and the main replica, 12.64 ps from the half-buffer) and the ring 7.57 ps. The correlation of the stage's outputs is weak (about -0.03 to -0.17), so it moves the ring's term by well under 1 %. The bias generator was sized for headroom and speed, and its devices run near threshold on a few microamperes, so the mend is larger devices and current in the replicas and the opamp, or more filtering at vbp above the loop's bandwidth, which the proportional path also passes through. The row stood in the open list at 25.51 ps at tt until attempt 2 below.

   Attempt 1, a quiet bias generator (not landed). Both replicas were made eight stage halves wide, the opamp's pair 128/1 um at about 95 uA a side on a 24/1 um mirror, the proportional pump one cell of 56 units' width with switches of seven units, and C2 eight plates (about 21 pF). On the schematic at tt in band 1 vbp carried 25, 9.3 and 5.6 nV/rtHz at 100 kHz, 1 MHz and 10 MHz against 82, 29 and 15, which on a loop of 1.8 MHz gives a bias term near 8.7 ps (.noise with the old budget's formulas, run by hand). The bias loop from vctrl to vbp had its -3 dB point at 55 to 111 MHz with at most 8.6 % of peaking, and the loop bench on the schematics at tt locked at 2.45 MHz with damping 0.861, -53.1 dBc and 4.64 mW (run by hand). The drawn cell passed the kit's DRC and LVS at 476.7 by 38.4 um. Three faults showed on the way. The first mirror of 8/4 um rose to 1 V at 125 C and took the pair out of saturation, so vbn ran to 0.9 V at the window's top. The proportional cell first scaled the unit's hold path with the rest and drew 0.99 mA standing. The model's preset block bench stopped on a time step too small once the ring ran, at tt and at ff, 1.14 V, 125 C, and ran under Gear. It was not landed because the extraction gives each drawn finger its own device, so the vco's extracted netlist grew from 488 to 1396 devices. Every bench that simulates the vco then ran about three times as long (the detector deck in the model's block fits over 11 minutes of CPU against 4.4), which would take CI well past its limit. The integral unit's charge near lock, which rose from 2.91 to 10.3 times its DC current at tt, 125 C on the schematics (detector bench, run by hand), is left to the near-lock path.

   Attempt 2, the same bias generator with the extraction's fingers merged (landed at six stage halves, commits 69cefca to 33c92bc). Drawing the replicas in fewer, wider fingers was tried first: twice the stage's fingers at four times their width. On the schematic the ring then stopped in band 0 at the window's bottom at tt, because vbn sat 34 mV low (0.281 against 0.315 V). In weak inversion a 16 um finger of the tail device carries 2.2 times the current per um of a 4 um one (operating point of one device each, run by hand), so the wide replica no longer ran at the stage's current density. The replicas therefore keep the stage's own finger width and many fingers, and the simulation cost is taken out of the netlist instead. ``make pex`` takes signoff's own extraction of the drawn vco, with the schematic's net names, and merges devices whose terminals, model and every parameter agree into one device with m (``layout/merge.py``). A PSP device is symmetric, so fingers drawn source-drain and drain-source are put in one order first. On the drawing before this change the merged netlist gave the same ring frequency as the unmerged one to nine digits (band 0 at the window's bottom, tt). ``signoff/culsbpll.toml`` simulates the merged netlist through its ``extracted`` key, and ``signoff/vco.toml`` still judges the layout on Magic's own extraction. The drawing showed one more fault. Magic's device generator names a cell from a hash of its parameters, and the replicas' base tail (24 fingers of 4 um) and band1 tail (64 fingers of 3 um) drew the same name, so the second replaced the first and overlapped its neighbours (4061 Magic DRC errors). Every device now gets a cell of its own name.

   At eight stage halves the drawn vco gave 11.93, 9.98 and 12.51 ps at tt, ss and ff and 5.57 ps at ss, 1.14 V, -40 C (budget bench, run by hand at commit 40faf68), but the loop bench's lock check drew 5.66 mW at tt against the 5 mW stretch row (run by hand at 40faf68). The replicas alone drew 2.4 mA there (operating point of the schematic at tt in band 1), and the proportional cell 0.82 mA. The design landed at six stage halves, with the proportional cell at 42 units and C2 at six plates. It draws 4.70 mW at tt, and the estimate is 12.49, 10.14 and 13.26 ps at tt, ss and ff (budget and loop benches, run by hand at commit 33c92bc), so the row is met at every corner. The bias generator gives 9.53, 7.71 and 10.05 ps and the ring 8.07, 6.59 and 8.64 ps, and vbp carries 30.0, 10.6 and 5.8 nV/rtHz at 100 kHz, 1 MHz and 10 MHz at tt in band 1. The plan's 12 ps, which leaves room below the limit, is missed by 0.5 ps at tt and 1.3 ps at ff. Eight halves would give it back at tt only, at 0.7 mW more than the stretch row allows, so the rest must come from the ring's share (8.6 ps at ff against its 8 ps) or a wider loop, which the near-lock path's resizing sets. At the crossings the estimate is 13.06 ps at ff, 1.14 V, 125 C (budget through ``signoff/crossings/culsbpll.toml``, run by hand at commit 126f73a). At ss, 1.14 V, -40 C the bench gives no figure: its halved ISF kicks give a Gamma 20.7 % of its peak away from the full kicks, so the ring's response is not linear enough there for the ISF, and the bench stops. Eight halves had given 5.57 ps there. Smaller kicks at that crossing were not tried. The whole transistor loop at tt on the six-half design with C1 of 120 pF (``make whole``, run by hand at commit 711c4d1) settles at 1.96 MHz with damping 0.952, a static error of -43.1 ps and 4.70 mW, in 14.1 minutes of CPU for its settling run against 44 to 47 before the merged extraction and the single proportional cell; the fallback's settling run on the same circuits reads 2.22 MHz and 0.792 (13 % high and 17 % low) and the model 1.68 MHz (14 % low).

   Attempt 3, the ring's own share (analysis, nothing changed). The ring gives 8.08, 6.52 and 8.70 ps at tt, ss and ff (CI run of c9138b8), over its planned 8 ps at tt and ff. Its loads and tails already run at twice the minimum length (0.26 um), and only the pairs are at 0.13 um. Longer pairs would slow the ring, and band 3 at vs_max reaches 719.7 MHz at ss, -40 C (ring bench, run by hand at d250397) against the 693.75 MHz that the search needs, so there is no speed to give. Lighter starving means more stage current at the same frequency, and both replicas and the proportional cell grow with it, so the ring's noise power falls as 1/I while the bias generator's current grows with I. A 30 % cut in the ring's noise power would take some 30 % more current in the ring, its replicas and the proportional cell, which draw well over 3 mA at tt (the replicas about 1.8 mA, scaled from the 2.4 mA of eight halves, and the proportional cell 0.61 mA), so about 1 mW more where 0.30 mW is left under the 5 mW stretch row. The ring's share is therefore left as it is. Both the bias generator's and the ring's noise are frequency noise that the loop removes below its bandwidth, so the jitter falls about as the square root of the bandwidth. By that scaling (not run) 12 ps needs about 2.4 MHz at tt and 2.7 MHz at ff at ratio 12, against 2.23 and 2.18 MHz now, inside the 1.5 to 3.5 MHz row. The loop's bandwidth is sized again with the near-lock path and the ratio (Loop bandwidth at ratio 8), and the plan's 12 ps is left to that sizing.

Ring bench with the quiet bias generator
   With the six-half bias generator the ring bench stopped at ff on vbp with a time step too small, at 158 ns in the run after band 0's bottom sensitivity (signoff run by hand at 711c4d1). Trap with xmu of 0.45 and Gear stopped at the same instant, so it was not the integrator's ringing. Six plates of C2 on vbp, as at the top level, let that run through, but in the CI run of c9138b8 the band-1 chain at tt, -40 C then found no frequency within its retries, and range_low_temperature, search_reach_temperature and search_overlap_temperature gave no figure there. With one plate the bench runs through at tt, ss and ff and at both temperature ends, and every ring row is met (``signoff sim signoff/culsbpll.toml ring``, run by hand at commit d250397): cover_low 88.7, 111.6 and 118.2 MHz, cover_high 1346.6, 999.0 and 2054.6 MHz, supply sensitivity 0.201, 0.203 and 0.153 %/% at tt, ss and ff, and at -40 C 45.0 MHz and 1288.4 MHz at tt and 13.9 MHz and 719.7 MHz at ss. Why six plates stall the band-1 chain at tt, -40 C was not looked into.

Model and logic
---------------

Model bench stopped under the swapped-pump fault
   Under the planted swap of the pump's up and dn switches the fitted pump currents change sign, and the model's loop runs away from the 45 degree step, so the step response found no fb edge near a ref edge and raised. The bench then exited before the cold start, so the fault read as a crash, which the fault check does not count as a catch. A ratio that does not settle now prints ``settled_n<ratio> = 0`` and leaves its rows without a figure, and the cold start runs on and prints the run's whole length (40 us) after CAL_FAIL. The fault now aims at pfdfd, whose units held on in up and in dn carry current of the wrong sign under the swap; the bench prints no ratio then (a pfdfd run at tt through ``signoff sim`` on a copy with the patch applied printed no freq_detect_ratio, and the same run without it 0.483), and pfdfd took 2.6 to 2.7 minutes a corner in the CI run of dd1404e, where the model bench's fits and cold start under the fault took 7 to 8 CPU-minutes a corner (CI run of e05d9a3). The cold start with the pump's sign swapped stays a unit test on the model (tests/test_loop.py: 40 us, not locked).

Band of the transistor loop
   The loop bench first took its band from the fast end of the window with a 5 % margin, which put 600 MHz in band 0 at tt, while the logic's search, with its margin of 5 counts in 32 at the preset level, takes band 1. The loop and model benches now take the band as the search does, from the same block fits, so the transistor loop, the model and the cold start all run 600 MHz in the same band.

Model against the transistor loop
   The model must give the bandwidth and damping of the transistor loop's settling within 20 %. The first CI run of the model compared it with the transistor loop on the nine-NAND detector and the resized pump, in band 1 at tt and ss and band 0 at ff.

   Attempt 1, ideal detector (up for the lag plus the reset pulse, dn for the reset pulse). Bandwidth was 14.7, 30.8 and 0.9 % off and damping 41.2, 44.2 and 25.9 % off at tt, ss and ff. The transistors settle with damping 0.70, 0.74 and 0.81, the model with 0.99, 1.06 and 1.01. Both have the same 2 zeta w_n, so the proportional path agrees and the transistors' integral path acts about twice as strongly. The first ten cycles of the transistor run at tt show the reason: each cycle C1 takes the pump current times the lag plus about 0.65 fC, so the pump pushes harder than the lag alone says while the error is large, and the settling overshoots more.

   Attempt 2, the detector's own pulse widths. The detector bench now measures up and dn against fb's lag from -600 to 600 ps, and the model ends each pulse at the measured width. At tt the dn pulse shrinks from 196 ps in phase to 154 ps once fb lags by 300 ps, and up grows 1.1 ps for each ps of lag near lock. Bandwidth then agrees within 6.9, 3.6 and 4.3 %, but damping is still 35.3, 21.8 and 23.7 % off (0.95, 0.90 and 1.00 against 0.70, 0.74 and 0.81). The shorter dn pulse explains about 0.15 fC of the 0.65 fC a cycle. The rest is likely switch charge of the pump units, which the DC pump fits do not see. The row stayed open with the figures of attempt 2.

   Attempt 3, the integral pump's charge per pulse pair. The transistor loop at tt was read again cycle by cycle (vctrl just before each ref edge, times C1): near lock C1 takes about 11.6 uA times the lag, 3.6 times the unit current, and at 2.5 ns about 9.9 fC against 8.0 fC from the DC current. The detector bench, with the integral unit into vctrl held at the middle of the window, gives the same charge (10.0 fC at 2.5 ns in band 1, run by hand), so it is the pulse pair's charge and not the loop around it. The detector bench now also integrates the current of the source that holds vctrl over the second pair, at lags from -2.5 to 2.5 ns, and the model adds to C1 at each pair what that charge has beyond the DC currents times the pulse widths, scaled by the unit current of the loop's band and swing. At tt this extra charge is about 140 ps of unit current with fb 2.5 ns late and -170 ps with it 2.5 ns early, which the DC fits cannot see; the circuit cause inside the unit was not isolated. The transistor runs of the CI run of 37dadd9 were compared by hand with the model on the new fits (model bench at tt, ss and ff, run by hand at commits 1a34f62 and a592179): damping agrees within 16.2, 12.4 and 14.8 % and bandwidth within 1.2, 2.3 and 7.0 %, so the row is met. The CI run of 8d4fa72 gives the same: damping within 16.2, 12.4 and 14.8 % and bandwidth within 1.2, 2.3 and 7.0 % at tt, ss and ff. Adding the same extra charge to the proportional path as well was tried and dropped: bandwidth then ran 36 % high at tt, since vbp is not held as vctrl is and the transimpedance fit already carries that path.

Model's proportional path over the bands (open, analysis)
   The model turns the proportional pump's current into vbp's excess through the bias generator's fitted transimpedance and gives that excess the ring's whole gain, as if it were swing. On the block fits and whole-loop records of the CI run of commit add29e1 it reads the bandwidth 25.0, 30.6 and 14.0 % low at ratio 8 (band 0 at tt, ss and ff), 15 % low at ratio 12 at ff (band 0) and 17 % high at ss (band 2). Scaling only the proportional pump's currents in the model, in the band that each run takes, with the step and start frequency of each whole-loop record (model runs in Python on those fits, run by hand): 1.2 times in band 0 brings the three ratio-8 runs and ratio 12 at ff to within 3 to 15 % in bandwidth, while band 2 at ss needs about 0.8. That is the pattern of vbp's share of the ring's gain, which ``make kick`` measured on an earlier design at 1.04, 1.18 and 0.95 in band 0 at tt, ss and ff and 0.89, 0.73 and 0.99 in the bands that ratio 12 took (Loop bandwidth at ratio 8 (open)). The proportional currents scaled by those shares and a common 1.2 put all six runs (ratios 8 and 12 at tt, ss and ff) within 11 % of the whole loop in bandwidth and damping, against 28 % at worst unscaled. The common factor is not measured: the proportional pump's charge per pulse beyond its DC current times the width, like the integral unit's near-lock charge, is one candidate, and the .ac transimpedance with the ring held still another. Nothing is built: the model would need vbp's share in each band from its block fits (the budget bench measures it in one band) and a measured proportional charge, and the factor 1.2 taken alone would be a fit to the loop that the model is compared with, which the model's rows must not be. model_bandwidth_n8 stays open.

Whole loop at the crossings (open)
   The loop bench (ratios 12 and 8) and the same bench at ratio 10 alone ran at the four crossings of ``signoff/crossings/culsbpll.toml`` on commit add29e1 (``signoff sim`` through copies of that configuration, run by hand). The ratio-12 and ratio-10 runs last 2 us and the ratio-8 run 1.5 us.

   .. list-table:: Whole transistor loop at the crossings, commit add29e1
      :header-rows: 1

      * - Crossing
        - Ratio 12: band, MHz, damping, locked
        - Ratio 10
        - Ratio 8
        - Model off in bandwidth, ratio 12 / 10 / 8 (%)
      * - ss, 1.14 V, -40 C
        - 3, 1.49, 0.678, 1
        - 2, 1.37, 0.763, 1
        - 2, 1.21, 0.876, 0 (1461 ppm, tail at -299 ps)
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
      * - ff, 1.26 V, -40 C, slow passives
        - no figure
        - no figure
        - no figure
        -

   Against the runs of commit 7ab1bc9 (design review, findings 50, 51 and 60), the larger integral share in band 0 took the bandwidth at ff, 1.14 V, 125 C further over the row, to 3.85 MHz at ratio 12 (4.19 before) while ratio 10 fell from 4.80 to 4.39 MHz; at ss, 1.14 V, 125 C with fast passives ratio 10 now locks (it did not); at ss, 1.14 V, -40 C ratio 12 sits at 1.49 MHz and damping 0.678 (1.51 and 0.661 before), just under both rows, and ratio 8 does not lock in its 1.5 us run. Band 0 hot and bands 2 and 3 cold span 1.2 to 4.9 MHz, so the loop's gain still follows the ring's band and temperature far more than the ratio; the integral unit's charge near lock (an integral gain near lock of 0.36 at ss, -40 C against 6.14 at ff, 125 C in the CI run of add29e1) is the largest term, and the near-lock path is the mend that these rows wait for.

   At ff, 1.26 V, -40 C with slow passives the block fits stopped before any loop ran: the ring's tuning run in band 0 at vs_min ended at 2.5 ns with a time step too small on xvco.lb1_3, a band-1 load node that its switch leaves floating in band 0. The same deck runs through under Gear, and under trap with a 1 Tohm shunt on every node (rshunt, as the loop deck has; both run by hand on the stopped deck). The tuning deck of the block fits is not changed yet, since a change there moves every fitted figure and needs its own CI run; at commit 7ab1bc9 the same crossing ran through.

