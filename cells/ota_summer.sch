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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MB W=20 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=bias}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -430 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {20 uA from the bias cell; mirror unit is a 5 x 1 um lvt finger per 5 uA} -60 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 -400 0 0 {name=MPB2 W=20 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -370 0 0 {name=l5 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 140 -400 0 0 {name=l6 sig_type=std_logic lab=bias}
C {lab_pin.sym} 180 -430 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 -400 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 160 -250 0 0 {name=MNB2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 -280 0 0 {name=l9 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 140 -250 0 0 {name=l10 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 180 -220 0 0 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 -250 0 0 {name=l12 sig_type=std_logic lab=vss}
T {long nfet diode lifts vbnc so the fold sinks keep 0.3 V} 200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 -400 0 0 {name=MPB3 W=4 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -370 0 0 {name=l13 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 300 -400 0 0 {name=l14 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 340 -430 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 340 -400 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 -250 0 0 {name=MNB3 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 -280 0 0 {name=l17 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 300 -250 0 0 {name=l18 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 340 -220 0 0 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 -250 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -400 0 0 {name=MR0 W=10 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -370 0 0 {name=l21 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 460 -400 0 0 {name=l22 sig_type=std_logic lab=bias}
C {lab_pin.sym} 500 -430 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 500 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -300 0 0 {name=MR1 W=20 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 -270 0 0 {name=l25 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 460 -300 0 0 {name=l26 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 500 -330 0 0 {name=l27 sig_type=std_logic lab=rtail}
C {lab_pin.sym} 500 -300 0 0 {name=l28 sig_type=std_logic lab=rtail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -400 0 0 {name=MR7 W=5 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -370 0 0 {name=l29 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 620 -400 0 0 {name=l30 sig_type=std_logic lab=bias}
C {lab_pin.sym} 660 -430 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 -400 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 -300 0 0 {name=MR9 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 -270 0 0 {name=l33 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 620 -300 0 0 {name=l34 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 660 -330 0 0 {name=l35 sig_type=std_logic lab=rtop}
C {lab_pin.sym} 660 -300 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 -300 0 0 {name=MR5 W=7.5 L=0.5 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -330 0 0 {name=l37 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 780 -300 0 0 {name=l38 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 820 -270 0 0 {name=l39 sig_type=std_logic lab=rfold}
C {lab_pin.sym} 820 -300 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 -200 0 0 {name=MR3 W=7.5 L=1 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -230 0 0 {name=l41 sig_type=std_logic lab=rfold}
C {lab_pin.sym} 780 -200 0 0 {name=l42 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 820 -170 0 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l44 sig_type=std_logic lab=vss}
T {1/10 replica of one tail half and one top load into a cascoded diode} 440 -480 0 0 0.2 0.2 {}
T {it sets 80 % of each fold sink, so the CMFB trims only the rest and its loop stays slow} 440 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=M0 W=200 L=1 nf=40 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l45 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l46 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 -30 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {tail 200 uA} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 100 0 0 {name=M1 W=200 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 130 0 0 {name=l49 sig_type=std_logic lab=f1}
C {lab_pin.sym} 140 100 0 0 {name=l50 sig_type=std_logic lab=inp}
C {lab_pin.sym} 180 70 0 0 {name=l51 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 100 0 0 {name=l52 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 100 0 0 {name=M2 W=200 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 130 0 0 {name=l53 sig_type=std_logic lab=f2}
C {lab_pin.sym} 300 100 0 0 {name=l54 sig_type=std_logic lab=inn}
C {lab_pin.sym} 340 70 0 0 {name=l55 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 100 0 0 {name=l56 sig_type=std_logic lab=tail}
T {lvt pair at VCM, tail Vsd about 0.4 V at ss_cold} 200 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 100 0 0 {name=MD1 W=100 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 130 0 0 {name=l57 sig_type=std_logic lab=f1}
C {lab_pin.sym} 460 100 0 0 {name=l58 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 500 70 0 0 {name=l59 sig_type=std_logic lab=tail}
C {lab_pin.sym} 500 100 0 0 {name=l60 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 640 100 0 0 {name=MD2 W=100 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 130 0 0 {name=l61 sig_type=std_logic lab=f2}
C {lab_pin.sym} 620 100 0 0 {name=l62 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 660 70 0 0 {name=l63 sig_type=std_logic lab=tail}
C {lab_pin.sym} 660 100 0 0 {name=l64 sig_type=std_logic lab=tail}
C {sky130_fd_pr/res_high_po.sym} 800 60 0 0 {name=RD1 W=0.35 L=150 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 30 0 0 {name=l65 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 90 0 0 {name=l66 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 780 60 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 160 0 0 {name=RD2 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 130 0 0 {name=l68 sig_type=std_logic lab=vdump}
C {lab_pin.sym} 800 190 0 0 {name=l69 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 160 0 0 {name=l70 sig_type=std_logic lab=vss}
T {MD1, MD2 are off at VCM. They take the tail if the input common mode rises,} 440 200 0 0 0.2 0.2 {}
T {which keeps a TIA with no DC input path from latching at its top rail} 440 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 350 0 0 {name=M7 W=50 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 380 0 0 {name=l71 sig_type=std_logic lab=o1x}
C {lab_pin.sym} -20 350 0 0 {name=l72 sig_type=std_logic lab=bias}
C {lab_pin.sym} 20 320 0 0 {name=l73 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 350 0 0 {name=l74 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 350 0 0 {name=M8 W=50 L=1 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 380 0 0 {name=l75 sig_type=std_logic lab=o2x}
C {lab_pin.sym} 140 350 0 0 {name=l76 sig_type=std_logic lab=bias}
C {lab_pin.sym} 180 320 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 180 350 0 0 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 450 0 0 {name=M9 W=50 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 480 0 0 {name=l79 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 450 0 0 {name=l80 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 20 420 0 0 {name=l81 sig_type=std_logic lab=o1x}
C {lab_pin.sym} 20 450 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 450 0 0 {name=M10 W=50 L=0.5 nf=10 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 480 0 0 {name=l83 sig_type=std_logic lab=o2}
C {lab_pin.sym} 140 450 0 0 {name=l84 sig_type=std_logic lab=vbpc}
C {lab_pin.sym} 180 420 0 0 {name=l85 sig_type=std_logic lab=o2x}
C {lab_pin.sym} 180 450 0 0 {name=l86 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5 W=25 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 0 {name=l87 sig_type=std_logic lab=o1}
C {lab_pin.sym} -20 600 0 0 {name=l88 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 20 630 0 0 {name=l89 sig_type=std_logic lab=f1}
C {lab_pin.sym} 20 600 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 160 600 0 0 {name=M6 W=25 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 180 570 0 0 {name=l91 sig_type=std_logic lab=o2}
C {lab_pin.sym} 140 600 0 0 {name=l92 sig_type=std_logic lab=vbnc}
C {lab_pin.sym} 180 630 0 0 {name=l93 sig_type=std_logic lab=f2}
C {lab_pin.sym} 180 600 0 0 {name=l94 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 600 0 0 {name=M3 W=60 L=1 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 340 570 0 0 {name=l95 sig_type=std_logic lab=f1}
C {lab_pin.sym} 300 600 0 0 {name=l96 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 340 630 0 0 {name=l97 sig_type=std_logic lab=vss}
C {lab_pin.sym} 340 600 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=M4 W=60 L=1 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 500 570 0 0 {name=l99 sig_type=std_logic lab=f2}
C {lab_pin.sym} 460 600 0 0 {name=l100 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 500 630 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 600 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 600 0 0 {name=M3C W=15 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 660 570 0 0 {name=l103 sig_type=std_logic lab=f1}
C {lab_pin.sym} 620 600 0 0 {name=l104 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 660 630 0 0 {name=l105 sig_type=std_logic lab=vss}
C {lab_pin.sym} 660 600 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M4C W=15 L=1 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 570 0 0 {name=l107 sig_type=std_logic lab=f2}
C {lab_pin.sym} 780 600 0 0 {name=l108 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 820 630 0 0 {name=l109 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 600 0 0 {name=l110 sig_type=std_logic lab=vss}
T {top loads 50 uA, fold sinks 120 uA fixed plus 30 uA from the CMFB} -40 680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 0 0 0 {name=M13 W=500 L=1 nf=100 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 30 0 0 {name=l111 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 0 0 0 {name=l112 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1140 -30 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 0 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 0 0 0 {name=M14 W=500 L=1 nf=100 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 30 0 0 {name=l115 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 0 0 0 {name=l116 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1300 -30 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 0 0 0 {name=l118 sig_type=std_logic lab=vdd}
T {500 uA class-A pull-up sets the peak output current} 1080 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 200 0 0 {name=M11 W=150 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1140 170 0 0 {name=l119 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1100 200 0 0 {name=l120 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1140 230 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1140 200 0 0 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 200 0 0 {name=M12 W=150 L=0.15 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1300 170 0 0 {name=l123 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1260 200 0 0 {name=l124 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1300 230 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1300 200 0 0 {name=l126 sig_type=std_logic lab=vss}
T {short L keeps the gate load on o1 small for the second pole} 1080 260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1120 400 0 0 {name=RZ1 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1120 370 0 0 {name=l127 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1120 430 0 0 {name=l128 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1100 400 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 400 0 0 {name=RZ2 W=1 L=3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 370 0 0 {name=l130 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1280 430 0 0 {name=l131 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1260 400 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 520 0 0 {name=CC1 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 1120 490 0 0 {name=l133 sig_type=std_logic lab=z1}
C {lab_pin.sym} 1120 550 0 0 {name=l134 sig_type=std_logic lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 520 0 0 {name=CC2 model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l135 sig_type=std_logic lab=z2}
C {lab_pin.sym} 1280 550 0 0 {name=l136 sig_type=std_logic lab=outn}
T {Miller capacitor 0.66 pF with 1.35 kohm zero resistor} 1080 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RS1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l137 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 30 0 0 {name=l138 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 1580 0 0 0 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1760 0 0 0 {name=RS2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1760 -30 0 0 {name=l140 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1760 30 0 0 {name=l141 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 1740 0 0 0 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 120 0 0 {name=CS1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 90 0 0 {name=l143 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1600 150 0 0 {name=l144 sig_type=std_logic lab=vcms}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1760 120 0 0 {name=CS2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1760 90 0 0 {name=l145 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1760 150 0 0 {name=l146 sig_type=std_logic lab=vcms}
T {100 kohm sense with 0.13 pF lead} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 300 0 0 {name=MC0 W=40 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 330 0 0 {name=l147 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1580 300 0 0 {name=l148 sig_type=std_logic lab=bias}
C {lab_pin.sym} 1620 270 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l150 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 400 0 0 {name=MC1 W=20 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 430 0 0 {name=l151 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1580 400 0 0 {name=l152 sig_type=std_logic lab=vcms}
C {lab_pin.sym} 1620 370 0 0 {name=l153 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1620 400 0 0 {name=l154 sig_type=std_logic lab=tc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1760 400 0 0 {name=MC2 W=20 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 430 0 0 {name=l155 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 1740 400 0 0 {name=l156 sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1780 370 0 0 {name=l157 sig_type=std_logic lab=tc}
C {lab_pin.sym} 1780 400 0 0 {name=l158 sig_type=std_logic lab=tc}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=MC3 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 520 0 0 {name=l159 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1580 550 0 0 {name=l160 sig_type=std_logic lab=cmfb}
C {lab_pin.sym} 1620 580 0 0 {name=l161 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 550 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1760 550 0 0 {name=MC4 W=10 L=1 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 520 0 0 {name=l163 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 1740 550 0 0 {name=l164 sig_type=std_logic lab=dc2}
C {lab_pin.sym} 1780 580 0 0 {name=l165 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 550 0 0 {name=l166 sig_type=std_logic lab=vss}
T {a high output common mode starves cmfb, so the fold sinks weaken and o1, o2 rise} 1560 620 0 0 0.2 0.2 {}
