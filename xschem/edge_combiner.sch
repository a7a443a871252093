v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=T0}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=T1}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=T2}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=T3}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=T4}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=T5}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=T6}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=PULSE0}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=PULSE1}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=PULSE2}
T {NAND T0 T1} 360 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MPA0 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l1 lab=T0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l3 lab=pair0}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l4 lab=VDD}
T {only holds the pair high at rest, sized so the even tap's load equals the odd tap's} 460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=MPB0 W=5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l5 lab=T1}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l7 lab=pair0}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l8 lab=VDD}
T {ends the pair pulse, wide because the pair rise is the slow edge, off at rest with no voltage across it} 760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=MNA0 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l9 lab=T0}
C {devices/lab_pin.sym} 420 70 0 1 {name=l10 lab=pair0}
C {devices/lab_pin.sym} 420 130 0 1 {name=l11 lab=stack0}
C {devices/lab_pin.sym} 420 100 0 1 {name=l12 lab=VSS}
T {early tap next to the output, so a falling launch shares no charge} 460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 300 0 0 {name=MNB0 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 300 0 0 {name=l13 lab=T1}
C {devices/lab_pin.sym} 420 270 0 1 {name=l14 lab=stack0}
C {devices/lab_pin.sym} 420 330 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 300 0 1 {name=l16 lab=VSS}
T {late tap next to VSS, 2.5 um plus the 5 um pull-up make 7.5 um on each tap} 460 280 0 0 0.2 0.2 {}
T {NAND T2 T3} 1260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=MPA1 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l19 lab=T2}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l21 lab=pair1}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l22 lab=VDD}
T {only holds the pair high at rest, sized so the even tap's load equals the odd tap's} 1360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MPB1 W=5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l23 lab=T3}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l24 lab=VDD}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l25 lab=pair1}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l26 lab=VDD}
T {ends the pair pulse, wide because the pair rise is the slow edge, off at rest with no voltage across it} 1660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 100 0 0 {name=MNA1 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 100 0 0 {name=l27 lab=T2}
C {devices/lab_pin.sym} 1320 70 0 1 {name=l28 lab=pair1}
C {devices/lab_pin.sym} 1320 130 0 1 {name=l29 lab=stack1}
C {devices/lab_pin.sym} 1320 100 0 1 {name=l30 lab=VSS}
T {early tap next to the output, so a falling launch shares no charge} 1360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 300 0 0 {name=MNB1 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l31 lab=T3}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l32 lab=stack1}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l34 lab=VSS}
T {late tap next to VSS, 2.5 um plus the 5 um pull-up make 7.5 um on each tap} 1360 280 0 0 0.2 0.2 {}
T {NAND T4 T5} 2160 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -200 0 0 {name=MPA2 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2180 -200 0 0 {name=l37 lab=T4}
C {devices/lab_pin.sym} 2220 -230 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 2220 -170 0 1 {name=l39 lab=pair2}
C {devices/lab_pin.sym} 2220 -200 0 1 {name=l40 lab=VDD}
T {only holds the pair high at rest, sized so the even tap's load equals the odd tap's} 2260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -200 0 0 {name=MPB2 W=5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2480 -200 0 0 {name=l41 lab=T5}
C {devices/lab_pin.sym} 2520 -230 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2520 -170 0 1 {name=l43 lab=pair2}
C {devices/lab_pin.sym} 2520 -200 0 1 {name=l44 lab=VDD}
T {ends the pair pulse, wide because the pair rise is the slow edge, off at rest with no voltage across it} 2560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 100 0 0 {name=MNA2 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l45 lab=T4}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l46 lab=pair2}
C {devices/lab_pin.sym} 2220 130 0 1 {name=l47 lab=stack2}
C {devices/lab_pin.sym} 2220 100 0 1 {name=l48 lab=VSS}
T {early tap next to the output, so a falling launch shares no charge} 2260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 300 0 0 {name=MNB2 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2180 300 0 0 {name=l49 lab=T5}
C {devices/lab_pin.sym} 2220 270 0 1 {name=l50 lab=stack2}
C {devices/lab_pin.sym} 2220 330 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 2220 300 0 1 {name=l52 lab=VSS}
T {late tap next to VSS, 2.5 um plus the 5 um pull-up make 7.5 um on each tap} 2260 280 0 0 0.2 0.2 {}
T {dummy NAND, gives T6 the load of an even tap} 3060 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=MPA3 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l55 lab=T6}
C {devices/lab_pin.sym} 3120 -230 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 3120 -170 0 1 {name=l57 lab=dummy}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l58 lab=VDD}
T {only holds the pair high at rest, sized so the even tap's load equals the odd tap's} 3160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3400 -200 0 0 {name=MPB3 W=5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 3420 -230 0 1 {name=l60 lab=VDD}
C {devices/lab_pin.sym} 3420 -170 0 1 {name=l61 lab=dummy}
C {devices/lab_pin.sym} 3420 -200 0 1 {name=l62 lab=VDD}
T {ends the pair pulse, wide because the pair rise is the slow edge, off at rest with no voltage across it} 3460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 100 0 0 {name=MNA3 W=6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l63 lab=T6}
C {devices/lab_pin.sym} 3120 70 0 1 {name=l64 lab=dummy}
C {devices/lab_pin.sym} 3120 130 0 1 {name=l65 lab=stack3}
C {devices/lab_pin.sym} 3120 100 0 1 {name=l66 lab=VSS}
T {early tap next to the output, so a falling launch shares no charge} 3160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 300 0 0 {name=MNB3 W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3080 300 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 3120 270 0 1 {name=l68 lab=stack3}
C {devices/lab_pin.sym} 3120 330 0 1 {name=l69 lab=VSS}
C {devices/lab_pin.sym} 3120 300 0 1 {name=l70 lab=VSS}
T {late tap next to VSS, 2.5 um plus the 5 um pull-up make 7.5 um on each tap} 3160 280 0 0 0.2 0.2 {}
T {inverter, pair 0 to PULSE0} 3920 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 -200 0 0 {name=MPI0 W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3980 -200 0 0 {name=l101 lab=pair0}
C {devices/lab_pin.sym} 4020 -230 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 4020 -170 0 1 {name=l103 lab=PULSE0}
C {devices/lab_pin.sym} 4020 -200 0 1 {name=l104 lab=VDD}
T {lifts PULSE0 and the output nfet gate at ss, 10 um keeps the ANT half periods within 9% at ss and ff} 4060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4000 100 0 0 {name=MNI0 W=2.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 3980 100 0 0 {name=l105 lab=pair0}
C {devices/lab_pin.sym} 4020 70 0 1 {name=l106 lab=PULSE0}
C {devices/lab_pin.sym} 4020 130 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 4020 100 0 1 {name=l108 lab=VSS}
T {matches the fall of PULSE0 to its rise, small to keep the pair node light} 4060 80 0 0 0.2 0.2 {}
T {inverter, pair 1 to PULSE1} 4820 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -200 0 0 {name=MPI1 W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4880 -200 0 0 {name=l111 lab=pair1}
C {devices/lab_pin.sym} 4920 -230 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} 4920 -170 0 1 {name=l113 lab=PULSE1}
C {devices/lab_pin.sym} 4920 -200 0 1 {name=l114 lab=VDD}
T {lifts PULSE1 and the output nfet gate at ss, 10 um keeps the ANT half periods within 9% at ss and ff} 4960 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4900 100 0 0 {name=MNI1 W=2.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4880 100 0 0 {name=l115 lab=pair1}
C {devices/lab_pin.sym} 4920 70 0 1 {name=l116 lab=PULSE1}
C {devices/lab_pin.sym} 4920 130 0 1 {name=l117 lab=VSS}
C {devices/lab_pin.sym} 4920 100 0 1 {name=l118 lab=VSS}
T {matches the fall of PULSE1 to its rise, small to keep the pair node light} 4960 80 0 0 0.2 0.2 {}
T {inverter, pair 2 to PULSE2} 5720 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -200 0 0 {name=MPI2 W=10 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5780 -200 0 0 {name=l121 lab=pair2}
C {devices/lab_pin.sym} 5820 -230 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 5820 -170 0 1 {name=l123 lab=PULSE2}
C {devices/lab_pin.sym} 5820 -200 0 1 {name=l124 lab=VDD}
T {lifts PULSE2 and the output nfet gate at ss, 10 um keeps the ANT half periods within 9% at ss and ff} 5860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 100 0 0 {name=MNI2 W=2.5 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 5780 100 0 0 {name=l125 lab=pair2}
C {devices/lab_pin.sym} 5820 70 0 1 {name=l126 lab=PULSE2}
C {devices/lab_pin.sym} 5820 130 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 5820 100 0 1 {name=l128 lab=VSS}
T {matches the fall of PULSE2 to its rise, small to keep the pair node light} 5860 80 0 0 0.2 0.2 {}
