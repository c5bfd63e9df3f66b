v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=com}
C {iopin.sym} -300 40 0 0 {name=p2 lab=bb0}
C {iopin.sym} -300 80 0 0 {name=p3 lab=bb90}
C {iopin.sym} -300 120 0 0 {name=p4 lab=bb180}
C {iopin.sym} -300 160 0 0 {name=p5 lab=bb270}
C {ipin.sym} -300 200 0 0 {name=p6 lab=lo0}
C {ipin.sym} -300 240 0 0 {name=p7 lab=lo90}
C {ipin.sym} -300 280 0 0 {name=p8 lab=lo180}
C {ipin.sym} -300 320 0 0 {name=p9 lab=lo270}
C {iopin.sym} -300 360 0 0 {name=p10 lab=vss}
T {com sits on the drain side, which has one strip fewer, to keep the common node light} 0 -200 0 0 0.2 0.2 {}
T {SWITCHES} 0 -120 0 0 0.2 0.2 {}
T {about 20 ohm at tt and 33 ohm at ss_cold with the channel at VCM} 45 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=84 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=com}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=lo0}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=bb0}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=M2 W=84 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=com}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=lo90}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=bb90}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 0 0 0 {name=M3 W=84 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 -30 0 0 {name=l9 lab=com}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=lo180}
C {lab_pin.sym} 1060 30 0 0 {name=l11 lab=bb180}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=M4 W=84 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=com}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=lo270}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=bb270}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
