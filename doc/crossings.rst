Crossings
=========

The sign-off corners pair slow devices with low supply and heat, and fast devices with high supply and cold. A near-threshold ring does not sit at the edge of its range at those pairings, so we also ran each block's shortest bench at four crossings of the ranges, with the drawn vco extracted (capacitance only) and the other blocks as schematics. ``make crossings`` runs them outside CI from ``signoff/crossings/culsbpll.toml``, and signoff's own figure lines are kept in ``build/crossings/``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.14 V
     - -40 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 125 C
     - bcs
   * - ss_fast_passives
     - ss
     - 1.14 V
     - 125 C
     - bcs
   * - ff_slow_passives
     - ff
     - 1.26 V
     - -40 C
     - wcs

``make crossings`` ran at commit 7388232, whose circuits are those of the present design but for vpreset's foot switch, two 16 um NMOS in series there, which moved the preset level by under 0.02 mV and has since gone back to one 8 um switch (Design failures, Preset switch leakage). Two of its runs stopped: pfdfd at ss_cold lost its operating point, and the ring bench at ss_fast_passives stopped at -40 C with a time step too small on vbp. pfdfd now carries a 1 Tohm shunt on every node and ran through by hand (commit b3c9b65). The same shunt let the ring bench run through at ss_fast_passives, -40 C by hand (commit 7edc521), but stopped it at ff in CI, so the ring bench runs without it, and the ring's figures at that temperature end come from the deck with the shunt. pfdcp ran without its mismatch samples. The ring, startup and detector benches also run each crossing at -40 and 125 C through their ``at`` rows, so each crossing's temperature end that differs from its own temperature is a further case: ss_cold at 125 C is the ss corner and ff_hot_low at -40 C is ff at 1.14 V. The whole loop ran at every crossing and at ratios 8, 10 and 12 (``make whole`` with ``WHOLE=signoff/crossings/whole.toml``, twelve runs of 2 us at commit d82bc68, whose circuits are those of the present design but for vpreset's foot switch, which is off during the loop's run), and the jitter budget at both temperature crossings (``signoff sim signoff/crossings/culsbpll.toml budget``, by hand at 7edc521). Every figure below is on the extracted vco with the other blocks as schematics.

Results
-------

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_fast_passives
     - ff_slow_passives
   * - Lowest frequency covered (MHz)
     - at most 400
     - 13.9
     - 348.6
     - 111.6
     - 118.1
   * - Highest frequency covered (MHz)
     - at least 600
     - 719.7
     - 1787.9
     - 999.7
     - 2053.1
   * - Band 3 at the count point, for the search (MHz)
     - at least 693.75
     - 719.7
     - 1787.9
     - 999.7
     - 2053.1
   * - Smallest band overlap (%)
     - at least 18.75 (search), 10 (range)
     - 1131.4
     - 70.5
     - 155.3
     - 375.3
   * - Supply sensitivity, worst over the window's ends (%/%)
     - at most 0.25
     - **2.73** (band 0 at vs_min, 13.9 MHz); 0.20 at the window's top
     - 0.151
     - 0.206
     - 0.165
   * - Supply sensitivity over the loop's operating stretch, 400 to 693.75 MHz (%/%; own row at both temperature ends, ring bench by hand at 4ddc85b)
     - at most 0.25
     - 0.198; 0.191 at 125 C
     - 0.126; 0.140 at -40 C
     - 0.193; the run at -40 C stops on vbp
     - 0.131; 0.156 at 125 C
   * - Smallest band span
     - at least 1.56
     - 18.91
     - 2.40
     - 3.70
     - 6.82
   * - Pump error over the window (%)
     - at most 20
     - **22.24** (band 0 at vs_max against mid-window); 17.6 in bands 2 and 3
     - 2.71
     - 6.00
     - 4.17
   * - Up against down (%)
     - at most 3
     - 1.47
     - 2.71
     - 1.48
     - 1.52
   * - Static phase error, nominal, worst bounding point (ps)
     - within 150
     - -141.0
     - -31.2
     - -56.6
     - -41.0
   * - Frequency detection
     - at least 0.25
     - 0.470
     - 0.488
     - 0.484
     - 0.489
   * - Integral gain near lock, and at the temperature ends
     - 0.5 to 2
     - 1.09, 1.15
     - 1.18, 1.18
     - 1.15, 1.09
     - 1.18, 1.17
   * - Pulse height (%)
     - at least 90
     - 103.6
     - 101.8
     - 102.6
     - 102.2
   * - Width slope near lock
     - 0.9 to 1.2
     - 1.04 (1.07 at 125 C)
     - 1.13 (1.10 at -40 C)
     - 1.08 (1.04 at -40 C)
     - 1.10 (1.11 at 125 C)
   * - Start-up time (ns)
     - at most 1280
     - 1182.7 (975.1 at 125 C)
     - 610.2 (661.6 at -40 C)
     - 682.2 (837.8 at -40 C)
     - 922.6 (879.8 at 125 C)
   * - Preset level error (mV)
     - within 10
     - -2.63 (+1.16 at 125 C)
     - +3.03 (-1.43 at -40 C)
     - +4.42 (-0.16 at -40 C)
     - -5.56 (-1.61 at 125 C)
   * - Search miscounts
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Model bandwidth, ratios 8 and 10 (MHz)
     - 1.5 to 3.5
     - 1.88, 1.94
     - 2.46, 2.41
     - 1.85, 1.86
     - 2.04, 2.09
   * - Model damping, ratios 8 and 10
     - at least 0.7
     - 1.030, 0.907
     - 1.333, 1.203
     - 0.993, 0.893
     - 1.006, 0.926
   * - Model cold start, worst of ratios 8, 10 and 12 (us)
     - at most 20
     - 10.34
     - 10.98
     - 9.70
     - 10.98
   * - Bias loop's pole (MHz)
     - at least 25
     - **20.05**
     - 57.13
     - 33.00
     - 52.46
   * - Random jitter, estimate (ps)
     - at most 15
     - 10.74
     - 13.46
     - not run
     - not run

Figures in bold miss their row; they stand in ``signoff/pending`` under crossings. The temperature ends at the crossings meet their rows wherever they ran: band 0's bottom is at most 350.4 MHz (ff_slow_passives at 125 C), band 3 reaches at least 719.7 MHz at the count point (ss_cold), and adjacent bands overlap by at least 70.5 % (ff_hot_low).

The whole loop at the crossings
-------------------------------

Each run starts from the preset swing of the band that the search takes, with a 45 degree step, and runs 2 us; bandwidth and damping come from the settling fit of its phase error, and the model runs beside it on the same corner's block fits.

.. list-table::
   :header-rows: 1

   * - Crossing, ratio
     - Band
     - Locked
     - Bandwidth (MHz)
     - Damping
     - Last 16 cycles (ppm)
     - Settled error (ps)
     - Model (MHz, damping)
   * - ss_cold, 8
     - 2
     - 1
     - 1.88
     - 1.025
     - 8.8
     - -37.9
     - 1.81, 0.958
   * - ss_cold, 10
     - 2
     - 1
     - 1.96
     - 0.951
     - -1.9
     - -40.4
     - 1.89, 0.872
   * - ss_cold, 12
     - 3
     - 1
     - 1.94
     - 0.783
     - 3.2
     - -48.9
     - 1.89, 0.720
   * - ff_hot_low, 8
     - 0
     - 1
     - 2.52
     - 1.559
     - 34.8
     - -28.3
     - 2.55, 1.259
   * - ff_hot_low, 10
     - 0
     - 1
     - 2.46
     - 1.399
     - 16.7
     - -9.6
     - 2.46, 1.173
   * - ff_hot_low, 12
     - 0
     - 1
     - 2.50
     - 1.252
     - 7.8
     - -22.9
     - 2.41, 1.102
   * - ss_fast_passives, 8
     - 0
     - 1
     - 1.78
     - 1.020
     - 0.5
     - -26.5
     - 1.84, 0.982
   * - ss_fast_passives, 10
     - 1
     - 1
     - 1.86
     - 0.908
     - 2.0
     - -42.9
     - 1.86, 0.885
   * - ss_fast_passives, 12
     - 2
     - 1
     - 1.98
     - 0.884
     - -14.6
     - -42.8
     - 1.91, 0.854
   * - ff_slow_passives, 8
     - 0
     - 1
     - 2.08
     - 1.048
     - -1.9
     - -20.7
     - 2.06, 0.995
   * - ff_slow_passives, 10
     - 0
     - 1
     - 2.13
     - 0.946
     - 4.5
     - -23.9
     - 2.08, 0.923
   * - ff_slow_passives, 12
     - 0
     - 1
     - 2.14
     - 0.882
     - 0.1
     - -19.4
     - 2.10, 0.849

Every run locks inside 1.5 to 3.5 MHz with damping at least 0.7, and the model comes within 3.9 % of the bandwidth and 19.3 % of the damping. At ff, 1.14 V, 125 C band 0 carries every ratio and the damping, 1.25 to 1.56, lies above the aim of 0.75 to 1.0, since vbp carries more of the ring's gain in band 0 hot; the ratio-8 run there still moves 34.8 ppm at 2 us.

Findings
--------

At ss, 1.14 V, -40 C the ring's supply sensitivity is 2.2 to 2.7 %/% at the window's bottom in every band, where the ring runs at 13.9 to 38.1 MHz with the stage near its threshold, and 0.04 to 0.20 %/% at the window's top (ring bench by hand at 7edc521). The loop there locks in band 2 at swings of 0.593 and 0.617 V (ratios 8 and 10) and in band 3 at 0.627 V (ratio 12), against a top of 0.650 V, and no ratio's target lies within a factor of 5 of a band's bottom, so the loop does not run where the row misses. The ring bench now also measures the sensitivity over the loop's operating stretch, from 400 MHz to 693.75 MHz (600 MHz and the search margin), at both ends of each band's stretch, which a search on swing finds inside the window, and its own row, supply_sensitivity_operating_temperature, holds it to the same 0.25 %/% at both temperature ends of every corner, with the window's figure printed beside it. There it is 0.198 %/%, at the top of band 3's stretch (706 MHz), against 2.73 over the window, and at every crossing and temperature end it lies between 0.126 and 0.198 %/% (ring bench by hand at 4ddc85b, through the crossings configuration, and at ss, -40 C, which is this crossing, through the main one). The run at ss, 1.14 V, 125 C with fast passives at -40 C still stops on vbp, as before.

At the same crossing the pump error over the window is 22.24 %, in band 0 between the window's middle and its top; in bands 2 and 3, the bands that the loop takes there, it is at most 17.6 %. Up against down stays at 1.47 %, and the whole loop and the model settle inside their rows at every ratio there. Before the integral unit's park loops the error was 28.95 % and the model's cold start did not settle in 40 us; it now settles in 10.34 us.

The bias loop's pole at ss_cold is 20.05 MHz against the own row's 25 MHz, set for ten times a loop bandwidth of 2.5 MHz; the loop there settles at 1.88 to 1.96 MHz, so the pole is 10.2 times the loop's bandwidth and the bias loop shows no peaking (0.0017 %).

The pfdfd and ring decks stopped at two crossings on nodes that the integral unit's off switches and the bias generator leave floating in the first time steps; a 1 Tohm shunt on every node, as the loop and pfdcp decks already had, mended both (Design failures, Decks at the crossings).

The passive crossings change little. The ring runs within 0.2 % of its figures at ss and ff, because its tuning is set by devices and wiring capacitance, which the capacitor corner does not reach. The preset divider's error moves most at the passive crossings, because the foot switch and the rppd units move in opposite directions there.
