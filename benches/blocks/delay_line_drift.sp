* delay line drift at a held trim code
.include models.spice
.include corner.spice
.include ../../subckt/delay_line.spice
.include ../../subckt/edge_combiner.spice
.option num_threads=1 noinit

* set the starving current in uA, scaled below as the reference drifts
.param iu=20
.param iscale=1

* feed the blocks through 1 ohm and the bench parts from their own source
vsup sup 0 {vdd}
rsup sup vdd 1
vaux aux 0 {vdd}

* make VSN and VSP with the unit diodes
ibn aux vsn {iu*1u*iscale}
xdn vsn vsn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
ibp vsp 0 {iu*1u*iscale}
xdp vsp vsp aux aux sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

* launch a rising edge at 1 ns through an inverter pair
vlaunch src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rlaunch src launch_in 200
xlp1 launch_bar launch_in aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln1 launch_bar launch_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlp2 in launch_bar aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln2 in launch_bar 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* place the blocks
xline vdd 0 vsn vsp in t0 t1 t2 t3 t4 t5 t6 delay_line
xcomb vdd 0 t0 t1 t2 t3 t4 t5 t6 pulse edge_combiner

* load PULSE with the first driver inverter
xdp1 drive pulse aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xdn1 drive pulse 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
cdrive drive 0 10f

.control
set num_threads=1
save v(t0) v(t4) v(sup)

* list the supply and temperature corners with the reference current at each
let temps = vector(6)
let supplies = vector(6)
let scales = vector(6)
compose temps values 27 27 0 0 70 70
compose supplies values 1.71 1.89 1.71 1.89 1.71 1.89
compose scales values 1 1 0.89 0.89 1.17 1.17
let ref = 0
let worst = 0
let drift = 0
let stage = 0

* pick the trim code nearest 122 ps at 27 C and 1.8 V
let codes = vector(8)
let codes = 12.6*(31.6/12.6)^(codes/7)
let stages = vector(8)
let best = 0
let k = 0
set temp=27
alterparam vdd=1.8
while k lt 8
  let iu_now = codes[k]
  alterparam iu=$&iu_now
  alterparam iscale=1
  reset
  tran 2p 3n
  let half = v(sup)[0]/2
  let tr0 = -1
  let tr4 = -1
  meas tran tr0 when v(t0)=$&half rise=1
  meas tran tr4 when v(t4)=$&half rise=1
  let stage = 1e12*(tr4 - tr0)/4
  if tr0 lt 0 or tr4 lt tr0
    let stage = 1e6
  end
  let stages[k] = stage
  let carrier = 500/stage
  echo "code $&k iu_ua = $&iu_now stage_ps = $&stage carrier_ghz = $&carrier"
  if abs(stage - 122) lt abs(stages[best] - 122)
    let best = k
  end
  let k = k + 1
end
let span = stages[0]/stages[7]
echo "carrier_span = $&span"
let iu_held = codes[best]
let ref = stages[best]
let ref_carrier = 500/ref
alterparam iu=$&iu_held
echo "held_code = $&best"
echo "held_iu_ua = $&iu_held"
echo "ref_stage_ps = $&ref"
echo "ref_carrier_ghz = $&ref_carrier"

* run the corners at the held code
let k = 0
while k lt 6
  let t_now = temps[k]
  let v_now = supplies[k]
  let s_now = scales[k]
  set temp=$&t_now
  alterparam vdd=$&v_now
  alterparam iscale=$&s_now
  reset
  tran 2p 3n
  let half = v(sup)[0]/2
  let tr0 = -1
  let tr4 = -1
  meas tran tr0 when v(t0)=$&half rise=1
  meas tran tr4 when v(t4)=$&half rise=1
  let stage = 1e12*(tr4 - tr0)/4
  if tr0 lt 0 or tr4 lt tr0
    let stage = 1e6
  end
  let drift = 100*(ref/stage - 1)
  let t_now = temps[k]
  let v_now = supplies[k]
  echo "temp $&t_now C, vdd $&v_now V"
  echo "drift_stage_ps_$&k = $&stage"
  echo "drift_pct_$&k = $&drift"
  if abs(drift) gt abs(worst)
    let worst = drift
  end
  let k = k + 1
end
echo "worst_drift_pct = $&worst"
.endc
.end
