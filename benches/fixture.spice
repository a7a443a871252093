* Bench fixture: supply, clock and trim pins

* Supplies through 1 ohm each, the driver's pair from the same source so that
* i(vsupply) counts both
vsupply supply 0 {vdd}
rsupply supply vdd 1
rsupply_driver supply vddd 1

* Clock through 200 ohm, 100 MHz, 100 ps edges, rising at 0
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 200

* Trim pins
* TRIM is steady from t = 0 and every deck holds PD high until SLEEP has risen after the
* second falling edge, at 15 ns, and the controller's latches have taken the code.
.include benches/trim_pins.spice
