* Model fit: stage delays at three starving currents

* set the starving current in uA
.param iu=20

* feed the blocks and the bench parts from their own sources
vsup vdd 0 {vdd}
vaux aux 0 {vdd}

* make VSN and VSP with the unit diodes
ibn aux vsn {iu*1u}
xdn vsn vsn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
ibp vsp 0 {iu*1u}
xdp vsp vsp aux aux sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

* launch one rising edge at 1 ns through an inverter pair
vlaunch src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rlaunch src launch_in 200
xlp1 launch_bar launch_in aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln1 launch_bar launch_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlp2 in launch_bar aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln2 in launch_bar 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* place the blocks and load each pulse with a driver output nfet
xline vdd 0 vsn vsp in t0 t1 t2 t3 t4 t5 t6 t7 delay_line
xcomb vdd 0 t0 t1 t2 t3 t4 t5 t6 pulse0 pulse1 pulse2 edge_combiner
xdn0 drive pulse0 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xdn1 drive pulse1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
xdn2 drive pulse2 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 nf=4 ad=1.16 as=1.74 pd=10.32 ps=15.48 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 m=1
rdrive aux drive 150

.control
set num_threads=1
save v(vdd) v(in) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(pulse0) v(pulse1) v(pulse2)
compose currents values 12 20 32
let k = 0
while k lt 3
  let iu_now = currents[k]
  alterparam iu=$&iu_now
  reset
  tran 2p 3.2n
  let half = v(vdd)[0]/2

  * time the launch, the taps and the pulse edges, each preset to fail
  foreach edge tin tr0 tf1 tr2 tf3 tr4 tf5 pr0 pf0 pr1 pf1 pr2 pf2
    let $edge = -1
  end
  meas tran tin when v(in)=$&half rise=1
  meas tran tr0 when v(t0)=$&half rise=1
  meas tran tf1 when v(t1)=$&half fall=1
  meas tran tr2 when v(t2)=$&half rise=1
  meas tran tf3 when v(t3)=$&half fall=1
  meas tran tr4 when v(t4)=$&half rise=1
  meas tran tf5 when v(t5)=$&half fall=1
  meas tran pr0 when v(pulse0)=$&half rise=1
  meas tran pf0 when v(pulse0)=$&half fall=1
  meas tran pr1 when v(pulse1)=$&half rise=1
  meas tran pf1 when v(pulse1)=$&half fall=1
  meas tran pr2 when v(pulse2)=$&half rise=1
  meas tran pf2 when v(pulse2)=$&half fall=1
  let found = tin gt 0 and tr0 gt 0 and tf1 gt 0 and tr2 gt 0 and tf3 gt 0 and tr4 gt 0 and tf5 gt 0 and pr0 gt 0 and pf0 gt 0 and pr1 gt 0 and pf1 gt 0 and pr2 gt 0 and pf2 gt 0
  let input_ps = -1
  let fall_ps = -1
  let rise_ps = -1
  let comb_rise_ps = -1
  let comb_fall_ps = -1
  if found
    let input_ps = 1e12*(tr0 - tin)
    let fall_ps = 1e12*((tf1 - tr0) + (tf3 - tr2) + (tf5 - tr4))/3
    let rise_ps = 1e12*((tr2 - tf1) + (tr4 - tf3))/2
    let comb_rise_ps = 1e12*((pr0 - tr0) + (pr1 - tr2) + (pr2 - tr4))/3
    let comb_fall_ps = 1e12*((pf0 - tf1) + (pf1 - tf3) + (pf2 - tf5))/3
  end
  echo "current_ua_$&k = $&iu_now"
  echo "input_ps_$&k = $&input_ps"
  echo "fall_ps_$&k = $&fall_ps"
  echo "rise_ps_$&k = $&rise_ps"
  echo "comb_rise_ps_$&k = $&comb_rise_ps"
  echo "comb_fall_ps_$&k = $&comb_fall_ps"
  let k = k + 1
end
.endc
