* delay line load copy for the mirror bank benches

* seven starved stages on their own rail, clocked at 100 MHz from start
.subckt starved_stage in out vsn vsp line gnd
xsp top vsp line line sky130_fd_pr__pfet_01v8 W=14.4 L=0.5 nf=1 ad=4.176 as=4.176 pd=29.38 ps=29.38
xip out in top line sky130_fd_pr__pfet_01v8 W=7.2 L=0.15 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
xin out in bot gnd sky130_fd_pr__nfet_01v8 W=3.6 L=0.15 nf=1 ad=1.044 as=1.044 pd=7.78 ps=7.78
xsn bot vsn gnd gnd sky130_fd_pr__nfet_01v8 W=9.2 L=0.5 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
.ends

.subckt line_copy vsn vsp line gnd start=105n
vclk clksrc gnd pulse(0 {vdd} {start} 100p 100p 4.9n 10n)
rclk clksrc tap0 200
xstage1 tap0 tap1 vsn vsp line gnd starved_stage
xstage2 tap1 tap2 vsn vsp line gnd starved_stage
xstage3 tap2 tap3 vsn vsp line gnd starved_stage
xstage4 tap3 tap4 vsn vsp line gnd starved_stage
xstage5 tap4 tap5 vsn vsp line gnd starved_stage
xstage6 tap5 tap6 vsn vsp line gnd starved_stage
xstage7 tap6 tap7 vsn vsp line gnd starved_stage
xend end tap7 line line sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenn end tap7 gnd gnd sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
