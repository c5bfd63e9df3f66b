v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=track}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vcm}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 2 0 {name=l1 lab=outp}
C {lab_pin.sym} 0 30 2 0 {name=l2 lab=inp}
T {about 1 pF, kT/C 91 uV differential, summer load stays light} 30 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 200 0 0 {name=C2 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 170 2 0 {name=l3 lab=outn}
C {lab_pin.sym} 0 230 2 0 {name=l4 lab=inn}
T {matched to C1} 30 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -30 2 0 {name=l5 lab=outp}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=track}
C {lab_pin.sym} 320 30 2 0 {name=l7 lab=vcm}
C {lab_pin.sym} 320 0 2 0 {name=l8 lab=vss}
T {source at vcm, so injected charge does not depend on the signal} 350 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 2 0 {name=l9 lab=outn}
C {lab_pin.sym} 280 200 0 0 {name=l10 lab=track}
C {lab_pin.sym} 320 230 2 0 {name=l11 lab=vcm}
C {lab_pin.sym} 320 200 2 0 {name=l12 lab=vss}
T {matched to M1} 350 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 2 0 {name=l13 lab=outp}
C {lab_pin.sym} 280 400 0 0 {name=l14 lab=track}
C {lab_pin.sym} 320 430 2 0 {name=l15 lab=outn}
C {lab_pin.sym} 320 400 2 0 {name=l16 lab=vss}
T {equaliser, zeroes outp - outn independent of vcm noise} 350 360 0 0 0.2 0.2 {}
T {outp to vcm 2 kohm at ss_cold, so tracking settles in tens of ns} 300 520 0 0 0.2 0.2 {}
