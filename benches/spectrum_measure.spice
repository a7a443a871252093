* Spectrum of the burst at ANT

* The deck that includes these lines runs a transient whose window holds 820 points 12.207 ps
* apart, 10 ns in all. Its copy is padded with zeros to 100 ns, so that spec can step at
* 10 MHz without simulating the quiet 90 ns after the burst.
.control
set wr_singlescale
set wr_vecnames
save v(ant)
run
linearize v(ant)
wrdata window.dat v(ant)

* Pad the window to 100 ns
set window_plot = $curplot
let points = length(time)
let start = time[0]
let step = time[1] - time[0]
if points > 8193
  echo Error: the window of $&points points is longer than the padded span
  quit 1
end
setplot new
let time = {$window_plot}.start + {$window_plot}.step * vector(8193)
settype time time
setscale time
let ant = vector(8193) * 0
let ant[0:{$window_plot}.points - 1] = {$window_plot}.v(ant)

* Transform with no window function, 10 MHz steps to 12 GHz
* The magnitude is floored far below any burst so that a quiet window of exact zeros, as the
* model can play back, still has a level in dB.
set specwindow=none
spec 0 12e9 10e6 ant
let level = db(mag(ant) + 1e-20)
wrdata spectrum.dat level

* Find the peak and the -10 dB points either side of it
meas sp peak_db max level
meas sp peak_hz max_at level
let floor_db = peak_db - 10
meas sp lower_hz when level=$&floor_db rise=last to=$&peak_hz
meas sp upper_hz when level=$&floor_db fall=1 from=$&peak_hz

* Find the highest level in each band of the mask
meas sp below_960_db max level from=0 to=950e6
meas sp band_0960_1610_db max level from=960e6 to=1610e6
meas sp band_1610_1990_db max level from=1610e6 to=1990e6
meas sp band_1990_3100_db max level from=1990e6 to=3100e6
meas sp band_10600_db max level from=10600e6 to=12e9

* Report the figures
* The margins are taken under the indoor UWB mask's shape placed at the peak: 34 dB down
* in 0.96 to 1.61 GHz, 12 dB in 1.61 to 1.99 GHz and 10 dB in 1.99 to 3.1 GHz and above
* 10.6 GHz.
let peak_ghz = peak_hz / 1e9
let bw10_mhz = (upper_hz - lower_hz) / 1e6
let below_960mhz_db = peak_db - below_960_db
let margin_0960_1610_db = peak_db - band_0960_1610_db - 34
let margin_1610_1990_db = peak_db - band_1610_1990_db - 12
let margin_1990_3100_db = peak_db - band_1990_3100_db - 10
let margin_above_10600_db = peak_db - band_10600_db - 10
print peak_ghz bw10_mhz below_960mhz_db
print margin_0960_1610_db margin_1610_1990_db margin_1990_3100_db margin_above_10600_db
.endc
