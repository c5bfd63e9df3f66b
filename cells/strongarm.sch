v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 40 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 80 0 0 {name=p3 lab=strobe}
C {opin.sym} -600 120 0 0 {name=p4 lab=cmp}
C {iopin.sym} -600 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -600 200 0 0 {name=p6 lab=vss}
T {tail turns on two gate delays after the resets release, because their overlap turns reset mismatch into offset} -300 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M20 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 30 2 0 {name=l1 lab=strobe_b}
C {lab_pin.sym} -320 0 0 0 {name=l2 lab=strobe}
C {lab_pin.sym} -280 -30 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -280 0 2 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 150 0 0 {name=M21 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 120 2 0 {name=l5 lab=strobe_b}
C {lab_pin.sym} -320 150 0 0 {name=l6 lab=strobe}
C {lab_pin.sym} -280 180 2 0 {name=l7 lab=vss}
C {lab_pin.sym} -280 150 2 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 350 0 0 {name=M27 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 380 2 0 {name=l9 lab=strobe_d}
C {lab_pin.sym} -320 350 0 0 {name=l10 lab=strobe_b}
C {lab_pin.sym} -280 320 2 0 {name=l11 lab=vdd}
C {lab_pin.sym} -280 350 2 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 470 2 0 {name=l13 lab=strobe_d}
C {lab_pin.sym} -320 500 0 0 {name=l14 lab=strobe_b}
C {lab_pin.sym} -280 530 2 0 {name=l15 lab=vss}
C {lab_pin.sym} -280 500 2 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 700 0 0 {name=M29 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 730 2 0 {name=l17 lab=tail_gate}
C {lab_pin.sym} -320 700 0 0 {name=l18 lab=strobe_d}
C {lab_pin.sym} -280 670 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} -280 700 2 0 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 850 0 0 {name=M30 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -280 820 2 0 {name=l21 lab=tail_gate}
C {lab_pin.sym} -320 850 0 0 {name=l22 lab=strobe_d}
C {lab_pin.sym} -280 880 2 0 {name=l23 lab=vss}
C {lab_pin.sym} -280 850 2 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M0 W=8 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 2 0 {name=l25 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l26 lab=tail_gate}
C {lab_pin.sym} 20 -30 2 0 {name=l27 lab=vdd}
C {lab_pin.sym} 20 0 2 0 {name=l28 lab=vdd}
T {tail sized for the decision time at ss_cold} 50 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M1 W=32 L=1.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 2 0 {name=l29 lab=dp}
C {lab_pin.sym} -20 200 0 0 {name=l30 lab=inp}
C {lab_pin.sym} 20 170 2 0 {name=l31 lab=tail}
C {lab_pin.sym} 20 200 2 0 {name=l32 lab=vdd}
T {lvt for overdrive at 0.6 V input and ss_cold, 48 um2 for about 2.2 mV sigma} 50 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M2 W=32 L=1.5 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 230 2 0 {name=l33 lab=dn}
C {lab_pin.sym} 280 200 0 0 {name=l34 lab=inn}
C {lab_pin.sym} 320 170 2 0 {name=l35 lab=tail}
C {lab_pin.sym} 320 200 2 0 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 430 2 0 {name=l37 lab=outa}
C {lab_pin.sym} -20 400 0 0 {name=l38 lab=outb}
C {lab_pin.sym} 20 370 2 0 {name=l39 lab=dp}
C {lab_pin.sym} 20 400 2 0 {name=l40 lab=vdd}
T {latch sized up for offset} 50 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 400 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 430 2 0 {name=l41 lab=outb}
C {lab_pin.sym} 280 400 0 0 {name=l42 lab=outa}
C {lab_pin.sym} 320 370 2 0 {name=l43 lab=dn}
C {lab_pin.sym} 320 400 2 0 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 2 0 {name=l45 lab=outa}
C {lab_pin.sym} -20 600 0 0 {name=l46 lab=outb}
C {lab_pin.sym} 20 630 2 0 {name=l47 lab=vss}
C {lab_pin.sym} 20 600 2 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 570 2 0 {name=l49 lab=outb}
C {lab_pin.sym} 280 600 0 0 {name=l50 lab=outa}
C {lab_pin.sym} 320 630 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 320 600 2 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 2 0 {name=l53 lab=dp}
C {lab_pin.sym} 580 200 0 0 {name=l54 lab=strobe_b}
C {lab_pin.sym} 620 230 2 0 {name=l55 lab=vss}
C {lab_pin.sym} 620 200 2 0 {name=l56 lab=vss}
T {reset to ground while strobe is low} 650 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=M8 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 170 2 0 {name=l57 lab=dn}
C {lab_pin.sym} 780 200 0 0 {name=l58 lab=strobe_b}
C {lab_pin.sym} 820 230 2 0 {name=l59 lab=vss}
C {lab_pin.sym} 820 200 2 0 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 2 0 {name=l61 lab=outa}
C {lab_pin.sym} 580 400 0 0 {name=l62 lab=strobe_b}
C {lab_pin.sym} 620 430 2 0 {name=l63 lab=vss}
C {lab_pin.sym} 620 400 2 0 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=M10 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 370 2 0 {name=l65 lab=outb}
C {lab_pin.sym} 780 400 0 0 {name=l66 lab=strobe_b}
C {lab_pin.sym} 820 430 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 820 400 2 0 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=M11 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 30 2 0 {name=l69 lab=reset_b}
C {lab_pin.sym} 1080 0 0 0 {name=l70 lab=outa}
C {lab_pin.sym} 1120 -30 2 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1120 0 2 0 {name=l72 lab=vdd}
T {trip point near 1 V and long channels, so these switch only after the latch has resolved} 1150 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=M12 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 120 2 0 {name=l73 lab=reset_b}
C {lab_pin.sym} 1080 150 0 0 {name=l74 lab=outa}
C {lab_pin.sym} 1120 180 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 1120 150 2 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M13 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 30 2 0 {name=l77 lab=set_b}
C {lab_pin.sym} 1280 0 0 0 {name=l78 lab=outb}
C {lab_pin.sym} 1320 -30 2 0 {name=l79 lab=vdd}
C {lab_pin.sym} 1320 0 2 0 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 150 0 0 {name=M14 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 120 2 0 {name=l81 lab=set_b}
C {lab_pin.sym} 1280 150 0 0 {name=l82 lab=outb}
C {lab_pin.sym} 1320 180 2 0 {name=l83 lab=vss}
C {lab_pin.sym} 1320 150 2 0 {name=l84 lab=vss}
T {NAND latch holds cmp while both inputs rest high in reset} 1600 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 30 2 0 {name=l85 lab=q}
C {lab_pin.sym} 1580 0 0 0 {name=l86 lab=set_b}
C {lab_pin.sym} 1620 -30 2 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1620 0 2 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M16 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 30 2 0 {name=l89 lab=q}
C {lab_pin.sym} 1780 0 0 0 {name=l90 lab=q_b}
C {lab_pin.sym} 1820 -30 2 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1820 0 2 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M17 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 120 2 0 {name=l93 lab=q}
C {lab_pin.sym} 1580 150 0 0 {name=l94 lab=set_b}
C {lab_pin.sym} 1620 180 2 0 {name=l95 lab=nand_q}
C {lab_pin.sym} 1620 150 2 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 270 2 0 {name=l97 lab=nand_q}
C {lab_pin.sym} 1580 300 0 0 {name=l98 lab=q_b}
C {lab_pin.sym} 1620 330 2 0 {name=l99 lab=vss}
C {lab_pin.sym} 1620 300 2 0 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=M19 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 30 2 0 {name=l101 lab=q_b}
C {lab_pin.sym} 2080 0 0 0 {name=l102 lab=reset_b}
C {lab_pin.sym} 2120 -30 2 0 {name=l103 lab=vdd}
C {lab_pin.sym} 2120 0 2 0 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M22 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2320 30 2 0 {name=l105 lab=q_b}
C {lab_pin.sym} 2280 0 0 0 {name=l106 lab=q}
C {lab_pin.sym} 2320 -30 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} 2320 0 2 0 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 120 2 0 {name=l109 lab=q_b}
C {lab_pin.sym} 2080 150 0 0 {name=l110 lab=reset_b}
C {lab_pin.sym} 2120 180 2 0 {name=l111 lab=nand_qb}
C {lab_pin.sym} 2120 150 2 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=M24 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 270 2 0 {name=l113 lab=nand_qb}
C {lab_pin.sym} 2080 300 0 0 {name=l114 lab=q}
C {lab_pin.sym} 2120 330 2 0 {name=l115 lab=vss}
C {lab_pin.sym} 2120 300 2 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=M25 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 30 2 0 {name=l117 lab=cmp}
C {lab_pin.sym} 2580 0 0 0 {name=l118 lab=q_b}
C {lab_pin.sym} 2620 -30 2 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2620 0 2 0 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 150 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 120 2 0 {name=l121 lab=cmp}
C {lab_pin.sym} 2580 150 0 0 {name=l122 lab=q_b}
C {lab_pin.sym} 2620 180 2 0 {name=l123 lab=vss}
C {lab_pin.sym} 2620 150 2 0 {name=l124 lab=vss}
