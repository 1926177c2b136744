v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {The end units are shortened to centre each threshold between 1.71 V and 1.89 V, where the ratio moves it by 20 mV} -400 -440 0 0 0.3 0.3 {}
T {trims ref_hi} -60 50 0 0 0.2 0.2 {}
T {unit, 1 MOhm in all} 240 50 0 0 0.2 0.2 {}
T {trims ref_lo} 1440 1150 0 0 0.2 0.2 {}
T {3 uA} -60 1370 0 0 0.2 0.2 {}
T {3 uA tail} 1140 1370 0 0 0.2 0.2 {}
T {3 uA tail} 1140 1590 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=vc_low}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=vc_high}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1 W=0.35 L=2.95 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=lad1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=R2 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=lad1}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=lad2}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 0 0 0 {name=R3 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=lad2}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=lad3}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 0 0 0 {name=R4 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l10 sig_type=std_logic lab=lad3}
C {devices/lab_pin.sym} 900 30 0 0 {name=l11 sig_type=std_logic lab=lad4}
C {devices/lab_pin.sym} 880 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 0 0 0 {name=R5 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l13 sig_type=std_logic lab=lad4}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l14 sig_type=std_logic lab=lad5}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 0 0 0 {name=R6 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l16 sig_type=std_logic lab=lad5}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l17 sig_type=std_logic lab=lad6}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 220 0 0 {name=R7 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 190 0 0 {name=l19 sig_type=std_logic lab=lad6}
C {devices/lab_pin.sym} 0 250 0 0 {name=l20 sig_type=std_logic lab=lad7}
C {devices/lab_pin.sym} -20 220 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 220 0 0 {name=R8 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 190 0 0 {name=l22 sig_type=std_logic lab=lad7}
C {devices/lab_pin.sym} 300 250 0 0 {name=l23 sig_type=std_logic lab=lad8}
C {devices/lab_pin.sym} 280 220 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 220 0 0 {name=R9 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 190 0 0 {name=l25 sig_type=std_logic lab=lad8}
C {devices/lab_pin.sym} 600 250 0 0 {name=l26 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 580 220 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 220 0 0 {name=R10 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 190 0 0 {name=l28 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 900 250 0 0 {name=l29 sig_type=std_logic lab=lad10}
C {devices/lab_pin.sym} 880 220 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 220 0 0 {name=R11 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l31 sig_type=std_logic lab=lad10}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l32 sig_type=std_logic lab=lad11}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 220 0 0 {name=R12 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l34 sig_type=std_logic lab=lad11}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l35 sig_type=std_logic lab=lad12}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 440 0 0 {name=R13 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 410 0 0 {name=l37 sig_type=std_logic lab=lad12}
C {devices/lab_pin.sym} 0 470 0 0 {name=l38 sig_type=std_logic lab=lad13}
C {devices/lab_pin.sym} -20 440 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 440 0 0 {name=R14 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 410 0 0 {name=l40 sig_type=std_logic lab=lad13}
C {devices/lab_pin.sym} 300 470 0 0 {name=l41 sig_type=std_logic lab=lad14}
C {devices/lab_pin.sym} 280 440 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 440 0 0 {name=R15 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 410 0 0 {name=l43 sig_type=std_logic lab=lad14}
C {devices/lab_pin.sym} 600 470 0 0 {name=l44 sig_type=std_logic lab=lad15}
C {devices/lab_pin.sym} 580 440 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 440 0 0 {name=R16 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 410 0 0 {name=l46 sig_type=std_logic lab=lad15}
C {devices/lab_pin.sym} 900 470 0 0 {name=l47 sig_type=std_logic lab=lad16}
C {devices/lab_pin.sym} 880 440 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 440 0 0 {name=R17 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 410 0 0 {name=l49 sig_type=std_logic lab=lad16}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l50 sig_type=std_logic lab=lad17}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 440 0 0 {name=R18 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 410 0 0 {name=l52 sig_type=std_logic lab=lad17}
C {devices/lab_pin.sym} 1500 470 0 0 {name=l53 sig_type=std_logic lab=lad18}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 660 0 0 {name=R19 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 630 0 0 {name=l55 sig_type=std_logic lab=lad18}
C {devices/lab_pin.sym} 0 690 0 0 {name=l56 sig_type=std_logic lab=lad19}
C {devices/lab_pin.sym} -20 660 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 660 0 0 {name=R20 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 630 0 0 {name=l58 sig_type=std_logic lab=lad19}
C {devices/lab_pin.sym} 300 690 0 0 {name=l59 sig_type=std_logic lab=lad20}
C {devices/lab_pin.sym} 280 660 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 660 0 0 {name=R21 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 630 0 0 {name=l61 sig_type=std_logic lab=lad20}
C {devices/lab_pin.sym} 600 690 0 0 {name=l62 sig_type=std_logic lab=lad21}
C {devices/lab_pin.sym} 580 660 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 660 0 0 {name=R22 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 630 0 0 {name=l64 sig_type=std_logic lab=lad21}
C {devices/lab_pin.sym} 900 690 0 0 {name=l65 sig_type=std_logic lab=lad22}
C {devices/lab_pin.sym} 880 660 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 660 0 0 {name=R23 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l67 sig_type=std_logic lab=lad22}
C {devices/lab_pin.sym} 1200 690 0 0 {name=l68 sig_type=std_logic lab=lad23}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 660 0 0 {name=R24 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l70 sig_type=std_logic lab=lad23}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l71 sig_type=std_logic lab=lad24}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 880 0 0 {name=R25 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l73 sig_type=std_logic lab=lad24}
C {devices/lab_pin.sym} 0 910 0 0 {name=l74 sig_type=std_logic lab=lad25}
C {devices/lab_pin.sym} -20 880 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 880 0 0 {name=R26 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 850 0 0 {name=l76 sig_type=std_logic lab=lad25}
C {devices/lab_pin.sym} 300 910 0 0 {name=l77 sig_type=std_logic lab=lad26}
C {devices/lab_pin.sym} 280 880 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 880 0 0 {name=R27 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 850 0 0 {name=l79 sig_type=std_logic lab=lad26}
C {devices/lab_pin.sym} 600 910 0 0 {name=l80 sig_type=std_logic lab=lad27}
C {devices/lab_pin.sym} 580 880 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 880 0 0 {name=R28 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 850 0 0 {name=l82 sig_type=std_logic lab=lad27}
C {devices/lab_pin.sym} 900 910 0 0 {name=l83 sig_type=std_logic lab=lad28}
C {devices/lab_pin.sym} 880 880 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 880 0 0 {name=R29 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 850 0 0 {name=l85 sig_type=std_logic lab=lad28}
C {devices/lab_pin.sym} 1200 910 0 0 {name=l86 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 880 0 0 {name=R30 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 850 0 0 {name=l88 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 1500 910 0 0 {name=l89 sig_type=std_logic lab=lad30}
C {devices/lab_pin.sym} 1480 880 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1100 0 0 {name=R31 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l91 sig_type=std_logic lab=lad30}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l92 sig_type=std_logic lab=lad31}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1100 0 0 {name=R32 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l94 sig_type=std_logic lab=lad31}
C {devices/lab_pin.sym} 300 1130 0 0 {name=l95 sig_type=std_logic lab=lad32}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1100 0 0 {name=R33 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l97 sig_type=std_logic lab=lad32}
C {devices/lab_pin.sym} 600 1130 0 0 {name=l98 sig_type=std_logic lab=lad33}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 900 1100 0 0 {name=R34 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l100 sig_type=std_logic lab=lad33}
C {devices/lab_pin.sym} 900 1130 0 0 {name=l101 sig_type=std_logic lab=lad34}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1100 0 0 {name=R35 W=0.35 L=4 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1070 0 0 {name=l103 sig_type=std_logic lab=lad34}
C {devices/lab_pin.sym} 1200 1130 0 0 {name=l104 sig_type=std_logic lab=lad35}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 1100 0 0 {name=R36 W=0.35 L=2.59 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1070 0 0 {name=l106 sig_type=std_logic lab=lad35}
C {devices/lab_pin.sym} 1500 1130 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1320 0 0 {name=R37 W=0.35 L=28 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=M1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l112 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l113 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=M2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l116 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l117 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1320 0 0 {name=M3 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l120 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 880 1320 0 0 {name=l121 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 1290 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1320 0 0 {name=M4 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l124 sig_type=std_logic lab=tail_lo}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l125 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 1290 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1320 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1320 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1350 0 1 {name=l128 sig_type=std_logic lab=load_lo}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l129 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1520 1290 0 1 {name=l130 sig_type=std_logic lab=tail_lo}
C {devices/lab_pin.sym} 1520 1320 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l132 sig_type=std_logic lab=cmp_lo}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l133 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l134 sig_type=std_logic lab=tail_lo}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1540 0 0 {name=M7 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1510 0 1 {name=l136 sig_type=std_logic lab=load_lo}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l137 sig_type=std_logic lab=load_lo}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1540 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1540 0 0 {name=M8 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1510 0 1 {name=l140 sig_type=std_logic lab=cmp_lo}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l141 sig_type=std_logic lab=load_lo}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1540 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 900 1540 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1540 0 0 {name=l144 sig_type=std_logic lab=cmp_lo}
C {devices/lab_pin.sym} 940 1540 0 1 {name=l145 sig_type=std_logic lab=vc_low}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=M9 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1510 0 1 {name=l146 sig_type=std_logic lab=tail_hi}
C {devices/lab_pin.sym} 1180 1540 0 0 {name=l147 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1540 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1540 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1510 0 1 {name=l150 sig_type=std_logic lab=load_hi}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=l151 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l152 sig_type=std_logic lab=tail_hi}
C {devices/lab_pin.sym} 1520 1540 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l154 sig_type=std_logic lab=cmp_hi}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l155 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l156 sig_type=std_logic lab=tail_hi}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1760 0 0 {name=M12 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l158 sig_type=std_logic lab=load_hi}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l159 sig_type=std_logic lab=load_hi}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1760 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1760 0 0 {name=M13 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l162 sig_type=std_logic lab=cmp_hi}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l163 sig_type=std_logic lab=load_hi}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1760 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 900 1760 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1760 0 0 {name=l166 sig_type=std_logic lab=cmp_hi}
C {devices/lab_pin.sym} 940 1760 0 1 {name=l167 sig_type=std_logic lab=hi_b}
C {sky130_stdcells/inv_1.sym} 1200 1760 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1760 0 0 {name=l168 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 1240 1760 0 1 {name=l169 sig_type=std_logic lab=vc_high}
