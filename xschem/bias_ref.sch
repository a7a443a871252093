v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference} -400 -200 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=SLEEP}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {devices/opin.sym} -400 160 0 0 {name=p5 lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1A W=0.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=VBN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {VBN diode finger, the mirror legs use the same 0.8 um finger} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MN1B W=0.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l5 lab=VBN}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 460 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 lab=VSS}
T {VBN diode finger, the mirror legs use the same 0.8 um finger} 500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=MN1C W=0.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 900 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 900 0 0 1 {name=l12 lab=VSS}
T {VBN diode finger, the mirror legs use the same 0.8 um finger} 940 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 0 0 0 {name=MN1D W=0.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 1 {name=l13 lab=VBN}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1340 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1340 0 0 1 {name=l16 lab=VSS}
T {VBN diode finger, the mirror legs use the same 0.8 um finger} 1380 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 0 0 0 {name=MN1E W=0.8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l17 lab=VBN}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l20 lab=VSS}
T {VBN diode finger, the mirror legs use the same 0.8 um finger} 1820 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 0 0 0 {name=MN2 W=16 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 -30 0 1 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 2220 30 0 1 {name=l23 lab=NR}
C {devices/lab_pin.sym} 2220 0 0 1 {name=l24 lab=VSS}
T {four times the MN1 width, so gm is set by R1} 2260 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2640 0 0 0 {name=R1 W=1.41 L=28 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2640 -30 0 1 {name=l25 lab=NR}
C {devices/lab_pin.sym} 2640 30 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 2620 0 0 0 {name=l27 lab=VSS}
T {28 um sets I_REF near 12.9 uA at typical} 2700 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 0 0 0 {name=MP1 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 30 0 1 {name=l28 lab=VBP}
C {devices/lab_pin.sym} 3060 0 0 0 {name=l29 lab=VBP}
C {devices/lab_pin.sym} 3100 -30 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l31 lab=VDD}
T {VBP unit diode, 4/1 carries I_REF} 3140 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 0 0 0 {name=MP2 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 30 0 1 {name=l32 lab=VBN}
C {devices/lab_pin.sym} 3500 0 0 0 {name=l33 lab=VBP}
C {devices/lab_pin.sym} 3540 -30 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 3540 0 0 1 {name=l35 lab=VDD}
T {1:1 copy of MP1 feeds the VBN diode} 3580 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MS1 W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l36 lab=KICK}
C {devices/lab_pin.sym} -20 260 0 0 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 20 230 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 20 260 0 1 {name=l39 lab=VDD}
T {long and weak, near 1 uA once running} 60 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 260 0 0 {name=MS2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 290 0 1 {name=l40 lab=KICK}
C {devices/lab_pin.sym} 420 260 0 0 {name=l41 lab=PDB}
C {devices/lab_pin.sym} 460 230 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 460 260 0 1 {name=l43 lab=VDD}
T {precharges KICK asleep, minimum size} 500 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=MS3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 1 {name=l44 lab=KICK}
C {devices/lab_pin.sym} 860 260 0 0 {name=l45 lab=VBN}
C {devices/lab_pin.sym} 900 290 0 1 {name=l46 lab=VSS}
C {devices/lab_pin.sym} 900 260 0 1 {name=l47 lab=VSS}
T {short and wide, ends the kick as VBN nears 0.6 V} 940 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 260 0 0 {name=MS4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l48 lab=KS}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l49 lab=KICK}
C {devices/lab_pin.sym} 1340 290 0 1 {name=l50 lab=VBN}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l51 lab=VSS}
T {follower lifts VBN in about 2 ns, weak against overshoot} 1380 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 260 0 0 {name=MS5 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l53 lab=PDB}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l54 lab=KS}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l55 lab=VSS}
T {breaks the follower path asleep} 1820 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 260 0 0 {name=MS6 W=0.42 L=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l56 lab=VBP}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l57 lab=KICK}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l58 lab=KD}
C {devices/lab_pin.sym} 2220 260 0 1 {name=l59 lab=VSS}
T {pulls VBP down alongside the follower, long against overshoot} 2260 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 260 0 0 {name=MS7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 230 0 1 {name=l60 lab=KD}
C {devices/lab_pin.sym} 2620 260 0 0 {name=l61 lab=PDB}
C {devices/lab_pin.sym} 2660 290 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2660 260 0 1 {name=l63 lab=VSS}
T {breaks the VBP kick path asleep} 2700 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MI1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 550 0 1 {name=l64 lab=PDB}
C {devices/lab_pin.sym} -20 520 0 0 {name=l65 lab=SLEEP}
C {devices/lab_pin.sym} 20 490 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 20 520 0 1 {name=l67 lab=VDD}
T {PD inverter, minimum size} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 520 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 490 0 1 {name=l68 lab=PDB}
C {devices/lab_pin.sym} 420 520 0 0 {name=l69 lab=SLEEP}
C {devices/lab_pin.sym} 460 550 0 1 {name=l70 lab=VSS}
C {devices/lab_pin.sym} 460 520 0 1 {name=l71 lab=VSS}
T {PD inverter, minimum size} 500 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=MC1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 1 {name=l72 lab=VBN}
C {devices/lab_pin.sym} 860 520 0 0 {name=l73 lab=SLEEP}
C {devices/lab_pin.sym} 900 550 0 1 {name=l74 lab=VSS}
C {devices/lab_pin.sym} 900 520 0 1 {name=l75 lab=VSS}
T {clamps VBN to VSS asleep} 940 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 520 0 0 {name=MC2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 550 0 1 {name=l76 lab=VBP}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l77 lab=PDB}
C {devices/lab_pin.sym} 1340 490 0 1 {name=l78 lab=VDD}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l79 lab=VDD}
T {clamps VBP to VDD asleep} 1380 560 0 0 0.15 0.15 {}
C {devices/capa.sym} -400 700 0 0 {name=CW1 m=1 value=3f}
C {devices/lab_pin.sym} -400 670 0 1 {name=lw1a lab=VBN}
C {devices/lab_pin.sym} -400 730 0 1 {name=lw1b lab=VSS}
T {estimated wire load, route to the mirror bank} -380 740 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 700 0 0 {name=CW2 m=1 value=3f}
C {devices/lab_pin.sym} -100 670 0 1 {name=lw2a lab=VBP}
C {devices/lab_pin.sym} -100 730 0 1 {name=lw2b lab=VSS}
T {estimated wire load, route to the mirror bank} -80 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 700 0 0 {name=CW3 m=1 value=1f}
C {devices/lab_pin.sym} 200 670 0 1 {name=lw3a lab=NR}
C {devices/lab_pin.sym} 200 730 0 1 {name=lw3b lab=VSS}
T {estimated wire load, resistor head} 220 740 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 700 0 0 {name=CW4 m=1 value=1f}
C {devices/lab_pin.sym} 500 670 0 1 {name=lw4a lab=KICK}
C {devices/lab_pin.sym} 500 730 0 1 {name=lw4b lab=VSS}
T {estimated wire load, start-up node} 520 740 0 0 0.2 0.2 {}
