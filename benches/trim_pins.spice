* Trim pins from the parameter trim, through 200 ohm
vtrim2 trim2_source 0 {vdd*floor(trim/4)}
vtrim1 trim1_source 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vtrim0 trim0_source 0 {vdd*(trim-2*floor(trim/2))}
rtrim2 trim2_source trim2 200
rtrim1 trim1_source trim1 200
rtrim0 trim0_source trim0 200
