culsbpll band search counting with vctrl at the preset level

.include spice/window.spice
.include build/netlist/vco.spice
.include build/netlist/vpreset.spice
.include build/netlist/d2s.spice
.include build/netlist/divider.spice
.include build/netlist/outbuf.spice

.param band0_on=0 band1_on=0

vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vpreset preset 0 {vdd}
vband0 band0 0 {band0_on*vdd}
vband1 band1 0 {band1_on*vdd}
vhigh high 0 {vdd}

* C1 is left out: vpreset holds vctrl at the same level either way, and
* without C1 the level is reached in nanoseconds instead of half a microsecond.
xvco vctrl band0 band1 en clkp clkn vbp vbn vdd vss vco
xpre preset vctrl vdd vss vpreset
xc2_1 vdd vbp cap_cmim w=30u l=60u
xc2_2 vdd vbp cap_cmim w=30u l=60u
xc2_3 vdd vbp cap_cmim w=30u l=60u
xc2_4 vdd vbp cap_cmim w=30u l=60u
xc2_5 vdd vbp cap_cmim w=30u l=60u
xc2_6 vdd vbp cap_cmim w=30u l=60u

* one converter feeding the three ratios and the output buffer
xd2s clkp clkn clk vdd vss d2s
xbuf clk clk_out vdd vss outbuf
cout clk_out 0 250f

* dividers leave reset together, 5 ns in
vreset reset_source 0 pulse(0 {vdd} 5n 100p 100p 1u 2u)
xbuf_reset rstb reset_source vdd vss sg13g2_buf_1
xdiv8 clk vss vss rstb fb8 vdd vss divider
xdiv10 clk high vss rstb fb10 vdd vss divider
xdiv12 clk vss high rstb fb12 vdd vss divider

* each fb drives a detector input and a counter clock
xload8a fb8_a fb8 vdd vss sg13g2_inv_1
xload8b fb8_b fb8 vdd vss sg13g2_inv_1
cw_fb8 fb8 0 10f
xload10a fb10_a fb10 vdd vss sg13g2_inv_1
xload10b fb10_b fb10 vdd vss sg13g2_inv_1
cw_fb10 fb10 0 10f
xload12a fb12_a fb12 vdd vss sg13g2_inv_1
xload12b fb12_b fb12 vdd vss sg13g2_inv_1
cw_fb12 fb12 0 10f

* start the ring from an unbalanced state
.ic v(clkp)={vdd} v(clkn)={vdd-vs_max}

.control
set num_threads=1
option method=trap

* totals are shell variables, because every run opens a new plot
set miscounts = 0
set failures = 0
set fmax_mhz = 0
set duty_min = 100
set duty_max = 0

* A short run of band 0 sets its length and step. Each higher band is
* faster, so it takes both from the band below, and every run is checked
* for 50 steps a ring cycle. The step is the band below's period over 120:
* over 75, band 1 at 433 MHz left band 2 fewer than 50 steps a cycle at ss,
* 1.14 V, -40 C, where the band1 segment doubles the tail from band 1 to 2.
alterparam band0_on = 0
alterparam band1_on = 0
reset
* 30 ns holds three cycles after 5 ns down to 100 MHz; band 0 at the window's
* top is near 330 MHz at ss, 1.14 V, -40 C
tran 10p 30n 0 16p
let probe_a = -1
let probe_b = -1
meas tran probe_a when v(clkp)=v(clkn) rise=1 td=5n
meas tran probe_b when v(clkp)=v(clkn) rise=3 td=5n
let probe_period = 1e-9
if probe_a > 0 & probe_b > probe_a
  let probe_period = (probe_b - probe_a) / 2
else
  set failures = 1
  echo "probe: band 0 gives no three ring cycles within 30 ns"
end
let probe_length = 5e-9 + 22 * probe_period
let probe_step = probe_period / 60
set run_length = "$&probe_length"
set step = "$&probe_step"

foreach band 0 1 2 3
  if $band = 0
    alterparam band0_on = 0
    alterparam band1_on = 0
  end
  if $band = 1
    alterparam band0_on = 1
    alterparam band1_on = 0
  end
  if $band = 2
    alterparam band0_on = 0
    alterparam band1_on = 1
  end
  if $band = 3
    alterparam band0_on = 1
    alterparam band1_on = 1
  end
  reset
  tran 10p $run_length 0 $step

  let miscounts = $miscounts
  let failures = $failures
  let fmax_mhz = $fmax_mhz
  let duty_min = $duty_min
  let duty_max = $duty_max
  let half = v(vdd)[0] / 2

  * ring period over 10 cycles once the first divided edge is out
  let first_edge = -1
  let ring_a = -1
  let ring_b = -1
  meas tran first_edge when v(fb8)=$&half rise=1 td=5n
  meas tran ring_a when v(clkp)=v(clkn) rise=1 td=first_edge
  meas tran ring_b when v(clkp)=v(clkn) rise=11 td=first_edge
  let ring_period = 1
  if ring_a > 0 & ring_b > ring_a
    let ring_period = (ring_b - ring_a) / 10
  end
  let ring_mhz = 1e-6 / ring_period

  * converter duty cycle over one cycle
  let rise_a = -1
  let fall_a = -1
  let rise_b = -1
  meas tran rise_a when v(clk)=$&half rise=1 td=first_edge
  meas tran fall_a when v(clk)=$&half fall=1 td=rise_a
  meas tran rise_b when v(clk)=$&half rise=1 td=fall_a

  if ring_period = 1
    let failures = failures + 1
    echo "band $band: the ring is not running"
  else
    if ring_period < 50 * $step
      let failures = failures + 1
      echo "band $band: fewer than 50 steps a ring cycle"
    end
    if 5e-9 + 20 * ring_period > $run_length
      let failures = failures + 1
      echo "band $band: ring at $&ring_mhz MHz is too slow for the run length"
    end
  end
  if rise_a < 0 | fall_a < 0 | rise_b < 0
    let failures = failures + 1
    echo "band $band: no converter output"
  end

  if failures = $failures
    if ring_mhz > fmax_mhz
      let fmax_mhz = ring_mhz
    end
    let duty = 100 * (fall_a - rise_a) / (rise_b - rise_a)
    if duty < duty_min
      let duty_min = duty
    end
    if duty > duty_max
      let duty_max = duty
    end
    let duty_bad = 0
    if duty < 45 | duty > 55
      let duty_bad = 1
    end

    * one divided period per ratio, from the first edge after reset
    foreach ratio 8 10 12
      let edge_a = -1
      let edge_b = -1
      meas tran edge_a when v(fb$ratio)=$&half rise=1 td=5n
      meas tran edge_b when v(fb$ratio)=$&half rise=2 td=5n
      let counted = 0
      if edge_a > 0 & edge_b > edge_a
        let counted = (edge_b - edge_a) / ring_period
      end
      if abs(counted - $ratio) > 0.01 * $ratio | duty_bad = 1
        let miscounts = miscounts + 1
      end
      echo "band $band ratio $ratio: ring $&ring_mhz MHz, counted $&counted, duty $&duty %"
    end

    let next_length = 5e-9 + 20 * ring_period
    let next_step = ring_period / 120
    set run_length = "$&next_length"
    set step = "$&next_step"
  end

  set miscounts = "$&miscounts"
  set failures = "$&failures"
  set fmax_mhz = "$&fmax_mhz"
  set duty_min = "$&duty_min"
  set duty_max = "$&duty_max"
end

if $failures = 0
  echo "search_miscounts = $miscounts"
  echo "search_fmax_mhz = $fmax_mhz"
  echo "d2s_duty_min_pct = $duty_min"
  echo "d2s_duty_max_pct = $duty_max"
else
  echo "search: $failures band runs could not be measured, no figure"
end
.endc

.end
