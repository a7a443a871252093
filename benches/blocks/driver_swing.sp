* Driver swing into the antenna from three 125 ps pulses

* Bench gates
* Hand-written devices carry their own junction areas.
.subckt bench_inv vdd vss a y
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
.subckt bench_nand3 vdd vss a b c y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.4 nf=1 ad=0.986 as=0.986 pd=7.38 ps=7.38
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.6 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3.9 nf=1 ad=1.131 as=1.131 pd=8.38 ps=8.38
xna y a n1 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

* Supplies
vdd supply 0 {vdd}
rdd supply vdd 1
vbench bench 0 {vdd}

* Three pulses 125 ps wide and 250 ps apart, 50 ps source edges through 200 ohm
* A copy of the combiner's merge NAND3 gives PULSE the edges that it has in the macro.
.param w=125p s=250p e=50p t0=1n
vsrc src 0 pwl(0 0
+ {t0} 0 {t0+e} {vdd} {t0+w} {vdd} {t0+w+e} 0
+ {t0+s} 0 {t0+s+e} {vdd} {t0+s+w} {vdd} {t0+s+w+e} 0
+ {t0+2*s} 0 {t0+2*s+e} {vdd} {t0+2*s+w} {vdd} {t0+2*s+w+e} 0)
rsrc src srcin 200
xshape bench 0 srcin pulse_b bench_inv
xmerge bench 0 pulse_b bench bench pulse bench_nand3

* Driver and antenna
xdut vdd 0 pulse ant driver
rant ant 0 50
cpad ant 0 0.1p

.save v(pulse) v(ant)

.control
set num_threads=1
echo running one burst
tran 2p 4n
let vmax = 0
let vmin = 0
meas tran vmax max v(ant) from=0.8n to=3n
meas tran vmin min v(ant) from=0.8n to=3n
let swing_mv = (vmax - vmin)*1e3
print swing_mv
.endc
.end
