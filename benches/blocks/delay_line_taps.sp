* Delay line tap intervals after a rising launch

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

* Rising launch at 1 ns through 200 ohm and an inverter pair
vlaunch src 0 pwl(0 0 1n 0 1.1n {vdd})
rlaunch src launch_in 200
xlp1 launch_bar launch_in aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln1 launch_bar launch_in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1
xlp2 in launch_bar aux aux sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 m=1
xln2 in launch_bar 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 m=1

* Line under test, loaded by the combiner
xline vdd 0 vsn vsp in t0 t1 t2 t3 t4 t5 t6 t7 delay_line
xcomb vdd 0 t0 t1 t2 t3 t4 t5 t6 pulse0 pulse1 pulse2 edge_combiner

* T7 on the T6 input of a second combiner
* The combiner takes T0 to T6 only, so T7 gets the lone NAND input that loads T6,
* with the other inputs held low.
xload vdd 0 0 0 0 0 0 0 t7 load0 load1 load2 edge_combiner

.csparam vdd={vdd}
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)

.control
set num_threads=1
echo running one rising launch
tran 1p 3.5n
let half = vdd/2
let c0 = -1
let c1 = -1
let c2 = -1
let c3 = -1
let c4 = -1
let c5 = -1
let c6 = -1
let c7 = -1
meas tran c0 when v(t0)=$&half cross=1
meas tran c1 when v(t1)=$&half cross=1
meas tran c2 when v(t2)=$&half cross=1
meas tran c3 when v(t3)=$&half cross=1
meas tran c4 when v(t4)=$&half cross=1
meas tran c5 when v(t5)=$&half cross=1
meas tran c6 when v(t6)=$&half cross=1
meas tran c7 when v(t7)=$&half cross=1
let intervals = vector(7)
let intervals[0] = c1 - c0
let intervals[1] = c2 - c1
let intervals[2] = c3 - c2
let intervals[3] = c4 - c3
let intervals[4] = c5 - c4
let intervals[5] = c6 - c5
let intervals[6] = c7 - c6

* Take intervals over two stages to cancel the rise and fall difference of single stages
let pairs = vector(6)
let pairs[0] = c2 - c0
let pairs[1] = c3 - c1
let pairs[2] = c4 - c2
let pairs[3] = c5 - c3
let pairs[4] = c6 - c4
let pairs[5] = c7 - c5
let pair_spread_ps = (vecmax(pairs) - vecmin(pairs))*1e12
let pair_spread_pct = 100*(vecmax(pairs) - vecmin(pairs))/mean(pairs)
let interval_mean_ps = mean(intervals)*1e12
let interval_spread_ps = (vecmax(intervals) - vecmin(intervals))*1e12
let interval_spread_pct = 100*(vecmax(intervals) - vecmin(intervals))/mean(intervals)
print interval_mean_ps interval_spread_ps interval_spread_pct pair_spread_ps pair_spread_pct
let intervals_ps = intervals*1e12
echo intervals_ps $&intervals_ps
.endc
.end
