v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bit 0, 1 units a side} -60 -90 0 0 0.3 0.3 {}
T {I units on when set, static} 70 -20 0 0 0.2 0.2 {}
T {unit, 1.1 fF on and 0.2 fF off} 910 -20 0 0 0.2 0.2 {}
T {Bit 1, 2 units a side} -60 130 0 0 0.3 0.3 {}
T {Bit 2, 4 units a side} -60 350 0 0 0.3 0.3 {}
T {Bit 3, 8 units a side} -60 570 0 0 0.3 0.3 {}
T {Bit 4, 16 units a side} -60 790 0 0 0.3 0.3 {}
C {devices/iopin.sym} -300 -400 0 0 {name=p1 lab=i_p}
C {devices/iopin.sym} -300 -370 0 0 {name=p2 lab=i_n}
C {devices/iopin.sym} -300 -340 0 0 {name=p3 lab=q_p}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=q_n}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=trim0}
C {devices/ipin.sym} -300 -250 0 0 {name=p6 lab=trim1}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=trim2}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=trim3}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=trim4}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=trim0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sel=true lab=ci0}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 -30 0 1 {name=l5 sel=true lab=ci0}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sel=true lab=trim0}
C {devices/lab_pin.sym} 440 30 0 1 {name=l7 sel=true lab=vss}
C {devices/lab_pin.sym} 440 0 0 1 {name=l8 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M3 W=0.42 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l9 sel=true lab=ci0}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sel=true lab=i_p}
C {devices/lab_pin.sym} 860 30 0 1 {name=l11 sel=true lab=ci0}
C {devices/lab_pin.sym} 860 0 0 1 {name=l12 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M4 W=0.42 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l13 sel=true lab=ci0}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l14 sel=true lab=i_n}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l15 sel=true lab=ci0}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l16 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M5 W=0.42 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l17 sel=true lab=trim0}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l18 sel=true lab=q_p}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l19 sel=true lab=trim0}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l20 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M6 W=0.42 L=0.36 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l21 sel=true lab=trim0}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l22 sel=true lab=q_n}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l23 sel=true lab=trim0}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l24 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M7 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l25 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l26 sel=true lab=trim1}
C {devices/lab_pin.sym} 20 250 0 1 {name=l27 sel=true lab=ci1}
C {devices/lab_pin.sym} 20 220 0 1 {name=l28 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 220 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 190 0 1 {name=l29 sel=true lab=ci1}
C {devices/lab_pin.sym} 400 220 0 0 {name=l30 sel=true lab=trim1}
C {devices/lab_pin.sym} 440 250 0 1 {name=l31 sel=true lab=vss}
C {devices/lab_pin.sym} 440 220 0 1 {name=l32 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=M9 W=0.42 L=0.36 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 190 0 1 {name=l33 sel=true lab=ci1}
C {devices/lab_pin.sym} 820 220 0 0 {name=l34 sel=true lab=i_p}
C {devices/lab_pin.sym} 860 250 0 1 {name=l35 sel=true lab=ci1}
C {devices/lab_pin.sym} 860 220 0 1 {name=l36 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=M10 W=0.42 L=0.36 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l37 sel=true lab=ci1}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l38 sel=true lab=i_n}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l39 sel=true lab=ci1}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=M11 W=0.42 L=0.36 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l41 sel=true lab=trim1}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l42 sel=true lab=q_p}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l43 sel=true lab=trim1}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l44 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 220 0 0 {name=M12 W=0.42 L=0.36 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 190 0 1 {name=l45 sel=true lab=trim1}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l46 sel=true lab=q_n}
C {devices/lab_pin.sym} 2120 250 0 1 {name=l47 sel=true lab=trim1}
C {devices/lab_pin.sym} 2120 220 0 1 {name=l48 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M13 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l49 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l50 sel=true lab=trim2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l51 sel=true lab=ci2}
C {devices/lab_pin.sym} 20 440 0 1 {name=l52 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=M14 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 1 {name=l53 sel=true lab=ci2}
C {devices/lab_pin.sym} 400 440 0 0 {name=l54 sel=true lab=trim2}
C {devices/lab_pin.sym} 440 470 0 1 {name=l55 sel=true lab=vss}
C {devices/lab_pin.sym} 440 440 0 1 {name=l56 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 440 0 0 {name=M15 W=0.42 L=0.36 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 410 0 1 {name=l57 sel=true lab=ci2}
C {devices/lab_pin.sym} 820 440 0 0 {name=l58 sel=true lab=i_p}
C {devices/lab_pin.sym} 860 470 0 1 {name=l59 sel=true lab=ci2}
C {devices/lab_pin.sym} 860 440 0 1 {name=l60 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=M16 W=0.42 L=0.36 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l61 sel=true lab=ci2}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l62 sel=true lab=i_n}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l63 sel=true lab=ci2}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l64 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 440 0 0 {name=M17 W=0.42 L=0.36 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l65 sel=true lab=trim2}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l66 sel=true lab=q_p}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l67 sel=true lab=trim2}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l68 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 440 0 0 {name=M18 W=0.42 L=0.36 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l69 sel=true lab=trim2}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l70 sel=true lab=q_n}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l71 sel=true lab=trim2}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l72 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l73 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l74 sel=true lab=trim3}
C {devices/lab_pin.sym} 20 690 0 1 {name=l75 sel=true lab=ci3}
C {devices/lab_pin.sym} 20 660 0 1 {name=l76 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 660 0 0 {name=M20 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 630 0 1 {name=l77 sel=true lab=ci3}
C {devices/lab_pin.sym} 400 660 0 0 {name=l78 sel=true lab=trim3}
C {devices/lab_pin.sym} 440 690 0 1 {name=l79 sel=true lab=vss}
C {devices/lab_pin.sym} 440 660 0 1 {name=l80 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=M21 W=0.42 L=0.36 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 630 0 1 {name=l81 sel=true lab=ci3}
C {devices/lab_pin.sym} 820 660 0 0 {name=l82 sel=true lab=i_p}
C {devices/lab_pin.sym} 860 690 0 1 {name=l83 sel=true lab=ci3}
C {devices/lab_pin.sym} 860 660 0 1 {name=l84 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 660 0 0 {name=M22 W=0.42 L=0.36 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l85 sel=true lab=ci3}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l86 sel=true lab=i_n}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l87 sel=true lab=ci3}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l88 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=M23 W=0.42 L=0.36 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l89 sel=true lab=trim3}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l90 sel=true lab=q_p}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l91 sel=true lab=trim3}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l92 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 660 0 0 {name=M24 W=0.42 L=0.36 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 630 0 1 {name=l93 sel=true lab=trim3}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l94 sel=true lab=q_n}
C {devices/lab_pin.sym} 2120 690 0 1 {name=l95 sel=true lab=trim3}
C {devices/lab_pin.sym} 2120 660 0 1 {name=l96 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M25 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 1 {name=l97 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 880 0 0 {name=l98 sel=true lab=trim4}
C {devices/lab_pin.sym} 20 910 0 1 {name=l99 sel=true lab=ci4}
C {devices/lab_pin.sym} 20 880 0 1 {name=l100 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 880 0 0 {name=M26 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 850 0 1 {name=l101 sel=true lab=ci4}
C {devices/lab_pin.sym} 400 880 0 0 {name=l102 sel=true lab=trim4}
C {devices/lab_pin.sym} 440 910 0 1 {name=l103 sel=true lab=vss}
C {devices/lab_pin.sym} 440 880 0 1 {name=l104 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 880 0 0 {name=M27 W=0.42 L=0.36 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 850 0 1 {name=l105 sel=true lab=ci4}
C {devices/lab_pin.sym} 820 880 0 0 {name=l106 sel=true lab=i_p}
C {devices/lab_pin.sym} 860 910 0 1 {name=l107 sel=true lab=ci4}
C {devices/lab_pin.sym} 860 880 0 1 {name=l108 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=M28 W=0.42 L=0.36 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l109 sel=true lab=ci4}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l110 sel=true lab=i_n}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l111 sel=true lab=ci4}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l112 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 880 0 0 {name=M29 W=0.42 L=0.36 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l113 sel=true lab=trim4}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l114 sel=true lab=q_p}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l115 sel=true lab=trim4}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l116 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 880 0 0 {name=M30 W=0.42 L=0.36 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l117 sel=true lab=trim4}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l118 sel=true lab=q_n}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l119 sel=true lab=trim4}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l120 sel=true lab=vss}
