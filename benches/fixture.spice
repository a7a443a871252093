* Bench fixture: supply, clock and trim pins

* Supply through 1 ohm
vsupply supply 0 {vdd}
rsupply supply vdd 1

* Clock through 200 ohm, 100 MHz, 100 ps edges, rising at 0
vclock clock_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclock clock_source clk 200

* Trim pins from the parameter trim, through 200 ohm
vtrim2 trim2_source 0 {vdd*floor(trim/4)}
vtrim1 trim1_source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0_source 0 {vdd*(trim-2*floor(trim/2))}
rtrim2 trim2_source trim2 200
rtrim1 trim1_source trim1 200
rtrim0 trim0_source trim0 200
