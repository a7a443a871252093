v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=PULSE0}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=PULSE1}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=PULSE2}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=ANT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=MN0 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l1 lab=PULSE0}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l2 lab=drive}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l4 lab=VSS}
T {16 um, wider raises the swing but slows the gate edge from the combiner at ss, off at rest and leaks 34 nA at fast} 460 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -60 0 0 {name=MN1 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l5 lab=PULSE1}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l6 lab=drive}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l8 lab=VSS}
T {as MN0, so the three half periods match} 1060 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -60 0 0 {name=MN2 W=16 L=0.15 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 -60 0 0 {name=l9 lab=PULSE2}
C {devices/lab_pin.sym} 1620 -90 0 1 {name=l10 lab=drive}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 1620 -60 0 1 {name=l12 lab=VSS}
T {as MN0, so the three half periods match} 1660 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_po.sym} 2200 -240 0 0 {name=RP W=4 L=12.5 model=res_generic_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 -270 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 2200 -210 0 1 {name=l20 lab=drive}
T {150 ohm pull-up, Rdrv under 200 ohm at slow, no gate to drive and nothing to leak} 2260 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 -200 0 0 {name=CC model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 -230 0 1 {name=l25 lab=ANT}
C {devices/lab_pin.sym} 2800 -170 0 1 {name=l26 lab=drive}
T {0.25 pF, corner above 2.5 GHz with Rdrv} 2880 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 -200 0 0 {name=CD model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 3300 -170 0 1 {name=l30 lab=VSS}
T {1 pF local bypass, MIM so it leaks nothing} 3380 -210 0 0 0.2 0.2 {}
