* pfdfd: detector and integral pump unit with fb off frequency, mean pump current

.include build/netlist/pfd.spice
.include build/netlist/chargepump.spice
.include build/netlist/vco.spice
.include spice/window.spice

* A 1 Tohm shunt on every node holds the nodes that the integral unit's off switches leave
* floating; without it the operating point was lost at ss, 1.14 V, -40 C.
.options rshunt=1e12

* supplies, band 0 at the middle of the control window
vdd vdd 0 {vdd}
vss vss 0 0
vswing vdd vctrl {(vs_min+vs_max)/2}
vband0 band0 0 0
vband1 band1 0 0
ven en 0 {vdd}
vpump_en pump_en 0 {vdd}

* ring and bias generator, for vbn; the ring is held still as in pfdcp
xvco vctrl band0 band1 en clkp clkn vbp vbn vdd vss vco
vring_hold clkp clkn 0

* reference and feedback through 50 ohm and kit buffers; fb's period is set per case
vref ref_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref ref_source ref_drive 50
xref_buffer ref ref_drive vdd vss sg13g2_buf_1
vfb fb_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rfb fb_source fb_drive 50
xfb_buffer fb fb_drive vdd vss sg13g2_buf_1

* wire loads as at the top level
* Without them fb rang from step to step under trap after each edge, and the run stopped on a
* time step too small at ff, 1.26 V, -40 C and at ff, 1.14 V, 125 C.
cw_fb fb vss 10f
cw_vbn vbn vss 20f

xpfd ref fb pump_en up upb dn dnb vdd vss pfd

* integral unit into vctrl
xintegral up upb dn dnb vbn band0 band1 out vdd vss chargepump
vout out vctrl 0

.control
set num_threads=1

* unit currents: up held on with fb still, then dn held on with ref still
op
let value = v(vdd)
set supply = $&value
set failed = 0
alter @vfb[pulse] = [ 0 0 10n 100p 100p 9.9n 20n ]
tran 0.5n 40n
let charge = integ(i(vout))
let start = 999
let stop = 999
meas tran start find charge at=20n
meas tran stop find charge at=40n
let up_unit_ua = -(stop - start)/20n*1e6
if start > 1
  set failed = 1
end
if stop > 1
  set failed = 1
end
set up_unit = $&up_unit_ua
alter @vfb[pulse] = [ 0 $supply 10n 100p 100p 9.9n 20n ]
alter @vref[pulse] = [ 0 0 10n 100p 100p 9.9n 20n ]
tran 0.5n 40n
let charge = integ(i(vout))
let start = 999
let stop = 999
meas tran start find charge at=20n
meas tran stop find charge at=40n
let dn_unit_ua = (stop - start)/20n*1e6
if start > 1
  set failed = 1
end
if stop > 1
  set failed = 1
end
set dn_unit = $&dn_unit_ua
alter @vref[pulse] = [ 0 $supply 10n 100p 100p 9.9n 20n ]
echo "up_unit_ua = $up_unit"
echo "dn_unit_ua = $dn_unit"
* The ratios below are toward lock only if up draws charge out of vctrl and dn brings it in;
* a unit whose held current has the other sign (or none) steers the loop away, and no ratio
* is printed.
if $up_unit <= 0
  echo "pfdfd: up held on does not draw current out of vctrl"
  set failed = 1
end
if $dn_unit <= 0
  echo "pfdfd: dn held on does not bring current into vctrl"
  set failed = 1
end

* Mean current into out over 40 reference cycles, from 5 ns to 805 ns. Positive toward lock
* means up (sinking) when fb is slow and dn (sourcing) when fb is fast.
set worst = 1e9
set names = ( slow50 slow20 fast20 fast50 )
set index = 1
foreach factor 0.5 0.8 1.2 1.5
  set case = $names[$index]
  let next = $index + 1
  set index = $&next
  let period = 20n/$factor
  let width = period/2 - 100p
  alter @vfb[pulse] = [ 0 $supply 10n 100p 100p $&width $&period ]
  tran 1n 806n
  let charge = integ(i(vout))
  let start = 999
  let stop = 999
  meas tran start find charge at=5n
  meas tran stop find charge at=805n
  if start > 1
    set failed = 1
  else
    if stop > 1
      set failed = 1
    else
      let mean_ua = (stop - start)/800n*1e6
      if $factor < 1
        let ratio = -mean_ua/$up_unit
      else
        let ratio = mean_ua/$dn_unit
      end
      echo "fd_{$case}_ua = $&mean_ua"
      echo "fd_{$case}_ratio = $&ratio"
      if ratio < $worst
        set worst = $&ratio
      end
    end
  end
end
if $failed = 0
  echo "freq_detect_ratio = $worst"
end
.endc

.end
