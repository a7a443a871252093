* delay line and edge combiner
.include models.spice
.include corner.spice
.include ../../subckt/delay_line.spice
.include ../../subckt/edge_combiner.spice
.option num_threads=1 noinit

* set the starving current in uA and follow the reference over temperature (slow is 0 C, fast 70 C)
.param iu=20
.param iscale={vdd < 1.75 ? 0.89 : (vdd > 1.85 ? 1.17 : 1)}

* feed the blocks through 1 ohm and the bench parts from their own source
vsup sup 0 {vdd}
rsup sup vdd 1
vaux aux 0 {vdd}

* make VSN and VSP with the unit diodes
ibn aux vsn {iu*1u*iscale}
xdn vsn vsn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
ibp vsp 0 {iu*1u*iscale}
xdp vsp vsp aux aux sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

* launch a rising edge every 10 ns and fall 5 ns later, through an inverter pair
vlaunch src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rlaunch src launch_in 200
xlp1 launch_bar launch_in aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln1 launch_bar launch_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlp2 in launch_bar aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln2 in launch_bar 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* place the blocks
xline vdd 0 vsn vsp in t0 t1 t2 t3 t4 t5 t6 t7 delay_line
xcomb vdd 0 t0 t1 t2 t3 t4 t5 t6 pulse0 pulse1 pulse2 edge_combiner

* load each pulse output with a driver output nfet
xdn0 drive pulse0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xdn1 drive pulse1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xdn2 drive pulse2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rdrive aux drive 150

* merge the three outputs for measurement only
bpulse pulse 0 v=max(max(v(pulse0), v(pulse1)), v(pulse2))

.control
set num_threads=1
save v(t0) v(t1) v(t2) v(t4) v(pulse) v(pulse0) v(pulse1) v(pulse2) v(xcomb.pair0) i(vsup) v(sup)

* run the low, middle and high trim currents
let currents = vector(3)
let currents[0] = 12.6
let currents[1] = 20
let currents[2] = 31.6
let k = 0
while k lt 3
  if k eq 0
    set tag = low
  end
  if k eq 1
    set tag = mid
  end
  if k eq 2
    set tag = high
  end
  let iu_now = currents[k]
  alterparam iu=$&iu_now
  reset
  tran 2p 21n
  let half = v(sup)[0]/2

  * time the taps on the second rising launch
  let tr0 = -1
  let tf1 = -1
  let tr2 = -1
  let tr4 = -1
  meas tran tr0 when v(t0)=$&half rise=1 from=10.5n
  meas tran tf1 when v(t1)=$&half fall=1 from=10.5n
  meas tran tr2 when v(t2)=$&half rise=1 from=10.5n
  meas tran tr4 when v(t4)=$&half rise=1 from=10.5n
  let stage = 1e12*(tr4 - tr0)/4
  let fall_stage = 1e12*(tf1 - tr0)
  let rise_stage = 1e12*(tr2 - tf1)
  if tr0 lt 0 or tf1 lt 0 or tr2 lt 0 or tr4 lt 0
    let stage = -1
    let fall_stage = -1
    let rise_stage = -1
  end
  let carrier = 500/stage
  echo "stage_ps_$tag = $&stage"
  echo "fall_stage_ps_$tag = $&fall_stage"
  echo "rise_stage_ps_$tag = $&rise_stage"
  echo "carrier_ghz_$tag = $&carrier"

  * find the pulse edges after the rising launch
  let pr1 = -1
  let pr2 = -1
  let pr3 = -1
  let pr4 = -1
  let pf1 = -1
  let pf2 = -1
  let pf3 = -1
  meas tran pr1 when v(pulse)=$&half rise=1 from=10.5n to=15.5n
  meas tran pr2 when v(pulse)=$&half rise=2 from=10.5n to=15.5n
  meas tran pr3 when v(pulse)=$&half rise=3 from=10.5n to=15.5n
  meas tran pr4 when v(pulse)=$&half rise=4 from=10.5n to=15.5n
  meas tran pf1 when v(pulse)=$&half fall=1 from=10.5n to=15.5n
  meas tran pf2 when v(pulse)=$&half fall=2 from=10.5n to=15.5n
  meas tran pf3 when v(pulse)=$&half fall=3 from=10.5n to=15.5n
  let pulses = (pr1 gt 0) + (pr2 gt 0) + (pr3 gt 0) + (pr4 gt 0)
  echo "pulses_rising_$tag = $&pulses"

  * widths and spacings, failing as -1 when an edge is missing
  let width1 = -1
  let width2 = -1
  let width3 = -1
  let space1 = -1
  let space2 = -1
  let width_error = 100
  let pulse_carrier = -1
  if pr1 gt 0 and pr2 gt 0 and pr3 gt 0 and pf1 gt pr1 and pf2 gt pr2 and pf3 gt pr3
    let width1 = 1e12*(pf1 - pr1)
    let width2 = 1e12*(pf2 - pr2)
    let width3 = 1e12*(pf3 - pr3)
    let space1 = 1e12*(pr2 - pr1)
    let space2 = 1e12*(pr3 - pr2)
    let width_error = 100*max(max(abs(width1 - stage), abs(width2 - stage)), abs(width3 - stage))/stage
    let pulse_carrier = 2000/(space1 + space2)
  end
  echo "width1_ps_$tag = $&width1"
  echo "width2_ps_$tag = $&width2"
  echo "width3_ps_$tag = $&width3"
  echo "spacing1_ps_$tag = $&space1"
  echo "spacing2_ps_$tag = $&space2"
  echo "width_error_pct_$tag = $&width_error"
  echo "pulse_carrier_ghz_$tag = $&pulse_carrier"

  * a falling launch must leave PULSE low
  let fall_peak = 10
  meas tran fall_peak max v(pulse) from=15.5n to=20.5n
  let fr1 = -1
  meas tran fr1 when v(pulse)=$&half rise=1 from=15.5n to=20.5n
  let fall_pulses = fr1 gt 0
  let fall_peak_mv = 1000*fall_peak
  echo "falling_launch_pulses_$tag = $&fall_pulses"
  echo "falling_launch_peak_mv_$tag = $&fall_peak_mv"

  * supply current over one full period
  let idd = 1
  meas tran idd avg i(vsup) from=10.5n to=20.5n
  let idd_ma = -1000*idd
  echo "idd_ma_$tag = $&idd_ma"
  let k = k + 1
end
.endc
.end
