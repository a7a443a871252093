* Barzel transmitter top level

* Pins: TRIM2..TRIM0 carry TRIM[2:0]
.subckt barzel_tx VDD VSS VDDD VSSD CLK DATA PD TRIM2 TRIM1 TRIM0 ANT

* Controller: EN and SLEEP from the entry and release synchronisers, trim code held in latches
* The latches are transparent only while SLEEP is high, so TRIM must be set in sleep.
xctrl   VDD VSS CLK PD TRIM2 TRIM1 TRIM0 EN SLEEP TRIM_Q2 TRIM_Q1 TRIM_Q0 ctrl

* Reference and starving bias
xbias   VDD VSS SLEEP VBN VBP bias_ref
xmirror VDD VSS SLEEP VBN VBP TRIM_Q2 TRIM_Q1 TRIM_Q0 VSN VSP mirror_bank

* Pulse path
xlaunch VDD VSS CLK DATA SLEEP EN LAUNCH launcher
xline   VDD VSS VSN VSP LAUNCH T0 T1 T2 T3 T4 T5 T6 T7 delay_line
xcomb   VDD VSS T0 T1 T2 T3 T4 T5 T6 PULSE0 PULSE1 PULSE2 edge_combiner
xdrv    VDDD VSSD PULSE0 PULSE1 PULSE2 ANT driver

.ends barzel_tx
