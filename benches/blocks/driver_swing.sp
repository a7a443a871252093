* Driver swing into the antenna from three 125 ps pulses

* Bench gates
* Hand-written devices carry their own junction areas.
.subckt bench_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
* Copy of the combiner's output inverter, 7 um pfet and 2.5 um lvt nfet
.subckt bench_out vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2.5 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
.ends

* Supplies
vdd supply 0 {vdd}
rdd supply vdd 1
vbench bench 0 {vdd}

* One pulse on each input in turn, 250 ps apart, 50 ps source edges through 200 ohm
* Two bench inverters give each input the edges of the combiner's output inverter
* and widen the 112 ps source pulse to about 125 ps.
.param w=112p s=250p e=50p t0=1n
vsrc0 src0 0 pwl(0 0 {t0} 0 {t0+e} {vdd} {t0+w} {vdd} {t0+w+e} 0)
vsrc1 src1 0 pwl(0 0 {t0+s} 0 {t0+s+e} {vdd} {t0+s+w} {vdd} {t0+s+w+e} 0)
vsrc2 src2 0 pwl(0 0 {t0+2*s} 0 {t0+2*s+e} {vdd} {t0+2*s+w} {vdd} {t0+2*s+w+e} 0)
rsrc0 src0 in0 200
rsrc1 src1 in1 200
rsrc2 src2 in2 200
xshape0 bench 0 in0 pair0 bench_inv
xshape1 bench 0 in1 pair1 bench_inv
xshape2 bench 0 in2 pair2 bench_inv
xout0 bench 0 pair0 pulse0 bench_out
xout1 bench 0 pair1 pulse1 bench_out
xout2 bench 0 pair2 pulse2 bench_out

* Driver and antenna
xdut vdd 0 pulse0 pulse1 pulse2 ant driver
rant ant 0 50
cpad ant 0 0.1p

.save v(pulse0) v(pulse1) v(pulse2) v(ant)
.csparam vdd={vdd}

.control
set num_threads=1
echo running one burst
tran 2p 4n

* Preset every figure to a failing value, which a failed meas leaves in place
let vmax = 0
let vmin = 0
let rise = -1e-12
let width = -1e-12
meas tran vmax max v(ant) from=0.8n to=3n
meas tran vmin min v(ant) from=0.8n to=3n
let low = 0.2*vdd
let high = 0.8*vdd
meas tran rise trig v(pulse1) val=$&low rise=1 targ v(pulse1) val=$&high rise=1
let half = vdd/2
meas tran width trig v(pulse1) val=$&half rise=1 targ v(pulse1) val=$&half fall=1
let rise_ps = rise*1e12
let width_ps = width*1e12
let swing_mv = (vmax - vmin)*1e3
print width_ps rise_ps swing_mv
.endc
.end
