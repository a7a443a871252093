* delay line and edge combiner over the trim codes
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

* launch one rising edge at 1 ns through an inverter pair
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
save v(t0) v(t1) v(t2) v(t4) v(pulse) v(sup)

* step through the eight typical trim currents
compose currents values 12.7 14.5 16.5 18.8 21.4 24.3 27.6 31.4
let worst_error = 0
let carriers = vector(8)
let k = 0
while k lt 8
  let iu_now = currents[k]
  alterparam iu=$&iu_now
  reset
  tran 2p 3.2n
  let half = v(sup)[0]/2

  * time the taps
  let tr0 = -1
  let tf1 = -1
  let tr2 = -1
  let tr4 = -1
  meas tran tr0 when v(t0)=$&half rise=1
  meas tran tf1 when v(t1)=$&half fall=1
  meas tran tr2 when v(t2)=$&half rise=1
  meas tran tr4 when v(t4)=$&half rise=1
  let stage = 1e12*(tr4 - tr0)/4
  let fall_stage = 1e12*(tf1 - tr0)
  let rise_stage = 1e12*(tr2 - tf1)
  if tr0 lt 0 or tf1 lt 0 or tr2 lt 0 or tr4 lt 0
    let stage = -1
  end

  * measure the three pulses, failing as -1 when an edge is missing
  let pr1 = -1
  let pr2 = -1
  let pr3 = -1
  let pr4 = -1
  let pf1 = -1
  let pf2 = -1
  let pf3 = -1
  meas tran pr1 when v(pulse)=$&half rise=1
  meas tran pr2 when v(pulse)=$&half rise=2
  meas tran pr3 when v(pulse)=$&half rise=3
  meas tran pr4 when v(pulse)=$&half rise=4
  meas tran pf1 when v(pulse)=$&half fall=1
  meas tran pf2 when v(pulse)=$&half fall=2
  meas tran pf3 when v(pulse)=$&half fall=3
  let pulses = (pr1 gt 0) + (pr2 gt 0) + (pr3 gt 0) + (pr4 gt 0)
  let width_min = -1
  let width_max = -1
  let w1 = -1
  let w2 = -1
  let w3 = -1
  let width_error = 100
  let carrier = -1
  if pulses eq 3 and pf1 gt pr1 and pf2 gt pr2 and pf3 gt pr3 and stage gt 0
    let width_min = 1e12*min(min(pf1 - pr1, pf2 - pr2), pf3 - pr3)
    let width_max = 1e12*max(max(pf1 - pr1, pf2 - pr2), pf3 - pr3)
    let width_error = 100*max(abs(width_min - stage), abs(width_max - stage))/stage
    let carrier = 2e-9/(pr3 - pr1)
    let w1 = 1e12*(pf1 - pr1)
    let w2 = 1e12*(pf2 - pr2)
    let w3 = 1e12*(pf3 - pr3)
  end
  echo "code $&k widths_ps $&w1 $&w2 $&w3"
  echo "code $&k iu_ua $&iu_now stage_ps $&stage fall_ps $&fall_stage rise_ps $&rise_stage pulses $&pulses width_ps $&width_min $&width_max width_error_pct $&width_error carrier_ghz $&carrier"
  let carriers[k] = carrier
  if width_error gt worst_error
    let worst_error = width_error
  end
  let k = k + 1
end
echo "worst_width_error_pct = $&worst_error"

* take the span and largest step of the pulse carrier
let span = carriers[7]/carriers[0]
let step_max = 0
let k = 0
while k lt 7
  let step_max = max(step_max, 100*(carriers[k+1]/carriers[k] - 1))
  let k = k + 1
end
if vecmin(carriers) le 0
  let span = -1
  let step_max = 100
end
echo "carrier_span = $&span"
echo "carrier_step_max_pct = $&step_max"
.endc
.end
