* Edge combiner over the stage delay
.include models.spice
.include corner.spice
.include ../../subckt/delay_line.spice
.include ../../subckt/edge_combiner.spice
.include ../../subckt/driver.spice
.option num_threads=1 noinit

* Starving current in uA
.param iu=20

* Blocks through 1 ohm, bench parts from their own source
vsup sup 0 {vdd}
rsup sup vdd 1
vaux aux 0 {vdd}

* VSN and VSP from unit diodes
ibn aux vsn {iu*1u}
xdn vsn vsn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
ibp vsp 0 {iu*1u}
xdp vsp vsp aux aux sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

* Rising launch at 1 ns, falling launch at 6 ns
vlaunch src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rlaunch src launch_in 200
xlp1 launch_bar launch_in aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln1 launch_bar launch_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlp2 in launch_bar aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln2 in launch_bar 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* Blocks and antenna
xline vdd 0 vsn vsp in t0 t1 t2 t3 t4 t5 t6 t7 delay_line
xcomb vdd 0 t0 t1 t2 t3 t4 t5 t6 pulse0 pulse1 pulse2 edge_combiner
xdrv vdd 0 pulse0 pulse1 pulse2 ant driver
rant ant 0 50
cpad ant 0 0.1p

.control
set num_threads=1
save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(pulse0) v(pulse1) v(pulse2) v(ant) v(sup)

* Starving currents that span about 70 to 240 ps a stage at tt and slow
compose currents values 11 15 20 27 36 48 64 90 120 160
let count = length(currents)
let failed_points = 0
let range_points = 0
let worst_width_error = 0
let worst_half_error = 0
let least_peak = 10
let least_vpp = 1e6
let k = 0
while k lt count
  let iu_now = currents[k]
  alterparam iu=$&iu_now
  reset
  echo running point $&k at $&iu_now uA
  tran 2p 10n
  let half = v(sup)[0]/2

  * Time the taps
  let tr0 = -1
  let tf1 = -1
  let tr2 = -1
  let tf3 = -1
  let tr4 = -1
  let tf5 = -1
  meas tran tr0 when v(t0)=$&half rise=1
  meas tran tf1 when v(t1)=$&half fall=1
  meas tran tr2 when v(t2)=$&half rise=1
  meas tran tf3 when v(t3)=$&half fall=1
  meas tran tr4 when v(t4)=$&half rise=1
  meas tran tf5 when v(t5)=$&half fall=1
  let stage = 1e12*(tf5 - tr0)/5
  if tr0 lt 0 or tf1 lt 0 or tr2 lt 0 or tf3 lt 0 or tr4 lt 0 or tf5 lt 0
    let stage = -1
  end

  * Time each pulse against its pair's tap interval
  let ra0 = -1
  let ra1 = -1
  let ra2 = -1
  let rb0 = -1
  let rb1 = -1
  let rb2 = -1
  let fa0 = -1
  let fa1 = -1
  let fa2 = -1
  meas tran ra0 when v(pulse0)=$&half rise=1 from=1n to=6n
  meas tran ra1 when v(pulse1)=$&half rise=1 from=1n to=6n
  meas tran ra2 when v(pulse2)=$&half rise=1 from=1n to=6n
  meas tran rb0 when v(pulse0)=$&half rise=2 from=1n to=6n
  meas tran rb1 when v(pulse1)=$&half rise=2 from=1n to=6n
  meas tran rb2 when v(pulse2)=$&half rise=2 from=1n to=6n
  meas tran fa0 when v(pulse0)=$&half fall=1 from=1n to=6n
  meas tran fa1 when v(pulse1)=$&half fall=1 from=1n to=6n
  meas tran fa2 when v(pulse2)=$&half fall=1 from=1n to=6n
  let width_error = 100
  let w0 = -1
  let w1 = -1
  let w2 = -1
  let i0 = 1e12*(tf1 - tr0)
  let i1 = 1e12*(tf3 - tr2)
  let i2 = 1e12*(tf5 - tr4)
  if stage gt 0 and ra0 gt 0 and ra1 gt 0 and ra2 gt 0 and rb0 lt 0 and rb1 lt 0 and rb2 lt 0 and fa0 gt ra0 and fa1 gt ra1 and fa2 gt ra2
    let w0 = 1e12*(fa0 - ra0)
    let w1 = 1e12*(fa1 - ra1)
    let w2 = 1e12*(fa2 - ra2)
    let width_error = 100*max(max(abs(w0 - i0)/i0, abs(w1 - i1)/i1), abs(w2 - i2)/i2)
  end

  * Take the peak of each pulse
  let peak0 = 0
  let peak1 = 0
  let peak2 = 0
  if stage gt 0
    let stop0 = tr0 + 2e-12*stage
    let stop1 = tr2 + 2e-12*stage
    let stop2 = tr4 + 2e-12*stage
    meas tran peak0 max v(pulse0) from=$&tr0 to=$&stop0
    meas tran peak1 max v(pulse1) from=$&tr2 to=$&stop1
    meas tran peak2 max v(pulse2) from=$&tr4 to=$&stop2
  end
  let peak = min(min(peak0, peak1), peak2)

  * Count the lobes at ANT with the hysteresis of the cycle test
  let amax = 0
  let amin = 0
  meas tran amax max v(ant) from=1n to=6n
  meas tran amin min v(ant) from=1n to=6n
  let vpp = 1e3*(amax - amin)
  let threshold = max(0.025, 0.25*max(amax, -amin))
  let below = -threshold
  let n1 = -1
  let n2 = -1
  let n3 = -1
  let n4 = -1
  let p1 = -1
  let p2 = -1
  let p3 = -1
  let p4 = -1
  meas tran n1 when v(ant)=$&below fall=1 from=1n to=6n
  meas tran n2 when v(ant)=$&below fall=2 from=1n to=6n
  meas tran n3 when v(ant)=$&below fall=3 from=1n to=6n
  meas tran n4 when v(ant)=$&below fall=4 from=1n to=6n
  meas tran p1 when v(ant)=$&threshold rise=1 from=1n to=6n
  meas tran p2 when v(ant)=$&threshold rise=2 from=1n to=6n
  meas tran p3 when v(ant)=$&threshold rise=3 from=1n to=6n
  meas tran p4 when v(ant)=$&threshold rise=4 from=1n to=6n
  let negative = (n1 gt 0) + (n2 gt 0) + (n3 gt 0) + (n4 gt 0)
  let positive = (p1 gt 0) + (p2 gt 0) + (p3 gt 0) + (p4 gt 0)
  let cycles = negative
  if abs(positive - negative) gt 1
    let cycles = max(positive, negative)
  end

  * Half periods between the zero crossings that separate the lobes
  let half_error = 100
  let h1 = -1
  let h2 = -1
  let h3 = -1
  let h4 = -1
  if cycles eq 3 and positive eq 3 and n1 lt p1 and p1 lt n2 and n2 lt p2 and p2 lt n3 and n3 lt p3
    let z1 = -1
    let z2 = -1
    let z3 = -1
    let z4 = -1
    let z5 = -1
    meas tran z1 when v(ant)=0 rise=1 from=$&n1 to=$&p1
    meas tran z2 when v(ant)=0 fall=1 from=$&p1 to=$&n2
    meas tran z3 when v(ant)=0 rise=1 from=$&n2 to=$&p2
    meas tran z4 when v(ant)=0 fall=1 from=$&p2 to=$&n3
    meas tran z5 when v(ant)=0 rise=1 from=$&n3 to=$&p3
    if z1 gt 0 and z2 gt 0 and z3 gt 0 and z4 gt 0 and z5 gt 0
      let h1 = 1e12*(z2 - z1)
      let h2 = 1e12*(z3 - z2)
      let h3 = 1e12*(z4 - z3)
      let h4 = 1e12*(z5 - z4)
      let half_error = 100*max(max(abs(h1 - stage), abs(h2 - stage)), max(abs(h3 - stage), abs(h4 - stage)))/stage
    end
  end

  * A falling launch must leave every output low and ANT quiet
  let fall0 = 10
  let fall1 = 10
  let fall2 = 10
  let fall_max = 10
  let fall_min = -10
  meas tran fall0 max v(pulse0) from=6n to=10n
  meas tran fall1 max v(pulse1) from=6n to=10n
  meas tran fall2 max v(pulse2) from=6n to=10n
  meas tran fall_max max v(ant) from=6.5n to=10n
  meas tran fall_min min v(ant) from=6.5n to=10n
  let fall_pulse = max(max(fall0, fall1), fall2)
  let fall_quiet = (fall_pulse lt half) and (fall_max lt 0.025) and (fall_min gt -0.025)

  echo "point $&k iu_ua $&iu_now stage_ps $&stage widths_ps $&w0 $&w1 $&w2 intervals_ps $&i0 $&i1 $&i2 width_error_pct $&width_error pulse_peak_v $&peak"
  echo "point $&k cycles $&cycles halves_ps $&h1 $&h2 $&h3 $&h4 half_error_pct $&half_error vpp_mv $&vpp falling_quiet $&fall_quiet"

  * Judge the points inside the design range of 75 to 190 ps
  if stage ge 75 and stage le 190
    let range_points = range_points + 1
    let worst_width_error = max(worst_width_error, width_error)
    let worst_half_error = max(worst_half_error, half_error)
    let least_peak = min(least_peak, peak)
    let least_vpp = min(least_vpp, vpp)
    if cycles ne 3 or half_error gt 50 or fall_quiet eq 0
      let failed_points = failed_points + 1
    end
  end
  let k = k + 1
end

* A run with no point in range fails
if range_points eq 0
  let failed_points = 99
  let least_vpp = 0
end
echo "range_points = $&range_points"
echo "failed_points = $&failed_points"
echo "worst_width_error_pct = $&worst_width_error"
echo "worst_half_error_pct = $&worst_half_error"
echo "least_pulse_peak_v = $&least_peak"
echo "least_vpp_mv = $&least_vpp"
.endc
.end
