* Barzel wakeup bench
.include spice/barzel_tx.spice
.include benches/fixture.spice

* Ones from the start, released 1 ns before and 0.2 ns after the falling edge at 35 ns
vdata_ones data_ones_source 0 {vdd}
rdata_ones data_ones_source data_ones 200
vpd_early pd_early_source 0 pwl(0 {vdd} 34n {vdd} 34.1n 0)
rpd_early pd_early_source pd_early 200
vpd_late pd_late_source 0 pwl(0 {vdd} 35.2n {vdd} 35.3n 0)
rpd_late pd_late_source pd_late 200
xearly vdd 0 vddd 0 clk data_ones pd_early trim2 trim1 trim0 ant_early barzel_tx
xlate vdd 0 vddd 0 clk data_ones pd_late trim2 trim1 trim0 ant_late barzel_tx
rantenna_early ant_early 0 50
cpad_early ant_early 0 0.1p
rantenna_late ant_late 0 50
cpad_late ant_late 0 0.1p

* Awake from 20 ns with DATA high, PD high from 41 ns and SLEEP from the falling edge at
* 55 ns, released around the falling edge at 65 ns, zeros first after release and ones again
* from the bit sampled at 75 ns
vdata_stale data_stale_source 0 pwl(0 0 20.3n 0 20.4n {vdd} 50.3n {vdd} 50.4n 0 70.3n 0 70.4n {vdd})
rdata_stale data_stale_source data_stale 200
vpd_stale_early pd_stale_early_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 41n 0 41.1n {vdd} 64n {vdd} 64.1n 0)
rpd_stale_early pd_stale_early_source pd_stale_early 200
vpd_stale_late pd_stale_late_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 41n 0 41.1n {vdd} 65.2n {vdd} 65.3n 0)
rpd_stale_late pd_stale_late_source pd_stale_late 200
xstale_early vdd 0 vddd 0 clk data_stale pd_stale_early trim2 trim1 trim0 ant_stale_early barzel_tx
xstale_late vdd 0 vddd 0 clk data_stale pd_stale_late trim2 trim1 trim0 ant_stale_late barzel_tx
rantenna_stale_early ant_stale_early 0 50
cpad_stale_early ant_stale_early 0 0.1p
rantenna_stale_late ant_stale_late 0 50
cpad_stale_late ant_stale_late 0 0.1p

* The truncation error with trtol=1 sets the step through each burst, and without trtol=1 a
* 50 ps maximum step lost the first lobe at slow. A 200 ps maximum step gives the same first
* bursts as 50 ps within 1 ps, with about a fifth fewer iterations.
.option trtol=1
.tran 5p 82n 0 200p
.control
set wr_singlescale
set wr_vecnames
save v(clk) v(data_ones) v(data_stale) v(pd_early) v(pd_late) v(pd_stale_early) v(pd_stale_late)
save v(ant_early) v(ant_late) v(ant_stale_early) v(ant_stale_late)
run
wrdata wake_early.dat v(clk) v(data_ones) v(pd_early) v(ant_early)
wrdata wake_late.dat v(clk) v(data_ones) v(pd_late) v(ant_late)
wrdata stale_early.dat v(clk) v(data_stale) v(pd_stale_early) v(ant_stale_early)
wrdata stale_late.dat v(clk) v(data_stale) v(pd_stale_late) v(ant_stale_late)
.endc
