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

* Three pulses 244 ps apart at 1, 11 and 21 ns, their width set by w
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

.save v(pulse) v(ant)
.csparam vdd={vdd}

.control
set num_threads=1
set specwindow=none
let half = vdd/2

* Source widths that give about 110, 122 and 134 ps at PULSE
let widths = vector(3)
let widths[0] = 111p
let widths[1] = 123p
let widths[2] = 135p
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
  meas tran pulse_width trig v(pulse) val=$&half rise=1 targ v(pulse) val=$&half fall=1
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
