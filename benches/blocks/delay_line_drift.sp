* delay line drift at a held trim code
.include models.spice
.include corner.spice
.include ../../subckt/bias_ref.spice
.include ../../subckt/mirror_bank.spice
.include ../../subckt/delay_line.spice
.include ../../subckt/edge_combiner.spice
.option num_threads=1 noinit
.param trim=0

* feed the blocks through 1 ohm and the bench parts from their own source
vsup sup 0 {vdd}
rsup sup vdd 1
vaux aux 0 {vdd}

* hold power-down released and set the trim pins
vpd pd 0 0
.include ../../../benches/trim_pins.spice

* bias the line with the real reference and mirror bank
xref vdd 0 pd vbn vbp bias_ref
xbank vdd 0 pd vbn vbp trim2 trim1 trim0 vsn vsp mirror_bank
.nodeset v(vbn)=0.6 v(vbp)=1.0

* launch a rising edge at 1 ns through an inverter pair
vlaunch src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rlaunch src launch_in 200
xlp1 launch_bar launch_in aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln1 launch_bar launch_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlp2 in launch_bar aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln2 in launch_bar 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* place the line and its load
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
save v(t0) v(t1) v(t2) v(t4) v(pulse) v(sup) v(vsp) v(vsn)

* list the four supply and temperature extremes
compose temps values 0 70 0 70
compose supplies values 1.71 1.71 1.89 1.89
let worst = 0
let stage = 0
let nominal = 0
let drifts = vector(4)
let bad_codes = 0

* time the line at every code at 27 C and 1.8 V
let stages = vector(8)
let best = 0
let k = 0
alterparam vdd=1.8
while k lt 8
  alterparam trim=$&k
  reset
  option temp=27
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

  * check three clean pulses at PULSE, failing as -1 when an edge is missing
  let tf1 = -1
  let tr2 = -1
  meas tran tf1 when v(t1)=$&half fall=1
  meas tran tr2 when v(t2)=$&half rise=1
  let fall_ps = 1e12*(tf1 - tr0)
  let rise_ps = 1e12*(tr2 - tf1)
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
  let gap_min = -1
  if pulses eq 3 and pf1 gt pr1 and pf2 gt pr2 and pf3 gt pr3
    let width_min = 1e12*min(min(pf1 - pr1, pf2 - pr2), pf3 - pr3)
    let gap_min = 1e12*min(pr2 - pf1, pr3 - pf2)
  else
    let bad_codes = bad_codes + 1
  end
  let pulse_top = vecmax(v(pulse))
  echo "code $&k pulses $&pulses width_min_ps $&width_min gap_min_ps $&gap_min fall_ps $&fall_ps rise_ps $&rise_ps pulse_peak_v $&pulse_top"
  let vsp_now = v(vsp)[0]
  let vsn_now = v(vsn)[0]
  echo "code $&k stage_ps = $&stage carrier_ghz = $&carrier vsp = $&vsp_now vsn = $&vsn_now"
  if k gt 0
    let step = 100*(stages[k-1]/stage - 1)
    echo "step_pct_$&k = $&step"
  end
  if abs(stage - 122) lt abs(stages[best] - 122)
    let best = k
  end
  let k = k + 1
end
let span = stages[0]/stages[7]
echo "carrier_span = $&span"
echo "codes_without_three_pulses = $&bad_codes"

* hold the code nearest 122 ps
let nominal = stages[best]
let nominal_carrier = 500/nominal
alterparam trim=$&best
echo "held_code = $&best"
echo "nominal_stage_ps = $&nominal"
echo "nominal_carrier_ghz = $&nominal_carrier"

* run the extremes at the held code
let k = 0
while k lt 4
  let t_now = temps[k]
  let v_now = supplies[k]
  set t_set = "$&t_now"
  set v_set = "$&v_now"
  alterparam vdd=$v_set
  reset
  option temp=$t_set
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
  let drift = 100*(nominal/stage - 1)
  let drifts[k] = drift
  echo "temp $t_set C, vdd $v_set V: stage_ps = $&stage drift_pct = $&drift"
  if abs(drift) gt abs(worst)
    let worst = drift
  end
  let k = k + 1
end
echo "worst_drift_pct = $&worst"
.endc
.end
