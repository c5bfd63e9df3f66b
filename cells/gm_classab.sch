v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=rf}
C {iopin.sym} -300 40 0 0 {name=p2 lab=gm_out}
C {ipin.sym} -300 80 0 0 {name=p3 lab=vcm}
C {iopin.sym} -300 120 0 0 {name=p4 lab=bias}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vss}
T {INVERTER AND COUPLING} 0 -120 0 0 0.2 0.2 {}
T {20 fingers of the MNR unit} 45 35 0 0 0.2 0.2 {}
T {20 fingers of the MPR unit} 565 35 0 0 0.2 0.2 {}
T {2.5 pF, 20x the MN gate, bottom plate on the gate side} 1085 35 0 0 0.2 0.2 {}
T {3.8 pF, 14x the MP gate, bottom plate on the gate side} 1605 35 0 0 0.2 0.2 {}
T {100 kohm, corner below 1 MHz with CN} 2125 35 0 0 0.2 0.2 {}
T {20 kohm, kept low so its pole with CP sits above the loop crossover} 2645 35 0 0 0.2 0.2 {}
T {GATE BIAS} 0 130 0 0 0.2 0.2 {}
T {20 uA from ib_gm} 45 255 0 0 0.2 0.2 {}
T {8.4x, 168 uA into MNR sets 2.7 mA in MN} 565 255 0 0 0.2 0.2 {}
T {replica finger of MN} 1085 255 0 0 0.2 0.2 {}
T {replica finger of MP} 1605 255 0 0 0.2 0.2 {}
T {fixed share of the MPR current, tracks MNR} 2125 255 0 0 0.2 0.2 {}
T {trimmed share, set by the output loop} 2645 255 0 0 0.2 0.2 {}
T {OUTPUT LOOP} 0 350 0 0 0.2 0.2 {}
T {2 uA tail, low gm keeps the loop slow} 45 475 0 0 0.2 0.2 {}
T {lvt pair in its own well, tail Vsd 0.2 V at ss_cold} 565 475 0 0 0.2 0.2 {}
T {long devices keep the offset near 5 mV} 1605 475 0 0 0.2 0.2 {}
T {9.3 pF, dominant pole of the output loop} 2645 475 0 0 0.2 0.2 {}
T {50 kohm with CS keeps the RF swing out of the loop amplifier} 45 695 0 0 0.2 0.2 {}
T {0.45 pF} 565 695 0 0 0.2 0.2 {}
T {Break the output loop for a probe at the MEA2 gate, net sense.} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN W=160 L=0.15 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=gm_out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP W=280 L=0.15 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=gm_out}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CN model=cap_mim_m3_1 W=25 L=25 MF=2 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=rf}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CP model=cap_mim_m3_1 W=25 L=25 MF=3 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l11 lab=rf}
C {lab_pin.sym} 1560 30 0 0 {name=l12 lab=gp}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=RN W=0.35 L=102 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l13 lab=nref}
C {lab_pin.sym} 2080 30 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 2060 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RP W=0.35 L=19.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l16 lab=pref}
C {lab_pin.sym} 2600 30 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 2580 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MPB W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 250 0 0 {name=l19 lab=bias}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=bias}
C {lab_pin.sym} 20 190 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l22 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 220 0 0 {name=MPN W=42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 250 0 0 {name=l23 lab=nref}
C {lab_pin.sym} 500 220 0 0 {name=l24 lab=bias}
C {lab_pin.sym} 540 190 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 540 220 0 0 {name=l26 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 220 0 0 {name=MNR W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 190 0 0 {name=l27 lab=nref}
C {lab_pin.sym} 1020 220 0 0 {name=l28 lab=nref}
C {lab_pin.sym} 1060 250 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 1060 220 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=MPR W=14 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 250 0 0 {name=l31 lab=pref}
C {lab_pin.sym} 1540 220 0 0 {name=l32 lab=pref}
C {lab_pin.sym} 1580 190 0 0 {name=l33 lab=vdd}
C {lab_pin.sym} 1580 220 0 0 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2080 220 0 0 {name=MNF W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 190 0 0 {name=l35 lab=pref}
C {lab_pin.sym} 2060 220 0 0 {name=l36 lab=nref}
C {lab_pin.sym} 2100 250 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 2100 220 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 220 0 0 {name=MNC W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 190 0 0 {name=l39 lab=pref}
C {lab_pin.sym} 2580 220 0 0 {name=l40 lab=ctrl}
C {lab_pin.sym} 2620 250 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 2620 220 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MPT W=0.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l43 lab=tail}
C {lab_pin.sym} -20 440 0 0 {name=l44 lab=bias}
C {lab_pin.sym} 20 410 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 440 0 0 {name=MEA1 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 470 0 0 {name=l47 lab=mirror}
C {lab_pin.sym} 500 440 0 0 {name=l48 lab=vcm}
C {lab_pin.sym} 540 410 0 0 {name=l49 lab=tail}
C {lab_pin.sym} 540 440 0 0 {name=l50 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 440 0 0 {name=MEA2 W=2 L=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 470 0 0 {name=l51 lab=ctrl}
C {lab_pin.sym} 1020 440 0 0 {name=l52 lab=sense}
C {lab_pin.sym} 1060 410 0 0 {name=l53 lab=tail}
C {lab_pin.sym} 1060 440 0 0 {name=l54 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MEA3 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 410 0 0 {name=l55 lab=mirror}
C {lab_pin.sym} 1540 440 0 0 {name=l56 lab=mirror}
C {lab_pin.sym} 1580 470 0 0 {name=l57 lab=vss}
C {lab_pin.sym} 1580 440 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 440 0 0 {name=MEA4 W=2 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 410 0 0 {name=l59 lab=ctrl}
C {lab_pin.sym} 2060 440 0 0 {name=l60 lab=mirror}
C {lab_pin.sym} 2100 470 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2100 440 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 440 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=5 spiceprefix=X}
C {lab_pin.sym} 2600 410 0 0 {name=l63 lab=ctrl}
C {lab_pin.sym} 2600 470 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=RS W=0.35 L=50.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 630 0 0 {name=l65 lab=gm_out}
C {lab_pin.sym} 0 690 0 0 {name=l66 lab=sense}
C {lab_pin.sym} -20 660 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 660 0 0 {name=CS model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 630 0 0 {name=l68 lab=sense}
C {lab_pin.sym} 520 690 0 0 {name=l69 lab=vss}
