v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Mirror bank} -400 -200 0 0 0.6 0.6 {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=SLEEP}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=VBN}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=VBP}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=TRIM2}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=TRIM1}
C {devices/ipin.sym} -400 280 0 0 {name=p8 lab=TRIM0}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=VSN}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=VSP}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MI1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=PDB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SLEEP}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=VDD}
T {minimum size, static decode} 60 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MI2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=SLEEP}
C {devices/lab_pin.sym} 460 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 460 0 0 1 {name=l8 lab=VSS}
T {minimum size, static decode} 500 40 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MD1A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l9 lab=OFF1}
C {devices/lab_pin.sym} -20 260 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 20 290 0 1 {name=l11 lab=X1}
C {devices/lab_pin.sym} 20 260 0 1 {name=l12 lab=VSS}
T {minimum size, static decode} 60 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 260 0 0 {name=MD1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 230 0 1 {name=l13 lab=X1}
C {devices/lab_pin.sym} 420 260 0 0 {name=l14 lab=TRIM2}
C {devices/lab_pin.sym} 460 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 460 260 0 1 {name=l16 lab=VSS}
T {minimum size, static decode} 500 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 260 0 0 {name=MD1C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 230 0 1 {name=l17 lab=X1}
C {devices/lab_pin.sym} 860 260 0 0 {name=l18 lab=TRIM1}
C {devices/lab_pin.sym} 900 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 900 260 0 1 {name=l20 lab=VSS}
T {minimum size, static decode} 940 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 260 0 0 {name=MD1D W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 230 0 1 {name=l21 lab=X1}
C {devices/lab_pin.sym} 1300 260 0 0 {name=l22 lab=TRIM0}
C {devices/lab_pin.sym} 1340 290 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1340 260 0 1 {name=l24 lab=VSS}
T {minimum size, static decode} 1380 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 260 0 0 {name=MD1E W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 290 0 1 {name=l25 lab=OFF1}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l26 lab=PDB}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1780 260 0 1 {name=l28 lab=VDD}
T {minimum size, static decode} 1820 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 260 0 0 {name=MD1F W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 290 0 1 {name=l29 lab=Y1A}
C {devices/lab_pin.sym} 2180 260 0 0 {name=l30 lab=TRIM2}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 2220 260 0 1 {name=l32 lab=VDD}
T {minimum size, static decode} 2260 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 260 0 0 {name=MD1G W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 290 0 1 {name=l33 lab=Y1B}
C {devices/lab_pin.sym} 2620 260 0 0 {name=l34 lab=TRIM1}
C {devices/lab_pin.sym} 2660 230 0 1 {name=l35 lab=Y1A}
C {devices/lab_pin.sym} 2660 260 0 1 {name=l36 lab=VDD}
T {minimum size, static decode} 2700 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 260 0 0 {name=MD1H W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 290 0 1 {name=l37 lab=OFF1}
C {devices/lab_pin.sym} 3060 260 0 0 {name=l38 lab=TRIM0}
C {devices/lab_pin.sym} 3100 230 0 1 {name=l39 lab=Y1B}
C {devices/lab_pin.sym} 3100 260 0 1 {name=l40 lab=VDD}
T {minimum size, static decode} 3140 300 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MD2A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 lab=OFF2}
C {devices/lab_pin.sym} -20 520 0 0 {name=l42 lab=PDB}
C {devices/lab_pin.sym} 20 550 0 1 {name=l43 lab=X2}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 lab=VSS}
T {minimum size, static decode} 60 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 520 0 0 {name=MD2B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 490 0 1 {name=l45 lab=X2}
C {devices/lab_pin.sym} 420 520 0 0 {name=l46 lab=TRIM2}
C {devices/lab_pin.sym} 460 550 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 460 520 0 1 {name=l48 lab=VSS}
T {minimum size, static decode} 500 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 520 0 0 {name=MD2C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 1 {name=l49 lab=X2}
C {devices/lab_pin.sym} 860 520 0 0 {name=l50 lab=TRIM1}
C {devices/lab_pin.sym} 900 550 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 900 520 0 1 {name=l52 lab=VSS}
T {minimum size, static decode} 940 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 520 0 0 {name=MD2D W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 550 0 1 {name=l53 lab=OFF2}
C {devices/lab_pin.sym} 1300 520 0 0 {name=l54 lab=PDB}
C {devices/lab_pin.sym} 1340 490 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1340 520 0 1 {name=l56 lab=VDD}
T {minimum size, static decode} 1380 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 520 0 0 {name=MD2E W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 550 0 1 {name=l57 lab=Y2}
C {devices/lab_pin.sym} 1740 520 0 0 {name=l58 lab=TRIM2}
C {devices/lab_pin.sym} 1780 490 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 1780 520 0 1 {name=l60 lab=VDD}
T {minimum size, static decode} 1820 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 520 0 0 {name=MD2F W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 550 0 1 {name=l61 lab=OFF2}
C {devices/lab_pin.sym} 2180 520 0 0 {name=l62 lab=TRIM1}
C {devices/lab_pin.sym} 2220 490 0 1 {name=l63 lab=Y2}
C {devices/lab_pin.sym} 2220 520 0 1 {name=l64 lab=VDD}
T {minimum size, static decode} 2260 560 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MD3A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l65 lab=OFF3}
C {devices/lab_pin.sym} -20 780 0 0 {name=l66 lab=PDB}
C {devices/lab_pin.sym} 20 810 0 1 {name=l67 lab=X3A}
C {devices/lab_pin.sym} 20 780 0 1 {name=l68 lab=VSS}
T {minimum size, static decode} 60 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 0 {name=MD3B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 750 0 1 {name=l69 lab=X3A}
C {devices/lab_pin.sym} 420 780 0 0 {name=l70 lab=TRIM2}
C {devices/lab_pin.sym} 460 810 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 460 780 0 1 {name=l72 lab=VSS}
T {minimum size, static decode} 500 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 780 0 0 {name=MD3C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 750 0 1 {name=l73 lab=X3A}
C {devices/lab_pin.sym} 860 780 0 0 {name=l74 lab=TRIM1}
C {devices/lab_pin.sym} 900 810 0 1 {name=l75 lab=X3B}
C {devices/lab_pin.sym} 900 780 0 1 {name=l76 lab=VSS}
T {minimum size, static decode} 940 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 780 0 0 {name=MD3D W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 750 0 1 {name=l77 lab=X3B}
C {devices/lab_pin.sym} 1300 780 0 0 {name=l78 lab=TRIM0}
C {devices/lab_pin.sym} 1340 810 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1340 780 0 1 {name=l80 lab=VSS}
T {minimum size, static decode} 1380 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 780 0 0 {name=MD3E W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 810 0 1 {name=l81 lab=OFF3}
C {devices/lab_pin.sym} 1740 780 0 0 {name=l82 lab=PDB}
C {devices/lab_pin.sym} 1780 750 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1780 780 0 1 {name=l84 lab=VDD}
T {minimum size, static decode} 1820 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 780 0 0 {name=MD3F W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 810 0 1 {name=l85 lab=Y3}
C {devices/lab_pin.sym} 2180 780 0 0 {name=l86 lab=TRIM2}
C {devices/lab_pin.sym} 2220 750 0 1 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 2220 780 0 1 {name=l88 lab=VDD}
T {minimum size, static decode} 2260 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 780 0 0 {name=MD3G W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 810 0 1 {name=l89 lab=OFF3}
C {devices/lab_pin.sym} 2620 780 0 0 {name=l90 lab=TRIM1}
C {devices/lab_pin.sym} 2660 750 0 1 {name=l91 lab=Y3}
C {devices/lab_pin.sym} 2660 780 0 1 {name=l92 lab=VDD}
T {minimum size, static decode} 2700 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 780 0 0 {name=MD3H W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 810 0 1 {name=l93 lab=OFF3}
C {devices/lab_pin.sym} 3060 780 0 0 {name=l94 lab=TRIM0}
C {devices/lab_pin.sym} 3100 750 0 1 {name=l95 lab=Y3}
C {devices/lab_pin.sym} 3100 780 0 1 {name=l96 lab=VDD}
T {minimum size, static decode} 3140 820 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MD4A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l97 lab=OFF4}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l98 lab=PDB}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l99 lab=X4}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l100 lab=VSS}
T {minimum size, static decode} 60 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1040 0 0 {name=MD4B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l101 lab=X4}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l102 lab=TRIM2}
C {devices/lab_pin.sym} 460 1070 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 460 1040 0 1 {name=l104 lab=VSS}
T {minimum size, static decode} 500 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 1040 0 0 {name=MD4C W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1070 0 1 {name=l105 lab=OFF4}
C {devices/lab_pin.sym} 860 1040 0 0 {name=l106 lab=PDB}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 900 1040 0 1 {name=l108 lab=VDD}
T {minimum size, static decode} 940 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1040 0 0 {name=MD4D W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1070 0 1 {name=l109 lab=OFF4}
C {devices/lab_pin.sym} 1300 1040 0 0 {name=l110 lab=TRIM2}
C {devices/lab_pin.sym} 1340 1010 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1340 1040 0 1 {name=l112 lab=VDD}
T {minimum size, static decode} 1380 1080 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=MD5A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l113 lab=OFF5}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l114 lab=PDB}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l115 lab=X5A}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l116 lab=VSS}
T {minimum size, static decode} 60 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1300 0 0 {name=MD5B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1270 0 1 {name=l117 lab=X5A}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l118 lab=TRIM2}
C {devices/lab_pin.sym} 460 1330 0 1 {name=l119 lab=X5B}
C {devices/lab_pin.sym} 460 1300 0 1 {name=l120 lab=VSS}
T {minimum size, static decode} 500 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1300 0 0 {name=MD5C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1270 0 1 {name=l121 lab=X5B}
C {devices/lab_pin.sym} 860 1300 0 0 {name=l122 lab=TRIM1}
C {devices/lab_pin.sym} 900 1330 0 1 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 900 1300 0 1 {name=l124 lab=VSS}
T {minimum size, static decode} 940 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1300 0 0 {name=MD5D W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1270 0 1 {name=l125 lab=X5B}
C {devices/lab_pin.sym} 1300 1300 0 0 {name=l126 lab=TRIM0}
C {devices/lab_pin.sym} 1340 1330 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 1340 1300 0 1 {name=l128 lab=VSS}
T {minimum size, static decode} 1380 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1300 0 0 {name=MD5E W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1330 0 1 {name=l129 lab=OFF5}
C {devices/lab_pin.sym} 1740 1300 0 0 {name=l130 lab=PDB}
C {devices/lab_pin.sym} 1780 1270 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 1780 1300 0 1 {name=l132 lab=VDD}
T {minimum size, static decode} 1820 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1300 0 0 {name=MD5F W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1330 0 1 {name=l133 lab=OFF5}
C {devices/lab_pin.sym} 2180 1300 0 0 {name=l134 lab=TRIM2}
C {devices/lab_pin.sym} 2220 1270 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 2220 1300 0 1 {name=l136 lab=VDD}
T {minimum size, static decode} 2260 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1300 0 0 {name=MD5G W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1330 0 1 {name=l137 lab=Y5}
C {devices/lab_pin.sym} 2620 1300 0 0 {name=l138 lab=TRIM1}
C {devices/lab_pin.sym} 2660 1270 0 1 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 2660 1300 0 1 {name=l140 lab=VDD}
T {minimum size, static decode} 2700 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 1300 0 0 {name=MD5H W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 1330 0 1 {name=l141 lab=OFF5}
C {devices/lab_pin.sym} 3060 1300 0 0 {name=l142 lab=TRIM0}
C {devices/lab_pin.sym} 3100 1270 0 1 {name=l143 lab=Y5}
C {devices/lab_pin.sym} 3100 1300 0 1 {name=l144 lab=VDD}
T {minimum size, static decode} 3140 1340 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1560 0 0 {name=MD6A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l145 lab=OFF6}
C {devices/lab_pin.sym} -20 1560 0 0 {name=l146 lab=PDB}
C {devices/lab_pin.sym} 20 1590 0 1 {name=l147 lab=X6A}
C {devices/lab_pin.sym} 20 1560 0 1 {name=l148 lab=VSS}
T {minimum size, static decode} 60 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1560 0 0 {name=MD6B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1530 0 1 {name=l149 lab=X6A}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l150 lab=TRIM2}
C {devices/lab_pin.sym} 460 1590 0 1 {name=l151 lab=X6B}
C {devices/lab_pin.sym} 460 1560 0 1 {name=l152 lab=VSS}
T {minimum size, static decode} 500 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1560 0 0 {name=MD6C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1530 0 1 {name=l153 lab=X6B}
C {devices/lab_pin.sym} 860 1560 0 0 {name=l154 lab=TRIM1}
C {devices/lab_pin.sym} 900 1590 0 1 {name=l155 lab=VSS}
C {devices/lab_pin.sym} 900 1560 0 1 {name=l156 lab=VSS}
T {minimum size, static decode} 940 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 1560 0 0 {name=MD6D W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1590 0 1 {name=l157 lab=OFF6}
C {devices/lab_pin.sym} 1300 1560 0 0 {name=l158 lab=PDB}
C {devices/lab_pin.sym} 1340 1530 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 1340 1560 0 1 {name=l160 lab=VDD}
T {minimum size, static decode} 1380 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1560 0 0 {name=MD6E W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1590 0 1 {name=l161 lab=OFF6}
C {devices/lab_pin.sym} 1740 1560 0 0 {name=l162 lab=TRIM2}
C {devices/lab_pin.sym} 1780 1530 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 1780 1560 0 1 {name=l164 lab=VDD}
T {minimum size, static decode} 1820 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1560 0 0 {name=MD6F W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1590 0 1 {name=l165 lab=OFF6}
C {devices/lab_pin.sym} 2180 1560 0 0 {name=l166 lab=TRIM1}
C {devices/lab_pin.sym} 2220 1530 0 1 {name=l167 lab=VDD}
C {devices/lab_pin.sym} 2220 1560 0 1 {name=l168 lab=VDD}
T {minimum size, static decode} 2260 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1820 0 0 {name=MD7A W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l169 lab=OFF7}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l170 lab=PDB}
C {devices/lab_pin.sym} 20 1850 0 1 {name=l171 lab=X7A}
C {devices/lab_pin.sym} 20 1820 0 1 {name=l172 lab=VSS}
T {minimum size, static decode} 60 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 1820 0 0 {name=MD7B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1790 0 1 {name=l173 lab=X7A}
C {devices/lab_pin.sym} 420 1820 0 0 {name=l174 lab=TRIM2}
C {devices/lab_pin.sym} 460 1850 0 1 {name=l175 lab=X7B}
C {devices/lab_pin.sym} 460 1820 0 1 {name=l176 lab=VSS}
T {minimum size, static decode} 500 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 1820 0 0 {name=MD7C W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 1790 0 1 {name=l177 lab=X7B}
C {devices/lab_pin.sym} 860 1820 0 0 {name=l178 lab=TRIM1}
C {devices/lab_pin.sym} 900 1850 0 1 {name=l179 lab=X7C}
C {devices/lab_pin.sym} 900 1820 0 1 {name=l180 lab=VSS}
T {minimum size, static decode} 940 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1820 0 0 {name=MD7D W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1790 0 1 {name=l181 lab=X7C}
C {devices/lab_pin.sym} 1300 1820 0 0 {name=l182 lab=TRIM0}
C {devices/lab_pin.sym} 1340 1850 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 1340 1820 0 1 {name=l184 lab=VSS}
T {minimum size, static decode} 1380 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 1820 0 0 {name=MD7E W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1850 0 1 {name=l185 lab=OFF7}
C {devices/lab_pin.sym} 1740 1820 0 0 {name=l186 lab=PDB}
C {devices/lab_pin.sym} 1780 1790 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 1780 1820 0 1 {name=l188 lab=VDD}
T {minimum size, static decode} 1820 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1820 0 0 {name=MD7F W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1850 0 1 {name=l189 lab=OFF7}
C {devices/lab_pin.sym} 2180 1820 0 0 {name=l190 lab=TRIM2}
C {devices/lab_pin.sym} 2220 1790 0 1 {name=l191 lab=VDD}
C {devices/lab_pin.sym} 2220 1820 0 1 {name=l192 lab=VDD}
T {minimum size, static decode} 2260 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 1820 0 0 {name=MD7G W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 1850 0 1 {name=l193 lab=OFF7}
C {devices/lab_pin.sym} 2620 1820 0 0 {name=l194 lab=TRIM1}
C {devices/lab_pin.sym} 2660 1790 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 2660 1820 0 1 {name=l196 lab=VDD}
T {minimum size, static decode} 2700 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 1820 0 0 {name=MD7H W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 1850 0 1 {name=l197 lab=OFF7}
C {devices/lab_pin.sym} 3060 1820 0 0 {name=l198 lab=TRIM0}
C {devices/lab_pin.sym} 3100 1790 0 1 {name=l199 lab=VDD}
C {devices/lab_pin.sym} 3100 1820 0 1 {name=l200 lab=VDD}
T {minimum size, static decode} 3140 1860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2080 0 0 {name=ME1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l201 lab=ON1}
C {devices/lab_pin.sym} -20 2080 0 0 {name=l202 lab=OFF1}
C {devices/lab_pin.sym} 20 2050 0 1 {name=l203 lab=VDD}
C {devices/lab_pin.sym} 20 2080 0 1 {name=l204 lab=VDD}
T {minimum size, static decode} 60 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2080 0 0 {name=ME1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2050 0 1 {name=l205 lab=ON1}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l206 lab=OFF1}
C {devices/lab_pin.sym} 460 2110 0 1 {name=l207 lab=VSS}
C {devices/lab_pin.sym} 460 2080 0 1 {name=l208 lab=VSS}
T {minimum size, static decode} 500 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 2080 0 0 {name=ME2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2110 0 1 {name=l209 lab=ON2}
C {devices/lab_pin.sym} 860 2080 0 0 {name=l210 lab=OFF2}
C {devices/lab_pin.sym} 900 2050 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 900 2080 0 1 {name=l212 lab=VDD}
T {minimum size, static decode} 940 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2080 0 0 {name=ME2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2050 0 1 {name=l213 lab=ON2}
C {devices/lab_pin.sym} 1300 2080 0 0 {name=l214 lab=OFF2}
C {devices/lab_pin.sym} 1340 2110 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 1340 2080 0 1 {name=l216 lab=VSS}
T {minimum size, static decode} 1380 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2080 0 0 {name=ME3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2110 0 1 {name=l217 lab=ON3}
C {devices/lab_pin.sym} 1740 2080 0 0 {name=l218 lab=OFF3}
C {devices/lab_pin.sym} 1780 2050 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 1780 2080 0 1 {name=l220 lab=VDD}
T {minimum size, static decode} 1820 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2080 0 0 {name=ME3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2050 0 1 {name=l221 lab=ON3}
C {devices/lab_pin.sym} 2180 2080 0 0 {name=l222 lab=OFF3}
C {devices/lab_pin.sym} 2220 2110 0 1 {name=l223 lab=VSS}
C {devices/lab_pin.sym} 2220 2080 0 1 {name=l224 lab=VSS}
T {minimum size, static decode} 2260 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 2080 0 0 {name=ME4P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 2110 0 1 {name=l225 lab=ON4}
C {devices/lab_pin.sym} 2620 2080 0 0 {name=l226 lab=OFF4}
C {devices/lab_pin.sym} 2660 2050 0 1 {name=l227 lab=VDD}
C {devices/lab_pin.sym} 2660 2080 0 1 {name=l228 lab=VDD}
T {minimum size, static decode} 2700 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 2080 0 0 {name=ME4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 2050 0 1 {name=l229 lab=ON4}
C {devices/lab_pin.sym} 3060 2080 0 0 {name=l230 lab=OFF4}
C {devices/lab_pin.sym} 3100 2110 0 1 {name=l231 lab=VSS}
C {devices/lab_pin.sym} 3100 2080 0 1 {name=l232 lab=VSS}
T {minimum size, static decode} 3140 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3520 2080 0 0 {name=ME5P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3540 2110 0 1 {name=l233 lab=ON5}
C {devices/lab_pin.sym} 3500 2080 0 0 {name=l234 lab=OFF5}
C {devices/lab_pin.sym} 3540 2050 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 3540 2080 0 1 {name=l236 lab=VDD}
T {minimum size, static decode} 3580 2120 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2280 0 0 {name=ME5N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2250 0 1 {name=l237 lab=ON5}
C {devices/lab_pin.sym} -20 2280 0 0 {name=l238 lab=OFF5}
C {devices/lab_pin.sym} 20 2310 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 20 2280 0 1 {name=l240 lab=VSS}
T {minimum size, static decode} 60 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2280 0 0 {name=ME6P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2310 0 1 {name=l241 lab=ON6}
C {devices/lab_pin.sym} 420 2280 0 0 {name=l242 lab=OFF6}
C {devices/lab_pin.sym} 460 2250 0 1 {name=l243 lab=VDD}
C {devices/lab_pin.sym} 460 2280 0 1 {name=l244 lab=VDD}
T {minimum size, static decode} 500 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2280 0 0 {name=ME6N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2250 0 1 {name=l245 lab=ON6}
C {devices/lab_pin.sym} 860 2280 0 0 {name=l246 lab=OFF6}
C {devices/lab_pin.sym} 900 2310 0 1 {name=l247 lab=VSS}
C {devices/lab_pin.sym} 900 2280 0 1 {name=l248 lab=VSS}
T {minimum size, static decode} 940 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2280 0 0 {name=ME7P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2310 0 1 {name=l249 lab=ON7}
C {devices/lab_pin.sym} 1300 2280 0 0 {name=l250 lab=OFF7}
C {devices/lab_pin.sym} 1340 2250 0 1 {name=l251 lab=VDD}
C {devices/lab_pin.sym} 1340 2280 0 1 {name=l252 lab=VDD}
T {minimum size, static decode} 1380 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 2280 0 0 {name=ME7N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2250 0 1 {name=l253 lab=ON7}
C {devices/lab_pin.sym} 1740 2280 0 0 {name=l254 lab=OFF7}
C {devices/lab_pin.sym} 1780 2310 0 1 {name=l255 lab=VSS}
C {devices/lab_pin.sym} 1780 2280 0 1 {name=l256 lab=VSS}
T {minimum size, static decode} 1820 2320 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2540 0 0 {name=MOUTP W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l257 lab=VSP}
C {devices/lab_pin.sym} -20 2540 0 0 {name=l258 lab=VSP}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l259 lab=VDD}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l260 lab=VDD}
T {VSP unit diode, the line starves with multiples of it} 60 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 2540 0 0 {name=MCOPY W=2.05 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2570 0 1 {name=l261 lab=VSN}
C {devices/lab_pin.sym} 420 2540 0 0 {name=l262 lab=VSP}
C {devices/lab_pin.sym} 460 2510 0 1 {name=l263 lab=VDD}
C {devices/lab_pin.sym} 460 2540 0 1 {name=l264 lab=VDD}
T {copies I_U into VSN, 2.5% wide for its lower VSD} 500 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2540 0 0 {name=MOUTN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2510 0 1 {name=l265 lab=VSN}
C {devices/lab_pin.sym} 860 2540 0 0 {name=l266 lab=VSN}
C {devices/lab_pin.sym} 900 2570 0 1 {name=l267 lab=VSS}
C {devices/lab_pin.sym} 900 2540 0 1 {name=l268 lab=VSS}
T {VSN unit diode, the line starves with multiples of it} 940 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 2540 0 0 {name=MCN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2510 0 1 {name=l269 lab=VSN}
C {devices/lab_pin.sym} 1300 2540 0 0 {name=l270 lab=SLEEP}
C {devices/lab_pin.sym} 1340 2570 0 1 {name=l271 lab=VSS}
C {devices/lab_pin.sym} 1340 2540 0 1 {name=l272 lab=VSS}
T {holds VSN at VSS asleep} 1380 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2540 0 0 {name=MCP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2570 0 1 {name=l273 lab=VSP}
C {devices/lab_pin.sym} 1740 2540 0 0 {name=l274 lab=PDB}
C {devices/lab_pin.sym} 1780 2510 0 1 {name=l275 lab=VDD}
C {devices/lab_pin.sym} 1780 2540 0 1 {name=l276 lab=VDD}
T {holds VSP at VDD asleep} 1820 2580 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MBP1 W=0.42 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2830 0 1 {name=l277 lab=SENSEP}
C {devices/lab_pin.sym} -20 2800 0 0 {name=l278 lab=VSP}
C {devices/lab_pin.sym} 20 2770 0 1 {name=l279 lab=VDD}
C {devices/lab_pin.sym} 20 2800 0 1 {name=l280 lab=VDD}
T {senses I_U, wins over MBP2 once VSP settles} 60 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 2800 0 0 {name=MBP2 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2770 0 1 {name=l281 lab=SENSEP}
C {devices/lab_pin.sym} 420 2800 0 0 {name=l282 lab=VBN}
C {devices/lab_pin.sym} 460 2830 0 1 {name=l283 lab=VSS}
C {devices/lab_pin.sym} 460 2800 0 1 {name=l284 lab=VSS}
T {reference sink near 1.5 uA, narrow and long} 500 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 2800 0 0 {name=MBP3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 2770 0 1 {name=l285 lab=SENSEP}
C {devices/lab_pin.sym} 860 2800 0 0 {name=l286 lab=SLEEP}
C {devices/lab_pin.sym} 900 2830 0 1 {name=l287 lab=VSS}
C {devices/lab_pin.sym} 900 2800 0 1 {name=l288 lab=VSS}
T {holds SENSEP low asleep} 940 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1320 2800 0 0 {name=MBP4 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 2830 0 1 {name=l289 lab=BY1}
C {devices/lab_pin.sym} 1300 2800 0 0 {name=l290 lab=SLEEP}
C {devices/lab_pin.sym} 1340 2770 0 1 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 1340 2800 0 1 {name=l292 lab=VDD}
T {minimum size, static decode} 1380 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1760 2800 0 0 {name=MBP5 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2830 0 1 {name=l293 lab=BOOSTP}
C {devices/lab_pin.sym} 1740 2800 0 0 {name=l294 lab=SENSEP}
C {devices/lab_pin.sym} 1780 2770 0 1 {name=l295 lab=BY1}
C {devices/lab_pin.sym} 1780 2800 0 1 {name=l296 lab=VDD}
T {minimum size, static decode} 1820 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2800 0 0 {name=MBP6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2770 0 1 {name=l297 lab=BOOSTP}
C {devices/lab_pin.sym} 2180 2800 0 0 {name=l298 lab=SLEEP}
C {devices/lab_pin.sym} 2220 2830 0 1 {name=l299 lab=VSS}
C {devices/lab_pin.sym} 2220 2800 0 1 {name=l300 lab=VSS}
T {minimum size, static decode} 2260 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 2800 0 0 {name=MBP7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 2770 0 1 {name=l301 lab=BOOSTP}
C {devices/lab_pin.sym} 2620 2800 0 0 {name=l302 lab=SENSEP}
C {devices/lab_pin.sym} 2660 2830 0 1 {name=l303 lab=VSS}
C {devices/lab_pin.sym} 2660 2800 0 1 {name=l304 lab=VSS}
T {minimum size, static decode} 2700 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 3080 2800 0 0 {name=MBP8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 2770 0 1 {name=l305 lab=VSP}
C {devices/lab_pin.sym} 3060 2800 0 0 {name=l306 lab=BOOSTP}
C {devices/lab_pin.sym} 3100 2830 0 1 {name=l307 lab=VSS}
C {devices/lab_pin.sym} 3100 2800 0 1 {name=l308 lab=VSS}
T {slews VSP down from VDD, sized for the line gate load, weak enough to stop near the final level} 3140 2840 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3060 0 0 {name=MBN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 1 {name=l309 lab=SENSEN}
C {devices/lab_pin.sym} -20 3060 0 0 {name=l310 lab=VSN}
C {devices/lab_pin.sym} 20 3090 0 1 {name=l311 lab=VSS}
C {devices/lab_pin.sym} 20 3060 0 1 {name=l312 lab=VSS}
T {senses I_U, wins over MBN2 once VSN settles} 60 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 3060 0 0 {name=MBN2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 3090 0 1 {name=l313 lab=SENSEN}
C {devices/lab_pin.sym} 420 3060 0 0 {name=l314 lab=VBP}
C {devices/lab_pin.sym} 460 3030 0 1 {name=l315 lab=VDD}
C {devices/lab_pin.sym} 460 3060 0 1 {name=l316 lab=VDD}
T {reference source near 2 uA, narrow and long} 500 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 880 3060 0 0 {name=MBN3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3090 0 1 {name=l317 lab=SENSEN}
C {devices/lab_pin.sym} 860 3060 0 0 {name=l318 lab=PDB}
C {devices/lab_pin.sym} 900 3030 0 1 {name=l319 lab=VDD}
C {devices/lab_pin.sym} 900 3060 0 1 {name=l320 lab=VDD}
T {holds SENSEN high asleep} 940 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3060 0 0 {name=MBN4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 3030 0 1 {name=l321 lab=BOOSTNB}
C {devices/lab_pin.sym} 1300 3060 0 0 {name=l322 lab=SENSEN}
C {devices/lab_pin.sym} 1340 3090 0 1 {name=l323 lab=BX1}
C {devices/lab_pin.sym} 1340 3060 0 1 {name=l324 lab=VSS}
T {minimum size, static decode} 1380 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3060 0 0 {name=MBN5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 3030 0 1 {name=l325 lab=BX1}
C {devices/lab_pin.sym} 1740 3060 0 0 {name=l326 lab=PDB}
C {devices/lab_pin.sym} 1780 3090 0 1 {name=l327 lab=VSS}
C {devices/lab_pin.sym} 1780 3060 0 1 {name=l328 lab=VSS}
T {minimum size, static decode} 1820 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3060 0 0 {name=MBN6 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3090 0 1 {name=l329 lab=BOOSTNB}
C {devices/lab_pin.sym} 2180 3060 0 0 {name=l330 lab=SENSEN}
C {devices/lab_pin.sym} 2220 3030 0 1 {name=l331 lab=VDD}
C {devices/lab_pin.sym} 2220 3060 0 1 {name=l332 lab=VDD}
T {minimum size, static decode} 2260 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 3060 0 0 {name=MBN7 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 3090 0 1 {name=l333 lab=BOOSTNB}
C {devices/lab_pin.sym} 2620 3060 0 0 {name=l334 lab=PDB}
C {devices/lab_pin.sym} 2660 3030 0 1 {name=l335 lab=VDD}
C {devices/lab_pin.sym} 2660 3060 0 1 {name=l336 lab=VDD}
T {minimum size, static decode} 2700 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3080 3060 0 0 {name=MBN8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3100 3090 0 1 {name=l337 lab=VSN}
C {devices/lab_pin.sym} 3060 3060 0 0 {name=l338 lab=BOOSTNB}
C {devices/lab_pin.sym} 3100 3030 0 1 {name=l339 lab=VDD}
C {devices/lab_pin.sym} 3100 3060 0 1 {name=l340 lab=VDD}
T {slews VSN up from VSS in about 1 ns} 3140 3100 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3320 0 0 {name=MLEG0A W='width_0' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3290 0 1 {name=l341 lab=VSP}
C {devices/lab_pin.sym} -20 3320 0 0 {name=l342 lab=VBN}
C {devices/lab_pin.sym} 20 3350 0 1 {name=l343 lab=VSS}
C {devices/lab_pin.sym} 20 3320 0 1 {name=l344 lab=VSS}
T {base leg finger, near a VBN diode finger} 60 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 3320 0 0 {name=MLEG0B W='width_0' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 3290 0 1 {name=l345 lab=VSP}
C {devices/lab_pin.sym} 420 3320 0 0 {name=l346 lab=VBN}
C {devices/lab_pin.sym} 460 3350 0 1 {name=l347 lab=VSS}
C {devices/lab_pin.sym} 460 3320 0 1 {name=l348 lab=VSS}
T {base leg finger, near a VBN diode finger} 500 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 3320 0 0 {name=MLEG0C W='width_0' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3290 0 1 {name=l349 lab=VSP}
C {devices/lab_pin.sym} 860 3320 0 0 {name=l350 lab=VBN}
C {devices/lab_pin.sym} 900 3350 0 1 {name=l351 lab=VSS}
C {devices/lab_pin.sym} 900 3320 0 1 {name=l352 lab=VSS}
T {base leg finger, near a VBN diode finger} 940 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3320 0 0 {name=MLEG0D W='width_0' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 3290 0 1 {name=l353 lab=VSP}
C {devices/lab_pin.sym} 1300 3320 0 0 {name=l354 lab=VBN}
C {devices/lab_pin.sym} 1340 3350 0 1 {name=l355 lab=VSS}
C {devices/lab_pin.sym} 1340 3320 0 1 {name=l356 lab=VSS}
T {base leg finger, near a VBN diode finger} 1380 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3320 0 0 {name=MLEG0E W='width_0' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 3290 0 1 {name=l357 lab=VSP}
C {devices/lab_pin.sym} 1740 3320 0 0 {name=l358 lab=VBN}
C {devices/lab_pin.sym} 1780 3350 0 1 {name=l359 lab=VSS}
C {devices/lab_pin.sym} 1780 3320 0 1 {name=l360 lab=VSS}
T {base leg finger, near a VBN diode finger} 1820 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3320 0 0 {name=MLEG0F W='width_0' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3290 0 1 {name=l357f lab=VSP}
C {devices/lab_pin.sym} 2180 3320 0 0 {name=l358f lab=VBN}
C {devices/lab_pin.sym} 2220 3350 0 1 {name=l359f lab=VSS}
C {devices/lab_pin.sym} 2220 3320 0 1 {name=l360f lab=VSS}
T {base leg finger, near a VBN diode finger} 2260 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 3320 0 0 {name=MLEG0G W='width_0' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2660 3290 0 1 {name=l357g lab=VSP}
C {devices/lab_pin.sym} 2620 3320 0 0 {name=l358g lab=VBN}
C {devices/lab_pin.sym} 2660 3350 0 1 {name=l359g lab=VSS}
C {devices/lab_pin.sym} 2660 3320 0 1 {name=l360g lab=VSS}
T {base leg finger, near a VBN diode finger} 2700 3360 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3580 0 0 {name=MLEG1 W='width_1' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3550 0 1 {name=l361 lab=VSP}
C {devices/lab_pin.sym} -20 3580 0 0 {name=l362 lab=GATE1}
C {devices/lab_pin.sym} 20 3610 0 1 {name=l363 lab=VSS}
C {devices/lab_pin.sym} 20 3580 0 1 {name=l364 lab=VSS}
T {trim leg 1, width from width_1} 60 3620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 3580 0 0 {name=MPASS1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 3550 0 1 {name=l365 lab=GATE1}
C {devices/lab_pin.sym} 420 3580 0 0 {name=l366 lab=ON1}
C {devices/lab_pin.sym} 460 3610 0 1 {name=l367 lab=VBN}
C {devices/lab_pin.sym} 460 3580 0 1 {name=l368 lab=VSS}
T {passes VBN, no DC current} 500 3620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 3580 0 0 {name=MPARK1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3550 0 1 {name=l369 lab=GATE1}
C {devices/lab_pin.sym} 860 3580 0 0 {name=l370 lab=OFF1}
C {devices/lab_pin.sym} 900 3610 0 1 {name=l371 lab=VSS}
C {devices/lab_pin.sym} 900 3580 0 1 {name=l372 lab=VSS}
T {parks the leg gate at VSS} 940 3620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3580 0 0 {name=MLEG2 W='width_2' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 3550 0 1 {name=l373 lab=VSP}
C {devices/lab_pin.sym} 1300 3580 0 0 {name=l374 lab=GATE2}
C {devices/lab_pin.sym} 1340 3610 0 1 {name=l375 lab=VSS}
C {devices/lab_pin.sym} 1340 3580 0 1 {name=l376 lab=VSS}
T {trim leg 2, width from width_2} 1380 3620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3580 0 0 {name=MPASS2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 3550 0 1 {name=l377 lab=GATE2}
C {devices/lab_pin.sym} 1740 3580 0 0 {name=l378 lab=ON2}
C {devices/lab_pin.sym} 1780 3610 0 1 {name=l379 lab=VBN}
C {devices/lab_pin.sym} 1780 3580 0 1 {name=l380 lab=VSS}
T {passes VBN, no DC current} 1820 3620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3580 0 0 {name=MPARK2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3550 0 1 {name=l381 lab=GATE2}
C {devices/lab_pin.sym} 2180 3580 0 0 {name=l382 lab=OFF2}
C {devices/lab_pin.sym} 2220 3610 0 1 {name=l383 lab=VSS}
C {devices/lab_pin.sym} 2220 3580 0 1 {name=l384 lab=VSS}
T {parks the leg gate at VSS} 2260 3620 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3840 0 0 {name=MLEG3 W='width_3' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3810 0 1 {name=l385 lab=VSP}
C {devices/lab_pin.sym} -20 3840 0 0 {name=l386 lab=GATE3}
C {devices/lab_pin.sym} 20 3870 0 1 {name=l387 lab=VSS}
C {devices/lab_pin.sym} 20 3840 0 1 {name=l388 lab=VSS}
T {trim leg 3, width from width_3} 60 3880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 3840 0 0 {name=MPASS3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 3810 0 1 {name=l389 lab=GATE3}
C {devices/lab_pin.sym} 420 3840 0 0 {name=l390 lab=ON3}
C {devices/lab_pin.sym} 460 3870 0 1 {name=l391 lab=VBN}
C {devices/lab_pin.sym} 460 3840 0 1 {name=l392 lab=VSS}
T {passes VBN, no DC current} 500 3880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 3840 0 0 {name=MPARK3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 3810 0 1 {name=l393 lab=GATE3}
C {devices/lab_pin.sym} 860 3840 0 0 {name=l394 lab=OFF3}
C {devices/lab_pin.sym} 900 3870 0 1 {name=l395 lab=VSS}
C {devices/lab_pin.sym} 900 3840 0 1 {name=l396 lab=VSS}
T {parks the leg gate at VSS} 940 3880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 3840 0 0 {name=MLEG4 W='width_4' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 3810 0 1 {name=l397 lab=VSP}
C {devices/lab_pin.sym} 1300 3840 0 0 {name=l398 lab=GATE4}
C {devices/lab_pin.sym} 1340 3870 0 1 {name=l399 lab=VSS}
C {devices/lab_pin.sym} 1340 3840 0 1 {name=l400 lab=VSS}
T {trim leg 4, width from width_4} 1380 3880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 3840 0 0 {name=MPASS4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 3810 0 1 {name=l401 lab=GATE4}
C {devices/lab_pin.sym} 1740 3840 0 0 {name=l402 lab=ON4}
C {devices/lab_pin.sym} 1780 3870 0 1 {name=l403 lab=VBN}
C {devices/lab_pin.sym} 1780 3840 0 1 {name=l404 lab=VSS}
T {passes VBN, no DC current} 1820 3880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3840 0 0 {name=MPARK4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3810 0 1 {name=l405 lab=GATE4}
C {devices/lab_pin.sym} 2180 3840 0 0 {name=l406 lab=OFF4}
C {devices/lab_pin.sym} 2220 3870 0 1 {name=l407 lab=VSS}
C {devices/lab_pin.sym} 2220 3840 0 1 {name=l408 lab=VSS}
T {parks the leg gate at VSS} 2260 3880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4100 0 0 {name=MLEG5 W='width_5' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4070 0 1 {name=l409 lab=VSP}
C {devices/lab_pin.sym} -20 4100 0 0 {name=l410 lab=GATE5}
C {devices/lab_pin.sym} 20 4130 0 1 {name=l411 lab=VSS}
C {devices/lab_pin.sym} 20 4100 0 1 {name=l412 lab=VSS}
T {trim leg 5, width from width_5} 60 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 4100 0 0 {name=MPASS5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 4070 0 1 {name=l413 lab=GATE5}
C {devices/lab_pin.sym} 420 4100 0 0 {name=l414 lab=ON5}
C {devices/lab_pin.sym} 460 4130 0 1 {name=l415 lab=VBN}
C {devices/lab_pin.sym} 460 4100 0 1 {name=l416 lab=VSS}
T {passes VBN, no DC current} 500 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 4100 0 0 {name=MPARK5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 4070 0 1 {name=l417 lab=GATE5}
C {devices/lab_pin.sym} 860 4100 0 0 {name=l418 lab=OFF5}
C {devices/lab_pin.sym} 900 4130 0 1 {name=l419 lab=VSS}
C {devices/lab_pin.sym} 900 4100 0 1 {name=l420 lab=VSS}
T {parks the leg gate at VSS} 940 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1320 4100 0 0 {name=MLEG6 W='width_6' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4070 0 1 {name=l421 lab=VSP}
C {devices/lab_pin.sym} 1300 4100 0 0 {name=l422 lab=GATE6}
C {devices/lab_pin.sym} 1340 4130 0 1 {name=l423 lab=VSS}
C {devices/lab_pin.sym} 1340 4100 0 1 {name=l424 lab=VSS}
T {trim leg 6, width from width_6} 1380 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1760 4100 0 0 {name=MPASS6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 4070 0 1 {name=l425 lab=GATE6}
C {devices/lab_pin.sym} 1740 4100 0 0 {name=l426 lab=ON6}
C {devices/lab_pin.sym} 1780 4130 0 1 {name=l427 lab=VBN}
C {devices/lab_pin.sym} 1780 4100 0 1 {name=l428 lab=VSS}
T {passes VBN, no DC current} 1820 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 4100 0 0 {name=MPARK6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 4070 0 1 {name=l429 lab=GATE6}
C {devices/lab_pin.sym} 2180 4100 0 0 {name=l430 lab=OFF6}
C {devices/lab_pin.sym} 2220 4130 0 1 {name=l431 lab=VSS}
C {devices/lab_pin.sym} 2220 4100 0 1 {name=l432 lab=VSS}
T {parks the leg gate at VSS} 2260 4140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4360 0 0 {name=MLEG7 W='width_7' L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 4330 0 1 {name=l433 lab=VSP}
C {devices/lab_pin.sym} -20 4360 0 0 {name=l434 lab=GATE7}
C {devices/lab_pin.sym} 20 4390 0 1 {name=l435 lab=VSS}
C {devices/lab_pin.sym} 20 4360 0 1 {name=l436 lab=VSS}
T {trim leg 7, width from width_7} 60 4400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 4360 0 0 {name=MPASS7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 4330 0 1 {name=l437 lab=GATE7}
C {devices/lab_pin.sym} 420 4360 0 0 {name=l438 lab=ON7}
C {devices/lab_pin.sym} 460 4390 0 1 {name=l439 lab=VBN}
C {devices/lab_pin.sym} 460 4360 0 1 {name=l440 lab=VSS}
T {passes VBN, no DC current} 500 4400 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 880 4360 0 0 {name=MPARK7 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 900 4330 0 1 {name=l441 lab=GATE7}
C {devices/lab_pin.sym} 860 4360 0 0 {name=l442 lab=OFF7}
C {devices/lab_pin.sym} 900 4390 0 1 {name=l443 lab=VSS}
C {devices/lab_pin.sym} 900 4360 0 1 {name=l444 lab=VSS}
T {parks the leg gate at VSS} 940 4400 0 0 0.15 0.15 {}
C {devices/code_shown.sym} -1400 0 0 0 {name=s1 only_toplevel=false value="* trim leg widths at L = 1
* Each leg is sized for its own carrier step of about 8.5%. The line's carrier
* follows less than its current at high codes, so the legs grow faster than
* geometrically. Legs 2 to 7 are a few percent wider than even steps at tt
* would need, because the steps are smallest at ss and the span must reach
* 1.7 there. Seven base fingers of 0.90 um give 1.58 times the VBN diode, which
* centres the codes on the line with its extracted wire loads.
.param width_0 = 0.90
.param width_1 = 0.80
.param width_2 = 0.92
.param width_3 = 1.11
.param width_4 = 1.30
.param width_5 = 1.57
.param width_6 = 2.20
.param width_7 = 3.06
"}
C {devices/capa.sym} -400 -700 0 0 {name=CW1 m=1 value=12f}
C {devices/lab_pin.sym} -400 -730 0 1 {name=lw1a lab=VSN}
C {devices/lab_pin.sym} -400 -670 0 1 {name=lw1b lab=VSS}
T {estimated wire load, bias line along six stages} -380 -660 0 0 0.2 0.2 {}
C {devices/capa.sym} -100 -700 0 0 {name=CW2 m=1 value=12f}
C {devices/lab_pin.sym} -100 -730 0 1 {name=lw2a lab=VSP}
C {devices/lab_pin.sym} -100 -670 0 1 {name=lw2b lab=VSS}
T {estimated wire load, bias line along six stages} -80 -660 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 -700 0 0 {name=CW3 m=1 value=2f}
C {devices/lab_pin.sym} 200 -730 0 1 {name=lw3a lab=VBN}
C {devices/lab_pin.sym} 200 -670 0 1 {name=lw3b lab=VSS}
T {estimated wire load, local} 220 -660 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -700 0 0 {name=CW4 m=1 value=2f}
C {devices/lab_pin.sym} 500 -730 0 1 {name=lw4a lab=PDB}
C {devices/lab_pin.sym} 500 -670 0 1 {name=lw4b lab=VSS}
T {estimated wire load, decoder enable} 520 -660 0 0 0.2 0.2 {}
