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
T {The loops bench breaks the output loop at net ctrl, on the gate of MNC.} 0 -200 0 0 0.2 0.2 {}
T {INVERTER AND COUPLING} 0 -120 0 0 0.2 0.2 {}
T {84 fingers of 5 um, as in MNB and MNR} 45 35 0 0 0.2 0.2 {}
T {96 fingers of MPR} 565 35 0 0 0.2 0.2 {}
T {15 pF, bottom plate on the gate side} 1085 35 0 0 0.2 0.2 {}
T {15 pF, bottom plate on the gate side} 1605 35 0 0 0.2 0.2 {}
T {3 kohm, 46 ns with CN} 2125 35 0 0 0.2 0.2 {}
T {0.76 kohm, 12 ns with CP} 2645 35 0 0 0.2 0.2 {}
T {CONSTANT-GM REFERENCE} 0 100 0 0 0.2 0.2 {}
T {two MN fingers at MN current density} 45 255 0 0 0.2 0.2 {}
T {4x MNB} 565 255 0 0 0.2 0.2 {}
T {sets gm of MNB} 1085 255 0 0 0.2 0.2 {}
T {constant-gm half of the MNR current} 2645 255 0 0 0.2 0.2 {}
T {START-UP} 0 320 0 0 0.2 0.2 {}
T {2 uA pull-up} 45 475 0 0 0.2 0.2 {}
T {releases kick once MNB conducts} 565 475 0 0 0.2 0.2 {}
T {pulls pmir down while the core is off} 1085 475 0 0 0.2 0.2 {}
T {GATE BIAS} 0 540 0 0 0.2 0.2 {}
T {20 uA from ib_gm} 45 695 0 0 0.2 0.2 {}
T {fixed half of the MNR current} 565 695 0 0 0.2 0.2 {}
T {two MN fingers} 1085 695 0 0 0.2 0.2 {}
T {one MP finger} 1605 695 0 0 0.2 0.2 {}
T {fixed tenth of the MPR current} 2125 695 0 0 0.2 0.2 {}
T {share set by the output loop} 2645 695 0 0 0.2 0.2 {}
T {OUTPUT LOOP} 0 760 0 0 0.2 0.2 {}
T {2 uA tail} 45 915 0 0 0.2 0.2 {}
T {lvt pair in its own well} 565 915 0 0 0.2 0.2 {}
T {64 um2, offset sigma 1.6 mV} 1085 915 0 0 0.2 0.2 {}
T {27 pF to nref, so ctrl rises with the bias at power-up. 18 pF left 44.7 deg at ss_cold with a 1.89 V supply, against the aux-TIA inputs loading gm_out} 2645 915 0 0 0.2 0.2 {}
T {SENSE FILTER} 0 980 0 0 0.2 0.2 {}
T {50 kohm with CS keeps the RF swing out of the loop amplifier} 45 1135 0 0 0.2 0.2 {}
T {0.45 pF} 565 1135 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN W=420 L=0.15 nf=84 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=gm_out}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=gn}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MP W=480 L=0.15 nf=96 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 30 0 0 {name=l5 lab=gm_out}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=gp}
C {lab_pin.sym} 540 -30 0 0 {name=l7 lab=vdd}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CN model=cap_mim_m3_1 W=25 L=25 MF=12 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 0 {name=l9 lab=rf}
C {lab_pin.sym} 1040 30 0 0 {name=l10 lab=gn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1560 0 0 0 {name=CP model=cap_mim_m3_1 W=25 L=25 MF=12 spiceprefix=X}
C {lab_pin.sym} 1560 -30 0 0 {name=l11 lab=rf}
C {lab_pin.sym} 1560 30 0 0 {name=l12 lab=gp}
C {sky130_fd_pr/res_high_po.sym} 2080 0 0 0 {name=RN W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2080 -30 0 0 {name=l13 lab=nref}
C {lab_pin.sym} 2080 30 0 0 {name=l14 lab=gn}
C {lab_pin.sym} 2060 0 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2600 0 0 0 {name=RP W=0.69 L=0.51 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2600 -30 0 0 {name=l16 lab=pref}
C {lab_pin.sym} 2600 30 0 0 {name=l17 lab=gp}
C {lab_pin.sym} 2580 0 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=MNB W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 0 {name=l19 lab=nbeta}
C {lab_pin.sym} -20 220 0 0 {name=l20 lab=nbeta}
C {lab_pin.sym} 20 250 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 20 220 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 220 0 0 {name=MNK W=40 L=0.15 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 190 0 0 {name=l23 lab=pmir}
C {lab_pin.sym} 500 220 0 0 {name=l24 lab=nbeta}
C {lab_pin.sym} 540 250 0 0 {name=l25 lab=degen}
C {lab_pin.sym} 540 220 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 220 0 0 {name=RK W=2.85 L=6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 190 0 0 {name=l27 lab=degen}
C {lab_pin.sym} 1040 250 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1020 220 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 220 0 0 {name=MPA W=120 L=1 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 250 0 0 {name=l30 lab=pmir}
C {lab_pin.sym} 1540 220 0 0 {name=l31 lab=pmir}
C {lab_pin.sym} 1580 190 0 0 {name=l32 lab=vdd}
C {lab_pin.sym} 1580 220 0 0 {name=l33 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 220 0 0 {name=MPB W=120 L=1 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 250 0 0 {name=l34 lab=nbeta}
C {lab_pin.sym} 2060 220 0 0 {name=l35 lab=pmir}
C {lab_pin.sym} 2100 190 0 0 {name=l36 lab=vdd}
C {lab_pin.sym} 2100 220 0 0 {name=l37 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 220 0 0 {name=MPC W=60 L=1 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 250 0 0 {name=l38 lab=nref}
C {lab_pin.sym} 2580 220 0 0 {name=l39 lab=pmir}
C {lab_pin.sym} 2620 190 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 2620 220 0 0 {name=l41 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MSP W=0.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 0 {name=l42 lab=kick}
C {lab_pin.sym} -20 440 0 0 {name=l43 lab=bias}
C {lab_pin.sym} 20 410 0 0 {name=l44 lab=vdd}
C {lab_pin.sym} 20 440 0 0 {name=l45 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 440 0 0 {name=MSD W=2 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 410 0 0 {name=l46 lab=kick}
C {lab_pin.sym} 500 440 0 0 {name=l47 lab=nbeta}
C {lab_pin.sym} 540 470 0 0 {name=l48 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 440 0 0 {name=MST W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 410 0 0 {name=l50 lab=pmir}
C {lab_pin.sym} 1020 440 0 0 {name=l51 lab=kick}
C {lab_pin.sym} 1060 470 0 0 {name=l52 lab=vss}
C {lab_pin.sym} 1060 440 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPS W=5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 0 {name=l54 lab=bias}
C {lab_pin.sym} -20 660 0 0 {name=l55 lab=bias}
C {lab_pin.sym} 20 630 0 0 {name=l56 lab=vdd}
C {lab_pin.sym} 20 660 0 0 {name=l57 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MPF W=12 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 690 0 0 {name=l58 lab=nref}
C {lab_pin.sym} 500 660 0 0 {name=l59 lab=bias}
C {lab_pin.sym} 540 630 0 0 {name=l60 lab=vdd}
C {lab_pin.sym} 540 660 0 0 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 660 0 0 {name=MNR W=10 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 630 0 0 {name=l62 lab=nref}
C {lab_pin.sym} 1020 660 0 0 {name=l63 lab=nref}
C {lab_pin.sym} 1060 690 0 0 {name=l64 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l65 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=MPR W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 690 0 0 {name=l66 lab=pref}
C {lab_pin.sym} 1540 660 0 0 {name=l67 lab=pref}
C {lab_pin.sym} 1580 630 0 0 {name=l68 lab=vdd}
C {lab_pin.sym} 1580 660 0 0 {name=l69 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2080 660 0 0 {name=MNF W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 630 0 0 {name=l70 lab=pref}
C {lab_pin.sym} 2060 660 0 0 {name=l71 lab=nref}
C {lab_pin.sym} 2100 690 0 0 {name=l72 lab=vss}
C {lab_pin.sym} 2100 660 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 660 0 0 {name=MNC W=20 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 630 0 0 {name=l74 lab=pref}
C {lab_pin.sym} 2580 660 0 0 {name=l75 lab=ctrl}
C {lab_pin.sym} 2620 690 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 2620 660 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=MPT W=0.5 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 910 0 0 {name=l78 lab=tail}
C {lab_pin.sym} -20 880 0 0 {name=l79 lab=bias}
C {lab_pin.sym} 20 850 0 0 {name=l80 lab=vdd}
C {lab_pin.sym} 20 880 0 0 {name=l81 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 880 0 0 {name=MEA1 W=8 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 910 0 0 {name=l82 lab=mirror}
C {lab_pin.sym} 500 880 0 0 {name=l83 lab=vcm}
C {lab_pin.sym} 540 850 0 0 {name=l84 lab=tail}
C {lab_pin.sym} 540 880 0 0 {name=l85 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 880 0 0 {name=MEA2 W=8 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 910 0 0 {name=l86 lab=ctrl}
C {lab_pin.sym} 1020 880 0 0 {name=l87 lab=sense}
C {lab_pin.sym} 1060 850 0 0 {name=l88 lab=tail}
C {lab_pin.sym} 1060 880 0 0 {name=l89 lab=tail}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=MEA3 W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 850 0 0 {name=l90 lab=mirror}
C {lab_pin.sym} 1540 880 0 0 {name=l91 lab=mirror}
C {lab_pin.sym} 1580 910 0 0 {name=l92 lab=vss}
C {lab_pin.sym} 1580 880 0 0 {name=l93 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 880 0 0 {name=MEA4 W=8 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 850 0 0 {name=l94 lab=ctrl}
C {lab_pin.sym} 2060 880 0 0 {name=l95 lab=mirror}
C {lab_pin.sym} 2100 910 0 0 {name=l96 lab=vss}
C {lab_pin.sym} 2100 880 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 880 0 0 {name=CC model=cap_mim_m3_1 W=30 L=30 MF=15 spiceprefix=X}
C {lab_pin.sym} 2600 850 0 0 {name=l98 lab=ctrl}
C {lab_pin.sym} 2600 910 0 0 {name=l99 lab=nref}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RS W=0.35 L=50.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l100 lab=gm_out}
C {lab_pin.sym} 0 1130 0 0 {name=l101 lab=sense}
C {lab_pin.sym} -20 1100 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1100 0 0 {name=CS model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 1070 0 0 {name=l103 lab=sense}
C {lab_pin.sym} 520 1130 0 0 {name=l104 lab=vss}
