v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=outp}
C {opin.sym} -400 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {iopin.sym} -400 200 0 0 {name=p6 lab=bias}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
T {BIAS AND TAIL} 0 -520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MB W=40 L=2 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -430 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {20 uA from the bias cell; pfet mirrors count in its 10 x 2 um fingers} -40 -350 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -400 0 0 {name=MT W=3040 L=2 nf=304 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -370 0 0 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 -430 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 -400 0 0 {name=l7 sig_type=std_logic lab=bias}
C {lab_pin.sym} 340 -400 0 0 {name=l8 sig_type=std_logic lab=vdd}
T {1.52 mA, 0.76 mA a side for 1.5 nV/sqrt(Hz). L = 2 keeps the ratio at 0.3 V of Vsd} 280 -350 0 0 0.15 0.15 {}
T {INPUT PAIR AND CASCODES} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=M1 W=12000 L=1 nf=1200 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 0 {name=l9 sig_type=std_logic lab=c1}
C {lab_pin.sym} 20 -130 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
T {12000/1: gm 13 mS, flicker under 3 % at 1 MHz. Body on vdd raises Vsg to leave room for the cascode} -40 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -100 0 0 {name=M2 W=12000 L=1 nf=1200 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -70 0 0 {name=l13 sig_type=std_logic lab=c2}
C {lab_pin.sym} 340 -130 0 0 {name=l14 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 -100 0 0 {name=l15 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 -100 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {matched to M1} 280 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -100 0 0 {name=MK1 W=3000 L=1 nf=300 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -70 0 0 {name=l17 sig_type=std_logic lab=f1}
C {lab_pin.sym} 660 -130 0 0 {name=l18 sig_type=std_logic lab=c1}
C {lab_pin.sym} 620 -100 0 0 {name=l19 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 660 -100 0 0 {name=l20 sig_type=std_logic lab=c1}
T {cascode for the DC gain into the resistive load} 600 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 -100 0 0 {name=MK2 W=3000 L=1 nf=300 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 -70 0 0 {name=l21 sig_type=std_logic lab=f2}
C {lab_pin.sym} 980 -130 0 0 {name=l22 sig_type=std_logic lab=c2}
C {lab_pin.sym} 940 -100 0 0 {name=l23 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 980 -100 0 0 {name=l24 sig_type=std_logic lab=c2}
T {matched to MK1} 920 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -100 0 0 {name=MV W=80 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 -70 0 0 {name=l25 sig_type=std_logic lab=vv}
C {lab_pin.sym} 1300 -130 0 0 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1260 -100 0 0 {name=l27 sig_type=std_logic lab=vv}
C {lab_pin.sym} 1300 -100 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {pair replica at the pair's current density, so vv follows vcm} 1240 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -100 0 0 {name=RV W=0.35 L=23.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -130 0 0 {name=l29 sig_type=std_logic lab=vv}
C {lab_pin.sym} 1600 -70 0 0 {name=l30 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1580 -100 0 0 {name=l31 sig_type=std_logic lab=vss}
T {vcasc at 0.8 of vv with RV2} 1560 -50 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1920 -100 0 0 {name=RV2 W=0.35 L=95.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 -130 0 0 {name=l32 sig_type=std_logic lab=vcasc}
C {lab_pin.sym} 1920 -70 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 -100 0 0 {name=l34 sig_type=std_logic lab=vss}
T {gives the cascode the headroom it needs at ff_hot} 1880 -50 0 0 0.15 0.15 {}
T {LOADS} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M3 W=720 L=4 nf=72 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l35 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 230 0 0 {name=l36 sig_type=std_logic lab=s1}
C {lab_pin.sym} -20 200 0 0 {name=l37 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 20 200 0 0 {name=l38 sig_type=std_logic lab=vss}
T {fixed 80 % of the side current, 36x MRLA. L = 4 for output resistance} -40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 200 0 0 {name=M4 W=720 L=4 nf=72 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 170 0 0 {name=l39 sig_type=std_logic lab=f2}
C {lab_pin.sym} 340 230 0 0 {name=l40 sig_type=std_logic lab=s2}
C {lab_pin.sym} 300 200 0 0 {name=l41 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 340 200 0 0 {name=l42 sig_type=std_logic lab=vss}
T {matched to M3} 280 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 640 200 0 0 {name=M3C W=180 L=1 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 170 0 0 {name=l43 sig_type=std_logic lab=f1}
C {lab_pin.sym} 660 230 0 0 {name=l44 sig_type=std_logic lab=s1}
C {lab_pin.sym} 620 200 0 0 {name=l45 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 660 200 0 0 {name=l46 sig_type=std_logic lab=vss}
T {CMFB share of 20 %, 15x MC3A} 600 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 200 0 0 {name=M4C W=180 L=1 nf=18 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 170 0 0 {name=l47 sig_type=std_logic lab=f2}
C {lab_pin.sym} 980 230 0 0 {name=l48 sig_type=std_logic lab=s2}
C {lab_pin.sym} 940 200 0 0 {name=l49 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 980 200 0 0 {name=l50 sig_type=std_logic lab=vss}
T {matched to M3C} 920 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 200 0 0 {name=RL1 W=0.35 L=11.8 model=res_high_po spiceprefix=X mult=37}
C {lab_pin.sym} 1280 170 0 0 {name=l51 sig_type=std_logic lab=s1}
C {lab_pin.sym} 1280 230 0 0 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 200 0 0 {name=l53 sig_type=std_logic lab=vss}
T {about 340 ohm, 0.27 V, which leaves the loads their Vds at ff_hot with the resistors high} 1240 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=RL2 W=0.35 L=11.8 model=res_high_po spiceprefix=X mult=37}
C {lab_pin.sym} 1600 170 0 0 {name=l54 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1600 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 200 0 0 {name=l56 sig_type=std_logic lab=vss}
T {matched to RL1} 1560 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 200 0 0 {name=MRT W=50 L=2 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 230 0 0 {name=l57 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 1940 170 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1900 200 0 0 {name=l59 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1940 200 0 0 {name=l60 sig_type=std_logic lab=vdd}
T {25 uA into the load replica} 1880 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 2240 200 0 0 {name=RX W=0.35 L=8.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2240 170 0 0 {name=l61 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2240 230 0 0 {name=l62 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2220 200 0 0 {name=l63 sig_type=std_logic lab=vss}
T {drops 0.22 V so the replica sees the loads' Vds} 2200 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 200 0 0 {name=MRLA W=15 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 170 0 0 {name=l64 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2580 230 0 0 {name=l65 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2540 200 0 0 {name=l66 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2580 200 0 0 {name=l67 sig_type=std_logic lab=vss}
T {replica half on s1: the fixed loads mirror it at any RL} 2520 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 200 0 0 {name=MRLB W=15 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 170 0 0 {name=l68 sig_type=std_logic lab=dl}
C {lab_pin.sym} 2900 230 0 0 {name=l69 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2860 200 0 0 {name=l70 sig_type=std_logic lab=vbl}
C {lab_pin.sym} 2900 200 0 0 {name=l71 sig_type=std_logic lab=vss}
T {replica half on s2} 2840 250 0 0 0.15 0.15 {}
T {TAIL DUMP} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MD1 W=3000 L=1 nf=300 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 530 0 0 {name=l72 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 470 0 0 {name=l73 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 500 0 0 {name=l74 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 20 500 0 0 {name=l75 sig_type=std_logic lab=vdd}
T {off in operation. Takes the tail into f1 when the inputs rise above vdump} -40 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 500 0 0 {name=MD2 W=3000 L=1 nf=300 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 530 0 0 {name=l76 sig_type=std_logic lab=f2}
C {lab_pin.sym} 340 470 0 0 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 500 0 0 {name=l78 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 340 500 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {wide, so the tail keeps its headroom while it dumps} 280 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 640 500 0 0 {name=RD1 W=0.35 L=135 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 640 470 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 530 0 0 {name=l81 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 620 500 0 0 {name=l82 sig_type=std_logic lab=vss}
T {vdump at 0.55 VDD} 600 550 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 960 500 0 0 {name=RD2 W=0.35 L=110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 960 470 0 0 {name=l83 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 960 530 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 500 0 0 {name=l85 sig_type=std_logic lab=vss}
T {vdump stays 0.3 V above vcm at every corner} 920 550 0 0 0.15 0.15 {}
T {OUTPUT STAGE AND COMPENSATION} 0 680 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M5 W=240 L=0.3 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 0 {name=l86 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 830 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 800 0 0 {name=l88 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 800 0 0 {name=l89 sig_type=std_logic lab=vss}
T {W sets f1 near 0.7 V, so the loads and cascode keep their headroom at ff_hot} -40 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 800 0 0 {name=M6 W=240 L=0.3 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 770 0 0 {name=l90 sig_type=std_logic lab=outn}
C {lab_pin.sym} 340 830 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 800 0 0 {name=l92 sig_type=std_logic lab=f2}
C {lab_pin.sym} 340 800 0 0 {name=l93 sig_type=std_logic lab=vss}
T {matched to M5} 280 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 800 0 0 {name=M7 W=115 L=0.5 nf=23 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 830 0 0 {name=l94 sig_type=std_logic lab=outp}
C {lab_pin.sym} 660 770 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l96 sig_type=std_logic lab=pullup1}
C {lab_pin.sym} 660 800 0 0 {name=l97 sig_type=std_logic lab=vdd}
T {0.5 mA push-pull pull-up, gate AC-coupled to f1. At L = 0.5 the mirror gives 2.2 times the current of L = 2 per W/L at tt, ss_cold and ff_hot} 600 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 960 800 0 0 {name=M8 W=115 L=0.5 nf=23 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 980 830 0 0 {name=l98 sig_type=std_logic lab=outn}
C {lab_pin.sym} 980 770 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 800 0 0 {name=l100 sig_type=std_logic lab=pullup2}
C {lab_pin.sym} 980 800 0 0 {name=l101 sig_type=std_logic lab=vdd}
T {matched to M7} 920 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1280 800 0 0 {name=RZ1 W=2.85 L=0.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 770 0 0 {name=l102 sig_type=std_logic lab=f1}
C {lab_pin.sym} 1280 830 0 0 {name=l103 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1260 800 0 0 {name=l104 sig_type=std_logic lab=vss}
T {about 1/gm of M5, cancels the Miller zero} 1240 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1600 800 0 0 {name=RZ2 W=2.85 L=0.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 770 0 0 {name=l105 sig_type=std_logic lab=f2}
C {lab_pin.sym} 1600 830 0 0 {name=l106 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1580 800 0 0 {name=l107 sig_type=std_logic lab=vss}
T {matched to RZ1} 1560 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 800 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 1920 770 0 0 {name=l108 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1920 830 0 0 {name=l109 sig_type=std_logic lab=outp}
T {5.5 pF: gain-bandwidth near 290 MHz. The TIA loop crosses above its Rf Cf zero, so more bandwidth adds phase with the inputs floating} 1880 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 800 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=3 spiceprefix=X}
C {lab_pin.sym} 2240 770 0 0 {name=l110 sig_type=std_logic lab=z2}
C {lab_pin.sym} 2240 830 0 0 {name=l111 sig_type=std_logic lab=outn}
T {matched to CC1} 2200 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 800 0 0 {name=CU1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2560 770 0 0 {name=l149 sig_type=std_logic lab=pullup1}
C {lab_pin.sym} 2560 830 0 0 {name=l150 sig_type=std_logic lab=f1}
T {1.8 pF, six times the gate of M7. Corner near 190 kHz with RU1} 2520 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2880 800 0 0 {name=CU2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2880 770 0 0 {name=l151 sig_type=std_logic lab=pullup2}
C {lab_pin.sym} 2880 830 0 0 {name=l152 sig_type=std_logic lab=f2}
T {matched to CU1} 2840 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3200 800 0 0 {name=RU1 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 770 0 0 {name=l153 sig_type=std_logic lab=bias}
C {lab_pin.sym} 3200 830 0 0 {name=l154 sig_type=std_logic lab=pullup1}
C {lab_pin.sym} 3180 800 0 0 {name=l155 sig_type=std_logic lab=vss}
T {400 kohm, DC gate bias of M7 from the mirror} 3160 850 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3520 800 0 0 {name=RU2 W=0.35 L=400 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3520 770 0 0 {name=l156 sig_type=std_logic lab=bias}
C {lab_pin.sym} 3520 830 0 0 {name=l157 sig_type=std_logic lab=pullup2}
C {lab_pin.sym} 3500 800 0 0 {name=l158 sig_type=std_logic lab=vss}
T {matched to RU1} 3480 850 0 0 0.15 0.15 {}
T {COMMON-MODE FEEDBACK} 0 980 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=RS1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1070 0 0 {name=l112 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1130 0 0 {name=l113 sig_type=std_logic lab=vcms}
C {lab_pin.sym} -20 1100 0 0 {name=l114 sig_type=std_logic lab=vss}
T {100 kohm output common-mode sense} -40 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 320 1100 0 0 {name=RS2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 320 1070 0 0 {name=l115 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 1130 0 0 {name=l116 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 300 1100 0 0 {name=l117 sig_type=std_logic lab=vss}
T {matched to RS1} 280 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1100 0 0 {name=CS1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 640 1070 0 0 {name=l118 sig_type=std_logic lab=outp}
C {lab_pin.sym} 640 1130 0 0 {name=l119 sig_type=std_logic lab=vcms}
T {0.5 pF lead across the sense} 600 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 1100 0 0 {name=CS2 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 960 1070 0 0 {name=l120 sig_type=std_logic lab=outn}
C {lab_pin.sym} 960 1130 0 0 {name=l121 sig_type=std_logic lab=vcms}
T {matched to CS1} 920 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 1100 0 0 {name=MCT W=80 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 1130 0 0 {name=l122 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1300 1070 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=l124 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1300 1100 0 0 {name=l125 sig_type=std_logic lab=vdd}
T {40 uA for the CMFB pair, which balances it between ss_cold and ff_hot} 1240 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1100 0 0 {name=MC1 W=40 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1130 0 0 {name=l126 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1620 1070 0 0 {name=l127 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1580 1100 0 0 {name=l128 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 1620 1100 0 0 {name=l129 sig_type=std_logic lab=vdd}
T {wide, so it stays in saturation at ff_hot} 1560 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1920 1100 0 0 {name=MC2 W=40 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1940 1130 0 0 {name=l130 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 1940 1070 0 0 {name=l131 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1900 1100 0 0 {name=l132 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1940 1100 0 0 {name=l133 sig_type=std_logic lab=vdd}
T {matched to MC1} 1880 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 1100 0 0 {name=MC3A W=12 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2260 1070 0 0 {name=l134 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2260 1130 0 0 {name=l135 sig_type=std_logic lab=s1}
C {lab_pin.sym} 2220 1100 0 0 {name=l136 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2260 1100 0 0 {name=l137 sig_type=std_logic lab=vss}
T {CMFB diode half on s1, the trim loads' reference} 2200 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 1100 0 0 {name=MC3B W=12 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2580 1070 0 0 {name=l138 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2580 1130 0 0 {name=l139 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2540 1100 0 0 {name=l140 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 2580 1100 0 0 {name=l141 sig_type=std_logic lab=vss}
T {CMFB diode half on s2} 2520 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 1100 0 0 {name=MC4 W=24 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2900 1070 0 0 {name=l142 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 2900 1130 0 0 {name=l143 sig_type=std_logic lab=sc4}
C {lab_pin.sym} 2860 1100 0 0 {name=l144 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 2900 1100 0 0 {name=l145 sig_type=std_logic lab=vss}
T {with RC4 puts MC2's drain at MC1's} 2840 1150 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 3200 1100 0 0 {name=RC4 W=0.35 L=16.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1070 0 0 {name=l146 sig_type=std_logic lab=sc4}
C {lab_pin.sym} 3200 1130 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3180 1100 0 0 {name=l148 sig_type=std_logic lab=vss}
T {replaces the s1 drop on the dc2 side} 3160 1150 0 0 0.15 0.15 {}
