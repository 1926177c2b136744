v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Reference} -60 -90 0 0 0.3 0.3 {}
T {reference, 20 uA} 70 -20 0 0 0.2 0.2 {}
T {Channel I} -60 130 0 0 0.3 0.3 {}
T {700 Ohm, 0.35 V} 50 200 0 0 0.2 0.2 {}
T {about 0.5 mA, light load on the divider} 910 200 0 0 0.2 0.2 {}
T {22 x reference} 1750 200 0 0 0.2 0.2 {}
T {350 Ohm, 0.3 V into 50 fF} 2150 200 0 0 0.2 0.2 {}
T {about 1 mA, pole near 7 GHz} 490 420 0 0 0.2 0.2 {}
T {45 x reference} 1330 420 0 0 0.2 0.2 {}
T {Channel Q} -60 570 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=i_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=i_n}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=q_p}
C {devices/ipin.sym} -300 -310 0 0 {name=p4 lab=q_n}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=oi_p}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=oi_n}
C {devices/opin.sym} -300 -220 0 0 {name=p7 lab=oq_p}
C {devices/opin.sym} -300 -190 0 0 {name=p8 lab=oq_n}
C {devices/ipin.sym} -300 -160 0 0 {name=p9 lab=ibias}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sel=true lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sel=true lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sel=true lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 220 0 0 {name=R1 W=0.69 L=0.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 1 {name=l5 sel=true lab=vdd}
C {devices/lab_pin.sym} 0 250 0 1 {name=l6 sel=true lab=ai_p}
C {devices/lab_pin.sym} -20 220 0 0 {name=l7 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 220 0 0 {name=R2 W=0.69 L=0.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 190 0 1 {name=l8 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 250 0 1 {name=l9 sel=true lab=ai_n}
C {devices/lab_pin.sym} 400 220 0 0 {name=l10 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 220 0 0 {name=M2 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 190 0 1 {name=l11 sel=true lab=ai_n}
C {devices/lab_pin.sym} 820 220 0 0 {name=l12 sel=true lab=i_p}
C {devices/lab_pin.sym} 860 250 0 1 {name=l13 sel=true lab=t1i}
C {devices/lab_pin.sym} 860 220 0 1 {name=l14 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 220 0 0 {name=M3 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l15 sel=true lab=ai_p}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l16 sel=true lab=i_n}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l17 sel=true lab=t1i}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l18 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=M4 W=45 L=0.5 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l19 sel=true lab=t1i}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l20 sel=true lab=ibias}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l21 sel=true lab=vss}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l22 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 220 0 0 {name=R3 W=1.41 L=0.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 190 0 1 {name=l23 sel=true lab=vdd}
C {devices/lab_pin.sym} 2100 250 0 1 {name=l24 sel=true lab=oi_n}
C {devices/lab_pin.sym} 2080 220 0 0 {name=l25 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R4 W=1.41 L=0.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 1 {name=l26 sel=true lab=vdd}
C {devices/lab_pin.sym} 0 470 0 1 {name=l27 sel=true lab=oi_p}
C {devices/lab_pin.sym} -20 440 0 0 {name=l28 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 440 0 0 {name=M5 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 1 {name=l29 sel=true lab=oi_n}
C {devices/lab_pin.sym} 400 440 0 0 {name=l30 sel=true lab=ai_p}
C {devices/lab_pin.sym} 440 470 0 1 {name=l31 sel=true lab=t2i}
C {devices/lab_pin.sym} 440 440 0 1 {name=l32 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=M6 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 410 0 1 {name=l33 sel=true lab=oi_p}
C {devices/lab_pin.sym} 820 440 0 0 {name=l34 sel=true lab=ai_n}
C {devices/lab_pin.sym} 860 470 0 1 {name=l35 sel=true lab=t2i}
C {devices/lab_pin.sym} 860 440 0 1 {name=l36 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=M7 W=90 L=0.5 nf=18 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l37 sel=true lab=t2i}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l38 sel=true lab=ibias}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l39 sel=true lab=vss}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 660 0 0 {name=R5 W=0.69 L=0.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 1 {name=l41 sel=true lab=vdd}
C {devices/lab_pin.sym} 0 690 0 1 {name=l42 sel=true lab=aq_p}
C {devices/lab_pin.sym} -20 660 0 0 {name=l43 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 660 0 0 {name=R6 W=0.69 L=0.35 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 630 0 1 {name=l44 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 690 0 1 {name=l45 sel=true lab=aq_n}
C {devices/lab_pin.sym} 400 660 0 0 {name=l46 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 660 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 630 0 1 {name=l47 sel=true lab=aq_n}
C {devices/lab_pin.sym} 820 660 0 0 {name=l48 sel=true lab=q_p}
C {devices/lab_pin.sym} 860 690 0 1 {name=l49 sel=true lab=t1q}
C {devices/lab_pin.sym} 860 660 0 1 {name=l50 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 660 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 630 0 1 {name=l51 sel=true lab=aq_p}
C {devices/lab_pin.sym} 1240 660 0 0 {name=l52 sel=true lab=q_n}
C {devices/lab_pin.sym} 1280 690 0 1 {name=l53 sel=true lab=t1q}
C {devices/lab_pin.sym} 1280 660 0 1 {name=l54 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 660 0 0 {name=M10 W=45 L=0.5 nf=9 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 630 0 1 {name=l55 sel=true lab=t1q}
C {devices/lab_pin.sym} 1660 660 0 0 {name=l56 sel=true lab=ibias}
C {devices/lab_pin.sym} 1700 690 0 1 {name=l57 sel=true lab=vss}
C {devices/lab_pin.sym} 1700 660 0 1 {name=l58 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2100 660 0 0 {name=R7 W=1.41 L=0.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 630 0 1 {name=l59 sel=true lab=vdd}
C {devices/lab_pin.sym} 2100 690 0 1 {name=l60 sel=true lab=oq_n}
C {devices/lab_pin.sym} 2080 660 0 0 {name=l61 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R8 W=1.41 L=0.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 1 {name=l62 sel=true lab=vdd}
C {devices/lab_pin.sym} 0 910 0 1 {name=l63 sel=true lab=oq_p}
C {devices/lab_pin.sym} -20 880 0 0 {name=l64 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 880 0 0 {name=M11 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 850 0 1 {name=l65 sel=true lab=oq_n}
C {devices/lab_pin.sym} 400 880 0 0 {name=l66 sel=true lab=aq_p}
C {devices/lab_pin.sym} 440 910 0 1 {name=l67 sel=true lab=t2q}
C {devices/lab_pin.sym} 440 880 0 1 {name=l68 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 880 0 0 {name=M12 W=8 L=0.15 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 850 0 1 {name=l69 sel=true lab=oq_p}
C {devices/lab_pin.sym} 820 880 0 0 {name=l70 sel=true lab=aq_n}
C {devices/lab_pin.sym} 860 910 0 1 {name=l71 sel=true lab=t2q}
C {devices/lab_pin.sym} 860 880 0 1 {name=l72 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 880 0 0 {name=M13 W=90 L=0.5 nf=18 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l73 sel=true lab=t2q}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l74 sel=true lab=ibias}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l75 sel=true lab=vss}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l76 sel=true lab=vss}
