* Barzel transmitter top level

* Pins: TRIM2..TRIM0 carry TRIM[2:0]
.subckt barzel_tx VDD VSS CLK DATA PD TRIM2 TRIM1 TRIM0 ANT

* Reference and starving bias
xbias   VDD VSS PD VBN VBP bias_ref
xmirror VDD VSS PD VBN VBP TRIM2 TRIM1 TRIM0 VSN VSP mirror_bank

* Enable from PD until the controller is placed
* Minimum inverter: it drives only the launcher's data gate.
xmpen EN PD VDD VDD sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 nf=1
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 m=1
xmnen EN PD VSS VSS sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 nf=1
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 m=1

* Pulse path
xlaunch VDD VSS CLK DATA PD EN LAUNCH launcher
xline   VDD VSS VSN VSP LAUNCH T0 T1 T2 T3 T4 T5 T6 delay_line
xcomb   VDD VSS T0 T1 T2 T3 T4 T5 T6 PULSE0 PULSE1 PULSE2 edge_combiner
xdrv    VDD VSS PULSE0 PULSE1 PULSE2 ANT driver

.ends barzel_tx
