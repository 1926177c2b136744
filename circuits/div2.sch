v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input coupling and bias} -60 -90 0 0 0.3 0.3 {}
T {130 fF, 0.9 of I at the gates} 50 -20 0 0 0.2 0.2 {}
T {21 kOhm gate bias} 890 -20 0 0 0.2 0.2 {}
T {same bias as the dummy in div2_iq} 1730 -20 0 0 0.2 0.2 {}
T {clock replica} 2170 -20 0 0 0.2 0.2 {}
T {reference, 20 uA} 70 200 0 0 0.2 0.2 {}
T {Master latch} -60 350 0 0 0.3 0.3 {}
T {620 Ohm, 0.37 V at 0.6 mA} 50 420 0 0 0.2 0.2 {}
T {track pair, gm R about 2} 910 420 0 0 0.2 0.2 {}
T {hold pair, gm R about 2} 1750 420 0 0 0.2 0.2 {}
T {clock pair} 70 640 0 0 0.2 0.2 {}
T {tail 0.6 mA, 30 x reference} 910 640 0 0 0.2 0.2 {}
T {Slave latch} -60 790 0 0 0.3 0.3 {}
T {load} 50 860 0 0 0.2 0.2 {}
T {track pair} 910 860 0 0 0.2 0.2 {}
T {hold pair} 1750 860 0 0 0.2 0.2 {}
T {clock pair} 70 1080 0 0 0.2 0.2 {}
T {tail 0.6 mA} 910 1080 0 0 0.2 0.2 {}
T {Load capacitance} -60 1230 0 0 0.3 0.3 {}
T {free-running output near 1.4 GHz at ss} 70 1300 0 0 0.2 0.2 {}
T {Wire estimates} -60 1450 0 0 0.3 0.3 {}
T {wire estimate} 50 1520 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=clk_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=clk_n}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=o_p}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=o_n}
C {devices/ipin.sym} -300 -280 0 0 {name=p5 lab=ibias}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sel=true lab=clk_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sel=true lab=cg_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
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
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R3 W=0.35 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 1 {name=l11 sel=true lab=vdd}
C {devices/lab_pin.sym} 1680 30 0 1 {name=l12 sel=true lab=vbc}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l13 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 0 0 0 {name=M1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l14 sel=true lab=vbc}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l15 sel=true lab=vbc}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l16 sel=true lab=vss}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l17 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 1 {name=l18 sel=true lab=ibias}
C {devices/lab_pin.sym} -20 220 0 0 {name=l19 sel=true lab=ibias}
C {devices/lab_pin.sym} 20 250 0 1 {name=l20 sel=true lab=vss}
C {devices/lab_pin.sym} 20 220 0 1 {name=l21 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R4 W=1.41 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 1 {name=l22 sel=true lab=vdd}
C {devices/lab_pin.sym} 0 470 0 1 {name=l23 sel=true lab=m_p}
C {devices/lab_pin.sym} -20 440 0 0 {name=l24 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 440 0 0 {name=R5 W=1.41 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 410 0 1 {name=l25 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 470 0 1 {name=l26 sel=true lab=m_n}
C {devices/lab_pin.sym} 400 440 0 0 {name=l27 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 440 0 0 {name=M3 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 410 0 1 {name=l28 sel=true lab=m_n}
C {devices/lab_pin.sym} 820 440 0 0 {name=l29 sel=true lab=o_n}
C {devices/lab_pin.sym} 860 470 0 1 {name=l30 sel=true lab=tm_t}
C {devices/lab_pin.sym} 860 440 0 1 {name=l31 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 440 0 0 {name=M4 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l32 sel=true lab=m_p}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l33 sel=true lab=o_p}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l34 sel=true lab=tm_t}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l35 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 440 0 0 {name=M5 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 410 0 1 {name=l36 sel=true lab=m_n}
C {devices/lab_pin.sym} 1660 440 0 0 {name=l37 sel=true lab=m_p}
C {devices/lab_pin.sym} 1700 470 0 1 {name=l38 sel=true lab=tm_h}
C {devices/lab_pin.sym} 1700 440 0 1 {name=l39 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 440 0 0 {name=M6 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 410 0 1 {name=l40 sel=true lab=m_p}
C {devices/lab_pin.sym} 2080 440 0 0 {name=l41 sel=true lab=m_n}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l42 sel=true lab=tm_h}
C {devices/lab_pin.sym} 2120 440 0 1 {name=l43 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 660 0 0 {name=M7 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l44 sel=true lab=tm_t}
C {devices/lab_pin.sym} -20 660 0 0 {name=l45 sel=true lab=cg_p}
C {devices/lab_pin.sym} 20 690 0 1 {name=l46 sel=true lab=tm}
C {devices/lab_pin.sym} 20 660 0 1 {name=l47 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 660 0 0 {name=M8 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 630 0 1 {name=l48 sel=true lab=tm_h}
C {devices/lab_pin.sym} 400 660 0 0 {name=l49 sel=true lab=cg_n}
C {devices/lab_pin.sym} 440 690 0 1 {name=l50 sel=true lab=tm}
C {devices/lab_pin.sym} 440 660 0 1 {name=l51 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 660 0 0 {name=M9 W=60 L=0.5 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 630 0 1 {name=l52 sel=true lab=tm}
C {devices/lab_pin.sym} 820 660 0 0 {name=l53 sel=true lab=ibias}
C {devices/lab_pin.sym} 860 690 0 1 {name=l54 sel=true lab=vss}
C {devices/lab_pin.sym} 860 660 0 1 {name=l55 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 880 0 0 {name=R6 W=1.41 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 1 {name=l56 sel=true lab=vdd}
C {devices/lab_pin.sym} 0 910 0 1 {name=l57 sel=true lab=o_p}
C {devices/lab_pin.sym} -20 880 0 0 {name=l58 sel=true lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 880 0 0 {name=R7 W=1.41 L=1.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 850 0 1 {name=l59 sel=true lab=vdd}
C {devices/lab_pin.sym} 420 910 0 1 {name=l60 sel=true lab=o_n}
C {devices/lab_pin.sym} 400 880 0 0 {name=l61 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 880 0 0 {name=M10 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 850 0 1 {name=l62 sel=true lab=o_n}
C {devices/lab_pin.sym} 820 880 0 0 {name=l63 sel=true lab=m_p}
C {devices/lab_pin.sym} 860 910 0 1 {name=l64 sel=true lab=ts_t}
C {devices/lab_pin.sym} 860 880 0 1 {name=l65 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1260 880 0 0 {name=M11 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 850 0 1 {name=l66 sel=true lab=o_p}
C {devices/lab_pin.sym} 1240 880 0 0 {name=l67 sel=true lab=m_n}
C {devices/lab_pin.sym} 1280 910 0 1 {name=l68 sel=true lab=ts_t}
C {devices/lab_pin.sym} 1280 880 0 1 {name=l69 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 880 0 0 {name=M12 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1700 850 0 1 {name=l70 sel=true lab=o_n}
C {devices/lab_pin.sym} 1660 880 0 0 {name=l71 sel=true lab=o_p}
C {devices/lab_pin.sym} 1700 910 0 1 {name=l72 sel=true lab=ts_h}
C {devices/lab_pin.sym} 1700 880 0 1 {name=l73 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2100 880 0 0 {name=M13 W=10 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 850 0 1 {name=l74 sel=true lab=o_p}
C {devices/lab_pin.sym} 2080 880 0 0 {name=l75 sel=true lab=o_n}
C {devices/lab_pin.sym} 2120 910 0 1 {name=l76 sel=true lab=ts_h}
C {devices/lab_pin.sym} 2120 880 0 1 {name=l77 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1100 0 0 {name=M14 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l78 sel=true lab=ts_t}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l79 sel=true lab=cg_n}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l80 sel=true lab=ts}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l81 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 1100 0 0 {name=M15 W=5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1070 0 1 {name=l82 sel=true lab=ts_h}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l83 sel=true lab=cg_p}
C {devices/lab_pin.sym} 440 1130 0 1 {name=l84 sel=true lab=ts}
C {devices/lab_pin.sym} 440 1100 0 1 {name=l85 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=M16 W=60 L=0.5 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1070 0 1 {name=l86 sel=true lab=ts}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l87 sel=true lab=ibias}
C {devices/lab_pin.sym} 860 1130 0 1 {name=l88 sel=true lab=vss}
C {devices/lab_pin.sym} 860 1100 0 1 {name=l89 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M17 W=8 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l90 sel=true lab=vss}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l91 sel=true lab=m_p}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l92 sel=true lab=vss}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l93 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1320 0 0 {name=M18 W=8 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 1290 0 1 {name=l94 sel=true lab=vss}
C {devices/lab_pin.sym} 400 1320 0 0 {name=l95 sel=true lab=m_n}
C {devices/lab_pin.sym} 440 1350 0 1 {name=l96 sel=true lab=vss}
C {devices/lab_pin.sym} 440 1320 0 1 {name=l97 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 1320 0 0 {name=M19 W=8 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 1290 0 1 {name=l98 sel=true lab=vss}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l99 sel=true lab=o_p}
C {devices/lab_pin.sym} 860 1350 0 1 {name=l100 sel=true lab=vss}
C {devices/lab_pin.sym} 860 1320 0 1 {name=l101 sel=true lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1320 0 0 {name=M20 W=8 L=2.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 1290 0 1 {name=l102 sel=true lab=vss}
C {devices/lab_pin.sym} 1240 1320 0 0 {name=l103 sel=true lab=o_n}
C {devices/lab_pin.sym} 1280 1350 0 1 {name=l104 sel=true lab=vss}
C {devices/lab_pin.sym} 1280 1320 0 1 {name=l105 sel=true lab=vss}
C {devices/capa.sym} 0 1540 0 0 {name=C3 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1510 0 1 {name=l106 sel=true lab=o_p}
C {devices/lab_pin.sym} 0 1570 0 1 {name=l107 sel=true lab=vss}
C {devices/capa.sym} 420 1540 0 0 {name=C4 m=1 value=4f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 420 1510 0 1 {name=l108 sel=true lab=o_n}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l109 sel=true lab=vss}
