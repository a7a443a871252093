# Controller cells the flow must keep

# Keep the SLEEP delay chain, which the resizer would otherwise remove as plain buffers
set_dont_touch [get_cells sleep_delay*]
puts "dont_touch: [llength [get_cells sleep_delay*]] delay cells kept"
