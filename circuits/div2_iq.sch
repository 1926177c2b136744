v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input coupling and clock bias} -60 -90 0 0 0.3 0.3 {}
T {200 fF, tap load about 31 fF} 50 -20 0 0 0.2 0.2 {}
T {AC coupling} 470 -20 0 0 0.2 0.2 {}
T {21 kOhm gate bias, 4 ns} 890 -20 0 0 0.2 0.2 {}
T {gate bias} 1310 -20 0 0 0.2 0.2 {}
T {bias off when disabled} 1750 -20 0 0 0.2 0.2 {}
T {about 70 uA replica current} 2150 -20 0 0 0.2 0.2 {}
T {clock replica, tail node near 0.25 V} 70 200 0 0 0.2 0.2 {}
T {enable inverter} 910 200 0 0 0.2 0.2 {}
T {mirror off when disabled} 1330 200 0 0 0.2 0.2 {}
T {reference, 20 uA} 1750 200 0 0 0.2 0.2 {}
T {Master latch (I)} -60 350 0 0 0.3 0.3 {}
T {390 Ohm, 0.57 V swing at 1.45 mA} 50 420 0 0 0.2 0.2 {}
T {load} 470 420 0 0 0.2 0.2 {}
T {track pair, kept small to load the outputs less} 910 420 0 0 0.2 0.2 {}
T {hold pair, wide for gm at 125 C and low R} 1750 420 0 0 0.2 0.2 {}
T {clock pair, lvt for headroom} 70 640 0 0 0.2 0.2 {}
T {tail 1.45 mA, 70 x reference} 910 640 0 0 0.2 0.2 {}
T {Slave latch (Q)} -60 790 0 0 0.3 0.3 {}
T {load} 50 860 0 0 0.2 0.2 {}
T {load} 470 860 0 0 0.2 0.2 {}
T {track pair} 910 860 0 0 0.2 0.2 {}
T {hold pair} 1750 860 0 0 0.2 0.2 {}
T {clock pair} 70 1080 0 0 0.2 0.2 {}
T {tail 1.45 mA} 910 1080 0 0 0.2 0.2 {}
T {Dummy of the div2 clock input on Q} -60 1230 0 0 0.3 0.3 {}
T {as in div2} 50 1300 0 0 0.2 0.2 {}
T {div2 clock devices, S and D at vss} 1750 1300 0 0 0.2 0.2 {}
T {Wire estimates} -60 1670 0 0 0.3 0.3 {}
T {wire estimate} 50 1740 0 0 0.2 0.2 {}
T {wire estimate} 470 1740 0 0 0.2 0.2 {}
T {wire estimate} 890 1740 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=clk_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=clk_n}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=i_p}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=i_n}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=q_p}
C {devices/opin.sym} -300 -250 0 0 {name=p6 lab=q_n}
C {devices/ipin.sym} -300 -220 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -300 -190 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -300 -160 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -130 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sel=true lab=clk_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sel=true lab=cg_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sel=true lab=clk_n}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 sel=true lab=cg_n}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l5 sel=true lab=vbc}
C {devices/lab_pin.sym} 840 30 0 1 {name=l6 sel=true lab=cg_p}
C {devices/lab_pin.sym} 820 0 0 0 {name=l7 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 0 0 0 {name=R2 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l8 sel=true lab=vbc}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l9 sel=true lab=cg_n}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l10 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=M1 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l11 sel=true lab=vdd}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l12 sel=true lab=en_b}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l13 sel=true lab=vbt}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l14 sel=true lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2100 0 0 0 {name=R3 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2100 -30 0 1 {name=l15 sel=true lab=vbt}
C {devices/lab_pin.sym} 2100 30 0 1 {name=l16 sel=true lab=vbc}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l17 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 220 0 0 {name=M2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l18 sel=true lab=vbc}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 sel=true lab=vbc}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 sel=true lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 220 0 0 {name=M3 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 190 0 1 {name=l22 sel=true lab=vdd}
C {devices/lab_pin.sym} 400 220 0 0 {name=l23 sel=true lab=en}
C {devices/lab_pin.sym} 440 250 0 1 {name=l24 sel=true lab=en_b}
C {devices/lab_pin.sym} 440 220 0 1 {name=l25 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 220 0 0 {name=M4 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 190 0 1 {name=l26 sel=true lab=en_b}
C {devices/lab_pin.sym} 820 220 0 0 {name=l27 sel=true lab=en}
C {devices/lab_pin.sym} 860 250 0 1 {name=l28 sel=true lab=vss}
C {devices/lab_pin.sym} 860 220 0 1 {name=l29 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=M5 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l30 sel=true lab=ibias}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l31 sel=true lab=en_b}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l32 sel=true lab=vss}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l33 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 220 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 190 0 1 {name=l34 sel=true lab=ibias}
C {devices/lab_pin.sym} 1660 220 0 0 {name=l35 sel=true lab=ibias}
C {devices/lab_pin.sym} 1700 250 0 1 {name=l36 sel=true lab=vss}
C {devices/lab_pin.sym} 1700 220 0 1 {name=l37 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R4 W=2.85 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 1 {name=l38 sel=true lab=vdd}
C {devices/lab_pin.sym} 0 470 0 1 {name=l39 sel=true lab=i_p}
C {devices/lab_pin.sym} -20 440 0 0 {name=l40 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 440 0 0 {name=R5 W=2.85 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 410 0 1 {name=l41 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 470 0 1 {name=l42 sel=true lab=i_n}
C {devices/lab_pin.sym} 400 440 0 0 {name=l43 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=M7 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 410 0 1 {name=l44 sel=true lab=i_n}
C {devices/lab_pin.sym} 820 440 0 0 {name=l45 sel=true lab=q_n}
C {devices/lab_pin.sym} 860 470 0 1 {name=l46 sel=true lab=tm_t}
C {devices/lab_pin.sym} 860 440 0 1 {name=l47 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 440 0 0 {name=M8 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l48 sel=true lab=i_p}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l49 sel=true lab=q_p}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l50 sel=true lab=tm_t}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l51 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 440 0 0 {name=M9 W=20 L=0.15 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l52 sel=true lab=i_n}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l53 sel=true lab=i_p}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l54 sel=true lab=tm_h}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l55 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 440 0 0 {name=M10 W=20 L=0.15 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l56 sel=true lab=i_p}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l57 sel=true lab=i_n}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l58 sel=true lab=tm_h}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l59 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M11 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l60 sel=true lab=tm_t}
C {devices/lab_pin.sym} -20 660 0 0 {name=l61 sel=true lab=cg_p}
C {devices/lab_pin.sym} 20 690 0 1 {name=l62 sel=true lab=tm}
C {devices/lab_pin.sym} 20 660 0 1 {name=l63 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 660 0 0 {name=M12 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 630 0 1 {name=l64 sel=true lab=tm_h}
C {devices/lab_pin.sym} 400 660 0 0 {name=l65 sel=true lab=cg_n}
C {devices/lab_pin.sym} 440 690 0 1 {name=l66 sel=true lab=tm}
C {devices/lab_pin.sym} 440 660 0 1 {name=l67 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=M13 W=140 L=0.5 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 630 0 1 {name=l68 sel=true lab=tm}
C {devices/lab_pin.sym} 820 660 0 0 {name=l69 sel=true lab=ibias}
C {devices/lab_pin.sym} 860 690 0 1 {name=l70 sel=true lab=vss}
C {devices/lab_pin.sym} 860 660 0 1 {name=l71 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R6 W=2.85 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 1 {name=l72 sel=true lab=vdd}
C {devices/lab_pin.sym} 0 910 0 1 {name=l73 sel=true lab=q_p}
C {devices/lab_pin.sym} -20 880 0 0 {name=l74 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=R7 W=2.85 L=2.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 850 0 1 {name=l75 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 910 0 1 {name=l76 sel=true lab=q_n}
C {devices/lab_pin.sym} 400 880 0 0 {name=l77 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 880 0 0 {name=M14 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 850 0 1 {name=l78 sel=true lab=q_n}
C {devices/lab_pin.sym} 820 880 0 0 {name=l79 sel=true lab=i_p}
C {devices/lab_pin.sym} 860 910 0 1 {name=l80 sel=true lab=ts_t}
C {devices/lab_pin.sym} 860 880 0 1 {name=l81 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 880 0 0 {name=M15 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l82 sel=true lab=q_p}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l83 sel=true lab=i_n}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l84 sel=true lab=ts_t}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l85 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 880 0 0 {name=M16 W=20 L=0.15 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l86 sel=true lab=q_n}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l87 sel=true lab=q_p}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l88 sel=true lab=ts_h}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l89 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 880 0 0 {name=M17 W=20 L=0.15 nf=5 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l90 sel=true lab=q_p}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l91 sel=true lab=q_n}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l92 sel=true lab=ts_h}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l93 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M18 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l94 sel=true lab=ts_t}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l95 sel=true lab=cg_n}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l96 sel=true lab=ts}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l97 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1100 0 0 {name=M19 W=12 L=0.15 nf=3 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l98 sel=true lab=ts_h}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l99 sel=true lab=cg_p}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l100 sel=true lab=ts}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l101 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=M20 W=140 L=0.5 nf=28 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l102 sel=true lab=ts}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l103 sel=true lab=ibias}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l104 sel=true lab=vss}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l105 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 1 {name=l106 sel=true lab=q_p}
C {devices/lab_pin.sym} 0 1350 0 1 {name=l107 sel=true lab=dg_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1320 0 0 {name=C4 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1290 0 1 {name=l108 sel=true lab=q_n}
C {devices/lab_pin.sym} 420 1350 0 1 {name=l109 sel=true lab=dg_n}
C {sky130_fd_pr/res_high_po.sym} 840 1320 0 0 {name=R8 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 1290 0 1 {name=l110 sel=true lab=vbc}
C {devices/lab_pin.sym} 840 1350 0 1 {name=l111 sel=true lab=dg_p}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l112 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 1320 0 0 {name=R9 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1260 1290 0 1 {name=l113 sel=true lab=vbc}
C {devices/lab_pin.sym} 1260 1350 0 1 {name=l114 sel=true lab=dg_n}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l115 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1320 0 0 {name=M25 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 1290 0 1 {name=l116 sel=true lab=vss}
C {devices/lab_pin.sym} 1660 1320 0 0 {name=l117 sel=true lab=dg_p}
C {devices/lab_pin.sym} 1700 1350 0 1 {name=l118 sel=true lab=vss}
C {devices/lab_pin.sym} 1700 1320 0 1 {name=l119 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 1320 0 0 {name=M26 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1290 0 1 {name=l120 sel=true lab=vss}
C {devices/lab_pin.sym} 2080 1320 0 0 {name=l121 sel=true lab=dg_n}
C {devices/lab_pin.sym} 2120 1350 0 1 {name=l122 sel=true lab=vss}
C {devices/lab_pin.sym} 2120 1320 0 1 {name=l123 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1540 0 0 {name=M27 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l124 sel=true lab=vss}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l125 sel=true lab=dg_n}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l126 sel=true lab=vss}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l127 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1540 0 0 {name=M28 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1510 0 1 {name=l128 sel=true lab=vss}
C {devices/lab_pin.sym} 400 1540 0 0 {name=l129 sel=true lab=dg_p}
C {devices/lab_pin.sym} 440 1570 0 1 {name=l130 sel=true lab=vss}
C {devices/lab_pin.sym} 440 1540 0 1 {name=l131 sel=true lab=vss}
C {devices/capa.sym} 0 1760 0 0 {name=C5 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1730 0 1 {name=l132 sel=true lab=clk_p}
C {devices/lab_pin.sym} 0 1790 0 1 {name=l133 sel=true lab=vss}
C {devices/capa.sym} 420 1760 0 0 {name=C6 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 1730 0 1 {name=l134 sel=true lab=clk_n}
C {devices/lab_pin.sym} 420 1790 0 1 {name=l135 sel=true lab=vss}
C {devices/capa.sym} 840 1760 0 0 {name=C7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 840 1730 0 1 {name=l136 sel=true lab=i_p}
C {devices/lab_pin.sym} 840 1790 0 1 {name=l137 sel=true lab=vss}
C {devices/capa.sym} 1260 1760 0 0 {name=C8 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1260 1730 0 1 {name=l138 sel=true lab=i_n}
C {devices/lab_pin.sym} 1260 1790 0 1 {name=l139 sel=true lab=vss}
C {devices/capa.sym} 1680 1760 0 0 {name=C9 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1680 1730 0 1 {name=l140 sel=true lab=q_p}
C {devices/lab_pin.sym} 1680 1790 0 1 {name=l141 sel=true lab=vss}
C {devices/capa.sym} 2100 1760 0 0 {name=C10 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2100 1730 0 1 {name=l142 sel=true lab=q_n}
C {devices/lab_pin.sym} 2100 1790 0 1 {name=l143 sel=true lab=vss}
T {Enable edge} -60 1900 0 0 0.3 0.3 {}
T {slows the enable edge, 0.1 pF, so its drivers' Miller kicks stay inside the rails} 40 2020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1980 0 0 {name=C11 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l_en_mim1 sel=true lab=en}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l_en_mim2 sel=true lab=vss}
