* Driver block bench
.include models.spice
.include corner.spice
.include ../../subckt/driver.spice
.option num_threads=1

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
vidle idlesupply 0 {vdd}
rid idlesupply vddidle 1
vbench bench 0 {vdd}

* One pulse of about 122 ps on each input in turn, 244 ps apart, in bursts at 1, 11 and 21 ns
* Two bench inverters give each input the edges of the combiner's output inverter.
.param w=110p s=244p e=50p
vsrc0 src0 0 pwl(0 0
+ {1n} 0 {1n+e} {vdd} {1n+w} {vdd} {1n+w+e} 0
+ {11n} 0 {11n+e} {vdd} {11n+w} {vdd} {11n+w+e} 0
+ {21n} 0 {21n+e} {vdd} {21n+w} {vdd} {21n+w+e} 0)
vsrc1 src1 0 pwl(0 0
+ {1n+s} 0 {1n+s+e} {vdd} {1n+s+w} {vdd} {1n+s+w+e} 0
+ {11n+s} 0 {11n+s+e} {vdd} {11n+s+w} {vdd} {11n+s+w+e} 0
+ {21n+s} 0 {21n+s+e} {vdd} {21n+s+w} {vdd} {21n+s+w+e} 0)
vsrc2 src2 0 pwl(0 0
+ {1n+2*s} 0 {1n+2*s+e} {vdd} {1n+2*s+w} {vdd} {1n+2*s+w+e} 0
+ {11n+2*s} 0 {11n+2*s+e} {vdd} {11n+2*s+w} {vdd} {11n+2*s+w+e} 0
+ {21n+2*s} 0 {21n+2*s+e} {vdd} {21n+2*s+w} {vdd} {21n+2*s+w+e} 0)
rsrc0 src0 in0 200
rsrc1 src1 in1 200
rsrc2 src2 in2 200
xshape0 bench 0 in0 pair0 bench_inv
xshape1 bench 0 in1 pair1 bench_inv
xshape2 bench 0 in2 pair2 bench_inv
xout0 bench 0 pair0 pulse0 bench_out
xout1 bench 0 pair1 pulse1 bench_out
xout2 bench 0 pair2 pulse2 bench_out

* Driver under test and antenna
xdut vdd 0 pulse0 pulse1 pulse2 ant driver
rant ant 0 50
cpad ant 0 0.1p

* Idle copy with every input held low for leakage
xidle vddidle 0 idle0 idle1 idle2 antidle driver
rin0 idle0 0 200
rin1 idle1 0 200
rin2 idle2 0 200
rantidle antidle 0 50
cpadidle antidle 0 0.1p

* Static copies for Rdrv, probed by a 1 A AC current into ANT
* The output stage pulls up while every input is low and pulls down while one is high.
xpullup bench 0 low0 low1 low2 probeup driver
rlow0 low0 0 200
rlow1 low1 0 200
rlow2 low2 0 200
xpulldown bench 0 high0 high1 high2 probedown driver
rhigh0 high0 bench 200
rhigh1 high1 0 200
rhigh2 high2 0 200
iprobeup 0 probeup dc 0 ac 1
iprobedown 0 probedown dc 0 ac 1
rbiasup probeup 0 1meg
rbiasdown probedown 0 1meg

.save v(pulse0) v(pulse1) v(pulse2) v(ant) i(vdd) i(vidle) v(probeup) v(probedown)
.csparam vdd={vdd}

.control
set num_threads=1
set specwindow=none
echo running three bursts
tran 5p 120n 20n

* Preset every figure to a failing value, which a failed meas leaves in place
let pulse_width = -1
let pulse_rise = -1
let pulse_pitch = -1
let vmax = 0
let vmin = 0
let ivdd = 1
let iidle = 1

* Check the pulses on the inputs
echo checking the inputs
let half = vdd/2
let low = 0.2*vdd
let high = 0.8*vdd
meas tran pulse_width trig v(pulse1) val=$&half rise=1 targ v(pulse1) val=$&half fall=1
meas tran pulse_rise trig v(pulse1) val=$&low rise=1 targ v(pulse1) val=$&high rise=1
meas tran pulse_pitch trig v(pulse0) val=$&half rise=1 targ v(pulse1) val=$&half rise=1
let pulse_width_ps = pulse_width*1e12
let pulse_pitch_ps = pulse_pitch*1e12
let pulse_rise_ps = pulse_rise*1e12

* Measure swing and supply current over one 10 ns period
echo measuring swing and current
meas tran vmax max v(ant) from=20n to=30n
meas tran vmin min v(ant) from=20n to=30n
meas tran ivdd avg i(vdd) from=20n to=30n
meas tran iidle avg i(vidle) from=20n to=120n
let vpp_mv = (vmax - vmin)*1e3
let idd_avg_ma = -ivdd*1e3
let energy_pj = -ivdd*vdd*10n*1e12
let idle_na = -iidle*1e9
print pulse_width_ps pulse_pitch_ps pulse_rise_ps vpp_mv idd_avg_ma energy_pj idle_na

* Take the spectrum of the last burst alone
echo taking the spectrum
linearize v(ant)
fft v(ant)
let spectrum = mag(v(ant))
let peak_hz = -1e9
let peak_mag = 1e-30
let low_mag = 1
meas sp peak_hz max_at spectrum from=50e6 to=10e9
meas sp peak_mag max spectrum from=50e6 to=10e9
meas sp low_mag max spectrum from=50e6 to=960e6
let peak_ghz = peak_hz/1e9
let below_960mhz_db = 20*log10(peak_mag/low_mag)
print peak_ghz below_960mhz_db

* Read Rdrv as the real part of the output impedance at 4 GHz
echo probing the output stage
ac lin 1 4g 4g
let rdrv_pullup_ohm = real(v(probeup))
let rdrv_pulldown_ohm = real(v(probedown))
print rdrv_pullup_ohm rdrv_pulldown_ohm
.endc
.end
