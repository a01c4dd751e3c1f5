culsbpll start-up from power-up with vctrl at vdd

.include spice/window.spice
.include build/netlist/vco.spice
.include build/netlist/vpreset.spice
.include build/netlist/d2s.spice

vdd vdd 0 {vdd}
vss vss 0 0

* en and preset rise together
.param enable_on=1
venable enable_source 0 pulse(0 {enable_on*vdd} 20n 100p 100p 10u 20u)
vpreset preset_source 0 pulse(0 {vdd} 20n 100p 100p 10u 20u)
xbuf_en en enable_source vdd vss sg13g2_buf_1
xbuf_preset preset preset_source vdd vss sg13g2_buf_1

* window end as a node, so the control block can read it
vwindow vs_max_node 0 {vs_max}

vband0 band0 0 0
vband1 band1 0 0

xvco vctrl band0 band1 en clkp clkn vbp vbn vdd vss vco
xpre preset vctrl vdd vss vpreset

* C1 (50 plates, 136 pF) and C2, as in the top level
xc1_1 vdd vctrl cap_cmim w=30u l=60u
xc1_2 vdd vctrl cap_cmim w=30u l=60u
xc1_3 vdd vctrl cap_cmim w=30u l=60u
xc1_4 vdd vctrl cap_cmim w=30u l=60u
xc1_5 vdd vctrl cap_cmim w=30u l=60u
xc1_6 vdd vctrl cap_cmim w=30u l=60u
xc1_7 vdd vctrl cap_cmim w=30u l=60u
xc1_8 vdd vctrl cap_cmim w=30u l=60u
xc1_9 vdd vctrl cap_cmim w=30u l=60u
xc1_10 vdd vctrl cap_cmim w=30u l=60u
xc1_11 vdd vctrl cap_cmim w=30u l=60u
xc1_12 vdd vctrl cap_cmim w=30u l=60u
xc1_13 vdd vctrl cap_cmim w=30u l=60u
xc1_14 vdd vctrl cap_cmim w=30u l=60u
xc1_15 vdd vctrl cap_cmim w=30u l=60u
xc1_16 vdd vctrl cap_cmim w=30u l=60u
xc1_17 vdd vctrl cap_cmim w=30u l=60u
xc1_18 vdd vctrl cap_cmim w=30u l=60u
xc1_19 vdd vctrl cap_cmim w=30u l=60u
xc1_20 vdd vctrl cap_cmim w=30u l=60u
xc1_21 vdd vctrl cap_cmim w=30u l=60u
xc1_22 vdd vctrl cap_cmim w=30u l=60u
xc1_23 vdd vctrl cap_cmim w=30u l=60u
xc1_24 vdd vctrl cap_cmim w=30u l=60u
xc1_25 vdd vctrl cap_cmim w=30u l=60u
xc1_26 vdd vctrl cap_cmim w=30u l=60u
xc1_27 vdd vctrl cap_cmim w=30u l=60u
xc1_28 vdd vctrl cap_cmim w=30u l=60u
xc1_29 vdd vctrl cap_cmim w=30u l=60u
xc1_30 vdd vctrl cap_cmim w=30u l=60u
xc1_31 vdd vctrl cap_cmim w=30u l=60u
xc1_32 vdd vctrl cap_cmim w=30u l=60u
xc1_33 vdd vctrl cap_cmim w=30u l=60u
xc1_34 vdd vctrl cap_cmim w=30u l=60u
xc1_35 vdd vctrl cap_cmim w=30u l=60u
xc1_36 vdd vctrl cap_cmim w=30u l=60u
xc1_37 vdd vctrl cap_cmim w=30u l=60u
xc1_38 vdd vctrl cap_cmim w=30u l=60u
xc1_39 vdd vctrl cap_cmim w=30u l=60u
xc1_40 vdd vctrl cap_cmim w=30u l=60u
xc1_41 vdd vctrl cap_cmim w=30u l=60u
xc1_42 vdd vctrl cap_cmim w=30u l=60u
xc1_43 vdd vctrl cap_cmim w=30u l=60u
xc1_44 vdd vctrl cap_cmim w=30u l=60u
xc1_45 vdd vctrl cap_cmim w=30u l=60u
xc1_46 vdd vctrl cap_cmim w=30u l=60u
xc1_47 vdd vctrl cap_cmim w=30u l=60u
xc1_48 vdd vctrl cap_cmim w=30u l=60u
xc1_49 vdd vctrl cap_cmim w=30u l=60u
xc1_50 vdd vctrl cap_cmim w=30u l=60u
xc2_1 vdd vbp cap_cmim w=30u l=60u
xc2_2 vdd vbp cap_cmim w=30u l=60u
xc2_3 vdd vbp cap_cmim w=30u l=60u
xc2_4 vdd vbp cap_cmim w=30u l=60u
xc2_5 vdd vbp cap_cmim w=30u l=60u
xc2_6 vdd vbp cap_cmim w=30u l=60u

* ring load: d2s, whose output drives the divider clock and outbuf
xd2s clkp clkn clk vdd vss d2s
xload_divider clk_divider clk vdd vss sg13g2_inv_1
xload_outbuf clk_outbuf clk vdd vss sg13g2_inv_1

* power-up: C1 and C2 discharged
.ic v(vctrl)={vdd} v(vbp)={vdd}

.control
set num_threads=1
option method=trap

* Run 1: the whole start-up until the ring runs. vctrl feeds only gates in
* the vco, so run 2 finishes its settling with the ring held off, and the
* two runs must agree on vctrl at the end of run 1. Run 1 lasts 500 ns; if the
* ring has not given ten cycles by then it runs again for 1.3 us, the start-up
* row's 1280 ns after en, so a slow start reads as a miss of that row rather
* than as no figure (at ss, 1.14 V, -40 C the ring first ran 528 ns in). A
* single 1.3 us run costs 2.6 times the CPU at every corner.
set overlap_at = 499n
tran 10p 500n 0 16p
let supply = v(vdd)[0]
let half = supply / 2
let t_probe = -1
meas tran t_probe when v(clk)=$&half rise=10
if t_probe < 0
  echo "run 1: no ten ring cycles in 500 ns, run again for 1.3 us"
  set overlap_at = 1299n
  reset
  tran 10p 1.3u 0 16p
end

let supply = v(vdd)[0]
let half = supply / 2
let t_enable = -1
let t_running = -1
let v_overlap = -1
meas tran t_enable when v(en)=$&half rise=1
meas tran t_running when v(clk)=$&half rise=10
meas tran v_overlap find v(vctrl) at=$overlap_at
set t_enable = "$&t_enable"
set t_running = "$&t_running"
set v_overlap = "$&v_overlap"

* Run 2: en held low, preset as before
alterparam enable_on=0
reset
tran 1n 2.5u

let supply = v(vdd)[0]
let target = supply - v(vs_max_node)[0]
let v_check = -1
let v_final = -1
meas tran v_check find v(vctrl) at=$overlap_at
meas tran v_final avg v(vctrl) from=2.4u to=2.5u

* last sample outside the 5 mV band around the final level
let outside = abs(v(vctrl) - v_final) gt 0.005
let t_settled = vecmax(outside * time)

let t_enable = $t_enable
let t_running = $t_running
let mismatch_mv = abs(v_check - $v_overlap) * 1e3
echo "runs differ by $&mismatch_mv mV at $overlap_at"
if t_enable > 0 & t_running > 0 & t_settled > 0 & t_settled < 2.4e-6 & v_final > 0 & v_check > 0 & mismatch_mv < 2
  let t_end = t_settled
  if t_running > t_end
    let t_end = t_running
  end
  let startup_ns = (t_end - t_enable) * 1e9
  let running_ns = (t_running - t_enable) * 1e9
  let preset_error_mv = (v_final - target) * 1e3
  echo "running_ns = $&running_ns"
  echo "startup_ns = $&startup_ns"
  echo "preset_error_mv = $&preset_error_mv"
else
  echo "startup: a measure failed or the runs disagree, no figure"
end
.endc

.end
