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
.subckt bench_nand3 vdd vss a b c y
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.16 W=2.8 nf=2 ad=0.406 as=0.812 pd=3.38 ps=6.76
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 L=0.16 W=3.1 nf=2 ad=0.4495 as=0.899 pd=3.68 ps=7.36
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 L=0.16 W=3.6 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xna y a n1 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
xnc n2 c vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
.ends

* Supplies
vdd supply 0 {vdd}
rdd supply vdd 1
vidle idlesupply 0 {vdd}
rid idlesupply vddidle 1
vbench bench 0 {vdd}

* Three pulses 244 ps apart at 1, 11 and 21 ns, 122 ps wide at PULSE at typical
* A copy of the combiner's merge NAND3 resharpens the 50 ps source edges to about 40 ps.
.param w=123p s=244p e=50p
vsrc src 0 pwl(0 0
+ 1n 0 {1n+e} {vdd} {1n+w} {vdd} {1n+w+e} 0
+ {1n+s} 0 {1n+s+e} {vdd} {1n+s+w} {vdd} {1n+s+w+e} 0
+ {1n+2*s} 0 {1n+2*s+e} {vdd} {1n+2*s+w} {vdd} {1n+2*s+w+e} 0
+ 11n 0 {11n+e} {vdd} {11n+w} {vdd} {11n+w+e} 0
+ {11n+s} 0 {11n+s+e} {vdd} {11n+s+w} {vdd} {11n+s+w+e} 0
+ {11n+2*s} 0 {11n+2*s+e} {vdd} {11n+2*s+w} {vdd} {11n+2*s+w+e} 0
+ 21n 0 {21n+e} {vdd} {21n+w} {vdd} {21n+w+e} 0
+ {21n+s} 0 {21n+s+e} {vdd} {21n+s+w} {vdd} {21n+s+w+e} 0
+ {21n+2*s} 0 {21n+2*s+e} {vdd} {21n+2*s+w} {vdd} {21n+2*s+w+e} 0)
rsrc src srcin 200
xshape bench 0 srcin pulse_b bench_inv
xmerge bench 0 pulse_b bench bench pulse bench_nand3
* PULSE wire, estimated as in the combiner
cwire pulse 0 2f

* Driver under test and antenna
xdut vdd 0 pulse ant driver
rant ant 0 50
cpad ant 0 0.1p

* Idle copy with PULSE held low for leakage
xidle vddidle 0 idlein antidle driver
rin idlein 0 200
rantidle antidle 0 50
cpadidle antidle 0 0.1p

* Static copies for Rdrv, probed by a 1 A AC current into ANT
* The output stage pulls up while PULSE is low and pulls down while it is high.
xpullup bench 0 lowin probeup driver
rlow lowin 0 200
xpulldown bench 0 highin probedown driver
rhigh highin bench 200
iprobeup 0 probeup dc 0 ac 1
iprobedown 0 probedown dc 0 ac 1
rbiasup probeup 0 1meg
rbiasdown probedown 0 1meg

.save v(pulse) v(ant) i(vdd) i(vidle) v(probeup) v(probedown)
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
let ivdd = -1
let iidle = -1

* Check the pulses that reach PULSE
echo checking PULSE
let half = vdd/2
let low = 0.2*vdd
let high = 0.8*vdd
meas tran pulse_width trig v(pulse) val=$&half rise=1 targ v(pulse) val=$&half fall=1
meas tran pulse_rise trig v(pulse) val=$&low rise=1 targ v(pulse) val=$&high rise=1
meas tran pulse_pitch trig v(pulse) val=$&half rise=1 targ v(pulse) val=$&half rise=2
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
let idle_ua = -iidle*1e6
print pulse_width_ps pulse_pitch_ps pulse_rise_ps vpp_mv idd_avg_ma energy_pj idle_ua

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
