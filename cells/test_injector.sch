v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=gip}
C {iopin.sym} -300 40 0 0 {name=p2 lab=gin}
C {iopin.sym} -300 80 0 0 {name=p3 lab=xip}
C {iopin.sym} -300 120 0 0 {name=p4 lab=xin}
C {ipin.sym} -300 160 0 0 {name=p5 lab=test_en}
C {ipin.sym} -300 200 0 0 {name=p6 lab=test_pol}
C {iopin.sym} -300 240 0 0 {name=p7 lab=bias}
C {iopin.sym} -300 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -300 320 0 0 {name=p9 lab=vss}
T {STEERING LOGIC, p = test_en and test_pol, q = test_en and not test_pol} 0 -120 0 0 0.2 0.2 {}
T {always-on copy of MPE at 2/12.5 for MPB and MPX, matches the source drop} 2125 475 0 0 0.2 0.2 {}
T {L=1 mirrors hold the source and sink within 8 %} 2645 475 0 0 0.2 0.2 {}
T {20 uA into the sink reference} 45 695 0 0 0.2 0.2 {}
T {always-on copy of MNE at 1/12.5} 1085 695 0 0 0.2 0.2 {}
T {enable, off while test_en is low} 1605 695 0 0 0.2 0.2 {}
T {12.5x MPB, 250 uA source} 2125 695 0 0 0.2 0.2 {}
T {12.5x MNB, 250 uA sink} 2645 695 0 0 0.2 0.2 {}
T {steering, about 100 ohm; the g or x node sits on the single drain strip} 565 915 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPENB W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=en_b}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=test_en}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNENB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -30 0 0 {name=l5 lab=en_b}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=test_en}
C {lab_pin.sym} 540 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 540 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPPOLB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 30 0 0 {name=l9 lab=pol_b}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=test_pol}
C {lab_pin.sym} 1060 -30 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 0 0 0 {name=MNPOLB W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 -30 0 0 {name=l13 lab=pol_b}
C {lab_pin.sym} 1540 0 0 0 {name=l14 lab=test_pol}
C {lab_pin.sym} 1580 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 1580 0 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=MPNPA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 30 0 0 {name=l17 lab=p_b}
C {lab_pin.sym} 2060 0 0 0 {name=l18 lab=test_en}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 2100 0 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 0 0 0 {name=MPNPB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 30 0 0 {name=l21 lab=p_b}
C {lab_pin.sym} 2580 0 0 0 {name=l22 lab=test_pol}
C {lab_pin.sym} 2620 -30 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 2620 0 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=MNNPA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 190 0 0 {name=l25 lab=p_b}
C {lab_pin.sym} -20 220 0 0 {name=l26 lab=test_en}
C {lab_pin.sym} 20 250 0 0 {name=l27 lab=np_stack}
C {lab_pin.sym} 20 220 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 220 0 0 {name=MNNPB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 190 0 0 {name=l29 lab=np_stack}
C {lab_pin.sym} 500 220 0 0 {name=l30 lab=test_pol}
C {lab_pin.sym} 540 250 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 540 220 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 220 0 0 {name=MPP W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 250 0 0 {name=l33 lab=p}
C {lab_pin.sym} 1020 220 0 0 {name=l34 lab=p_b}
C {lab_pin.sym} 1060 190 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1060 220 0 0 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 220 0 0 {name=MNP W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 190 0 0 {name=l37 lab=p}
C {lab_pin.sym} 1540 220 0 0 {name=l38 lab=p_b}
C {lab_pin.sym} 1580 250 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 1580 220 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 220 0 0 {name=MPNQA W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 250 0 0 {name=l41 lab=q_b}
C {lab_pin.sym} 2060 220 0 0 {name=l42 lab=test_en}
C {lab_pin.sym} 2100 190 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 2100 220 0 0 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 220 0 0 {name=MPNQB W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 250 0 0 {name=l45 lab=q_b}
C {lab_pin.sym} 2580 220 0 0 {name=l46 lab=pol_b}
C {lab_pin.sym} 2620 190 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 2620 220 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=MNNQA W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 410 0 0 {name=l49 lab=q_b}
C {lab_pin.sym} -20 440 0 0 {name=l50 lab=test_en}
C {lab_pin.sym} 20 470 0 0 {name=l51 lab=nq_stack}
C {lab_pin.sym} 20 440 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 440 0 0 {name=MNNQB W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 410 0 0 {name=l53 lab=nq_stack}
C {lab_pin.sym} 500 440 0 0 {name=l54 lab=pol_b}
C {lab_pin.sym} 540 470 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 540 440 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 440 0 0 {name=MPQ W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 470 0 0 {name=l57 lab=q}
C {lab_pin.sym} 1020 440 0 0 {name=l58 lab=q_b}
C {lab_pin.sym} 1060 410 0 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1060 440 0 0 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1560 440 0 0 {name=MNQ W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 410 0 0 {name=l61 lab=q}
C {lab_pin.sym} 1540 440 0 0 {name=l62 lab=q_b}
C {lab_pin.sym} 1580 470 0 0 {name=l63 lab=vss}
C {lab_pin.sym} 1580 440 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2080 440 0 0 {name=MPD W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 470 0 0 {name=l65 lab=pref_s}
C {lab_pin.sym} 2060 440 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 2100 410 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} 2100 440 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2600 440 0 0 {name=MPB W=10 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 470 0 0 {name=l69 lab=bias}
C {lab_pin.sym} 2580 440 0 0 {name=l70 lab=bias}
C {lab_pin.sym} 2620 410 0 0 {name=l71 lab=pref_s}
C {lab_pin.sym} 2620 440 0 0 {name=l72 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MPX W=10 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 690 0 0 {name=l73 lab=nref}
C {lab_pin.sym} -20 660 0 0 {name=l74 lab=bias}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=pref_s}
C {lab_pin.sym} 20 660 0 0 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 660 0 0 {name=MNB W=4 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 630 0 0 {name=l77 lab=nref}
C {lab_pin.sym} 500 660 0 0 {name=l78 lab=nref}
C {lab_pin.sym} 540 690 0 0 {name=l79 lab=nref_s}
C {lab_pin.sym} 540 660 0 0 {name=l80 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 660 0 0 {name=MND W=0.67 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 630 0 0 {name=l81 lab=nref_s}
C {lab_pin.sym} 1020 660 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1060 690 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 1060 660 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 660 0 0 {name=MPE1 W=25 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 690 0 0 {name=l85 lab=src_s1}
C {lab_pin.sym} 1540 660 0 0 {name=l86 lab=en_b}
C {lab_pin.sym} 1580 630 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1580 660 0 0 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 660 0 0 {name=MPS1 W=125 L=1 nf=25 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 690 0 0 {name=l89 lab=src1}
C {lab_pin.sym} 2060 660 0 0 {name=l90 lab=bias}
C {lab_pin.sym} 2100 630 0 0 {name=l91 lab=src_s1}
C {lab_pin.sym} 2100 660 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2600 660 0 0 {name=MNS1 W=50 L=1 nf=25 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 630 0 0 {name=l93 lab=snk1}
C {lab_pin.sym} 2580 660 0 0 {name=l94 lab=nref}
C {lab_pin.sym} 2620 690 0 0 {name=l95 lab=snk_s1}
C {lab_pin.sym} 2620 660 0 0 {name=l96 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 880 0 0 {name=MNE1 W=8.4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 850 0 0 {name=l97 lab=snk_s1}
C {lab_pin.sym} -20 880 0 0 {name=l98 lab=test_en}
C {lab_pin.sym} 20 910 0 0 {name=l99 lab=vss}
C {lab_pin.sym} 20 880 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 520 880 0 0 {name=MSG1 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 850 0 0 {name=l101 lab=gip}
C {lab_pin.sym} 500 880 0 0 {name=l102 lab=p}
C {lab_pin.sym} 540 910 0 0 {name=l103 lab=src1}
C {lab_pin.sym} 540 880 0 0 {name=l104 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 880 0 0 {name=MSX1 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 850 0 0 {name=l105 lab=xip}
C {lab_pin.sym} 1020 880 0 0 {name=l106 lab=q}
C {lab_pin.sym} 1060 910 0 0 {name=l107 lab=src1}
C {lab_pin.sym} 1060 880 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 880 0 0 {name=MKG1 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 850 0 0 {name=l109 lab=gip}
C {lab_pin.sym} 1540 880 0 0 {name=l110 lab=q}
C {lab_pin.sym} 1580 910 0 0 {name=l111 lab=snk1}
C {lab_pin.sym} 1580 880 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 880 0 0 {name=MKX1 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 850 0 0 {name=l113 lab=xip}
C {lab_pin.sym} 2060 880 0 0 {name=l114 lab=p}
C {lab_pin.sym} 2100 910 0 0 {name=l115 lab=snk1}
C {lab_pin.sym} 2100 880 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2600 880 0 0 {name=MPE2 W=25 L=0.15 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 910 0 0 {name=l117 lab=src_s2}
C {lab_pin.sym} 2580 880 0 0 {name=l118 lab=en_b}
C {lab_pin.sym} 2620 850 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 2620 880 0 0 {name=l120 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=MPS2 W=125 L=1 nf=25 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1130 0 0 {name=l121 lab=src2}
C {lab_pin.sym} -20 1100 0 0 {name=l122 lab=bias}
C {lab_pin.sym} 20 1070 0 0 {name=l123 lab=src_s2}
C {lab_pin.sym} 20 1100 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 1100 0 0 {name=MNS2 W=50 L=1 nf=25 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 1070 0 0 {name=l125 lab=snk2}
C {lab_pin.sym} 500 1100 0 0 {name=l126 lab=nref}
C {lab_pin.sym} 540 1130 0 0 {name=l127 lab=snk_s2}
C {lab_pin.sym} 540 1100 0 0 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1040 1100 0 0 {name=MNE2 W=8.4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1060 1070 0 0 {name=l129 lab=snk_s2}
C {lab_pin.sym} 1020 1100 0 0 {name=l130 lab=test_en}
C {lab_pin.sym} 1060 1130 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1060 1100 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1100 0 0 {name=MSG2 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1580 1070 0 0 {name=l133 lab=gin}
C {lab_pin.sym} 1540 1100 0 0 {name=l134 lab=q}
C {lab_pin.sym} 1580 1130 0 0 {name=l135 lab=src2}
C {lab_pin.sym} 1580 1100 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1100 0 0 {name=MSX2 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2100 1070 0 0 {name=l137 lab=xin}
C {lab_pin.sym} 2060 1100 0 0 {name=l138 lab=p}
C {lab_pin.sym} 2100 1130 0 0 {name=l139 lab=src2}
C {lab_pin.sym} 2100 1100 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2600 1100 0 0 {name=MKG2 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2620 1070 0 0 {name=l141 lab=gin}
C {lab_pin.sym} 2580 1100 0 0 {name=l142 lab=p}
C {lab_pin.sym} 2620 1130 0 0 {name=l143 lab=snk2}
C {lab_pin.sym} 2620 1100 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=MKX2 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1290 0 0 {name=l145 lab=xin}
C {lab_pin.sym} -20 1320 0 0 {name=l146 lab=q}
C {lab_pin.sym} 20 1350 0 0 {name=l147 lab=snk2}
C {lab_pin.sym} 20 1320 0 0 {name=l148 lab=vss}
