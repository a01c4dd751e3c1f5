Design review
=============

The plan was read, with the specification alone, by reviewers who had no part in it. Each worked concrete cases by hand and reported faults with a failing case. Nothing was simulated in the review itself. A second reading of the plan added five cases (R1 to R5 below). The table gives each finding, the fix now in the design, and the run that covers it. Where the part is not built yet, the row says so, and the case stands in ``signoff/pending``.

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
     - Search with vctrl preset to the fast end of the window, and take the lowest band whose count reaches the target. The loop bench picks its band the same way, with 5 % margin.
     - Logic bench, not built yet (pending). The loop bench's band choice is printed as ``band``.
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
     - The faults are not built yet (pending).
   * - 6
     - An rppd divider makes the preset ratiometric, 15 % slow at ss and 19 % fast at ff, beyond the 10 % band overlap.
     - medium
     - vpreset refers its level to vdd.
     - Startup bench, own row preset_level (within 10 mV) at every corner.
   * - 7
     - At power-up vctrl sits near vdd, the replica is told to run at zero current, and the start-up circuit releases into the off state.
     - medium
     - preset rises with en, and the bias wait covers five time constants of vpreset into C1 plus the bias start-up.
     - Startup bench, own row startup_time at every corner. Model cold start not built yet (pending).
   * - 8
     - In lock the fb count changes next to the ref edge that samples it, so an exact-count lock rule takes about 30 windows.
     - medium
     - Lock after four windows within one count, loss after two windows off by two or more.
     - Logic bench, not built yet (pending).
   * - 9
     - A schematic that reaches 750 MHz at ss survives only a 20 % extraction loss, while extracted rings run at 0.45 to 0.8 of the schematic.
     - medium
     - The layout starts with one extracted stage, and the schematic's ss target is reset from the measured ratio. Until then the ring aims at 700 MHz or more at ss.
     - Layout not built yet (pending).
   * - 10
     - Switched load segments raise C_B, so damping falls from 1.02 at tt to 0.67 in the ss top band.
     - medium
     - The loop is sized with C_B measured per band, for damping of at least 0.8 in the top band at ss.
     - Ring bench prints C_B per band; loop row damping at ss.
   * - 11
     - A loop run started from .ic on vctrl alone starts with a cycle or more of phase error, not a clean 45 degree step.
     - medium
     - The ring starts running, pump_en stays low for two reference cycles, and the reference is placed 2.5 ns ahead of an fb edge.
     - Loop bench prints first_error_ps and stops when it is not 2.5 ns within 10 %.
   * - R1
     - A band whose fast end reaches 606 MHz at 1.26 V is accepted, and after the supply falls to 1.14 V and the die heats, 600 MHz needs a swing beyond the window.
     - medium
     - The search must accept a band only if its count exceeds the target by the supply and temperature drift plus count and preset errors.
     - Logic bench, not built yet (pending).
   * - R2
     - A ring stuck at 591 MHz reads 31 or 32 counts in every 32-cycle window, so lock is declared and never lost while the phase slips.
     - medium
     - Lock must be judged on the accumulated fb-minus-ref count over all four windows, and lost when it drifts by two.
     - Logic bench, not built yet (pending).
   * - R3
     - A ratio written while locked keeps a band that cannot reach the new frequency.
     - medium
     - An accepted change of ratio, manual_band or band while enabled must drop locked and restart from BIAS, with the divider held in reset while its select changes.
     - Logic bench, every ratio pair, not built yet (pending).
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
