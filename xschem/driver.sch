v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=PULSE}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=ANT}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1P W=2.4 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=PULSE}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=stage1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
T {p/n 3 centres the threshold, small so PULSE stays light} 260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -60 0 0 {name=M1N W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l5 lab=PULSE}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l6 lab=stage1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=VSS}
T {off at rest, lvt leaks only 0.2 nA/um at fast} 260 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 200 70 0 1 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l10 lab=VSS}
T {estimated wire load} 230 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M2P W=6 L=0.16 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l11 lab=stage1}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l13 lab=stage2}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l14 lab=VDD}
T {off at rest, L 0.16 um for leakage, p/n 5 because this pfet turns on late at ss} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -60 0 0 {name=M2N W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l15 lab=stage1}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l16 lab=stage2}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l18 lab=VSS}
T {taper 1.8} 860 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 800 70 0 1 {name=l19 lab=stage2}
C {devices/lab_pin.sym} 800 130 0 1 {name=l20 lab=VSS}
T {estimated wire load} 830 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=M3P W=8.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l21 lab=stage2}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l23 lab=stage3}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l24 lab=VDD}
T {p/n 3 as stage 1} 1460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -60 0 0 {name=M3N W=2.6 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l25 lab=stage2}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l26 lab=stage3}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l28 lab=VSS}
T {taper 1.8} 1460 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l29 lab=stage3}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l30 lab=VSS}
T {estimated wire load} 1430 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=M4P W=20 L=0.16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l31 lab=stage3}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l32 lab=VDD}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l33 lab=stage4}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l34 lab=VDD}
T {off at rest, L 0.16 um, p/n 5 as stage 2} 2060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 -60 0 0 {name=M4N W=4.2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 -60 0 0 {name=l35 lab=stage3}
C {devices/lab_pin.sym} 2020 -90 0 1 {name=l36 lab=stage4}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 2020 -60 0 1 {name=l38 lab=VSS}
T {one finger, the lvt bin near 1.9 um fingers fails at ff} 2060 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l39 lab=stage4}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l40 lab=VSS}
T {estimated wire load} 2030 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M5P W=32 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l41 lab=stage4}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l42 lab=VDD}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l43 lab=drive}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l44 lab=VDD}
T {pull-up Rdrv under 200 ohm at slow} 2660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -60 0 0 {name=M5N W=13 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2580 -60 0 0 {name=l45 lab=stage4}
C {devices/lab_pin.sym} 2620 -90 0 1 {name=l46 lab=drive}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2620 -60 0 1 {name=l48 lab=VSS}
T {off at rest, pull-down Rdrv under 200 ohm at slow} 2660 -80 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2600 70 0 1 {name=l49 lab=drive}
C {devices/lab_pin.sym} 2600 130 0 1 {name=l50 lab=VSS}
T {estimated wire load} 2630 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3200 -200 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3200 -230 0 1 {name=l51 lab=ANT}
C {devices/lab_pin.sym} 3200 -170 0 1 {name=l52 lab=drive}
T {0.25 pF, corner above 2.5 GHz with Rdrv} 3280 -210 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3200 70 0 1 {name=l53 lab=ANT}
C {devices/lab_pin.sym} 3200 130 0 1 {name=l54 lab=VSS}
T {estimated wire load} 3230 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3700 -200 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3700 -230 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 3700 -170 0 1 {name=l56 lab=VSS}
T {1 pF local bypass, MIM so it leaks nothing} 3780 -210 0 0 0.2 0.2 {}
