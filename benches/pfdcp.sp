* pfdcp: detector and pump unit on the ring's own bias, static phase error and pump currents

.include build/netlist/pfd.spice
.include build/netlist/chargepump.spice
.include build/netlist/proportionalpump.spice
.include build/netlist/vco.spice
.include build/netlist/d2s.spice
.include build/netlist/outbuf.spice
.include spice/window.spice

* The default reltol of 1e-3 moves the reset pulse by 40 ps and the static phase error by
* 20 ps in this deck, so it is tightened here. At ss, 1.14 V, -40 C the first point of the
* sweep (band 0 at vs_min, a unit near 0.1 uA) found no operating point within the default
* 100 iterations, so the limit is raised (fixed gmin steps instead of the dynamic stepping
* lost the operating point at ss, 1.14 V, 125 C). A 1 Tohm shunt on every node holds the
* nodes that a switch leaves floating, where some mismatch samples lost the operating point.
.options reltol=1e-4 itl1=1000 rshunt=1e12

* supplies, control window and band: place 0, 1, 2 is vs_min, the middle and vs_max; code is the band
vdd vdd 0 {vdd}
vss vss 0 0
vplace place 0 1
bswing swing 0 v = {vs_min} + v(place)*{(vs_max-vs_min)/2}
.csparam vs_low={vs_min}
.csparam vs_high={vs_max}
evctrl vctrl 0 vdd swing 1
vcode code 0 0
bband0 band0 0 v = {vdd}*pwl(v(code), -1,0, 0.5,0, 0.6,1, 1.5,1, 1.6,0, 2.5,0, 2.6,1, 4,1)
bband1 band1 0 v = {vdd}*pwl(v(code), -1,0, 1.5,0, 1.6,1, 4,1)
ven en 0 {vdd}
vpump_en pump_en 0 {vdd}

* ring and bias generator, for vbn
* The ring's outputs are tied together so that it does not oscillate. vbn comes from the
* replica and does not depend on the ring, and a running ring would cost ten times the CPU.
* The tie is lifted, and the ring kicked, only for the short runs that find the lock points.
xvco vctrl band0 band1 en clkp clkn vbp vbn vdd vss vco
rring_hold clkp clkn 1
iring_kick clkp 0 pulse(0 0 0.1n 20p 20p 100p 1)

* reference through 50 ohm and a kit buffer, as in the loop bench
vref ref_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref ref_source ref_drive 50
xref_buffer ref ref_drive vdd vss sg13g2_buf_1

* fb from the divider's output flop, the same kit cell with the same load as in the loop (the
* detector, the divider's feedback gate and 10 fF of wire), so that its edge has the flop's drive.
* The flop is clocked at 20.04 ns, so fb slips 40 ps a reference cycle, and cleared between edges.
vclk clk_source 0 pulse(0 {vdd} 10n 100p 100p 9.92n 20.04n)
rclk clk_source clk_drive 50
xclk_buffer clk clk_drive vdd vss sg13g2_buf_1
* The flop is also cleared for the first nanosecond of every run, because in some mismatch
* samples its operating point holds fb high and the first edge never comes.
vclear clear_periodic 0 pulse({vdd} 0 18n 100p 100p 2n 20.04n)
vclear_start clear_source clear_periodic pwl(0 {-vdd} 1n {-vdd} 1.1n 0)
xclear_buffer clear_b clear_source vdd vss sg13g2_buf_1
xfb_flop fb fb_b clk vdd clear_b vdd vss sg13g2_dfrbp_1
xfb_gate feedback_load vss vss fb vdd vdd vss sg13g2_a22oi_1
cw_fb fb vss 10f

xpfd ref fb pump_en up upb dn dnb vdd vss pfd

* integral pump into vctrl
xintegral up upb dn dnb vbn band0 band1 out vdd vss chargepump
vout out vctrl 0

* proportional pump as at the top level, into a stand-in for vbp at the vctrl level
xproportional up upb dn dnb vbn band0 band1 vbp_load vdd vss proportionalpump
vvbp_load vbp_load vctrl 0

* static units for the DC currents: one held in up, one in dn
xsink_unit vdd vss vss vdd vbn band0 band1 sink_out vdd vss chargepump
vsink_out sink_out vctrl 0
xsource_unit vss vdd vdd vss vbn band0 band1 source_out vdd vss chargepump
vsource_out source_out vctrl 0

* one ring stage's tail, copied from the vco with its switches, drain held at the replica's tail node
etail_drain tail_drain 0 xvco.source_replica 0 1
vtail tail_drain tail_top 0
xtail_base tail_base vbn vss vss sg13_lv_nmos w=12u l=0.26u ng=3 m=1
xtail_base_switch tail_top en tail_base vss sg13_lv_nmos w=15u l=0.13u ng=4 m=1
xtail_band0 tail_band0 vbn vss vss sg13_lv_nmos w=6u l=0.26u ng=2 m=1
xtail_band0_switch tail_top band0 tail_band0 vss sg13_lv_nmos w=7.5u l=0.13u ng=2 m=1
xtail_band1 tail_band1 vbn vss vss sg13_lv_nmos w=24u l=0.26u ng=8 m=1
xtail_band1_switch tail_top band1 tail_band1 vss sg13_lv_nmos w=30u l=0.13u ng=8 m=1

* mismatch probe: two equal devices carry equal currents in the nominal run and differ in a
* mismatch sample, where the pump sweep is skipped because no sampled row reads it
vprobe_gate probe_gate 0 0.6
vprobe_a vdd probe_drain_a 0
vprobe_b vdd probe_drain_b 0
xprobe_a probe_drain_a probe_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xprobe_b probe_drain_b probe_gate vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* the ring's load in the loop, as in the tuning runs of the loop model, placed last so that the
* mismatch samples draw the same values for every device above
xring_d2s clkp clkn ring_clk vdd vss d2s
xring_buffer ring_clk ring_out vdd vss outbuf
cring_out ring_out vss 250f

.control
set num_threads=1

* static phase error: net charge into out over one reference cycle at three offsets 40 ps
* apart, as fb slips 40 ps a cycle; the three move on by 120 ps at a time until two neighbours
* bracket zero charge, and the offset is interpolated between them. Offsets are measured at
* the detector's inputs at half the supply, as the loop bench measures its phase error, and
* are positive when fb lags, so the charge falls as they grow.
set worst = 0
set worst_size = -1
set failed = 0
set pulse_max = 0
set pulse_min = 1e9

* fb path delay: where fb's first edge falls against ref's with the clock unshifted
tran 0.05n 13n
let value = v(vdd)[0]
set supply = $&value
let probe_a = i(vprobe_a)[0]
let probe_b = i(vprobe_b)[0]
let sampled = abs(probe_a - probe_b) gt 1e-9*abs(probe_a)
set sampled = $&sampled
let half = $supply/2
let ref_edge = 999
let fb_edge = 999
meas tran ref_edge when v(ref)=$&half rise=1
meas tran fb_edge when v(fb)=$&half rise=1
if ref_edge > 1
  set failed = 1
end
if fb_edge > 1
  set failed = 1
end
let value = fb_edge - ref_edge
set path_delay = $&value
let value = value*1e12
echo "fb_path_ps = $&value"

* pump currents over the window, one sweep over place and band
if $sampled = 0
dc vplace 0 2 1 vcode 0 3 1
let stage = i(vtail)
let up_ratio = -i(vsink_out)/stage
let dn_ratio = i(vsource_out)/stage
let errors = vector(28)
let band = 0
while band < 4
  let low = 3*band
  let errors[7*band] = abs(up_ratio[low]/up_ratio[low+1] - 1)
  let errors[7*band+1] = abs(up_ratio[low+2]/up_ratio[low+1] - 1)
  let errors[7*band+2] = abs(dn_ratio[low]/dn_ratio[low+1] - 1)
  let errors[7*band+3] = abs(dn_ratio[low+2]/dn_ratio[low+1] - 1)
  let errors[7*band+4] = abs(up_ratio[low]/dn_ratio[low] - 1)
  let errors[7*band+5] = abs(up_ratio[low+1]/dn_ratio[low+1] - 1)
  let errors[7*band+6] = abs(up_ratio[low+2]/dn_ratio[low+2] - 1)
  let band = band + 1
end
let pump_error = 100*vecmax(errors)

* up against dn alone, at both ends and the middle of the window in every band
let matching = vector(12)
let band = 0
while band < 4
  let matching[3*band] = errors[7*band+4]
  let matching[3*band+1] = errors[7*band+5]
  let matching[3*band+2] = errors[7*band+6]
  let band = band + 1
end
let updn_error = 100*vecmax(matching)
let unit_ua = i(vsource_out)[1]*1e6
let stage_ua = stage[1]*1e6
echo "pump_unit_ua = $&unit_ua"
echo "stage_ua = $&stage_ua"
echo "pump_error_pct = $&pump_error"
echo "updn_error_pct = $&updn_error"
end

* Points where the static phase error is judged, as band and place (0 to 2 from vs_min to
* vs_max). Band 0 at vs_max and band 3 at vs_min gave the most negative and the most positive
* error over every band at both ends and the middle of the window at tt, ss and ff, so the
* mismatch samples run there alone. The nominal run adds each ratio's lock point and prints the
* share of the bounding points' largest error that the lock points reach.
set point_names = ( b0_hi b3_lo )
set point_bands = ( 0 3 )
set point_places = ( 2 0 )

* Each ratio's lock point: the band that the control logic's search takes at the preset level
* (vdd - vs_max, where vpreset's divider lands), the lowest whose ring reaches the ratio's
* frequency with the search's margin of 5/32, and the swing at which that band runs at the
* ratio's frequency. Both come from this corner's ring on short runs, the bands at vs_max
* measured upwards as the ratios need them.
if $sampled = 0
set vs_low = "$&vs_low"
set vs_high = "$&vs_high"
set f_top_0 = -1
set f_top_1 = -1
set f_top_2 = -1
set f_top_3 = -1
set next_band = 0
set ring_period = 3e-9

foreach ratio 8 10 12
  set lock_band = -1
  set lock_swing = -1
  set searching = 1
  while $searching = 1
    let target = $ratio*50e6*(1 + 5/32)
    let tops = vector(4)
    let tops[0] = $f_top_0
    let tops[1] = $f_top_1
    let tops[2] = $f_top_2
    let tops[3] = $f_top_3
    let lock_band = -1
    let k = 3
    while k >= 0
      if tops[k] >= target
        let lock_band = k
      end
      let k = k - 1
    end
    set lock_band = $&lock_band

    * next ring run: the next band at vs_max, or the lock band near the ratio's frequency
    set ring_band = -1
    if $lock_band < 0
      if $next_band < 4
        set ring_band = $next_band
        set ring_swing = $vs_high
      else
        set searching = 0
      end
    else
      * first guess from the shape of the ring's fitted curves (threshold near 0.3 V, power 2.4)
      let top = tops[$lock_band]
      set top_freq = $&top
      let value = 0.3 + ($vs_high - 0.3)*(($ratio*50e6)/top)^(1/2.4)
      set ring_swing = $&value
      set ring_band = $lock_band
      let value = 1.1/($ratio*50e6)
      set ring_period = $&value
    end

    * A run lasts 6.5 expected periods at 50 steps each, and the rate is counted over the third
    * to fifth rising crossing. A ring slower than expected gets one run twice as long.
    if $ring_band >= 0
      set ring_freq = -1
      set tries = 0
      while $tries < 2
        let place = ($ring_swing - $vs_low)*2/($vs_high - $vs_low)
        alter vcode dc = $ring_band
        alter vplace dc = $&place
        alter rring_hold = 1e12
        alter @iring_kick[pulse] = [ 0 200u 0.1n 20p 20p 100p 1 ]
        alter @vref[pulse] = [ 0 $supply 1u 100p 100p 9.9n 20n ]
        alter @vclk[pulse] = [ 0 $supply 1u 100p 100p 9.92n 20.04n ]
        alter @vclear[pulse] = [ $supply 0 1u 100p 100p 2n 20.04n ]
        let length = 0.3e-9 + 6.5*$ring_period
        let step = $ring_period/50
        tran $&step $&length 0 $&step
        let ring_a = -1
        let ring_b = -1
        meas tran ring_a when v(clkp)=v(clkn) rise=3
        meas tran ring_b when v(clkp)=v(clkn) rise=5
        if ring_a > 0 & ring_b > ring_a
          let value = 2/(ring_b - ring_a)
          set ring_freq = $&value
          set tries = 9
        else
          let value = 2*$ring_period
          set ring_period = $&value
          let next = $tries + 1
          set tries = $&next
        end
      end
      if $ring_freq < 0
        set searching = 0
      else
        let value = 1/$ring_freq
        set ring_period = $&value
        if $lock_band < 0
          set f_top_$ring_band = $ring_freq
          let next = $next_band + 1
          set next_band = $&next
        else
          * lock swing: interpolated between the guess and the band's top, -1 outside the window
          let lock_target = $ratio*50e6
          let lock_swing = -1
          let spread = $top_freq - $ring_freq
          if spread > 0 & $ring_freq > 0
            let swing = $ring_swing + (lock_target - $ring_freq)*($vs_high - $ring_swing)/spread
            if swing >= $vs_low & swing <= $vs_high
              let lock_swing = swing
            end
          end
          set lock_swing = $&lock_swing
          set searching = 0
        end
      end
    end
  end

  * back to the tied ring and the running reference
  alter rring_hold = 1
  alter @iring_kick[pulse] = [ 0 0 0.1n 20p 20p 100p 1 ]
  alter @vref[pulse] = [ 0 $supply 10n 100p 100p 9.9n 20n ]
  if $lock_swing < 0
    set failed = 1
    echo "pfdcp: ratio $ratio has no lock band or no lock swing inside the window"
  else
    echo "band_n{$ratio} = $lock_band"
    echo "swing_n{$ratio}_v = $lock_swing"
    let place = ($lock_swing - $vs_low)*2/($vs_high - $vs_low)
    set point_names = ( $point_names n$ratio )
    set point_bands = ( $point_bands $lock_band )
    set point_places = ( $point_places $&place )
  end
end
end

set sizes = ( )
set index = 0
foreach name $point_names
  let next = $index + 1
  set index = $&next
  let band = $point_bands[$index]
  let place = $point_places[$index]
  alter vcode dc = $&band
  alter vplace dc = $&place
  set first = -80e-12
  set found = 0
  set pass = 0
  set direction = 0
  set edge_charge = 0
  set edge_offset = 0
  while $pass < 4
    let delay = 10e-9 + $first - $path_delay
    let clear = delay + 8e-9
    alter @vclk[pulse] = [ 0 $supply $&delay 100p 100p 9.92n 20.04n ]
    alter @vclear[pulse] = [ $supply 0 $&clear 100p 100p 2n 20.04n ]
    tran 0.5n 60n
    let half = $supply/2
    let charges = vector(3)
    let offsets = vector(3)
    let charge = integ(i(vout))
    let at0 = 999
    let at1 = 999
    let at2 = 999
    let at3 = 999
    meas tran at0 find charge at=0.1n
    meas tran at1 find charge at=20n
    meas tran at2 find charge at=40n
    meas tran at3 find charge at=60n
    let charges[0] = at1 - at0
    let charges[1] = at2 - at1
    let charges[2] = at3 - at2
    let ref1 = 999
    let ref2 = 999
    let ref3 = 999
    let fb1 = 999
    let fb2 = 999
    let fb3 = 999
    meas tran ref1 when v(ref)=$&half rise=1
    meas tran ref2 when v(ref)=$&half rise=2
    meas tran ref3 when v(ref)=$&half rise=3
    meas tran fb1 when v(fb)=$&half rise=1
    meas tran fb2 when v(fb)=$&half rise=2
    meas tran fb3 when v(fb)=$&half rise=3
    let offsets[0] = fb1 - ref1
    let offsets[1] = fb2 - ref2
    let offsets[2] = fb3 - ref3
    let widths = vector(6)
    let k = 0
    while k < 3
      let from = 0.1e-9 + 20e-9*k
      let up_rise = 999
      let up_fall = 999
      let dn_rise = 999
      let dn_fall = 999
      meas tran up_rise when v(up)=$&half rise=1 from=$&from
      meas tran up_fall when v(up)=$&half fall=1 from=$&from
      meas tran dn_rise when v(dn)=$&half rise=1 from=$&from
      meas tran dn_fall when v(dn)=$&half fall=1 from=$&from
      let widths[2*k] = (up_fall - up_rise)*1e12
      let widths[2*k+1] = (dn_fall - dn_rise)*1e12
      let missing_width = (up_fall gt 1) + (dn_fall gt 1)
      if missing_width > 0
        let widths[2*k] = -1
      end
      let k = k + 1
    end
    let missing = (at0 gt 1) + (at1 gt 1) + (at2 gt 1) + (at3 gt 1)
    let missing = missing + (ref1 gt 1) + (ref2 gt 1) + (ref3 gt 1) + (fb1 gt 1) + (fb2 gt 1) + (fb3 gt 1)
    if missing > 0
      set pass = 9
    else
      let k = 0
      while k < 2
        if $found = 0
          let upper = charges[k]
          let lower = charges[k+1]
          if upper >= 0
            if lower <= 0
              let crossing = offsets[k] + (offsets[k+1] - offsets[k])*upper/(upper - lower)
              let near = k + (upper/(upper - lower) gt 0.5)
              set found = 1
            end
          end
        end
        let k = k + 1
      end
      if $found = 0
        if $direction = 1
          let upper = $edge_charge
          let lower = charges[0]
          if upper >= 0
            if lower <= 0
              let crossing = $edge_offset + (offsets[0] - $edge_offset)*upper/(upper - lower)
              let near = 0
              set found = 1
            end
          end
        end
        if $direction = -1
          let upper = charges[2]
          let lower = $edge_charge
          if upper >= 0
            if lower <= 0
              let crossing = offsets[2] + ($edge_offset - offsets[2])*upper/(upper - lower)
              let near = 2
              set found = 1
            end
          end
        end
      end
      if $found = 1
        set pass = 9
      else
        if $direction = 0
          if charges[0] < 0
            set direction = -1
          else
            set direction = 1
          end
        end
        if $direction = 1
          let value = charges[2]
          set edge_charge = $&value
          let value = offsets[2]
          set edge_offset = $&value
          let value = $first + 120e-12
        else
          let value = charges[0]
          set edge_charge = $&value
          let value = offsets[0]
          set edge_offset = $&value
          let value = $first - 120e-12
        end
        set first = $&value
        let next = $pass + 1
        set pass = $&next
      end
    end
  end
  if $found = 0
    set failed = 1
  else
    let spe = crossing*1e12
    let size = abs(spe)
    echo "spe_{$name}_ps = $&spe"
    let up_width = widths[2*near]
    let dn_width = widths[2*near+1]
    if up_width < 0
      set failed = 1
    else
      echo "pulse_up_{$name}_ps = $&up_width"
      echo "pulse_dn_{$name}_ps = $&dn_width"
      let value = (up_width + dn_width)/2
      echo "pulse_{$name}_ps = $&value"
      if value > $pulse_max
        set pulse_max = $&value
      end
      if value < $pulse_min
        set pulse_min = $&value
      end
    end
    if size > $worst_size
      set worst_size = $&size
      set worst = $&spe
    end
    set sizes = ( $sizes $&size )
  end
end
if $failed = 0
  echo "pfd_pulse_ps = $pulse_max"
  echo "pfd_pulse_min_ps = $pulse_min"
  echo "static_phase_error_ps = $worst"
end

* lock share: the lock points' largest error over the bounding points', from all five points
if $sampled = 0
  let bound = 0
  let lock = 0
  let count = 0
  foreach size $sizes
    if count < 2
      if $size > bound
        let bound = $size
      end
    else
      if $size > lock
        let lock = $size
      end
    end
    let count = count + 1
  end
  if count = 5 & bound > 0
    let share = lock/bound
    echo "lock_share = $&share"
  end
end
.endc

.end
