* Driver pulse-width bench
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

* One pulse on each input in turn, 244 ps apart, in bursts at 1, 11 and 21 ns, their width set by w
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

.save v(pulse0) v(pulse1) v(pulse2) v(ant)
.csparam vdd={vdd}

.control
set num_threads=1
set specwindow=none
let half = vdd/2

* Source widths that give about 110, 122 and 134 ps at each input
let widths = vector(3)
let widths[0] = 103p
let widths[1] = 110p
let widths[2] = 122p
set names = ( narrow nominal wide )
let index = 0
foreach name $names
  let source_width = widths[index]
  alterparam w = $&source_width
  reset
  echo running the $name bursts
  tran 5p 120n 20n
  set tranplot = $curplot

  * Preset every figure to a failing value, which a failed meas leaves in place
  let pulse_width = -1
  let vmax = 0
  let vmin = 0
  meas tran pulse_width trig v(pulse1) val=$&half rise=1 targ v(pulse1) val=$&half fall=1
  meas tran vmax max v(ant) from=20n to=30n
  meas tran vmin min v(ant) from=20n to=30n

  * Take the spectrum of the last burst alone
  linearize v(ant)
  fft v(ant)
  set spectrumplot = $curplot
  let spectrum = mag(v(ant))
  let peak_hz = -1e9
  let peak_mag = 1e-30
  let low_mag = 1
  meas sp peak_hz max_at spectrum from=50e6 to=10e9
  meas sp peak_mag max spectrum from=50e6 to=10e9
  meas sp low_mag max spectrum from=50e6 to=960e6

  * Keep the figures in the constant plot
  setplot const
  let {$name}_width_ps = {$tranplot}.pulse_width*1e12
  let {$name}_vpp_mv = ({$tranplot}.vmax - {$tranplot}.vmin)*1e3
  let {$name}_peak_ghz = {$spectrumplot}.peak_hz/1e9
  let {$name}_below_960mhz_db = 20*log10({$spectrumplot}.peak_mag/{$spectrumplot}.low_mag)
  let index = index + 1
end

print narrow_width_ps narrow_vpp_mv narrow_peak_ghz narrow_below_960mhz_db
print nominal_width_ps nominal_vpp_mv nominal_peak_ghz nominal_below_960mhz_db
print wide_width_ps wide_vpp_mv wide_peak_ghz wide_below_960mhz_db
.endc
.end
