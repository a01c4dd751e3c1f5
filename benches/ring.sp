Ring oscillator over the control window: band coverage, span and supply sensitivity, over the
* window and over the loop's operating stretch
.include spice/window.spice
.include build/netlist/vco.spice
.include build/netlist/d2s.spice

* Each transient is one chain of three segments of about 13 periods, with the
* supply stepped between segments.
.param vs_a=0.6 vs_b=0.6 vs_c=0.6 scale_a=1 scale_b=1 scale_c=1
.param edge_ab=1 edge_bc=2 ramp=100p
.param band_bit0=0 band_bit1=0 probe_current=0
.param swing_ic={0.45*vs_a} middle_ic={vdd*scale_a-vs_a/2}
.csparam vs_low={vs_min}
.csparam vs_high={vs_max}

* supplies and inputs
vsupply vdd 0 pwl(0 {vdd*scale_a} {edge_ab} {vdd*scale_a} {edge_ab+ramp} {vdd*scale_b}
+ {edge_bc} {vdd*scale_b} {edge_bc+ramp} {vdd*scale_c})
vground vss 0 0
vcontrol vctrl 0 pwl(0 {vdd*scale_a-vs_a} {edge_ab} {vdd*scale_a-vs_a} {edge_ab+ramp} {vdd*scale_b-vs_b}
+ {edge_bc} {vdd*scale_b-vs_b} {edge_bc+ramp} {vdd*scale_c-vs_c})
venable en 0 pwl(0 {vdd*scale_a} {edge_ab} {vdd*scale_a} {edge_ab+ramp} {vdd*scale_b}
+ {edge_bc} {vdd*scale_b} {edge_bc+ramp} {vdd*scale_c})
vband0 band0 0 pwl(0 {band_bit0*vdd*scale_a} {edge_ab} {band_bit0*vdd*scale_a} {edge_ab+ramp} {band_bit0*vdd*scale_b}
+ {edge_bc} {band_bit0*vdd*scale_b} {edge_bc+ramp} {band_bit0*vdd*scale_c})
vband1 band1 0 pwl(0 {band_bit1*vdd*scale_a} {edge_ab} {band_bit1*vdd*scale_a} {edge_ab+ramp} {band_bit1*vdd*scale_b}
+ {edge_bc} {band_bit1*vdd*scale_b} {edge_bc+ramp} {band_bit1*vdd*scale_c})
iprobe 0 vbp {probe_current}

xdut vctrl band0 band1 en clkp clkn vbp vbn vdd vss vco

* One plate of C2 on vbp (the top level has six): without it the run stopped on vbp with a time
* step too small at ff once the replicas were six stage halves wide, and with all six the band-1
* chain at tt, -40 C found no frequency within its retries
xc2_1 vdd vbp cap_cmim w=30u l=60u

* d2s load on its own supply, so that vsupply carries the oscillator alone
vload vdd_load 0 {vdd}
xload clkp clkn clk vdd_load vss d2s
cclk clk vss 5f

* running pattern, 45 degrees a stage
.ic v(xdut.outp1)={middle_ic+swing_ic} v(xdut.outn1)={middle_ic-swing_ic}
.ic v(xdut.outp2)={middle_ic+0.7*swing_ic} v(xdut.outn2)={middle_ic-0.7*swing_ic}
.ic v(xdut.outp3)={middle_ic} v(xdut.outn3)={middle_ic}
.ic v(clkp)={middle_ic-0.7*swing_ic} v(clkn)={middle_ic+0.7*swing_ic}

.control
set num_threads=1
set noinit
option method=trap
set vslow = "$&vs_low"
set vshigh = "$&vs_high"
let c_mid = (vs_low + vs_high)/2
set vsmid = "$&c_mid"
set nmeas = 10

set failed = 0
set sensitivity = 0
set span_min = 1e9
set overlap_min = 1e9
set band_ratio = 1.15

* The loop's operating stretch runs from the lowest output, 400 MHz, to the highest count that
* the search asks of a band, 600 MHz with its margin of five counts in 32 (693.75 MHz). In each
* band chain 3 runs where the stretch starts and chain 4 where it ends, each found by a search on
* swing when it lies inside the window; an end at the window's end reads chain 1 or 2.
set f_op_lo = 400
set f_op_hi = 693.75
set sens_op = -1
set op_bands = 0

* A configuration whose rows read only the top of band 3 sets ring_top_only in its start-up
* file, and the bench then runs band 3 at vs_max alone.
set bands = ( 3 2 1 0 )
set chains = ( 1 2 3 4 )
if $?ring_top_only
  set bands = ( 3 )
  set chains = ( 1 )
end

foreach band $bands
  let c_bit1 = floor($band/2)
  let c_bit0 = $band - 2*c_bit1
  set bit0 = "$&c_bit0"
  set bit1 = "$&c_bit1"

  foreach chain $chains
   if $failed = 0
    set skip = 0
    * chain 1: top of the window at vdd, +1 % and -1 %
    * chain 2: bottom of the window at vdd, +1 % and -1 %
    if $chain = 1
      set vsa = $vshigh
      set vsb = $vshigh
      set vsc = $vshigh
      set sca = 1
      set scb = 1.01
      set scc = 0.99
    end
    if $chain = 2
      set vsa = $vslow
      set vsb = $vslow
      set vsc = $vslow
      set sca = 1
      set scb = 1.01
      set scc = 0.99
    end

    * chain 3: the stretch's start in this band; chain 4: its end
    if $chain ge 3
      set skip = 1
      if $chain = 3
        if $f_hi lt $f_op_lo
          echo "ring: band $band has no operating stretch, its top is $f_hi MHz"
        else
          if $f_band_lo ge $f_op_lo
            if $f_band_lo le $f_op_hi
              echo "op_start_mhz_b$band = $f_band_lo"
              echo "op_start_swing_b$band = $vslow"
              set op_bands = 1
              let c_s = $sens_op
              if $s_bottom gt c_s
                let c_s = $s_bottom
              end
              set sens_op = "$&c_s"
            else
              echo "ring: band $band has no operating stretch, its bottom is $f_band_lo MHz"
            end
          else
            set skip = 0
            set op_target = $f_op_lo
          end
        end
      end
      if $chain = 4
        if $f_band_lo gt $f_op_hi
          echo "ring: band $band has no operating stretch to end, its bottom is $f_band_lo MHz"
        else
          if $f_hi le $f_op_hi
            if $f_hi ge $f_op_lo
              echo "op_end_mhz_b$band = $f_hi"
              echo "op_end_swing_b$band = $vshigh"
              set op_bands = 1
              let c_s = $sens_op
              if $s_top gt c_s
                let c_s = $s_top
              end
              set sens_op = "$&c_s"
            else
              echo "ring: band $band has no operating stretch to end, its top is $f_hi MHz"
            end
          else
            set skip = 0
            set op_target = $f_op_hi
          end
        end
      end
    end

    * The search: regula falsi on the log of frequency against swing (Illinois form), from the
    * window's ends, whose frequencies chains 1 and 2 gave. Each try is a short probe run. Chain 3
    * takes a swing whose probe lies within 5 % below the stretch's start, chain 4 one within 5 %
    * above its end, so that each measures the stretch's end or just outside it.
    if $skip = 0
     if $chain ge 3
      set sa = $vslow
      set sb = $vshigh
      let c_ga = ln($f_band_lo/$op_target)
      let c_gb = ln($f_hi/$op_target)
      set ga = "$&c_ga"
      set gb = "$&c_gb"
      set kept = 0
      set sfound = 0
      repeat 12
       if $sfound = 0
        let c_s = $sa - $ga*($sb - $sa)/($gb - $ga)
        set s_try = "$&c_s"
        set pfound = 0
        let c_g = 0.7e-6/$op_target
        set probe = "$&c_g"
        repeat 6
         if $pfound = 0
          let c_tmax = $probe/20
          let c_stop = 6*$probe
          set tmax = "$&c_tmax"
          set tstop = "$&c_stop"
          alterparam vs_a = $s_try
          alterparam scale_a = 1
          alterparam edge_ab = 1
          alterparam edge_bc = 2
          alterparam band_bit0 = $bit0
          alterparam band_bit1 = $bit1
          alterparam probe_current = 0
          reset
          save clkp clkn
          tran $tmax $tstop 0 $tmax
          let vd = v(clkp) - v(clkn)
          let npoint = length(time)
          let above = vd gt 0
          let rising = above[1,npoint-1] gt above[0,npoint-2]
          let count = mean(rising)*(npoint - 1)
          if count ge 3
            meas tran t_first when vd=0 rise=2 > /dev/null
            meas tran t_last when vd=0 rise=last > /dev/null
            let c_p = (t_last - t_first)/(count - 2)
            let c_f = 1e-6/c_p
            set pprobe = "$&c_p"
            set fprobe = "$&c_f"
            set pfound = 1
          else
            let c_g = 2.5*$probe
            set probe = "$&c_g"
          end
          destroy all
         end
        end
        if $pfound = 0
          set sfound = -1
        else
          set accept = 0
          if $chain = 3
            if $fprobe le $op_target
              if $fprobe ge 0.95*$op_target
                set accept = 1
              end
            end
          end
          if $chain = 4
            if $fprobe ge $op_target
              if $fprobe le 1.05*$op_target
                set accept = 1
              end
            end
          end
          if $accept = 1
            set sfound = 1
          else
            let c_g = ln($fprobe/$op_target)
            if c_g lt 0
              set sa = $s_try
              set ga = "$&c_g"
              if $kept = -1
                let c_h = $gb/2
                set gb = "$&c_h"
              end
              set kept = -1
            else
              set sb = $s_try
              set gb = "$&c_g"
              if $kept = 1
                let c_h = $ga/2
                set ga = "$&c_h"
              end
              set kept = 1
            end
          end
        end
       end
      end
      if $sfound = 1
        set vsa = $s_try
        set vsb = $s_try
        set vsc = $s_try
        set sca = 1
        set scb = 1.01
        set scc = 0.99
        let c_g = $pprobe*0.97
        let c_l = $pprobe*1.05
        set guess = "$&c_g"
        set longest = "$&c_l"
      else
        set skip = 1
        set failed = 1
        echo "ring: band $band chain $chain found no swing for $op_target MHz"
      end
     end
    end

   if $skip = 0
    * Period guesses. Chain 1 of every band and chain 2 of the top band start
    * from a short probe run. Chain 2 of a lower band scales that of the band
    * above by the ratio that chain 1 showed between the two. A wrong guess
    * costs a rerun with the periods it measured, and the ratio from one band
    * to the next varies too much (1.1 to 1.5) for chain 1 to be scaled.
    set probing = 0
    if $band = 3
      set probing = 1
    end
    if $chain = 1
      set probing = 1
    end
    if $chain ge 3
      set probing = -1
    end
    if $probing = 1
      let c_g = 0.4e-9
      if $band lt 3
        let c_g = $shortest1*1.3
      end
      if $chain = 2
        let c_g = $shortest1*3
      end
      set probe = "$&c_g"
      set found = 0
      repeat 4
       if $found = 0
        let c_tmax = $probe/20
        let c_stop = 6*$probe
        set tmax = "$&c_tmax"
        set tstop = "$&c_stop"
        alterparam vs_a = $vsb
        alterparam scale_a = 1
        alterparam edge_ab = 1
        alterparam edge_bc = 2
        alterparam band_bit0 = $bit0
        alterparam band_bit1 = $bit1
        alterparam probe_current = 0
        reset
        save clkp clkn
        tran $tmax $tstop 0 $tmax
        let vd = v(clkp) - v(clkn)
        let npoint = length(time)
        let above = vd gt 0
        let rising = above[1,npoint-1] gt above[0,npoint-2]
        let count = mean(rising)*(npoint - 1)
        if count ge 3
          meas tran t_first when vd=0 rise=2 > /dev/null
          meas tran t_last when vd=0 rise=last > /dev/null
          let c_g = (t_last - t_first)/(count - 2)
          set guess = "$&c_g"
          set found = 1
        else
          let c_g = 2.5*$probe
          set probe = "$&c_g"
        end
        destroy all
       end
      end
      let c_g = $guess*1.05
      set longest = "$&c_g"
      let c_g = $guess*0.97
      set guess = "$&c_g"
    end
    if $probing = 0
      let c_g = $shortest2*$band_ratio*0.98
      let c_l = $longest2*$band_ratio*1.1
      set guess = "$&c_g"
      set longest = "$&c_l"
    end

    set good = 0
    repeat 3
     if $good = 0
      * Each segment waits the longer of the bias and the ring before its
      * window of 11 rising crossings. The ring settles within a period. The
      * bias needs about 4 ns after the 2 % supply step between chain 1's
      * last two segments, because the opamp drives every tail gate on vbn,
      * and a shorter wait reads that recovery as supply sensitivity.
      let c_settle = $longest + 0.3n
      if c_settle lt 5n
        let c_settle = 5n
      end
      let c_window = 11.2*$longest
      let c_ab = c_settle + c_window
      let c_bc = c_ab + c_settle + c_window
      let c_stop = c_bc + c_settle + c_window
      let c_tmax = $guess/51
      set settle = "$&c_settle"
      set ab = "$&c_ab"
      set bc = "$&c_bc"
      set tmax = "$&c_tmax"
      set tstop = "$&c_stop"
      alterparam vs_a = $vsa
      alterparam vs_b = $vsb
      alterparam vs_c = $vsc
      alterparam scale_a = $sca
      alterparam scale_b = $scb
      alterparam scale_c = $scc
      alterparam edge_ab = $ab
      alterparam edge_bc = $bc
      alterparam band_bit0 = $bit0
      alterparam band_bit1 = $bit1
      alterparam probe_current = 0
      reset
      save clkp clkn
      tran $tmax $tstop 0 $tmax

      let vd = v(clkp) - v(clkn)
      let npoint = length(time)
      let above = vd gt 0
      let rising = above[1,npoint-1] gt above[0,npoint-2]
      let tnext = time[1,npoint-1]
      let tprev = time[0,npoint-2]

      * A measure that fails keeps no value, so every window is counted
      * first and measured only when it holds 11 rising crossings. A
      * crossing counts only when the sample before it lies in the window.
      set good = 1
      let per_min = 1
      let per_max = 0
      let seg = 0
      while seg lt 3
        let t_start = 0
        let t_to = $ab
        if seg eq 1
          let t_start = $ab
          let t_to = $bc
        end
        if seg eq 2
          let t_start = $bc
          let t_to = $tstop
        end
        let t_from = t_start + $settle
        let inwin = (tprev gt t_from)*(tnext lt t_to)
        let count = mean(rising*inwin)*(npoint - 1)
        let inseg = (tnext gt t_start + 200p)*(tnext lt t_to)
        let count_all = mean(rising*inseg)*(npoint - 1)
        if count ge 11
          set tfrom = "$&t_from"
          meas tran t_first when vd=0 rise=1 td=$tfrom > /dev/null
          meas tran t_last when vd=0 rise=11 td=$tfrom > /dev/null
          let per = (t_last - t_first)/$nmeas
          let fr = 1e-6/per
          if per lt 50*$tmax
            set good = 0
          end
          let segno = seg + 1
          set f$&segno = "$&fr"
          set p$&segno = "$&per"
        else
          set good = 0
          let per = 3*$longest
          if count_all ge 3
            set tfrom = "$&t_from"
            let t_seg = t_start + 200p
            set tseg0 = "$&t_seg"
            meas tran t_first when vd=0 rise=1 td=$tseg0 > /dev/null
            meas tran t_last when vd=0 rise=3 td=$tseg0 > /dev/null
            let per = (t_last - t_first)/2
          end
        end
        if per lt per_min
          let per_min = per
        end
        if per gt per_max
          let per_max = per
        end
        let seg = seg + 1
      end

      if $good = 0
        let c_g = per_min*0.98
        set guess = "$&c_g"
        let c_g = per_max*1.04
        set longest = "$&c_g"
      else
        set shortest$chain = "$&per_min"
        set longest$chain = "$&per_max"
      end
      destroy all
     end
    end

    if $good = 0
      set failed = 1
      echo "ring: band $band chain $chain gave no frequency"
    else
      if $chain = 1
        if $band lt 3
          let c_r = $p1/$period1
          set band_ratio = "$&c_r"
        end
        set period1 = $p1
      end
      if $chain = 1
        set f_hi = $f1
        if $band = 3
          set f_top = $f1
        end
        echo "f_hi_b$band = $f1"
        let c_s1 = abs($f2/$f1 - 1)*100
        let c_s2 = abs($f3/$f1 - 1)*100
        echo "sensitivity_up_top_b$band = $&c_s1"
        echo "sensitivity_down_top_b$band = $&c_s2"
        let c_t = c_s1
        if c_s2 gt c_t
          let c_t = c_s2
        end
        set s_top = "$&c_t"
        let c_s = $sensitivity
        if c_s1 gt c_s
          let c_s = c_s1
        end
        if c_s2 gt c_s
          let c_s = c_s2
        end
        set sensitivity = "$&c_s"
      end
      if $chain = 2
        echo "f_lo_b$band = $f1"
        let c_span = $f_hi/$f1
        echo "span_b$band = $&c_span"
        if c_span lt $span_min
          set span_min = "$&c_span"
        end
        let c_s1 = abs($f2/$f1 - 1)*100
        let c_s2 = abs($f3/$f1 - 1)*100
        echo "sensitivity_up_bottom_b$band = $&c_s1"
        echo "sensitivity_down_bottom_b$band = $&c_s2"
        let c_t = c_s1
        if c_s2 gt c_t
          let c_t = c_s2
        end
        set s_bottom = "$&c_t"
        set f_band_lo = $f1
        let c_s = $sensitivity
        if c_s1 gt c_s
          let c_s = c_s1
        end
        if c_s2 gt c_s
          let c_s = c_s2
        end
        set sensitivity = "$&c_s"
        if $band lt 3
          let c_ov = 100*($f_hi - $f_lo_above)/$f_lo_above
          if c_ov lt $overlap_min
            set overlap_min = "$&c_ov"
          end
        end
        set f_lo_above = $f1
        if $band = 0
          set f_bottom = $f1
        end
      end
      if $chain ge 3
        * an operating end inside the window: it counts toward the window's figure as well
        let c_s1 = abs($f2/$f1 - 1)*100
        let c_s2 = abs($f3/$f1 - 1)*100
        if $chain = 3
          echo "op_start_mhz_b$band = $f1"
          echo "op_start_swing_b$band = $vsa"
          echo "sensitivity_up_op_start_b$band = $&c_s1"
          echo "sensitivity_down_op_start_b$band = $&c_s2"
        end
        if $chain = 4
          echo "op_end_mhz_b$band = $f1"
          echo "op_end_swing_b$band = $vsa"
          echo "sensitivity_up_op_end_b$band = $&c_s1"
          echo "sensitivity_down_op_end_b$band = $&c_s2"
        end
        set op_bands = 1
        let c_s = $sens_op
        if c_s1 gt c_s
          let c_s = c_s1
        end
        if c_s2 gt c_s
          let c_s = c_s2
        end
        set sens_op = "$&c_s"
        let c_s = $sensitivity
        if c_s1 gt c_s
          let c_s = c_s1
        end
        if c_s2 gt c_s
          let c_s = c_s2
        end
        set sensitivity = "$&c_s"
      end
    end
   end
   end
  end
end

* bias resistance at vbp, band 2, middle of the window
alterparam vs_a = $vsmid
alterparam scale_a = 1
alterparam band_bit0 = 0
alterparam band_bit1 = 1
alterparam probe_current = -1u
reset
op
set vbp_low = "$&v(vbp)"
destroy all
alterparam probe_current = 1u
reset
op
let c_r = (v(vbp) - $vbp_low)/2e-6/1e3
echo "rbias_kohm = $&c_r"
destroy all

if $failed = 0
  echo "cover_high_mhz = $f_top"
  if $?ring_top_only = 0
    echo "cover_low_mhz = $f_bottom"
    echo "band_overlap_pct = $overlap_min"
    echo "supply_sensitivity = $sensitivity"
    echo "min_span = $span_min"
    if $op_bands = 1
      echo "supply_sensitivity_operating = $sens_op"
    else
      echo "ring: no band reaches the operating stretch, its figure withheld"
    end
  end
else
  echo "ring: summary figures withheld, a band failed"
end
.endc
.end
