v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=VSN}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=VSP}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=IN}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=T0}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=T1}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=T2}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=T3}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=T4}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=T5}
C {devices/opin.sym} 0 440 0 0 {name=p12 lab=T6}
C {devices/opin.sym} 0 480 0 0 {name=p13 lab=T7}
T {input inverter} 260 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 -200 0 0 {name=MBP1 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l1 lab=IN}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l3 lab=in_bar}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l4 lab=VDD}
T {input inverter, squares up IN, hvt for sleep leakage} 360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MBN1 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 100 0 0 {name=l5 lab=IN}
C {devices/lab_pin.sym} 320 70 0 1 {name=l6 lab=in_bar}
C {devices/lab_pin.sym} 320 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 100 0 1 {name=l8 lab=VSS}
T {input inverter, squares up IN} 360 80 0 0 0.2 0.2 {}
T {stage 0 gives stage 1 the same slow edge as the rest} 760 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=MSP0 W=14.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -400 0 0 {name=l9 lab=VSP}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 820 -370 0 1 {name=l11 lab=rail_p0}
C {devices/lab_pin.sym} 820 -400 0 1 {name=l12 lab=VDD}
T {7.2 VSP diode units, against 9.2 on the fall side so width and gap match at tt} 860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MAP0 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l13 lab=VSN}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l15 lab=rail_p0}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l16 lab=VDD}
T {keeper, fully on when VSN is parked at VSS, long so it is weak in operation and matches} 1160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MP0 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l17 lab=in_bar}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l18 lab=rail_p0}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l19 lab=stage0}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l20 lab=VDD}
T {switch, standard vt and 3x wide so the starving device sets the edge at any supply} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN0 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 100 0 0 {name=l21 lab=in_bar}
C {devices/lab_pin.sym} 820 70 0 1 {name=l22 lab=stage0}
C {devices/lab_pin.sym} 820 130 0 1 {name=l23 lab=rail_n0}
C {devices/lab_pin.sym} 820 100 0 1 {name=l24 lab=VSS}
T {switch, 3x wide so the starving device sets the edge at any supply, area for matching} 860 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=MSN0 W=9.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 300 0 0 {name=l25 lab=VSN}
C {devices/lab_pin.sym} 820 270 0 1 {name=l26 lab=rail_n0}
C {devices/lab_pin.sym} 820 330 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 820 300 0 1 {name=l28 lab=VSS}
T {9.2 VSN diode units, sets the falling delay} 860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MAN0 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l29 lab=VSP}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l30 lab=rail_n0}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l32 lab=VSS}
T {keeper, fully on when VSP is parked at VDD, long so it is weak in operation and matches} 1160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MTP0 W=3.0 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 800 0 0 {name=l35 lab=stage0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l36 lab=VDD}
C {devices/lab_pin.sym} 820 830 0 1 {name=l37 lab=tap0}
C {devices/lab_pin.sym} 820 800 0 1 {name=l38 lab=VDD}
T {tap buffer, standard vt like the nfet so its threshold tracks over process, 3 um keeps the gap above the width, L = 0.16 for sleep leakage} 860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1100 0 0 {name=MTN0 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l39 lab=stage0}
C {devices/lab_pin.sym} 820 1070 0 1 {name=l40 lab=tap0}
C {devices/lab_pin.sym} 820 1130 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 1 {name=l42 lab=VSS}
T {tap buffer, sized against the hvt pull-up for a mid-rail threshold, area for matching} 860 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1100 800 0 0 {name=MUP0 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1080 800 0 0 {name=l43 lab=tap0}
C {devices/lab_pin.sym} 1120 770 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1120 830 0 1 {name=l45 lab=T0}
C {devices/lab_pin.sym} 1120 800 0 1 {name=l46 lab=VDD}
T {sharp tap edge for one NAND input, hvt for sleep leakage} 1160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1100 0 0 {name=MUN0 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1100 0 0 {name=l47 lab=tap0}
C {devices/lab_pin.sym} 1120 1070 0 1 {name=l48 lab=T0}
C {devices/lab_pin.sym} 1120 1130 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1120 1100 0 1 {name=l50 lab=VSS}
T {sharp tap edge for one NAND input} 1160 1080 0 0 0.2 0.2 {}
T {stage 1} 1660 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=MSP1 W=14.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l53 lab=VSP}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l54 lab=VDD}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l55 lab=rail_p1}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l56 lab=VDD}
T {7.2 VSP diode units, against 9.2 on the fall side so width and gap match at tt} 1760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -400 0 0 {name=MAP1 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l57 lab=VSN}
C {devices/lab_pin.sym} 2020 -430 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 2020 -370 0 1 {name=l59 lab=rail_p1}
C {devices/lab_pin.sym} 2020 -400 0 1 {name=l60 lab=VDD}
T {keeper, fully on when VSN is parked at VSS, long so it is weak in operation and matches} 2060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -200 0 0 {name=MP1 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l61 lab=stage0}
C {devices/lab_pin.sym} 1720 -230 0 1 {name=l62 lab=rail_p1}
C {devices/lab_pin.sym} 1720 -170 0 1 {name=l63 lab=stage1}
C {devices/lab_pin.sym} 1720 -200 0 1 {name=l64 lab=VDD}
T {switch, standard vt and 3x wide so the starving device sets the edge at any supply} 1760 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 100 0 0 {name=MN1 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l65 lab=stage0}
C {devices/lab_pin.sym} 1720 70 0 1 {name=l66 lab=stage1}
C {devices/lab_pin.sym} 1720 130 0 1 {name=l67 lab=rail_n1}
C {devices/lab_pin.sym} 1720 100 0 1 {name=l68 lab=VSS}
T {switch, 3x wide so the starving device sets the edge at any supply, area for matching} 1760 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 300 0 0 {name=MSN1 W=9.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l69 lab=VSN}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l70 lab=rail_n1}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l72 lab=VSS}
T {9.2 VSN diode units, sets the falling delay} 1760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=MAN1 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l73 lab=VSP}
C {devices/lab_pin.sym} 2020 270 0 1 {name=l74 lab=rail_n1}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l76 lab=VSS}
T {keeper, fully on when VSP is parked at VDD, long so it is weak in operation and matches} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 800 0 0 {name=MTP1 W=3.0 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 800 0 0 {name=l79 lab=stage1}
C {devices/lab_pin.sym} 1720 770 0 1 {name=l80 lab=VDD}
C {devices/lab_pin.sym} 1720 830 0 1 {name=l81 lab=tap1}
C {devices/lab_pin.sym} 1720 800 0 1 {name=l82 lab=VDD}
T {tap buffer, standard vt like the nfet so its threshold tracks over process, 3 um keeps the gap above the width, L = 0.16 for sleep leakage} 1760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1100 0 0 {name=MTN1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 1100 0 0 {name=l83 lab=stage1}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l84 lab=tap1}
C {devices/lab_pin.sym} 1720 1130 0 1 {name=l85 lab=VSS}
C {devices/lab_pin.sym} 1720 1100 0 1 {name=l86 lab=VSS}
T {tap buffer, sized against the hvt pull-up for a mid-rail threshold, area for matching} 1760 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2000 800 0 0 {name=MUP1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l87 lab=tap1}
C {devices/lab_pin.sym} 2020 770 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 2020 830 0 1 {name=l89 lab=T1}
C {devices/lab_pin.sym} 2020 800 0 1 {name=l90 lab=VDD}
T {sharp tap edge for one NAND input, hvt for sleep leakage} 2060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1100 0 0 {name=MUN1 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1980 1100 0 0 {name=l91 lab=tap1}
C {devices/lab_pin.sym} 2020 1070 0 1 {name=l92 lab=T1}
C {devices/lab_pin.sym} 2020 1130 0 1 {name=l93 lab=VSS}
C {devices/lab_pin.sym} 2020 1100 0 1 {name=l94 lab=VSS}
T {sharp tap edge for one NAND input} 2060 1080 0 0 0.2 0.2 {}
T {stage 2} 2560 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -400 0 0 {name=MSP2 W=14.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -400 0 0 {name=l97 lab=VSP}
C {devices/lab_pin.sym} 2620 -430 0 1 {name=l98 lab=VDD}
C {devices/lab_pin.sym} 2620 -370 0 1 {name=l99 lab=rail_p2}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l100 lab=VDD}
T {7.2 VSP diode units, against 9.2 on the fall side so width and gap match at tt} 2660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2900 -400 0 0 {name=MAP2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 -400 0 0 {name=l101 lab=VSN}
C {devices/lab_pin.sym} 2920 -430 0 1 {name=l102 lab=VDD}
C {devices/lab_pin.sym} 2920 -370 0 1 {name=l103 lab=rail_p2}
C {devices/lab_pin.sym} 2920 -400 0 1 {name=l104 lab=VDD}
T {keeper, fully on when VSN is parked at VSS, long so it is weak in operation and matches} 2960 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MP2 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l105 lab=stage1}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l106 lab=rail_p2}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l107 lab=stage2}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l108 lab=VDD}
T {switch, standard vt and 3x wide so the starving device sets the edge at any supply} 2660 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=MN2 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l109 lab=stage1}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l110 lab=stage2}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l111 lab=rail_n2}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l112 lab=VSS}
T {switch, 3x wide so the starving device sets the edge at any supply, area for matching} 2660 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 300 0 0 {name=MSN2 W=9.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 300 0 0 {name=l113 lab=VSN}
C {devices/lab_pin.sym} 2620 270 0 1 {name=l114 lab=rail_n2}
C {devices/lab_pin.sym} 2620 330 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2620 300 0 1 {name=l116 lab=VSS}
T {9.2 VSN diode units, sets the falling delay} 2660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 300 0 0 {name=MAN2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 300 0 0 {name=l117 lab=VSP}
C {devices/lab_pin.sym} 2920 270 0 1 {name=l118 lab=rail_n2}
C {devices/lab_pin.sym} 2920 330 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2920 300 0 1 {name=l120 lab=VSS}
T {keeper, fully on when VSP is parked at VDD, long so it is weak in operation and matches} 2960 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 800 0 0 {name=MTP2 W=3.0 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 800 0 0 {name=l123 lab=stage2}
C {devices/lab_pin.sym} 2620 770 0 1 {name=l124 lab=VDD}
C {devices/lab_pin.sym} 2620 830 0 1 {name=l125 lab=tap2}
C {devices/lab_pin.sym} 2620 800 0 1 {name=l126 lab=VDD}
T {tap buffer, standard vt like the nfet so its threshold tracks over process, 3 um keeps the gap above the width, L = 0.16 for sleep leakage} 2660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1100 0 0 {name=MTN2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2580 1100 0 0 {name=l127 lab=stage2}
C {devices/lab_pin.sym} 2620 1070 0 1 {name=l128 lab=tap2}
C {devices/lab_pin.sym} 2620 1130 0 1 {name=l129 lab=VSS}
C {devices/lab_pin.sym} 2620 1100 0 1 {name=l130 lab=VSS}
T {tap buffer, sized against the hvt pull-up for a mid-rail threshold, area for matching} 2660 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2900 800 0 0 {name=MUP2 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2880 800 0 0 {name=l131 lab=tap2}
C {devices/lab_pin.sym} 2920 770 0 1 {name=l132 lab=VDD}
C {devices/lab_pin.sym} 2920 830 0 1 {name=l133 lab=T2}
C {devices/lab_pin.sym} 2920 800 0 1 {name=l134 lab=VDD}
T {sharp tap edge for one NAND input, hvt for sleep leakage} 2960 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2900 1100 0 0 {name=MUN2 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2880 1100 0 0 {name=l135 lab=tap2}
C {devices/lab_pin.sym} 2920 1070 0 1 {name=l136 lab=T2}
C {devices/lab_pin.sym} 2920 1130 0 1 {name=l137 lab=VSS}
C {devices/lab_pin.sym} 2920 1100 0 1 {name=l138 lab=VSS}
T {sharp tap edge for one NAND input} 2960 1080 0 0 0.2 0.2 {}
T {stage 3} 3460 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -400 0 0 {name=MSP3 W=14.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -400 0 0 {name=l141 lab=VSP}
C {devices/lab_pin.sym} 3520 -430 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 3520 -370 0 1 {name=l143 lab=rail_p3}
C {devices/lab_pin.sym} 3520 -400 0 1 {name=l144 lab=VDD}
T {7.2 VSP diode units, against 9.2 on the fall side so width and gap match at tt} 3560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -400 0 0 {name=MAP3 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -400 0 0 {name=l145 lab=VSN}
C {devices/lab_pin.sym} 3820 -430 0 1 {name=l146 lab=VDD}
C {devices/lab_pin.sym} 3820 -370 0 1 {name=l147 lab=rail_p3}
C {devices/lab_pin.sym} 3820 -400 0 1 {name=l148 lab=VDD}
T {keeper, fully on when VSN is parked at VSS, long so it is weak in operation and matches} 3860 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 -200 0 0 {name=MP3 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 -200 0 0 {name=l149 lab=stage2}
C {devices/lab_pin.sym} 3520 -230 0 1 {name=l150 lab=rail_p3}
C {devices/lab_pin.sym} 3520 -170 0 1 {name=l151 lab=stage3}
C {devices/lab_pin.sym} 3520 -200 0 1 {name=l152 lab=VDD}
T {switch, standard vt and 3x wide so the starving device sets the edge at any supply} 3560 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 100 0 0 {name=MN3 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 100 0 0 {name=l153 lab=stage2}
C {devices/lab_pin.sym} 3520 70 0 1 {name=l154 lab=stage3}
C {devices/lab_pin.sym} 3520 130 0 1 {name=l155 lab=rail_n3}
C {devices/lab_pin.sym} 3520 100 0 1 {name=l156 lab=VSS}
T {switch, 3x wide so the starving device sets the edge at any supply, area for matching} 3560 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=MSN3 W=9.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 300 0 0 {name=l157 lab=VSN}
C {devices/lab_pin.sym} 3520 270 0 1 {name=l158 lab=rail_n3}
C {devices/lab_pin.sym} 3520 330 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 3520 300 0 1 {name=l160 lab=VSS}
T {9.2 VSN diode units, sets the falling delay} 3560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 300 0 0 {name=MAN3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 300 0 0 {name=l161 lab=VSP}
C {devices/lab_pin.sym} 3820 270 0 1 {name=l162 lab=rail_n3}
C {devices/lab_pin.sym} 3820 330 0 1 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 3820 300 0 1 {name=l164 lab=VSS}
T {keeper, fully on when VSP is parked at VDD, long so it is weak in operation and matches} 3860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 800 0 0 {name=MTP3 W=3.0 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 800 0 0 {name=l167 lab=stage3}
C {devices/lab_pin.sym} 3520 770 0 1 {name=l168 lab=VDD}
C {devices/lab_pin.sym} 3520 830 0 1 {name=l169 lab=tap3}
C {devices/lab_pin.sym} 3520 800 0 1 {name=l170 lab=VDD}
T {tap buffer, standard vt like the nfet so its threshold tracks over process, 3 um keeps the gap above the width, L = 0.16 for sleep leakage} 3560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 1100 0 0 {name=MTN3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3480 1100 0 0 {name=l171 lab=stage3}
C {devices/lab_pin.sym} 3520 1070 0 1 {name=l172 lab=tap3}
C {devices/lab_pin.sym} 3520 1130 0 1 {name=l173 lab=VSS}
C {devices/lab_pin.sym} 3520 1100 0 1 {name=l174 lab=VSS}
T {tap buffer, sized against the hvt pull-up for a mid-rail threshold, area for matching} 3560 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3800 800 0 0 {name=MUP3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 3780 800 0 0 {name=l175 lab=tap3}
C {devices/lab_pin.sym} 3820 770 0 1 {name=l176 lab=VDD}
C {devices/lab_pin.sym} 3820 830 0 1 {name=l177 lab=T3}
C {devices/lab_pin.sym} 3820 800 0 1 {name=l178 lab=VDD}
T {sharp tap edge for one NAND input, hvt for sleep leakage} 3860 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 1100 0 0 {name=MUN3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 1100 0 0 {name=l179 lab=tap3}
C {devices/lab_pin.sym} 3820 1070 0 1 {name=l180 lab=T3}
C {devices/lab_pin.sym} 3820 1130 0 1 {name=l181 lab=VSS}
C {devices/lab_pin.sym} 3820 1100 0 1 {name=l182 lab=VSS}
T {sharp tap edge for one NAND input} 3860 1080 0 0 0.2 0.2 {}
T {stage 4} 4360 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -400 0 0 {name=MSP4 W=14.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -400 0 0 {name=l185 lab=VSP}
C {devices/lab_pin.sym} 4420 -430 0 1 {name=l186 lab=VDD}
C {devices/lab_pin.sym} 4420 -370 0 1 {name=l187 lab=rail_p4}
C {devices/lab_pin.sym} 4420 -400 0 1 {name=l188 lab=VDD}
T {7.2 VSP diode units, against 9.2 on the fall side so width and gap match at tt} 4460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4700 -400 0 0 {name=MAP4 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4680 -400 0 0 {name=l189 lab=VSN}
C {devices/lab_pin.sym} 4720 -430 0 1 {name=l190 lab=VDD}
C {devices/lab_pin.sym} 4720 -370 0 1 {name=l191 lab=rail_p4}
C {devices/lab_pin.sym} 4720 -400 0 1 {name=l192 lab=VDD}
T {keeper, fully on when VSN is parked at VSS, long so it is weak in operation and matches} 4760 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 -200 0 0 {name=MP4 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 -200 0 0 {name=l193 lab=stage3}
C {devices/lab_pin.sym} 4420 -230 0 1 {name=l194 lab=rail_p4}
C {devices/lab_pin.sym} 4420 -170 0 1 {name=l195 lab=stage4}
C {devices/lab_pin.sym} 4420 -200 0 1 {name=l196 lab=VDD}
T {switch, standard vt and 3x wide so the starving device sets the edge at any supply} 4460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 100 0 0 {name=MN4 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 100 0 0 {name=l197 lab=stage3}
C {devices/lab_pin.sym} 4420 70 0 1 {name=l198 lab=stage4}
C {devices/lab_pin.sym} 4420 130 0 1 {name=l199 lab=rail_n4}
C {devices/lab_pin.sym} 4420 100 0 1 {name=l200 lab=VSS}
T {switch, 3x wide so the starving device sets the edge at any supply, area for matching} 4460 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 300 0 0 {name=MSN4 W=9.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 300 0 0 {name=l201 lab=VSN}
C {devices/lab_pin.sym} 4420 270 0 1 {name=l202 lab=rail_n4}
C {devices/lab_pin.sym} 4420 330 0 1 {name=l203 lab=VSS}
C {devices/lab_pin.sym} 4420 300 0 1 {name=l204 lab=VSS}
T {9.2 VSN diode units, sets the falling delay} 4460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 300 0 0 {name=MAN4 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4680 300 0 0 {name=l205 lab=VSP}
C {devices/lab_pin.sym} 4720 270 0 1 {name=l206 lab=rail_n4}
C {devices/lab_pin.sym} 4720 330 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 4720 300 0 1 {name=l208 lab=VSS}
T {keeper, fully on when VSP is parked at VDD, long so it is weak in operation and matches} 4760 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4400 800 0 0 {name=MTP4 W=3.0 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 800 0 0 {name=l211 lab=stage4}
C {devices/lab_pin.sym} 4420 770 0 1 {name=l212 lab=VDD}
C {devices/lab_pin.sym} 4420 830 0 1 {name=l213 lab=tap4}
C {devices/lab_pin.sym} 4420 800 0 1 {name=l214 lab=VDD}
T {tap buffer, standard vt like the nfet so its threshold tracks over process, 3 um keeps the gap above the width, L = 0.16 for sleep leakage} 4460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4400 1100 0 0 {name=MTN4 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4380 1100 0 0 {name=l215 lab=stage4}
C {devices/lab_pin.sym} 4420 1070 0 1 {name=l216 lab=tap4}
C {devices/lab_pin.sym} 4420 1130 0 1 {name=l217 lab=VSS}
C {devices/lab_pin.sym} 4420 1100 0 1 {name=l218 lab=VSS}
T {tap buffer, sized against the hvt pull-up for a mid-rail threshold, area for matching} 4460 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4700 800 0 0 {name=MUP4 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 4680 800 0 0 {name=l219 lab=tap4}
C {devices/lab_pin.sym} 4720 770 0 1 {name=l220 lab=VDD}
C {devices/lab_pin.sym} 4720 830 0 1 {name=l221 lab=T4}
C {devices/lab_pin.sym} 4720 800 0 1 {name=l222 lab=VDD}
T {sharp tap edge for one NAND input, hvt for sleep leakage} 4760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 1100 0 0 {name=MUN4 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4680 1100 0 0 {name=l223 lab=tap4}
C {devices/lab_pin.sym} 4720 1070 0 1 {name=l224 lab=T4}
C {devices/lab_pin.sym} 4720 1130 0 1 {name=l225 lab=VSS}
C {devices/lab_pin.sym} 4720 1100 0 1 {name=l226 lab=VSS}
T {sharp tap edge for one NAND input} 4760 1080 0 0 0.2 0.2 {}
T {stage 5} 5260 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -400 0 0 {name=MSP5 W=14.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 -400 0 0 {name=l229 lab=VSP}
C {devices/lab_pin.sym} 5320 -430 0 1 {name=l230 lab=VDD}
C {devices/lab_pin.sym} 5320 -370 0 1 {name=l231 lab=rail_p5}
C {devices/lab_pin.sym} 5320 -400 0 1 {name=l232 lab=VDD}
T {7.2 VSP diode units, against 9.2 on the fall side so width and gap match at tt} 5360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5600 -400 0 0 {name=MAP5 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 -400 0 0 {name=l233 lab=VSN}
C {devices/lab_pin.sym} 5620 -430 0 1 {name=l234 lab=VDD}
C {devices/lab_pin.sym} 5620 -370 0 1 {name=l235 lab=rail_p5}
C {devices/lab_pin.sym} 5620 -400 0 1 {name=l236 lab=VDD}
T {keeper, fully on when VSN is parked at VSS, long so it is weak in operation and matches} 5660 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 -200 0 0 {name=MP5 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 -200 0 0 {name=l237 lab=stage4}
C {devices/lab_pin.sym} 5320 -230 0 1 {name=l238 lab=rail_p5}
C {devices/lab_pin.sym} 5320 -170 0 1 {name=l239 lab=stage5}
C {devices/lab_pin.sym} 5320 -200 0 1 {name=l240 lab=VDD}
T {switch, standard vt and 3x wide so the starving device sets the edge at any supply} 5360 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 100 0 0 {name=MN5 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 100 0 0 {name=l241 lab=stage4}
C {devices/lab_pin.sym} 5320 70 0 1 {name=l242 lab=stage5}
C {devices/lab_pin.sym} 5320 130 0 1 {name=l243 lab=rail_n5}
C {devices/lab_pin.sym} 5320 100 0 1 {name=l244 lab=VSS}
T {switch, 3x wide so the starving device sets the edge at any supply, area for matching} 5360 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 300 0 0 {name=MSN5 W=9.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 300 0 0 {name=l245 lab=VSN}
C {devices/lab_pin.sym} 5320 270 0 1 {name=l246 lab=rail_n5}
C {devices/lab_pin.sym} 5320 330 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 5320 300 0 1 {name=l248 lab=VSS}
T {9.2 VSN diode units, sets the falling delay} 5360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 300 0 0 {name=MAN5 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 300 0 0 {name=l249 lab=VSP}
C {devices/lab_pin.sym} 5620 270 0 1 {name=l250 lab=rail_n5}
C {devices/lab_pin.sym} 5620 330 0 1 {name=l251 lab=VSS}
C {devices/lab_pin.sym} 5620 300 0 1 {name=l252 lab=VSS}
T {keeper, fully on when VSP is parked at VDD, long so it is weak in operation and matches} 5660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5300 800 0 0 {name=MTP5 W=3.0 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 800 0 0 {name=l255 lab=stage5}
C {devices/lab_pin.sym} 5320 770 0 1 {name=l256 lab=VDD}
C {devices/lab_pin.sym} 5320 830 0 1 {name=l257 lab=tap5}
C {devices/lab_pin.sym} 5320 800 0 1 {name=l258 lab=VDD}
T {tap buffer, standard vt like the nfet so its threshold tracks over process, 3 um keeps the gap above the width, L = 0.16 for sleep leakage} 5360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5300 1100 0 0 {name=MTN5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5280 1100 0 0 {name=l259 lab=stage5}
C {devices/lab_pin.sym} 5320 1070 0 1 {name=l260 lab=tap5}
C {devices/lab_pin.sym} 5320 1130 0 1 {name=l261 lab=VSS}
C {devices/lab_pin.sym} 5320 1100 0 1 {name=l262 lab=VSS}
T {tap buffer, sized against the hvt pull-up for a mid-rail threshold, area for matching} 5360 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 5600 800 0 0 {name=MUP5 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 5580 800 0 0 {name=l263 lab=tap5}
C {devices/lab_pin.sym} 5620 770 0 1 {name=l264 lab=VDD}
C {devices/lab_pin.sym} 5620 830 0 1 {name=l265 lab=T5}
C {devices/lab_pin.sym} 5620 800 0 1 {name=l266 lab=VDD}
T {sharp tap edge for one NAND input, hvt for sleep leakage} 5660 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 1100 0 0 {name=MUN5 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5580 1100 0 0 {name=l267 lab=tap5}
C {devices/lab_pin.sym} 5620 1070 0 1 {name=l268 lab=T5}
C {devices/lab_pin.sym} 5620 1130 0 1 {name=l269 lab=VSS}
C {devices/lab_pin.sym} 5620 1100 0 1 {name=l270 lab=VSS}
T {sharp tap edge for one NAND input} 5660 1080 0 0 0.2 0.2 {}
T {stage 6} 6160 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -400 0 0 {name=MSP6 W=14.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 -400 0 0 {name=l273 lab=VSP}
C {devices/lab_pin.sym} 6220 -430 0 1 {name=l274 lab=VDD}
C {devices/lab_pin.sym} 6220 -370 0 1 {name=l275 lab=rail_p6}
C {devices/lab_pin.sym} 6220 -400 0 1 {name=l276 lab=VDD}
T {7.2 VSP diode units, against 9.2 on the fall side so width and gap match at tt} 6260 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6500 -400 0 0 {name=MAP6 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 -400 0 0 {name=l277 lab=VSN}
C {devices/lab_pin.sym} 6520 -430 0 1 {name=l278 lab=VDD}
C {devices/lab_pin.sym} 6520 -370 0 1 {name=l279 lab=rail_p6}
C {devices/lab_pin.sym} 6520 -400 0 1 {name=l280 lab=VDD}
T {keeper, fully on when VSN is parked at VSS, long so it is weak in operation and matches} 6560 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 -200 0 0 {name=MP6 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 -200 0 0 {name=l281 lab=stage5}
C {devices/lab_pin.sym} 6220 -230 0 1 {name=l282 lab=rail_p6}
C {devices/lab_pin.sym} 6220 -170 0 1 {name=l283 lab=stage6}
C {devices/lab_pin.sym} 6220 -200 0 1 {name=l284 lab=VDD}
T {switch, standard vt and 3x wide so the starving device sets the edge at any supply} 6260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 100 0 0 {name=MN6 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 100 0 0 {name=l285 lab=stage5}
C {devices/lab_pin.sym} 6220 70 0 1 {name=l286 lab=stage6}
C {devices/lab_pin.sym} 6220 130 0 1 {name=l287 lab=rail_n6}
C {devices/lab_pin.sym} 6220 100 0 1 {name=l288 lab=VSS}
T {switch, 3x wide so the starving device sets the edge at any supply, area for matching} 6260 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 300 0 0 {name=MSN6 W=9.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 300 0 0 {name=l289 lab=VSN}
C {devices/lab_pin.sym} 6220 270 0 1 {name=l290 lab=rail_n6}
C {devices/lab_pin.sym} 6220 330 0 1 {name=l291 lab=VSS}
C {devices/lab_pin.sym} 6220 300 0 1 {name=l292 lab=VSS}
T {9.2 VSN diode units, sets the falling delay} 6260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 300 0 0 {name=MAN6 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 300 0 0 {name=l293 lab=VSP}
C {devices/lab_pin.sym} 6520 270 0 1 {name=l294 lab=rail_n6}
C {devices/lab_pin.sym} 6520 330 0 1 {name=l295 lab=VSS}
C {devices/lab_pin.sym} 6520 300 0 1 {name=l296 lab=VSS}
T {keeper, fully on when VSP is parked at VDD, long so it is weak in operation and matches} 6560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6200 800 0 0 {name=MTP6 W=3.0 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 800 0 0 {name=l299 lab=stage6}
C {devices/lab_pin.sym} 6220 770 0 1 {name=l300 lab=VDD}
C {devices/lab_pin.sym} 6220 830 0 1 {name=l301 lab=tap6}
C {devices/lab_pin.sym} 6220 800 0 1 {name=l302 lab=VDD}
T {tap buffer, standard vt like the nfet so its threshold tracks over process, 3 um keeps the gap above the width, L = 0.16 for sleep leakage} 6260 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6200 1100 0 0 {name=MTN6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6180 1100 0 0 {name=l303 lab=stage6}
C {devices/lab_pin.sym} 6220 1070 0 1 {name=l304 lab=tap6}
C {devices/lab_pin.sym} 6220 1130 0 1 {name=l305 lab=VSS}
C {devices/lab_pin.sym} 6220 1100 0 1 {name=l306 lab=VSS}
T {tap buffer, sized against the hvt pull-up for a mid-rail threshold, area for matching} 6260 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 6500 800 0 0 {name=MUP6 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 6480 800 0 0 {name=l307 lab=tap6}
C {devices/lab_pin.sym} 6520 770 0 1 {name=l308 lab=VDD}
C {devices/lab_pin.sym} 6520 830 0 1 {name=l309 lab=T6}
C {devices/lab_pin.sym} 6520 800 0 1 {name=l310 lab=VDD}
T {sharp tap edge for one NAND input, hvt for sleep leakage} 6560 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 6500 1100 0 0 {name=MUN6 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6480 1100 0 0 {name=l311 lab=tap6}
C {devices/lab_pin.sym} 6520 1070 0 1 {name=l312 lab=T6}
C {devices/lab_pin.sym} 6520 1130 0 1 {name=l313 lab=VSS}
C {devices/lab_pin.sym} 6520 1100 0 1 {name=l314 lab=VSS}
T {sharp tap edge for one NAND input} 6560 1080 0 0 0.2 0.2 {}
T {stage 7} 7060 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -400 0 0 {name=MSP7 W=14.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7080 -400 0 0 {name=l315 lab=VSP}
C {devices/lab_pin.sym} 7120 -430 0 1 {name=l316 lab=VDD}
C {devices/lab_pin.sym} 7120 -370 0 1 {name=l317 lab=rail_p7}
C {devices/lab_pin.sym} 7120 -400 0 1 {name=l318 lab=VDD}
T {7.2 VSP diode units, against 9.2 on the fall side so width and gap match at tt} 7160 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7400 -400 0 0 {name=MAP7 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7380 -400 0 0 {name=l319 lab=VSN}
C {devices/lab_pin.sym} 7420 -430 0 1 {name=l320 lab=VDD}
C {devices/lab_pin.sym} 7420 -370 0 1 {name=l321 lab=rail_p7}
C {devices/lab_pin.sym} 7420 -400 0 1 {name=l322 lab=VDD}
T {keeper, fully on when VSN is parked at VSS, long so it is weak in operation and matches} 7460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 -200 0 0 {name=MP7 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7080 -200 0 0 {name=l323 lab=stage6}
C {devices/lab_pin.sym} 7120 -230 0 1 {name=l324 lab=rail_p7}
C {devices/lab_pin.sym} 7120 -170 0 1 {name=l325 lab=stage7}
C {devices/lab_pin.sym} 7120 -200 0 1 {name=l326 lab=VDD}
T {switch, standard vt and 3x wide so the starving device sets the edge at any supply} 7160 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 100 0 0 {name=MN7 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7080 100 0 0 {name=l327 lab=stage6}
C {devices/lab_pin.sym} 7120 70 0 1 {name=l328 lab=stage7}
C {devices/lab_pin.sym} 7120 130 0 1 {name=l329 lab=rail_n7}
C {devices/lab_pin.sym} 7120 100 0 1 {name=l330 lab=VSS}
T {switch, 3x wide so the starving device sets the edge at any supply, area for matching} 7160 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 300 0 0 {name=MSN7 W=9.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7080 300 0 0 {name=l331 lab=VSN}
C {devices/lab_pin.sym} 7120 270 0 1 {name=l332 lab=rail_n7}
C {devices/lab_pin.sym} 7120 330 0 1 {name=l333 lab=VSS}
C {devices/lab_pin.sym} 7120 300 0 1 {name=l334 lab=VSS}
T {9.2 VSN diode units, sets the falling delay} 7160 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 300 0 0 {name=MAN7 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7380 300 0 0 {name=l335 lab=VSP}
C {devices/lab_pin.sym} 7420 270 0 1 {name=l336 lab=rail_n7}
C {devices/lab_pin.sym} 7420 330 0 1 {name=l337 lab=VSS}
C {devices/lab_pin.sym} 7420 300 0 1 {name=l338 lab=VSS}
T {keeper, fully on when VSP is parked at VDD, long so it is weak in operation and matches} 7460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 7100 800 0 0 {name=MTP7 W=3.0 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7080 800 0 0 {name=l339 lab=stage7}
C {devices/lab_pin.sym} 7120 770 0 1 {name=l340 lab=VDD}
C {devices/lab_pin.sym} 7120 830 0 1 {name=l341 lab=tap7}
C {devices/lab_pin.sym} 7120 800 0 1 {name=l342 lab=VDD}
T {tap buffer, standard vt like the nfet so its threshold tracks over process, 3 um keeps the gap above the width, L = 0.16 for sleep leakage} 7160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7100 1100 0 0 {name=MTN7 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7080 1100 0 0 {name=l343 lab=stage7}
C {devices/lab_pin.sym} 7120 1070 0 1 {name=l344 lab=tap7}
C {devices/lab_pin.sym} 7120 1130 0 1 {name=l345 lab=VSS}
C {devices/lab_pin.sym} 7120 1100 0 1 {name=l346 lab=VSS}
T {tap buffer, sized against the hvt pull-up for a mid-rail threshold, area for matching} 7160 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 7400 800 0 0 {name=MUP7 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 7380 800 0 0 {name=l347 lab=tap7}
C {devices/lab_pin.sym} 7420 770 0 1 {name=l348 lab=VDD}
C {devices/lab_pin.sym} 7420 830 0 1 {name=l349 lab=T7}
C {devices/lab_pin.sym} 7420 800 0 1 {name=l350 lab=VDD}
T {sharp tap edge for one NAND input, hvt for sleep leakage} 7460 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7400 1100 0 0 {name=MUN7 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7380 1100 0 0 {name=l351 lab=tap7}
C {devices/lab_pin.sym} 7420 1070 0 1 {name=l352 lab=T7}
C {devices/lab_pin.sym} 7420 1130 0 1 {name=l353 lab=VSS}
C {devices/lab_pin.sym} 7420 1100 0 1 {name=l354 lab=VSS}
T {sharp tap edge for one NAND input} 7460 1080 0 0 0.2 0.2 {}
T {dummy stage, gives stage 7 the same load as the others} 7960 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -400 0 0 {name=MSP8 W=14.4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 -400 0 0 {name=l355 lab=VSP}
C {devices/lab_pin.sym} 8020 -430 0 1 {name=l356 lab=VDD}
C {devices/lab_pin.sym} 8020 -370 0 1 {name=l357 lab=rail_p8}
C {devices/lab_pin.sym} 8020 -400 0 1 {name=l358 lab=VDD}
T {7.2 VSP diode units, against 9.2 on the fall side so width and gap match at tt} 8060 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8300 -400 0 0 {name=MAP8 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8280 -400 0 0 {name=l359 lab=VSN}
C {devices/lab_pin.sym} 8320 -430 0 1 {name=l360 lab=VDD}
C {devices/lab_pin.sym} 8320 -370 0 1 {name=l361 lab=rail_p8}
C {devices/lab_pin.sym} 8320 -400 0 1 {name=l362 lab=VDD}
T {keeper, fully on when VSN is parked at VSS, long so it is weak in operation and matches} 8360 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 -200 0 0 {name=MP8 W=7.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 -200 0 0 {name=l363 lab=stage7}
C {devices/lab_pin.sym} 8020 -230 0 1 {name=l364 lab=rail_p8}
C {devices/lab_pin.sym} 8020 -170 0 1 {name=l365 lab=stage8}
C {devices/lab_pin.sym} 8020 -200 0 1 {name=l366 lab=VDD}
T {switch, standard vt and 3x wide so the starving device sets the edge at any supply} 8060 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 100 0 0 {name=MN8 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 100 0 0 {name=l367 lab=stage7}
C {devices/lab_pin.sym} 8020 70 0 1 {name=l368 lab=stage8}
C {devices/lab_pin.sym} 8020 130 0 1 {name=l369 lab=rail_n8}
C {devices/lab_pin.sym} 8020 100 0 1 {name=l370 lab=VSS}
T {switch, 3x wide so the starving device sets the edge at any supply, area for matching} 8060 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 300 0 0 {name=MSN8 W=9.2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 300 0 0 {name=l371 lab=VSN}
C {devices/lab_pin.sym} 8020 270 0 1 {name=l372 lab=rail_n8}
C {devices/lab_pin.sym} 8020 330 0 1 {name=l373 lab=VSS}
C {devices/lab_pin.sym} 8020 300 0 1 {name=l374 lab=VSS}
T {9.2 VSN diode units, sets the falling delay} 8060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8300 300 0 0 {name=MAN8 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8280 300 0 0 {name=l375 lab=VSP}
C {devices/lab_pin.sym} 8320 270 0 1 {name=l376 lab=rail_n8}
C {devices/lab_pin.sym} 8320 330 0 1 {name=l377 lab=VSS}
C {devices/lab_pin.sym} 8320 300 0 1 {name=l378 lab=VSS}
T {keeper, fully on when VSP is parked at VDD, long so it is weak in operation and matches} 8360 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8000 800 0 0 {name=MTP8 W=3.0 L=0.16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 800 0 0 {name=l379 lab=stage8}
C {devices/lab_pin.sym} 8020 770 0 1 {name=l380 lab=VDD}
C {devices/lab_pin.sym} 8020 830 0 1 {name=l381 lab=tap8}
C {devices/lab_pin.sym} 8020 800 0 1 {name=l382 lab=VDD}
T {tap buffer, standard vt like the nfet so its threshold tracks over process, 3 um keeps the gap above the width, L = 0.16 for sleep leakage} 8060 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8000 1100 0 0 {name=MTN8 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 7980 1100 0 0 {name=l383 lab=stage8}
C {devices/lab_pin.sym} 8020 1070 0 1 {name=l384 lab=tap8}
C {devices/lab_pin.sym} 8020 1130 0 1 {name=l385 lab=VSS}
C {devices/lab_pin.sym} 8020 1100 0 1 {name=l386 lab=VSS}
T {tap buffer, sized against the hvt pull-up for a mid-rail threshold, area for matching} 8060 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 8300 800 0 0 {name=MUP8 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 8280 800 0 0 {name=l387 lab=tap8}
C {devices/lab_pin.sym} 8320 770 0 1 {name=l388 lab=VDD}
C {devices/lab_pin.sym} 8320 830 0 1 {name=l389 lab=dummy_out}
C {devices/lab_pin.sym} 8320 800 0 1 {name=l390 lab=VDD}
T {sharp tap edge for one NAND input, hvt for sleep leakage} 8360 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8300 1100 0 0 {name=MUN8 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 8280 1100 0 0 {name=l391 lab=tap8}
C {devices/lab_pin.sym} 8320 1070 0 1 {name=l392 lab=dummy_out}
C {devices/lab_pin.sym} 8320 1130 0 1 {name=l393 lab=VSS}
C {devices/lab_pin.sym} 8320 1100 0 1 {name=l394 lab=VSS}
T {sharp tap edge for one NAND input} 8360 1080 0 0 0.2 0.2 {}
T {decoupling, about 20 pF, so that 2 pC a burst moves VDD by 5% at most: the line and combiner draw about 1.2 pC a bit at tt, and the balanced driver's gates add to it. Against a 1 nH bond wire it rings at 1.1 GHz and 7 ohm, and the supply's 1 ohm damps it with a time constant of 2 ns, so it has died out by the next launch} 260 1500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1700 0 0 {name=MDEC0 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 1700 0 0 {name=l401 lab=VSS}
C {devices/lab_pin.sym} 320 1670 0 1 {name=l402 lab=VDD}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l403 lab=VDD}
C {devices/lab_pin.sym} 320 1700 0 1 {name=l404 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 360 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1700 0 0 {name=MDEC1 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 1700 0 0 {name=l405 lab=VSS}
C {devices/lab_pin.sym} 920 1670 0 1 {name=l406 lab=VDD}
C {devices/lab_pin.sym} 920 1730 0 1 {name=l407 lab=VDD}
C {devices/lab_pin.sym} 920 1700 0 1 {name=l408 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 960 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1700 0 0 {name=MDEC2 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1480 1700 0 0 {name=l409 lab=VSS}
C {devices/lab_pin.sym} 1520 1670 0 1 {name=l410 lab=VDD}
C {devices/lab_pin.sym} 1520 1730 0 1 {name=l411 lab=VDD}
C {devices/lab_pin.sym} 1520 1700 0 1 {name=l412 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 1560 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1700 0 0 {name=MDEC3 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 1700 0 0 {name=l413 lab=VSS}
C {devices/lab_pin.sym} 2120 1670 0 1 {name=l414 lab=VDD}
C {devices/lab_pin.sym} 2120 1730 0 1 {name=l415 lab=VDD}
C {devices/lab_pin.sym} 2120 1700 0 1 {name=l416 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 2160 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 1700 0 0 {name=MDEC4 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 1700 0 0 {name=l417 lab=VSS}
C {devices/lab_pin.sym} 2720 1670 0 1 {name=l418 lab=VDD}
C {devices/lab_pin.sym} 2720 1730 0 1 {name=l419 lab=VDD}
C {devices/lab_pin.sym} 2720 1700 0 1 {name=l420 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 2760 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3300 1700 0 0 {name=MDEC5 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3280 1700 0 0 {name=l421 lab=VSS}
C {devices/lab_pin.sym} 3320 1670 0 1 {name=l422 lab=VDD}
C {devices/lab_pin.sym} 3320 1730 0 1 {name=l423 lab=VDD}
C {devices/lab_pin.sym} 3320 1700 0 1 {name=l424 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 3360 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3900 1700 0 0 {name=MDEC6 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3880 1700 0 0 {name=l425 lab=VSS}
C {devices/lab_pin.sym} 3920 1670 0 1 {name=l426 lab=VDD}
C {devices/lab_pin.sym} 3920 1730 0 1 {name=l427 lab=VDD}
C {devices/lab_pin.sym} 3920 1700 0 1 {name=l428 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 3960 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1700 0 0 {name=MDEC7 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4480 1700 0 0 {name=l429 lab=VSS}
C {devices/lab_pin.sym} 4520 1670 0 1 {name=l430 lab=VDD}
C {devices/lab_pin.sym} 4520 1730 0 1 {name=l431 lab=VDD}
C {devices/lab_pin.sym} 4520 1700 0 1 {name=l432 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 4560 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5100 1700 0 0 {name=MDEC8 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5080 1700 0 0 {name=l433 lab=VSS}
C {devices/lab_pin.sym} 5120 1670 0 1 {name=l434 lab=VDD}
C {devices/lab_pin.sym} 5120 1730 0 1 {name=l435 lab=VDD}
C {devices/lab_pin.sym} 5120 1700 0 1 {name=l436 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 5160 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5700 1700 0 0 {name=MDEC9 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 5680 1700 0 0 {name=l437 lab=VSS}
C {devices/lab_pin.sym} 5720 1670 0 1 {name=l438 lab=VDD}
C {devices/lab_pin.sym} 5720 1730 0 1 {name=l439 lab=VDD}
C {devices/lab_pin.sym} 5720 1700 0 1 {name=l440 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 5760 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 6300 1700 0 0 {name=MDEC10 W=60 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 6280 1700 0 0 {name=l441 lab=VSS}
C {devices/lab_pin.sym} 6320 1670 0 1 {name=l442 lab=VDD}
C {devices/lab_pin.sym} 6320 1730 0 1 {name=l443 lab=VDD}
C {devices/lab_pin.sym} 6320 1700 0 1 {name=l444 lab=VDD}
T {one row, a single finger turned along the row between two VDD rails, gate to VSS so the channel is inverted, one finger so the row extracts as one device, L = 4 um so the channel adds series resistance on silicon, which the quasi-static models leave out} 6360 1680 0 0 0.2 0.2 {}
