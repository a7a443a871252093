* Edge combiner answer to a falling launch

* Starving current of the middle code in uA, following the reference with the supply
.param iu=20
.param iscale={vdd < 1.75 ? 0.89 : (vdd > 1.85 ? 1.17 : 1)}

* Supplies
vsup sup 0 {vdd}
rsup sup vdd 1
vaux aux 0 {vdd}

* Bias from diode-connected unit devices fed by the bench
ibn aux vsn {iu*1u*iscale}
xdn vsn vsn 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
ibp vsp 0 {iu*1u*iscale}
xdp vsp vsp aux aux sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1

* Rising launch at 1 ns and falling launch at 4 ns, through 200 ohm and an inverter pair
vlaunch src 0 pwl(0 0 1n 0 1.1n {vdd} 4n {vdd} 4.1n 0)
rlaunch src launch_in 200
xlp1 launch_bar launch_in aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln1 launch_bar launch_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlp2 in launch_bar aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln2 in launch_bar 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* Line under test, loaded by the combiner
xline vdd 0 vsn vsp in t0 t1 t2 t3 t4 t5 t6 t7 delay_line
xcomb vdd 0 t0 t1 t2 t3 t4 t5 t6 pulse0 pulse1 pulse2 edge_combiner
cpulse0 pulse0 0 5f
cpulse1 pulse1 0 5f
cpulse2 pulse2 0 5f

.csparam vdd={vdd}
.save v(pulse0) v(pulse1) v(pulse2)

.control
set num_threads=1
echo running a rising and a falling launch
tran 1p 7n
let half = vdd/2

* Peak of each output after each launch
let rising_peak = 10
let falling_peak = -10
let k = 0
while k < 3
  let peak_up = -1
  let peak_down = 10
  meas tran peak_up max v(pulse$&k) from=1n to=4n
  meas tran peak_down max v(pulse$&k) from=4n to=7n
  echo "pulse$&k peak after the rising launch $&peak_up V, after the falling launch $&peak_down V"
  let rising_peak = min(rising_peak, peak_up)
  let falling_peak = max(falling_peak, peak_down)
  let k = k + 1
end

* Largest excursion above mid-rail in mV after the falling launch
* A rising launch that leaves an output below mid-rail means the bench did not run.
let falling_pulses = 1e3*max(0, falling_peak - half)
if rising_peak < half
  let falling_pulses = 999
end
echo "rising_peak_v = $&rising_peak"
echo "falling_pulses = $&falling_pulses"
.endc
.end
