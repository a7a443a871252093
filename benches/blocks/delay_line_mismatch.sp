* delay line and edge combiner under device mismatch
.include models.spice
.include corner.spice
.include ../../subckt/bias_ref.spice
.include ../../subckt/mirror_bank.spice
.include ../../subckt/delay_line.spice
.include ../../subckt/edge_combiner.spice
.option num_threads=1 noinit
.param mc_mm_switch=1
.param trim=2

* feed the blocks through 1 ohm and the bench parts from their own source
vsup sup 0 {vdd}
rsup sup vdd 1
vaux aux 0 {vdd}

* bias the line with the real reference and mirror bank at the typical code
vpd pd 0 0
.include ../../../benches/trim_pins.spice
xref vdd 0 pd vbn vbp bias_ref
xbank vdd 0 pd vbn vbp trim2 trim1 trim0 vsn vsp mirror_bank
.nodeset v(vbn)=0.6 v(vbp)=1.0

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
save v(t0) v(t4) v(pulse) v(sup)

* draw 20 fixed seeds
let failures = 0
let width_low = 1e6
let width_high = 0
let carrier_low = 1e6
let carrier_high = 0
let gap_low = 1e6
let seed = 1
while seed le 20
  setseed $&seed
  mc_source
  tran 2p 3.2n
  let half = v(sup)[0]/2

  * count the pulses and take their widths against the stage delay
  let tr0 = -1
  let tr4 = -1
  meas tran tr0 when v(t0)=$&half rise=1
  meas tran tr4 when v(t4)=$&half rise=1
  let stage = 1e12*(tr4 - tr0)/4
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
  let carrier = -1
  let gap_min = -1
  if pulses eq 3 and pf1 gt pr1 and pf2 gt pr2 and pf3 gt pr3 and tr0 gt 0 and tr4 gt tr0
    let width_min = 1e12*min(min(pf1 - pr1, pf2 - pr2), pf3 - pr3)
    let width_max = 1e12*max(max(pf1 - pr1, pf2 - pr2), pf3 - pr3)
    let carrier = 2e-9/(pr3 - pr1)
    let gap_min = 1e12*min(pr2 - pf1, pr3 - pf2)
    let gap_low = min(gap_low, gap_min/stage)
    let width_low = min(width_low, width_min/stage)
    let width_high = max(width_high, width_max/stage)
    let carrier_low = min(carrier_low, carrier)
    let carrier_high = max(carrier_high, carrier)
  else
    let failures = failures + 1
  end
  echo "seed $&seed pulses $&pulses stage_ps $&stage width_ps $&width_min $&width_max gap_ps $&gap_min carrier_ghz $&carrier"
  let seed = seed + 1
end
let width_low_pct = 100*width_low
let width_high_pct = 100*width_high
echo "failed_samples = $&failures"
echo "width_range_pct_of_stage = $&width_low_pct $&width_high_pct"
let gap_low_pct = 100*gap_low
echo "gap_min_pct_of_stage = $&gap_low_pct"
echo "carrier_range_ghz = $&carrier_low $&carrier_high"
.endc
.end
