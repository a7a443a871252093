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
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M1P W=3.9 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l1 lab=PULSE}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l3 lab=stage1}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=VDD}
T {p/n 1.4, M1N starts each pulse and must pull stage1 down within a 75 ps pulse at ss} 260 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -60 0 0 {name=M1N W=2.75 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l5 lab=PULSE}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l6 lab=stage1}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l8 lab=VSS}
T {off at rest, lvt leaks only 0.2 nA/um at fast} 260 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 300 0 0 {name=C0W m=1 value=2.1f lvs_ignore=open}
C {devices/lab_pin.sym} 0 270 0 1 {name=l37 lab=PULSE}
C {devices/lab_pin.sym} 0 330 0 1 {name=l38 lab=VSS}
T {estimated wire load} 30 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 100 0 0 {name=C1W m=1 value=4.6f lvs_ignore=open}
C {devices/lab_pin.sym} 200 70 0 1 {name=l9 lab=stage1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l10 lab=VSS}
T {estimated wire load} 230 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M2P W=10.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l11 lab=stage1}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l12 lab=VDD}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l13 lab=gate}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l14 lab=VDD}
T {starts each pulse, L 0.15 um because at 0.16 um the pulse narrows at ss} 860 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 -60 0 0 {name=M2N W=3.4 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 780 -60 0 0 {name=l15 lab=stage1}
C {devices/lab_pin.sym} 820 -90 0 1 {name=l16 lab=gate}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 820 -60 0 1 {name=l18 lab=VSS}
T {ends each pulse, sized against M2P so the width holds from ss to ff} 860 -80 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 100 0 0 {name=C2W m=1 value=4.9f lvs_ignore=open}
C {devices/lab_pin.sym} 800 70 0 1 {name=l19 lab=gate}
C {devices/lab_pin.sym} 800 130 0 1 {name=l20 lab=VSS}
T {estimated wire load} 830 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -60 0 0 {name=M3N W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l21 lab=gate}
C {devices/lab_pin.sym} 1420 -90 0 1 {name=l22 lab=drive}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1420 -60 0 1 {name=l24 lab=VSS}
T {off at rest, pulls drive to about a third of VDD against RP, 16 um keeps the gate light} 1460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 1400 -240 0 0 {name=RP W=4 L=12.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 1400 -210 0 1 {name=l26 lab=drive}
T {150 ohm pull-up, Rdrv under 200 ohm at slow, no gate to drive and nothing to leak} 1460 -250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 100 0 0 {name=CXW m=1 value=11.5f lvs_ignore=open}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l35 lab=ANT}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l36 lab=drive}
T {estimated wire load, top plate wiring over the drive bus} 1730 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 100 0 0 {name=C3W m=1 value=9.9f lvs_ignore=open}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l27 lab=drive}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l28 lab=VSS}
T {estimated wire load} 1430 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 -200 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 -230 0 1 {name=l29 lab=ANT}
C {devices/lab_pin.sym} 2000 -170 0 1 {name=l30 lab=drive}
T {0.25 pF, corner above 2.5 GHz with Rdrv} 2080 -210 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 100 0 0 {name=CAW m=1 value=1.2f lvs_ignore=open}
C {devices/lab_pin.sym} 2000 70 0 1 {name=l31 lab=ANT}
C {devices/lab_pin.sym} 2000 130 0 1 {name=l32 lab=VSS}
T {estimated wire load} 2030 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 -200 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 -230 0 1 {name=l33 lab=VDD}
C {devices/lab_pin.sym} 2500 -170 0 1 {name=l34 lab=VSS}
T {1 pF local bypass, MIM so it leaks nothing} 2580 -210 0 0 0.2 0.2 {}
