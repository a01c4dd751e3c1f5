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

The benches ran on the present design. The ring and pfdfd benches ran at commit 025ce04, whose ring, detector and benches are those of the present design. The pfdcp, search and model benches ran on the loop of commit 7d1f8b2 with the search bench of commit 277b31e, and the startup bench on commit 0a88556 (seven proportional units, C1 of 120 pF). pfdcp ran without its mismatch samples. The ring and startup benches also run each crossing at -40 and 125 C through their ``at`` rows, so each crossing's temperature end that differs from its own temperature is a further case: ss_cold at 125 C is the ss corner and ff_hot_low at -40 C is ff at 1.14 V.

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
     - 19.8
     - 354.3
     - 114.1
     - 120.1
   * - Highest frequency covered (MHz)
     - at least 600
     - 727.8
     - 1801.0
     - 1010.0
     - 2065.1
   * - Band 3 at the count point, for the search (MHz)
     - at least 693.75
     - 727.8
     - 1801.0
     - 1010.0
     - 2065.1
   * - Smallest band overlap (%)
     - at least 18.75 (search), 10 (range)
     - 819.8
     - 69.4
     - 153.0
     - 371.1
   * - Supply sensitivity (%/%)
     - at most 0.25
     - **4.74**
     - 0.165
     - 0.203
     - 0.158
   * - Smallest band span
     - at least 1.56
     - 14.19
     - 2.38
     - 3.67
     - 6.76
   * - Pump error over the window (%)
     - at most 20
     - **28.95**
     - 6.16
     - 11.03
     - 4.96
   * - Static phase error, nominal (ps)
     - within 150
     - **not printed**
     - -37.7
     - -38.0
     - -32.3
   * - Frequency detection
     - at least 0.25
     - 0.368
     - 0.493
     - 0.491
     - 0.489
   * - Start-up time (ns)
     - at most 1280
     - 1038.9 (ss at -40 C)
     - 534.4 (580.3 at -40 C)
     - 598.4 (734.8 at -40 C)
     - 809.9
   * - Preset level error (mV)
     - within 10
     - -2.60 (ss at -40 C)
     - +3.05
     - +4.49
     - -5.55
   * - Search miscounts
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Model bandwidth, ratio 8 (MHz)
     - 1.5 to 3.5
     - **4.55**
     - 2.94
     - 3.15
     - 2.15
   * - Model bandwidth, ratio 10 (MHz)
     - 1.5 to 3.5
     - **5.02**
     - 2.81
     - 2.60
     - 1.96
   * - Model damping, ratios 8 and 10
     - at least 0.7
     - 0.959, 0.966
     - 0.936, 0.923
     - 0.849, 0.850
     - 1.288, 1.201
   * - Model cold start, worst of ratios 8, 10 and 12 (us)
     - at most 20
     - **not settled in 40**
     - 13.54
     - 10.34
     - 13.54

Figures in bold miss their row; they stand in ``signoff/pending`` under crossings. The temperature ends at the crossings meet their rows wherever they ran: band 0's bottom is at most 356.1 MHz (ff_slow_passives at 125 C), band 3 reaches at least 727.8 MHz at the count point (ss_cold), and adjacent bands overlap by at least 69.4 % (ff_hot_low).

Findings
--------

The range repairs hold at the crossings. Band 0 at vs_min at ff, 1.14 V, 125 C now starts at 354.3 MHz, where it started at 510.9 MHz before the window's bottom went to 0.45 V and the band1 segment doubled, and band 3 at ss, 1.14 V, -40 C reaches 727.8 MHz at the count point against the 693.75 MHz that the search needs at ratio 12 (632.8 MHz before). The model's search at ss_cold takes band 2 at ratios 8 and 10 and band 3 at ratio 12, and its curves now hold the window-end frequency beyond the window.

At ss, 1.14 V, -40 C the ring's supply sensitivity is 4.74 %/% in band 0 at vs_min, where the ring runs at 19.8 MHz with the stage near its threshold. At the window's top it is 0.18 to 0.19 %/%. The window's bottom at 0.45 V, which gives the range at ff, 1.14 V, 125 C, puts the cold slow corner's bottom band in deep subthreshold. Not mended.

At the same crossing the integral path's charge per unit of lag near lock is 0.003 of the pump unit's current (the detector bench inside the model bench; 0.46 uA a unit), since the pump's switches move more charge than its current does in a pulse (finding 24 of the design review). The pump error over the window reaches 28.95 %, the pfdcp case of band 3 at vs_min finds no zero of the charge (band 0 at the top gives -40.2 ps), and the model settles on the proportional path alone, with 4.55 and 5.02 MHz at ratios 8 and 10; its cold start gets lock from the logic at every ratio but the phase error does not stay within 150 ps in 40 us. These wait on the pump unit's switching charge, which is not mended.

At ss, 1.14 V, -40 C with fast passives the ring bench stopped with a time step too small at vbp 252.8 ns into its run, so the ring's temperature rows have no figure there. The ring bench carries no C2 on vbp, where the top level has 2.7 pF, but the same deck with C2's two plates on vbp also stopped on vbp, in later runs of the deck (1.74 to 2.42 us), while the deck without them stopped again at 252.8 ns (both run by hand from the ff_slow_passives deck with the devices, supply and passives changed). The cause is not found; the same bench ran through at ss, 1.14 V, -40 C with slow passives (ss_cold).

The startup bench at ss_cold, with a first run of 1.3 us at every corner, timed out after 30 minutes beside the other crossings. The same conditions are the ss corner at -40 C, whose run on the mended bench (startup bench at commit 0a88556, corner ss with ``at`` -40 C, where the first run is repeated for 1.3 us) gives 1038.9 ns and -2.60 mV, so ss_cold was not run again as a crossing.

The passive crossings change little. The ring runs within 0.2 % of its figures at ss and ff, because its tuning is set by devices and wiring capacitance, which the capacitor corner does not reach. The preset divider's error moves most at the passive crossings, because the foot switch and the rppd units move in opposite directions there.
