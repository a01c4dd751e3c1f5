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

The ring, pfdfd, pfdcp and search benches ran at commit 613401b (seven proportional units in the pfdcp bench, which sets neither the pump window nor the detection ratio). The startup bench ran again at commit e6460af, where vpreset became an rppd divider, and its figures below are from that run. pfdfd ran again at commit 5524793 after its bench was mended (Design failures, Detection bench stopped at ff, 1.26 V, -40 C), and its row below is from that run. pfdcp ran without its mismatch samples.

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
     - 47.4
     - **510.9**
     - 197.4
     - 246.3
   * - Highest frequency covered (MHz)
     - at least 600
     - 632.8
     - 1608.7
     - 890.5
     - 1352.3
   * - Smallest band overlap (%)
     - at least 10
     - 429.4
     - 55.4
     - 104.9
     - 137.4
   * - Supply sensitivity (%/%)
     - at most 0.25
     - 0.177
     - 0.178
     - 0.211
     - 0.120
   * - Smallest band span
     - at least 1.56
     - 6.41
     - 1.84
     - 2.44
     - 2.87
   * - Pump error over the window (%)
     - at most 20
     - **21.5**
     - 6.2
     - 7.4
     - 2.5
   * - Static phase error, nominal (ps)
     - within 150
     - **not printed**
     - -37.3
     - -38.4
     - -25.6
   * - Frequency detection
     - at least 0.25
     - 0.377
     - 0.491
     - 0.490
     - 0.489
   * - Start-up time (ns)
     - at most 1280
     - 780.7
     - 401.6
     - 450.4
     - 607.9
   * - Preset level error (mV)
     - within 10
     - -2.60
     - 3.05
     - 4.49
     - -5.55
   * - Search miscounts
     - 0
     - 0
     - 0
     - 0
     - 0

Findings
--------

The passive crossings change little. The ring runs within 0.2 % of its figures at ss and ff, because its tuning is set by devices and wiring capacitance, which the capacitor corner does not reach.

At ff, 1.14 V and 125 C the lowest band bottoms out at 510.9 MHz with the swing at the window's low end, so ratio 8 (400 MHz) cannot lock there. The near-threshold ring runs faster hot, and at ff the fastest devices add to it. The range would need a lower bottom in band 0, either a wider control window at the low end or a weaker base segment.

At ss, 1.14 V and -40 C the bias generator runs a pump unit at 0.09 uA, an eighth of its current at ss. The pump error over the window reaches 21.5 %, and the pfdcp case of band 3 at the low end of the window printed no static phase error, so that row has no figure there (band 0 at the top end gave -40.4 ps). Its run log was overwritten by the next crossing and was not read. The ring still spans 47 to 633 MHz there.

vpreset's load copy followed the PMOS threshold, and its error ran from -76.8 mV (ss, cold) to +143.6 mV (ff, hot) at commit a7ba446. The divider that replaced it holds the level within 3.1 mV at the two device crossings. The passive crossings pull furthest (+4.49 and -5.55 mV), because there the foot switch and the rppd units move in opposite directions and the switch's share of the ratio changes. Start-up completes within the bias wait at every crossing, slowest at ss_cold (780.7 ns), where the pass gate's n side has the least overdrive. The model's preset bench (``model/blocks.py``), which had stopped at ff_hot_low because the ring stalled after its first edge at a swing of 0.506 V, now runs at both device crossings: it reads a swing of 0.6524 V and a settling constant of 252 ns at ss_cold, and 0.6468 V and 97.7 ns at ff_hot_low (called alone by hand at commit e6460af on the startup bench's model header, from the schematic vpreset with the extracted vco).

The first pfdfd run gave 0.066 at ss, 1.14 V and -40 C and stopped with a time step too small at ff, 1.26 V and -40 C. Both came from the bench, which put vctrl below the window's bottom at 1.14 V and left fb without its wire load, and the mended bench meets the row at every crossing.

Apart from the preset level, none of these cases is mended yet, and they stand in ``signoff/pending`` under crossings.
