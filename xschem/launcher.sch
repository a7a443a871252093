v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=DATA}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=SLEEP}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=EN}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=LAUNCH}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MPDP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -300 0 0 {name=l1 lab=SLEEP}
C {devices/lab_pin.sym} 320 -330 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 320 -270 0 1 {name=l3 lab=pd_b}
C {devices/lab_pin.sym} 320 -300 0 1 {name=l4 lab=VDD}
T {minimum size, logic only} 380 -310 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -160 0 0 {name=MPDN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -160 0 0 {name=l5 lab=SLEEP}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l6 lab=pd_b}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 320 -160 0 1 {name=l8 lab=VSS}
T {minimum size, logic only} 380 -170 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MCGPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -300 0 0 {name=l9 lab=pd_b}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l10 lab=VDD}
C {devices/lab_pin.sym} 1020 -270 0 1 {name=l11 lab=clock_b}
C {devices/lab_pin.sym} 1020 -300 0 1 {name=l12 lab=VDD}
T {minimum size, logic only} 1080 -310 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MCGPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l13 lab=CLK}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l14 lab=VDD}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l15 lab=clock_b}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l16 lab=VDD}
T {minimum size, logic only} 1380 -310 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -160 0 0 {name=MCGNA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -160 0 0 {name=l17 lab=pd_b}
C {devices/lab_pin.sym} 1020 -190 0 1 {name=l18 lab=clock_b}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l19 lab=gate_mid}
C {devices/lab_pin.sym} 1020 -160 0 1 {name=l20 lab=VSS}
T {PD leg on top, held off in power-down} 1080 -170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -20 0 0 {name=MCGNB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -20 0 0 {name=l21 lab=CLK}
C {devices/lab_pin.sym} 1020 -50 0 1 {name=l22 lab=gate_mid}
C {devices/lab_pin.sym} 1020 10 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 -20 0 1 {name=l24 lab=VSS}
T {CLK leg at the rail, charges nothing in power-down} 1080 -30 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -300 0 0 {name=MCKP W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l25 lab=clock_b}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l26 lab=VDD}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l27 lab=clock}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l28 lab=VDD}
T {drives both latches and the launch gate} 1780 -310 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -160 0 0 {name=MCKN W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -160 0 0 {name=l29 lab=clock_b}
C {devices/lab_pin.sym} 1720 -190 0 1 {name=l30 lab=clock}
C {devices/lab_pin.sym} 1720 -130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1720 -160 0 1 {name=l32 lab=VSS}
T {drives both latches and the launch gate} 1780 -170 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -300 0 0 {name=MDEPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -300 0 0 {name=l33 lab=EN}
C {devices/lab_pin.sym} 2420 -330 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 2420 -270 0 1 {name=l35 lab=sample_b}
C {devices/lab_pin.sym} 2420 -300 0 1 {name=l36 lab=VDD}
T {minimum size, logic only} 2480 -310 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -300 0 0 {name=MDEPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l37 lab=DATA}
C {devices/lab_pin.sym} 2720 -330 0 1 {name=l38 lab=VDD}
C {devices/lab_pin.sym} 2720 -270 0 1 {name=l39 lab=sample_b}
C {devices/lab_pin.sym} 2720 -300 0 1 {name=l40 lab=VDD}
T {minimum size, logic only} 2780 -310 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -160 0 0 {name=MDENA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -160 0 0 {name=l41 lab=EN}
C {devices/lab_pin.sym} 2420 -190 0 1 {name=l42 lab=sample_b}
C {devices/lab_pin.sym} 2420 -130 0 1 {name=l43 lab=data_mid}
C {devices/lab_pin.sym} 2420 -160 0 1 {name=l44 lab=VSS}
T {EN leg on top, held off in power-down} 2480 -170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -20 0 0 {name=MDENB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -20 0 0 {name=l45 lab=DATA}
C {devices/lab_pin.sym} 2420 -50 0 1 {name=l46 lab=data_mid}
C {devices/lab_pin.sym} 2420 10 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 2420 -20 0 1 {name=l48 lab=VSS}
T {DATA leg at the rail, charges nothing in power-down} 2480 -30 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -300 0 0 {name=MDIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l49 lab=sample_b}
C {devices/lab_pin.sym} 3120 -330 0 1 {name=l50 lab=VDD}
C {devices/lab_pin.sym} 3120 -270 0 1 {name=l51 lab=sample}
C {devices/lab_pin.sym} 3120 -300 0 1 {name=l52 lab=VDD}
T {minimum size, logic only} 3180 -310 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -160 0 0 {name=MDIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -160 0 0 {name=l53 lab=sample_b}
C {devices/lab_pin.sym} 3120 -190 0 1 {name=l54 lab=sample}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 3120 -160 0 1 {name=l56 lab=VSS}
T {minimum size, logic only} 3180 -170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -300 0 0 {name=MT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -300 0 0 {name=l57 lab=clock}
C {devices/lab_pin.sym} 3820 -330 0 1 {name=l58 lab=sample}
C {devices/lab_pin.sym} 3820 -270 0 1 {name=l59 lab=master_in}
C {devices/lab_pin.sym} 3820 -300 0 1 {name=l60 lab=VSS}
T {minimum transmission gate} 3880 -310 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -160 0 0 {name=MT1P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -160 0 0 {name=l61 lab=clock_b}
C {devices/lab_pin.sym} 3820 -190 0 1 {name=l62 lab=sample}
C {devices/lab_pin.sym} 3820 -130 0 1 {name=l63 lab=master_in}
C {devices/lab_pin.sym} 3820 -160 0 1 {name=l64 lab=VDD}
T {minimum transmission gate} 3880 -170 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -800 0 0 {name=MMCPA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -800 0 0 {name=l65 lab=pd_b}
C {devices/lab_pin.sym} 320 -830 0 1 {name=l66 lab=VDD}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l67 lab=master}
C {devices/lab_pin.sym} 320 -800 0 1 {name=l68 lab=VDD}
T {minimum size, logic only} 380 -810 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -800 0 0 {name=MMCPB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -800 0 0 {name=l69 lab=master_in}
C {devices/lab_pin.sym} 620 -830 0 1 {name=l70 lab=VDD}
C {devices/lab_pin.sym} 620 -770 0 1 {name=l71 lab=master}
C {devices/lab_pin.sym} 620 -800 0 1 {name=l72 lab=VDD}
T {minimum size, logic only} 680 -810 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -660 0 0 {name=MMCNA W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -660 0 0 {name=l73 lab=pd_b}
C {devices/lab_pin.sym} 320 -690 0 1 {name=l74 lab=master}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l75 lab=master_mid}
C {devices/lab_pin.sym} 320 -660 0 1 {name=l76 lab=VSS}
T {clear leg, minimum size} 380 -670 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -520 0 0 {name=MMCNB W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -520 0 0 {name=l77 lab=master_in}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l78 lab=master_mid}
C {devices/lab_pin.sym} 320 -490 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 320 -520 0 1 {name=l80 lab=VSS}
T {minimum size, logic only} 380 -530 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -800 0 0 {name=MMFP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -800 0 0 {name=l81 lab=master}
C {devices/lab_pin.sym} 1020 -830 0 1 {name=l82 lab=VDD}
C {devices/lab_pin.sym} 1020 -770 0 1 {name=l83 lab=master_fb}
C {devices/lab_pin.sym} 1020 -800 0 1 {name=l84 lab=VDD}
T {master feedback, minimum size} 1080 -810 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -660 0 0 {name=MMFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -660 0 0 {name=l85 lab=master}
C {devices/lab_pin.sym} 1020 -690 0 1 {name=l86 lab=master_fb}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1020 -660 0 1 {name=l88 lab=VSS}
T {master feedback, minimum size} 1080 -670 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -800 0 0 {name=MT2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -800 0 0 {name=l89 lab=clock_b}
C {devices/lab_pin.sym} 1720 -830 0 1 {name=l90 lab=master_fb}
C {devices/lab_pin.sym} 1720 -770 0 1 {name=l91 lab=master_in}
C {devices/lab_pin.sym} 1720 -800 0 1 {name=l92 lab=VSS}
T {minimum transmission gate} 1780 -810 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -660 0 0 {name=MT2P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -660 0 0 {name=l93 lab=clock}
C {devices/lab_pin.sym} 1720 -690 0 1 {name=l94 lab=master_fb}
C {devices/lab_pin.sym} 1720 -630 0 1 {name=l95 lab=master_in}
C {devices/lab_pin.sym} 1720 -660 0 1 {name=l96 lab=VDD}
T {minimum transmission gate} 1780 -670 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -800 0 0 {name=MT3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -800 0 0 {name=l97 lab=clock_b}
C {devices/lab_pin.sym} 2420 -830 0 1 {name=l98 lab=master}
C {devices/lab_pin.sym} 2420 -770 0 1 {name=l99 lab=slave_in}
C {devices/lab_pin.sym} 2420 -800 0 1 {name=l100 lab=VSS}
T {minimum transmission gate} 2480 -810 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -660 0 0 {name=MT3P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2380 -660 0 0 {name=l101 lab=clock}
C {devices/lab_pin.sym} 2420 -690 0 1 {name=l102 lab=master}
C {devices/lab_pin.sym} 2420 -630 0 1 {name=l103 lab=slave_in}
C {devices/lab_pin.sym} 2420 -660 0 1 {name=l104 lab=VDD}
T {minimum transmission gate} 2480 -670 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -800 0 0 {name=MSCPA W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -800 0 0 {name=l105 lab=SLEEP}
C {devices/lab_pin.sym} 3120 -830 0 1 {name=l106 lab=VDD}
C {devices/lab_pin.sym} 3120 -770 0 1 {name=l107 lab=slave_mid}
C {devices/lab_pin.sym} 3120 -800 0 1 {name=l108 lab=VDD}
T {series pull-up, 1 um for a fair rise} 3180 -810 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -660 0 0 {name=MSCPB W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -660 0 0 {name=l109 lab=slave_in}
C {devices/lab_pin.sym} 3120 -690 0 1 {name=l110 lab=slave_mid}
C {devices/lab_pin.sym} 3120 -630 0 1 {name=l111 lab=q}
C {devices/lab_pin.sym} 3120 -660 0 1 {name=l112 lab=VDD}
T {series pull-up, 1 um for a fair rise} 3180 -670 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -520 0 0 {name=MSCNA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3080 -520 0 0 {name=l113 lab=SLEEP}
C {devices/lab_pin.sym} 3120 -550 0 1 {name=l114 lab=q}
C {devices/lab_pin.sym} 3120 -490 0 1 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 3120 -520 0 1 {name=l116 lab=VSS}
T {minimum size, logic only} 3180 -530 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -520 0 0 {name=MSCNB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3380 -520 0 0 {name=l117 lab=slave_in}
C {devices/lab_pin.sym} 3420 -550 0 1 {name=l118 lab=q}
C {devices/lab_pin.sym} 3420 -490 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 3420 -520 0 1 {name=l120 lab=VSS}
T {minimum size, logic only} 3480 -530 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -800 0 0 {name=MSFP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -800 0 0 {name=l121 lab=q}
C {devices/lab_pin.sym} 3820 -830 0 1 {name=l122 lab=VDD}
C {devices/lab_pin.sym} 3820 -770 0 1 {name=l123 lab=slave_fb}
C {devices/lab_pin.sym} 3820 -800 0 1 {name=l124 lab=VDD}
T {slave feedback, minimum size} 3880 -810 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -660 0 0 {name=MSFN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3780 -660 0 0 {name=l125 lab=q}
C {devices/lab_pin.sym} 3820 -690 0 1 {name=l126 lab=slave_fb}
C {devices/lab_pin.sym} 3820 -630 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 3820 -660 0 1 {name=l128 lab=VSS}
T {slave feedback, minimum size} 3880 -670 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1300 0 0 {name=MT4N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1300 0 0 {name=l129 lab=clock}
C {devices/lab_pin.sym} 320 -1330 0 1 {name=l130 lab=slave_fb}
C {devices/lab_pin.sym} 320 -1270 0 1 {name=l131 lab=slave_in}
C {devices/lab_pin.sym} 320 -1300 0 1 {name=l132 lab=VSS}
T {minimum transmission gate} 380 -1310 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1160 0 0 {name=MT4P W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -1160 0 0 {name=l133 lab=clock_b}
C {devices/lab_pin.sym} 320 -1190 0 1 {name=l134 lab=slave_fb}
C {devices/lab_pin.sym} 320 -1130 0 1 {name=l135 lab=slave_in}
C {devices/lab_pin.sym} 320 -1160 0 1 {name=l136 lab=VDD}
T {minimum transmission gate} 380 -1170 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -1300 0 0 {name=MLGPA W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1300 0 0 {name=l137 lab=clock}
C {devices/lab_pin.sym} 1020 -1330 0 1 {name=l138 lab=VDD}
C {devices/lab_pin.sym} 1020 -1270 0 1 {name=l139 lab=launch_b}
C {devices/lab_pin.sym} 1020 -1300 0 1 {name=l140 lab=VDD}
T {minimum size, logic only} 1080 -1310 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -1300 0 0 {name=MLGPB W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 -1300 0 0 {name=l141 lab=q}
C {devices/lab_pin.sym} 1320 -1330 0 1 {name=l142 lab=VDD}
C {devices/lab_pin.sym} 1320 -1270 0 1 {name=l143 lab=launch_b}
C {devices/lab_pin.sym} 1320 -1300 0 1 {name=l144 lab=VDD}
T {minimum size, logic only} 1380 -1310 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1160 0 0 {name=MLGNA W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1160 0 0 {name=l145 lab=clock}
C {devices/lab_pin.sym} 1020 -1190 0 1 {name=l146 lab=launch_b}
C {devices/lab_pin.sym} 1020 -1130 0 1 {name=l147 lab=launch_mid}
C {devices/lab_pin.sym} 1020 -1160 0 1 {name=l148 lab=VSS}
T {clock leg next to the output for the fastest edge} 1080 -1170 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -1020 0 0 {name=MLGNB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -1020 0 0 {name=l149 lab=q}
C {devices/lab_pin.sym} 1020 -1050 0 1 {name=l150 lab=launch_mid}
C {devices/lab_pin.sym} 1020 -990 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 1020 -1020 0 1 {name=l152 lab=VSS}
T {Q leg, steady while the clock is high} 1080 -1030 0 0 0.20 0.20 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -1300 0 0 {name=MLOP W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -1300 0 0 {name=l153 lab=launch_b}
C {devices/lab_pin.sym} 1720 -1330 0 1 {name=l154 lab=VDD}
C {devices/lab_pin.sym} 1720 -1270 0 1 {name=l155 lab=LAUNCH}
C {devices/lab_pin.sym} 1720 -1300 0 1 {name=l156 lab=VDD}
T {drives the delay-line input buffer, fan-out near 1} 1780 -1310 0 0 0.20 0.20 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -1160 0 0 {name=MLON W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1680 -1160 0 0 {name=l157 lab=launch_b}
C {devices/lab_pin.sym} 1720 -1190 0 1 {name=l158 lab=LAUNCH}
C {devices/lab_pin.sym} 1720 -1130 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 1720 -1160 0 1 {name=l160 lab=VSS}
T {drives the delay-line input buffer, fan-out near 1} 1780 -1170 0 0 0.20 0.20 {}
C {devices/capa.sym} 2400 -1300 0 0 {name=CW1 m=1 value=2f}
C {devices/lab_pin.sym} 2400 -1330 0 1 {name=l161 lab=clock}
C {devices/lab_pin.sym} 2400 -1270 0 1 {name=l162 lab=VSS}
T {estimated wire load} 2430 -1310 0 0 0.20 0.20 {}
C {devices/capa.sym} 3100 -1300 0 0 {name=CW2 m=1 value=1f}
C {devices/lab_pin.sym} 3100 -1330 0 1 {name=l163 lab=clock_b}
C {devices/lab_pin.sym} 3100 -1270 0 1 {name=l164 lab=VSS}
T {estimated wire load} 3130 -1310 0 0 0.20 0.20 {}
C {devices/capa.sym} 3800 -1300 0 0 {name=CW3 m=1 value=1f}
C {devices/lab_pin.sym} 3800 -1330 0 1 {name=l165 lab=q}
C {devices/lab_pin.sym} 3800 -1270 0 1 {name=l166 lab=VSS}
T {estimated wire load} 3830 -1310 0 0 0.20 0.20 {}
C {devices/capa.sym} 300 -1800 0 0 {name=CW4 m=1 value=3f}
C {devices/lab_pin.sym} 300 -1830 0 1 {name=l167 lab=LAUNCH}
C {devices/lab_pin.sym} 300 -1770 0 1 {name=l168 lab=VSS}
T {estimated wire load} 330 -1810 0 0 0.20 0.20 {}
