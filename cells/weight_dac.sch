v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 0 0 0 {name=p1 lab=ap}
C {ipin.sym} -600 40 0 0 {name=p2 lab=an}
C {ipin.sym} -600 80 0 0 {name=p3 lab=cp}
C {ipin.sym} -600 120 0 0 {name=p4 lab=cn}
C {iopin.sym} -600 160 0 0 {name=p5 lab=sp}
C {iopin.sym} -600 200 0 0 {name=p6 lab=sn}
C {ipin.sym} -600 240 0 0 {name=p7 lab=code5}
C {ipin.sym} -600 280 0 0 {name=p8 lab=code4}
C {ipin.sym} -600 320 0 0 {name=p9 lab=code3}
C {ipin.sym} -600 360 0 0 {name=p10 lab=code2}
C {ipin.sym} -600 400 0 0 {name=p11 lab=code1}
C {ipin.sym} -600 440 0 0 {name=p12 lab=code0}
C {ipin.sym} -600 480 0 0 {name=p13 lab=phase1}
C {ipin.sym} -600 520 0 0 {name=p14 lab=phase0}
C {ipin.sym} -600 560 0 0 {name=p15 lab=aux_en}
C {ipin.sym} -600 600 0 0 {name=p16 lab=vcm}
C {iopin.sym} -600 640 0 0 {name=p17 lab=vdd}
C {iopin.sym} -600 680 0 0 {name=p18 lab=vss}
T {vcm is not used inside} -600 760 0 0 0.2 0.2 {}
T {w(code) = (base + code) / D, with base the units of RBASEP and RBASEN and D the units of Rsm in the summer, 52 kohm a unit} -400 -300 0 0 0.2 0.2 {}
T {Every switch is 2 um a finger and one finger a unit, so its on-resistance scales with its branch.} -400 -270 0 0 0.2 0.2 {}
T {aux_en low opens the common switches and ties the far ends together, a differential virtual ground,} -400 -240 0 0 0.2 0.2 {}
T {so the summer keeps the feedback factor it has at the same code.} -400 -215 0 0 0.2 0.2 {}
T {AUX_EN GATING} 0 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPENB W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNENB W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 90 0 0 {name=l5 sig_type=std_logic lab=en_b}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 20 150 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 120 0 0 {name=l8 sig_type=std_logic lab=vss}
T {about 13 ohm at ss_cold, 2.4 % of the array at code 63} 200 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MEAP W=160 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 -30 0 0 {name=l9 sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 220 30 0 0 {name=l11 sig_type=std_logic lab=apc}
C {lab_pin.sym} 220 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 120 0 0 {name=MEAN W=160 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 90 0 0 {name=l13 sig_type=std_logic lab=an}
C {lab_pin.sym} 180 120 0 0 {name=l14 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 220 150 0 0 {name=l15 sig_type=std_logic lab=anc}
C {lab_pin.sym} 220 120 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MTA W=20 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 210 0 0 {name=l17 sig_type=std_logic lab=apc}
C {lab_pin.sym} 180 240 0 0 {name=l18 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 220 270 0 0 {name=l19 sig_type=std_logic lab=anc}
C {lab_pin.sym} 220 240 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MECP W=40 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=cp}
C {lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=cpc}
C {lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 120 0 0 {name=MECN W=40 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 90 0 0 {name=l25 sig_type=std_logic lab=cn}
C {lab_pin.sym} 380 120 0 0 {name=l26 sig_type=std_logic lab=aux_en}
C {lab_pin.sym} 420 150 0 0 {name=l27 sig_type=std_logic lab=cnc}
C {lab_pin.sym} 420 120 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 240 0 0 {name=MTC W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 210 0 0 {name=l29 sig_type=std_logic lab=cpc}
C {lab_pin.sym} 380 240 0 0 {name=l30 sig_type=std_logic lab=en_b}
C {lab_pin.sym} 420 270 0 0 {name=l31 sig_type=std_logic lab=cnc}
C {lab_pin.sym} 420 240 0 0 {name=l32 sig_type=std_logic lab=vss}
T {WEIGHT ARRAY} 0 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 500 0 0 {name=RBASEP W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 0 470 0 0 {name=l33 sig_type=std_logic lab=apc}
C {lab_pin.sym} 0 530 0 0 {name=l34 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 500 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 620 0 0 {name=RBASEN W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 0 590 0 0 {name=l36 sig_type=std_logic lab=anc}
C {lab_pin.sym} 0 650 0 0 {name=l37 sig_type=std_logic lab=sn}
C {lab_pin.sym} -20 620 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MSB0P W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 470 0 0 {name=l39 sig_type=std_logic lab=apc}
C {lab_pin.sym} 180 500 0 0 {name=l40 sig_type=std_logic lab=code0}
C {lab_pin.sym} 220 530 0 0 {name=l41 sig_type=std_logic lab=eb0p}
C {lab_pin.sym} 220 500 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 500 0 0 {name=RB0P W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 470 0 0 {name=l43 sig_type=std_logic lab=eb0p}
C {lab_pin.sym} 300 530 0 0 {name=l44 sig_type=std_logic lab=sp}
C {lab_pin.sym} 280 500 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 620 0 0 {name=MSB0N W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 590 0 0 {name=l46 sig_type=std_logic lab=anc}
C {lab_pin.sym} 180 620 0 0 {name=l47 sig_type=std_logic lab=code0}
C {lab_pin.sym} 220 650 0 0 {name=l48 sig_type=std_logic lab=eb0n}
C {lab_pin.sym} 220 620 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 620 0 0 {name=RB0N W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 590 0 0 {name=l50 sig_type=std_logic lab=eb0n}
C {lab_pin.sym} 300 650 0 0 {name=l51 sig_type=std_logic lab=sn}
C {lab_pin.sym} 280 620 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 500 0 0 {name=MSB1P W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 470 0 0 {name=l53 sig_type=std_logic lab=apc}
C {lab_pin.sym} 380 500 0 0 {name=l54 sig_type=std_logic lab=code1}
C {lab_pin.sym} 420 530 0 0 {name=l55 sig_type=std_logic lab=eb1p}
C {lab_pin.sym} 420 500 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 500 0 0 {name=RB1P W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 500 470 0 0 {name=l57 sig_type=std_logic lab=eb1p}
C {lab_pin.sym} 500 530 0 0 {name=l58 sig_type=std_logic lab=sp}
C {lab_pin.sym} 480 500 0 0 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 620 0 0 {name=MSB1N W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 590 0 0 {name=l60 sig_type=std_logic lab=anc}
C {lab_pin.sym} 380 620 0 0 {name=l61 sig_type=std_logic lab=code1}
C {lab_pin.sym} 420 650 0 0 {name=l62 sig_type=std_logic lab=eb1n}
C {lab_pin.sym} 420 620 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 620 0 0 {name=RB1N W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=2}
C {lab_pin.sym} 500 590 0 0 {name=l64 sig_type=std_logic lab=eb1n}
C {lab_pin.sym} 500 650 0 0 {name=l65 sig_type=std_logic lab=sn}
C {lab_pin.sym} 480 620 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=MSB2P W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 470 0 0 {name=l67 sig_type=std_logic lab=apc}
C {lab_pin.sym} 580 500 0 0 {name=l68 sig_type=std_logic lab=code2}
C {lab_pin.sym} 620 530 0 0 {name=l69 sig_type=std_logic lab=eb2p}
C {lab_pin.sym} 620 500 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 500 0 0 {name=RB2P W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 700 470 0 0 {name=l71 sig_type=std_logic lab=eb2p}
C {lab_pin.sym} 700 530 0 0 {name=l72 sig_type=std_logic lab=sp}
C {lab_pin.sym} 680 500 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 620 0 0 {name=MSB2N W=8 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 590 0 0 {name=l74 sig_type=std_logic lab=anc}
C {lab_pin.sym} 580 620 0 0 {name=l75 sig_type=std_logic lab=code2}
C {lab_pin.sym} 620 650 0 0 {name=l76 sig_type=std_logic lab=eb2n}
C {lab_pin.sym} 620 620 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 620 0 0 {name=RB2N W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=4}
C {lab_pin.sym} 700 590 0 0 {name=l78 sig_type=std_logic lab=eb2n}
C {lab_pin.sym} 700 650 0 0 {name=l79 sig_type=std_logic lab=sn}
C {lab_pin.sym} 680 620 0 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=MSB3P W=16 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 470 0 0 {name=l81 sig_type=std_logic lab=apc}
C {lab_pin.sym} 780 500 0 0 {name=l82 sig_type=std_logic lab=code3}
C {lab_pin.sym} 820 530 0 0 {name=l83 sig_type=std_logic lab=eb3p}
C {lab_pin.sym} 820 500 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 500 0 0 {name=RB3P W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 900 470 0 0 {name=l85 sig_type=std_logic lab=eb3p}
C {lab_pin.sym} 900 530 0 0 {name=l86 sig_type=std_logic lab=sp}
C {lab_pin.sym} 880 500 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 620 0 0 {name=MSB3N W=16 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 590 0 0 {name=l88 sig_type=std_logic lab=anc}
C {lab_pin.sym} 780 620 0 0 {name=l89 sig_type=std_logic lab=code3}
C {lab_pin.sym} 820 650 0 0 {name=l90 sig_type=std_logic lab=eb3n}
C {lab_pin.sym} 820 620 0 0 {name=l91 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 620 0 0 {name=RB3N W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=8}
C {lab_pin.sym} 900 590 0 0 {name=l92 sig_type=std_logic lab=eb3n}
C {lab_pin.sym} 900 650 0 0 {name=l93 sig_type=std_logic lab=sn}
C {lab_pin.sym} 880 620 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=MSB4P W=32 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 470 0 0 {name=l95 sig_type=std_logic lab=apc}
C {lab_pin.sym} 980 500 0 0 {name=l96 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1020 530 0 0 {name=l97 sig_type=std_logic lab=eb4p}
C {lab_pin.sym} 1020 500 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 500 0 0 {name=RB4P W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 1100 470 0 0 {name=l99 sig_type=std_logic lab=eb4p}
C {lab_pin.sym} 1100 530 0 0 {name=l100 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1080 500 0 0 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 620 0 0 {name=MSB4N W=32 L=0.15 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 590 0 0 {name=l102 sig_type=std_logic lab=anc}
C {lab_pin.sym} 980 620 0 0 {name=l103 sig_type=std_logic lab=code4}
C {lab_pin.sym} 1020 650 0 0 {name=l104 sig_type=std_logic lab=eb4n}
C {lab_pin.sym} 1020 620 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 620 0 0 {name=RB4N W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=16}
C {lab_pin.sym} 1100 590 0 0 {name=l106 sig_type=std_logic lab=eb4n}
C {lab_pin.sym} 1100 650 0 0 {name=l107 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1080 620 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MSB5P W=64 L=0.15 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 0 {name=l109 sig_type=std_logic lab=apc}
C {lab_pin.sym} 1180 500 0 0 {name=l110 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1220 530 0 0 {name=l111 sig_type=std_logic lab=eb5p}
C {lab_pin.sym} 1220 500 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 500 0 0 {name=RB5P W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 1300 470 0 0 {name=l113 sig_type=std_logic lab=eb5p}
C {lab_pin.sym} 1300 530 0 0 {name=l114 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1280 500 0 0 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 620 0 0 {name=MSB5N W=64 L=0.15 nf=32 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 590 0 0 {name=l116 sig_type=std_logic lab=anc}
C {lab_pin.sym} 1180 620 0 0 {name=l117 sig_type=std_logic lab=code5}
C {lab_pin.sym} 1220 650 0 0 {name=l118 sig_type=std_logic lab=eb5n}
C {lab_pin.sym} 1220 620 0 0 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 620 0 0 {name=RB5N W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=32}
C {lab_pin.sym} 1300 590 0 0 {name=l120 sig_type=std_logic lab=eb5n}
C {lab_pin.sym} 1300 650 0 0 {name=l121 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1280 620 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 500 0 0 {name=MSQ0P W=12 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 470 0 0 {name=l123 sig_type=std_logic lab=cpc}
C {lab_pin.sym} 1380 500 0 0 {name=l124 sig_type=std_logic lab=phase0}
C {lab_pin.sym} 1420 530 0 0 {name=l125 sig_type=std_logic lab=eq0p}
C {lab_pin.sym} 1420 500 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 500 0 0 {name=RQ0P W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 1500 470 0 0 {name=l127 sig_type=std_logic lab=eq0p}
C {lab_pin.sym} 1500 530 0 0 {name=l128 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1480 500 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 620 0 0 {name=MSQ0N W=12 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1420 590 0 0 {name=l130 sig_type=std_logic lab=cnc}
C {lab_pin.sym} 1380 620 0 0 {name=l131 sig_type=std_logic lab=phase0}
C {lab_pin.sym} 1420 650 0 0 {name=l132 sig_type=std_logic lab=eq0n}
C {lab_pin.sym} 1420 620 0 0 {name=l133 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 620 0 0 {name=RQ0N W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=6}
C {lab_pin.sym} 1500 590 0 0 {name=l134 sig_type=std_logic lab=eq0n}
C {lab_pin.sym} 1500 650 0 0 {name=l135 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1480 620 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=MSQ1P W=24 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 470 0 0 {name=l137 sig_type=std_logic lab=cpc}
C {lab_pin.sym} 1580 500 0 0 {name=l138 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 1620 530 0 0 {name=l139 sig_type=std_logic lab=eq1p}
C {lab_pin.sym} 1620 500 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 500 0 0 {name=RQ1P W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 1700 470 0 0 {name=l141 sig_type=std_logic lab=eq1p}
C {lab_pin.sym} 1700 530 0 0 {name=l142 sig_type=std_logic lab=sp}
C {lab_pin.sym} 1680 500 0 0 {name=l143 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 620 0 0 {name=MSQ1N W=24 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 590 0 0 {name=l144 sig_type=std_logic lab=cnc}
C {lab_pin.sym} 1580 620 0 0 {name=l145 sig_type=std_logic lab=phase1}
C {lab_pin.sym} 1620 650 0 0 {name=l146 sig_type=std_logic lab=eq1n}
C {lab_pin.sym} 1620 620 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 620 0 0 {name=RQ1N W=0.35 L=51.3 model=res_high_po spiceprefix=X mult=12}
C {lab_pin.sym} 1700 590 0 0 {name=l148 sig_type=std_logic lab=eq1n}
C {lab_pin.sym} 1700 650 0 0 {name=l149 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1680 620 0 0 {name=l150 sig_type=std_logic lab=vss}
T {phase branches: 6 and 12 units turn the auxiliary vector by about 5.4 and 10.6 degrees at code 32} 1400 720 0 0 0.2 0.2 {}
