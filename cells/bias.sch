v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -300 40 0 0 {name=p2 lab=vcm}
C {opin.sym} -300 80 0 0 {name=p3 lab=ib_gm}
C {opin.sym} -300 120 0 0 {name=p4 lab=ib_inj}
C {opin.sym} -300 160 0 0 {name=p5 lab=ib_mi}
C {opin.sym} -300 200 0 0 {name=p6 lab=ib_mq}
C {opin.sym} -300 240 0 0 {name=p7 lab=ib_ai}
C {opin.sym} -300 280 0 0 {name=p8 lab=ib_aq}
C {opin.sym} -300 320 0 0 {name=p9 lab=ib_si}
C {opin.sym} -300 360 0 0 {name=p10 lab=ib_sq}
C {iopin.sym} -300 400 0 0 {name=p11 lab=vdd}
C {iopin.sym} -300 440 0 0 {name=p12 lab=vss}
T {L=2 mirror, Vdsat about 0.2 V so the sinks hold from 0.4 V} 45 35 0 0 0.2 0.2 {}
T {VCM = VDD/3 from three like 30 kohm units, so the resistor corner does not move it} 45 475 0 0 0.2 0.2 {}
T {7.3 pF decoupling, pole near 1.1 MHz with the divider's 20 kohm} 505 475 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M0 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=M1 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 -30 0 0 {name=l5 lab=ib_gm}
C {lab_pin.sym} 440 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 480 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 0 0 0 {name=M2 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 -30 0 0 {name=l9 lab=ib_inj}
C {lab_pin.sym} 900 0 0 0 {name=l10 lab=ibias}
C {lab_pin.sym} 940 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 940 0 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1380 0 0 0 {name=M3 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1400 -30 0 0 {name=l13 lab=ib_mi}
C {lab_pin.sym} 1360 0 0 0 {name=l14 lab=ibias}
C {lab_pin.sym} 1400 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1400 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 0 0 0 {name=M4 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1860 -30 0 0 {name=l17 lab=ib_mq}
C {lab_pin.sym} 1820 0 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 1860 30 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 1860 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=M5 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 -30 0 0 {name=l21 lab=ib_ai}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=ibias}
C {lab_pin.sym} 2320 30 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 2320 0 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M6 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=ib_aq}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=ibias}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 220 0 0 {name=M7 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 480 190 0 0 {name=l29 lab=ib_si}
C {lab_pin.sym} 440 220 0 0 {name=l30 lab=ibias}
C {lab_pin.sym} 480 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 480 220 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 920 220 0 0 {name=M8 W=6 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 940 190 0 0 {name=l33 lab=ib_sq}
C {lab_pin.sym} 900 220 0 0 {name=l34 lab=ibias}
C {lab_pin.sym} 940 250 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 940 220 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R1 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 410 0 0 {name=l49 lab=vcm}
C {lab_pin.sym} 0 470 0 0 {name=l50 lab=vss}
C {lab_pin.sym} -20 440 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 440 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=4 spiceprefix=X}
C {lab_pin.sym} 460 410 0 0 {name=l52 lab=vcm}
C {lab_pin.sym} 460 470 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 440 0 0 {name=R2 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 410 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 900 470 0 0 {name=l55 lab=vtap}
C {lab_pin.sym} 880 440 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1360 440 0 0 {name=R3 W=0.69 L=66.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1360 410 0 0 {name=l57 lab=vtap}
C {lab_pin.sym} 1360 470 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 1340 440 0 0 {name=l59 lab=vss}
T {upper two thirds of the divider} 865 475 0 0 0.2 0.2 {}
