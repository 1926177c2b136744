v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I/Q phase detector} -400 -520 0 0 0.4 0.4 {}
T {bias reference} -60 -120 0 0 0.3 0.3 {}
T {unit reference diode} 40 -70 0 0 0.2 0.2 {}
T {input followers, biased in every state} -60 100 0 0 0.3 0.3 {}
T {follower, min L for input C} 40 150 0 0 0.2 0.2 {}
T {5 units, 100 uA} 360 150 0 0 0.2 0.2 {}
T {wire estimate} 670 150 0 0 0.2 0.2 {}
T {follower, min L for input C} 1000 150 0 0 0.2 0.2 {}
T {5 units, 100 uA} 1320 150 0 0 0.2 0.2 {}
T {wire estimate} 1630 150 0 0 0.2 0.2 {}
T {follower, min L for input C} 1960 150 0 0 0.2 0.2 {}
T {5 units, 100 uA} 2280 150 0 0 0.2 0.2 {}
T {wire estimate} 30 370 0 0 0.2 0.2 {}
T {follower, min L for input C} 360 370 0 0 0.2 0.2 {}
T {5 units, 100 uA} 680 370 0 0 0.2 0.2 {}
T {wire estimate} 990 370 0 0 0.2 0.2 {}
T {AC coupling: I drives the quad of cell a and the pair of cell b, Q the reverse} -60 540 0 0 0.3 0.3 {}
T {200 fF, corner near 20 MHz} 30 590 0 0 0.2 0.2 {}
T {40k gate bias} 350 590 0 0 0.2 0.2 {}
T {200 fF, corner near 20 MHz} 670 590 0 0 0.2 0.2 {}
T {40k gate bias} 990 590 0 0 0.2 0.2 {}
T {200 fF, corner near 20 MHz} 1310 590 0 0 0.2 0.2 {}
T {40k gate bias} 1630 590 0 0 0.2 0.2 {}
T {200 fF, corner near 20 MHz} 1950 590 0 0 0.2 0.2 {}
T {40k gate bias} 2270 590 0 0 0.2 0.2 {}
T {200 fF, corner near 20 MHz} 30 810 0 0 0.2 0.2 {}
T {40k gate bias} 350 810 0 0 0.2 0.2 {}
T {200 fF, corner near 20 MHz} 670 810 0 0 0.2 0.2 {}
T {40k gate bias} 990 810 0 0 0.2 0.2 {}
T {200 fF, corner near 20 MHz} 1310 810 0 0 0.2 0.2 {}
T {40k gate bias} 1630 810 0 0 0.2 0.2 {}
T {200 fF, corner near 20 MHz} 1950 810 0 0 0.2 0.2 {}
T {40k gate bias} 2270 810 0 0 0.2 0.2 {}
T {gate bias for quads and pairs} -60 980 0 0 0.3 0.3 {}
T {1 unit} 40 1030 0 0 0.2 0.2 {}
T {pmos mirror} 360 1030 0 0 0.2 0.2 {}
T {20 uA into stack} 680 1030 0 0 0.2 0.2 {}
T {quads 0.35 V above pairs} 990 1030 0 0 0.2 0.2 {}
T {pair replica at equal density} 1320 1030 0 0 0.2 0.2 {}
T {0.25 V tail headroom} 1630 1030 0 0 0.2 0.2 {}
T {decoupling} 1950 1030 0 0 0.2 0.2 {}
T {decoupling} 2270 1030 0 0 0.2 0.2 {}
T {wire estimate} 30 1250 0 0 0.2 0.2 {}
T {wire estimate} 350 1250 0 0 0.2 0.2 {}
T {core enable} -60 1420 0 0 0.3 0.3 {}
T {passes bias when en high} 680 1470 0 0 0.2 0.2 {}
T {tails off when en low} 1000 1470 0 0 0.2 0.2 {}
T {wire estimate} 1310 1470 0 0 0.2 0.2 {}
T {XOR core: two Gilbert cells with swapped inputs, summed into one load} -60 1640 0 0 0.3 0.3 {}
T {10 units, 200 uA} 40 1690 0 0 0.2 0.2 {}
T {lower pair} 360 1690 0 0 0.2 0.2 {}
T {lower pair} 680 1690 0 0 0.2 0.2 {}
T {quad, min L} 1000 1690 0 0 0.2 0.2 {}
T {10 units, 200 uA} 2280 1690 0 0 0.2 0.2 {}
T {lower pair} 40 1910 0 0 0.2 0.2 {}
T {lower pair} 360 1910 0 0 0.2 0.2 {}
T {quad, min L} 680 1910 0 0 0.2 0.2 {}
T {1.2k, wide for matching} 1950 1910 0 0 0.2 0.2 {}
T {wire estimate} 30 2130 0 0 0.2 0.2 {}
T {wire estimate} 350 2130 0 0 0.2 0.2 {}
T {averager, two poles of 10 ns} -60 2300 0 0 0.3 0.3 {}
T {20k} 30 2350 0 0 0.2 0.2 {}
T {0.5 pF, 10 ns} 350 2350 0 0 0.2 0.2 {}
T {40k} 670 2350 0 0 0.2 0.2 {}
T {0.25 pF, 10 ns} 990 2350 0 0 0.2 0.2 {}
T {20k} 1310 2350 0 0 0.2 0.2 {}
T {0.5 pF, 10 ns} 1630 2350 0 0 0.2 0.2 {}
T {40k} 1950 2350 0 0 0.2 0.2 {}
T {0.25 pF, 10 ns} 2270 2350 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -480 0 0 {name=p1 lab=oi_p}
C {devices/ipin.sym} -400 -450 0 0 {name=p2 lab=oi_n}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=oq_p}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=oq_n}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=avg_p}
C {devices/opin.sym} -400 -330 0 0 {name=p6 lab=avg_n}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 -270 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -400 -240 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -210 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 220 0 0 {name=M10 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l6 lab=oi_p}
C {devices/lab_pin.sym} 20 250 0 0 {name=l7 lab=follow_i_p}
C {devices/lab_pin.sym} 20 220 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=M14 W=2 L=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 190 0 0 {name=l9 lab=follow_i_p}
C {devices/lab_pin.sym} 300 220 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 340 250 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 340 220 0 0 {name=l12 lab=vss}
C {devices/capa.sym} 640 220 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 640 190 0 0 {name=l13 lab=follow_i_p}
C {devices/lab_pin.sym} 640 250 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 190 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 940 220 0 0 {name=l16 lab=oi_n}
C {devices/lab_pin.sym} 980 250 0 0 {name=l17 lab=follow_i_n}
C {devices/lab_pin.sym} 980 220 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 220 0 0 {name=M15 W=2 L=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l19 lab=follow_i_n}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l20 lab=ibias}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l22 lab=vss}
C {devices/capa.sym} 1600 220 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 190 0 0 {name=l23 lab=follow_i_n}
C {devices/lab_pin.sym} 1600 250 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 220 0 0 {name=M12 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 190 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l26 lab=oq_p}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l27 lab=follow_q_p}
C {devices/lab_pin.sym} 1940 220 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 220 0 0 {name=M16 W=2 L=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 190 0 0 {name=l29 lab=follow_q_p}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2260 220 0 0 {name=l32 lab=vss}
C {devices/capa.sym} 0 440 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 410 0 0 {name=l33 lab=follow_q_p}
C {devices/lab_pin.sym} 0 470 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=M13 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 410 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 300 440 0 0 {name=l36 lab=oq_n}
C {devices/lab_pin.sym} 340 470 0 0 {name=l37 lab=follow_q_n}
C {devices/lab_pin.sym} 340 440 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 440 0 0 {name=M17 W=2 L=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 410 0 0 {name=l39 lab=follow_q_n}
C {devices/lab_pin.sym} 620 440 0 0 {name=l40 lab=ibias}
C {devices/lab_pin.sym} 660 470 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 660 440 0 0 {name=l42 lab=vss}
C {devices/capa.sym} 960 440 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 410 0 0 {name=l43 lab=follow_q_n}
C {devices/lab_pin.sym} 960 470 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 660 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 630 0 0 {name=l45 lab=follow_i_p}
C {devices/lab_pin.sym} 0 690 0 0 {name=l46 lab=upper_a_p}
C {sky130_fd_pr/res_high_po.sym} 320 660 0 0 {name=R1 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 630 0 0 {name=l47 lab=bias_upper}
C {devices/lab_pin.sym} 320 690 0 0 {name=l48 lab=upper_a_p}
C {devices/lab_pin.sym} 300 660 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 660 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 630 0 0 {name=l50 lab=follow_i_n}
C {devices/lab_pin.sym} 640 690 0 0 {name=l51 lab=upper_a_n}
C {sky130_fd_pr/res_high_po.sym} 960 660 0 0 {name=R2 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 630 0 0 {name=l52 lab=bias_upper}
C {devices/lab_pin.sym} 960 690 0 0 {name=l53 lab=upper_a_n}
C {devices/lab_pin.sym} 940 660 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 660 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l55 lab=follow_i_p}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l56 lab=lower_b_p}
C {sky130_fd_pr/res_high_po.sym} 1600 660 0 0 {name=R3 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l57 lab=bias_lower}
C {devices/lab_pin.sym} 1600 690 0 0 {name=l58 lab=lower_b_p}
C {devices/lab_pin.sym} 1580 660 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 660 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 630 0 0 {name=l60 lab=follow_i_n}
C {devices/lab_pin.sym} 1920 690 0 0 {name=l61 lab=lower_b_n}
C {sky130_fd_pr/res_high_po.sym} 2240 660 0 0 {name=R4 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 630 0 0 {name=l62 lab=bias_lower}
C {devices/lab_pin.sym} 2240 690 0 0 {name=l63 lab=lower_b_n}
C {devices/lab_pin.sym} 2220 660 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 880 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 850 0 0 {name=l65 lab=follow_q_p}
C {devices/lab_pin.sym} 0 910 0 0 {name=l66 lab=upper_b_p}
C {sky130_fd_pr/res_high_po.sym} 320 880 0 0 {name=R5 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 850 0 0 {name=l67 lab=bias_upper}
C {devices/lab_pin.sym} 320 910 0 0 {name=l68 lab=upper_b_p}
C {devices/lab_pin.sym} 300 880 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 880 0 0 {name=C6 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 850 0 0 {name=l70 lab=follow_q_n}
C {devices/lab_pin.sym} 640 910 0 0 {name=l71 lab=upper_b_n}
C {sky130_fd_pr/res_high_po.sym} 960 880 0 0 {name=R6 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 850 0 0 {name=l72 lab=bias_upper}
C {devices/lab_pin.sym} 960 910 0 0 {name=l73 lab=upper_b_n}
C {devices/lab_pin.sym} 940 880 0 0 {name=l74 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1280 880 0 0 {name=C7 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1280 850 0 0 {name=l75 lab=follow_q_p}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l76 lab=lower_a_p}
C {sky130_fd_pr/res_high_po.sym} 1600 880 0 0 {name=R7 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 850 0 0 {name=l77 lab=bias_lower}
C {devices/lab_pin.sym} 1600 910 0 0 {name=l78 lab=lower_a_p}
C {devices/lab_pin.sym} 1580 880 0 0 {name=l79 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 880 0 0 {name=C8 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 850 0 0 {name=l80 lab=follow_q_n}
C {devices/lab_pin.sym} 1920 910 0 0 {name=l81 lab=lower_a_n}
C {sky130_fd_pr/res_high_po.sym} 2240 880 0 0 {name=R8 W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 850 0 0 {name=l82 lab=bias_lower}
C {devices/lab_pin.sym} 2240 910 0 0 {name=l83 lab=lower_a_n}
C {devices/lab_pin.sym} 2220 880 0 0 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M20 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l85 lab=mirror_p}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l86 lab=ibias}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 320 1100 0 0 {name=M21 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l90 lab=mirror_p}
C {devices/lab_pin.sym} 340 1130 0 0 {name=l91 lab=mirror_p}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 1100 0 0 {name=M22 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1070 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l94 lab=mirror_p}
C {devices/lab_pin.sym} 660 1130 0 0 {name=l95 lab=bias_upper}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 960 1100 0 0 {name=R9 W=0.35 L=19.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l97 lab=bias_upper}
C {devices/lab_pin.sym} 960 1130 0 0 {name=l98 lab=bias_lower}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l99 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1100 0 0 {name=M23 W=2.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1070 0 0 {name=l100 lab=bias_lower}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l101 lab=bias_lower}
C {devices/lab_pin.sym} 1300 1130 0 0 {name=l102 lab=replica_tail}
C {devices/lab_pin.sym} 1300 1100 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1100 0 0 {name=R10 W=0.35 L=11.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l104 lab=replica_tail}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 1100 0 0 {name=C9 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l107 lab=bias_upper}
C {devices/lab_pin.sym} 1920 1130 0 0 {name=l108 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 1100 0 0 {name=C10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 1070 0 0 {name=l109 lab=bias_lower}
C {devices/lab_pin.sym} 2240 1130 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 0 1320 0 0 {name=Cw5 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l111 lab=bias_upper}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 320 1320 0 0 {name=Cw6 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l113 lab=bias_lower}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1540 0 0 {name=M24 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l116 lab=en}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l117 lab=en_b}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 1540 0 0 {name=M25 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1510 0 0 {name=l119 lab=en_b}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l120 lab=en}
C {devices/lab_pin.sym} 340 1570 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1540 0 0 {name=M26 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1510 0 0 {name=l123 lab=ibias}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l124 lab=en}
C {devices/lab_pin.sym} 660 1570 0 0 {name=l125 lab=core_gate}
C {devices/lab_pin.sym} 660 1540 0 0 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1540 0 0 {name=M27 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1510 0 0 {name=l127 lab=core_gate}
C {devices/lab_pin.sym} 940 1540 0 0 {name=l128 lab=en_b}
C {devices/lab_pin.sym} 980 1570 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 980 1540 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 1280 1540 0 0 {name=Cw7 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 1510 0 0 {name=l131 lab=core_gate}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M30 W=2 L=0.5 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l133 lab=tail_a}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l134 lab=core_gate}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 20 1760 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1760 0 0 {name=M31 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1730 0 0 {name=l137 lab=drain_a1}
C {devices/lab_pin.sym} 300 1760 0 0 {name=l138 lab=lower_a_p}
C {devices/lab_pin.sym} 340 1790 0 0 {name=l139 lab=tail_a}
C {devices/lab_pin.sym} 340 1760 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1760 0 0 {name=M32 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1730 0 0 {name=l141 lab=drain_a2}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l142 lab=lower_a_n}
C {devices/lab_pin.sym} 660 1790 0 0 {name=l143 lab=tail_a}
C {devices/lab_pin.sym} 660 1760 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1760 0 0 {name=M33 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1730 0 0 {name=l145 lab=out_p}
C {devices/lab_pin.sym} 940 1760 0 0 {name=l146 lab=upper_a_p}
C {devices/lab_pin.sym} 980 1790 0 0 {name=l147 lab=drain_a1}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1760 0 0 {name=M34 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1730 0 0 {name=l149 lab=out_n}
C {devices/lab_pin.sym} 1260 1760 0 0 {name=l150 lab=upper_a_n}
C {devices/lab_pin.sym} 1300 1790 0 0 {name=l151 lab=drain_a1}
C {devices/lab_pin.sym} 1300 1760 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1760 0 0 {name=M35 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1730 0 0 {name=l153 lab=out_p}
C {devices/lab_pin.sym} 1580 1760 0 0 {name=l154 lab=upper_a_n}
C {devices/lab_pin.sym} 1620 1790 0 0 {name=l155 lab=drain_a2}
C {devices/lab_pin.sym} 1620 1760 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 1760 0 0 {name=M36 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1730 0 0 {name=l157 lab=out_n}
C {devices/lab_pin.sym} 1900 1760 0 0 {name=l158 lab=upper_a_p}
C {devices/lab_pin.sym} 1940 1790 0 0 {name=l159 lab=drain_a2}
C {devices/lab_pin.sym} 1940 1760 0 0 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1760 0 0 {name=M40 W=2 L=0.5 nf=1 mult=10 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 1730 0 0 {name=l161 lab=tail_b}
C {devices/lab_pin.sym} 2220 1760 0 0 {name=l162 lab=core_gate}
C {devices/lab_pin.sym} 2260 1790 0 0 {name=l163 lab=vss}
C {devices/lab_pin.sym} 2260 1760 0 0 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=M41 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l165 lab=drain_b1}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l166 lab=lower_b_p}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l167 lab=tail_b}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1980 0 0 {name=M42 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1950 0 0 {name=l169 lab=drain_b2}
C {devices/lab_pin.sym} 300 1980 0 0 {name=l170 lab=lower_b_n}
C {devices/lab_pin.sym} 340 2010 0 0 {name=l171 lab=tail_b}
C {devices/lab_pin.sym} 340 1980 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1980 0 0 {name=M43 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1950 0 0 {name=l173 lab=out_p}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l174 lab=upper_b_p}
C {devices/lab_pin.sym} 660 2010 0 0 {name=l175 lab=drain_b1}
C {devices/lab_pin.sym} 660 1980 0 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1980 0 0 {name=M44 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1950 0 0 {name=l177 lab=out_n}
C {devices/lab_pin.sym} 940 1980 0 0 {name=l178 lab=upper_b_n}
C {devices/lab_pin.sym} 980 2010 0 0 {name=l179 lab=drain_b1}
C {devices/lab_pin.sym} 980 1980 0 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1980 0 0 {name=M45 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1950 0 0 {name=l181 lab=out_p}
C {devices/lab_pin.sym} 1260 1980 0 0 {name=l182 lab=upper_b_n}
C {devices/lab_pin.sym} 1300 2010 0 0 {name=l183 lab=drain_b2}
C {devices/lab_pin.sym} 1300 1980 0 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1980 0 0 {name=M46 W=12 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1950 0 0 {name=l185 lab=out_n}
C {devices/lab_pin.sym} 1580 1980 0 0 {name=l186 lab=upper_b_p}
C {devices/lab_pin.sym} 1620 2010 0 0 {name=l187 lab=drain_b2}
C {devices/lab_pin.sym} 1620 1980 0 0 {name=l188 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 1980 0 0 {name=R11 W=4 L=13.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 1950 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1920 2010 0 0 {name=l190 lab=out_p}
C {devices/lab_pin.sym} 1900 1980 0 0 {name=l191 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2240 1980 0 0 {name=R12 W=4 L=13.4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2240 1950 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 2240 2010 0 0 {name=l193 lab=out_n}
C {devices/lab_pin.sym} 2220 1980 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l195 lab=out_p}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 320 2200 0 0 {name=Cw9 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 320 2170 0 0 {name=l197 lab=out_n}
C {devices/lab_pin.sym} 320 2230 0 0 {name=l198 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2420 0 0 {name=R13 W=0.35 L=19.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 2390 0 0 {name=l199 lab=out_p}
C {devices/lab_pin.sym} 0 2450 0 0 {name=l200 lab=mid_p}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l201 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 2420 0 0 {name=C11 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 2390 0 0 {name=l202 lab=mid_p}
C {devices/lab_pin.sym} 320 2450 0 0 {name=l203 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 640 2420 0 0 {name=R14 W=0.35 L=39.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 2390 0 0 {name=l204 lab=mid_p}
C {devices/lab_pin.sym} 640 2450 0 0 {name=l205 lab=avg_p}
C {devices/lab_pin.sym} 620 2420 0 0 {name=l206 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 2420 0 0 {name=C12 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 2390 0 0 {name=l207 lab=avg_p}
C {devices/lab_pin.sym} 960 2450 0 0 {name=l208 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 2420 0 0 {name=R15 W=0.35 L=19.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 2390 0 0 {name=l209 lab=out_n}
C {devices/lab_pin.sym} 1280 2450 0 0 {name=l210 lab=mid_n}
C {devices/lab_pin.sym} 1260 2420 0 0 {name=l211 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2420 0 0 {name=C13 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2390 0 0 {name=l212 lab=mid_n}
C {devices/lab_pin.sym} 1600 2450 0 0 {name=l213 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 2420 0 0 {name=R16 W=0.35 L=39.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1920 2390 0 0 {name=l214 lab=mid_n}
C {devices/lab_pin.sym} 1920 2450 0 0 {name=l215 lab=avg_n}
C {devices/lab_pin.sym} 1900 2420 0 0 {name=l216 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2240 2420 0 0 {name=C14 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2240 2390 0 0 {name=l217 lab=avg_n}
C {devices/lab_pin.sym} 2240 2450 0 0 {name=l218 lab=vss}
T {Enable edge} -60 2560 0 0 0.3 0.3 {}
T {slows the enable edge, 0.1 pF, so its drivers' Miller kicks stay inside the rails} 40 2680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2640 0 0 {name=C15 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2610 0 0 {name=l_en_mim1 sel=true lab=en}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l_en_mim2 sel=true lab=vss}
