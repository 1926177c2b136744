v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1 units} 330 -560 0 0 0.2 0.2 {}
T {1 units} 590 -560 0 0 0.2 0.2 {}
T {switch, 26 um per unit} 860 -560 0 0 0.2 0.2 {}
T {grounds the drain when on} 1120 -560 0 0 0.2 0.2 {}
T {grounds the drain when on} 1380 -560 0 0 0.2 0.2 {}
T {off drain at ctap} 1630 -560 0 0 0.2 0.2 {}
T {off drain at ctap} 330 -360 0 0 0.2 0.2 {}
T {2 units} 330 -160 0 0 0.2 0.2 {}
T {2 units} 590 -160 0 0 0.2 0.2 {}
T {switch, 26 um per unit} 860 -160 0 0 0.2 0.2 {}
T {grounds the drain when on} 1120 -160 0 0 0.2 0.2 {}
T {grounds the drain when on} 1380 -160 0 0 0.2 0.2 {}
T {off drain at ctap} 1630 -160 0 0 0.2 0.2 {}
T {off drain at ctap} 330 40 0 0 0.2 0.2 {}
T {4 units} 330 240 0 0 0.2 0.2 {}
T {4 units} 590 240 0 0 0.2 0.2 {}
T {switch, 26 um per unit} 860 240 0 0 0.2 0.2 {}
T {grounds the drain when on} 1120 240 0 0 0.2 0.2 {}
T {grounds the drain when on} 1380 240 0 0 0.2 0.2 {}
T {off drain at ctap} 1630 240 0 0 0.2 0.2 {}
T {off drain at ctap} 330 440 0 0 0.2 0.2 {}
T {8 units} 330 640 0 0 0.2 0.2 {}
T {8 units} 590 640 0 0 0.2 0.2 {}
T {switch, 26 um per unit} 860 640 0 0 0.2 0.2 {}
T {grounds the drain when on} 1120 640 0 0 0.2 0.2 {}
T {grounds the drain when on} 1380 640 0 0 0.2 0.2 {}
T {off drain at ctap} 1630 640 0 0 0.2 0.2 {}
T {off drain at ctap} 330 840 0 0 0.2 0.2 {}
T {wire estimate} 330 1040 0 0 0.2 0.2 {}
T {wire estimate} 590 1040 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=tap_p}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=tap_n}
C {devices/ipin.sym} -200 -540 0 0 {name=p3 lab=ctap}
C {devices/ipin.sym} -200 -510 0 0 {name=p4 lab=band0}
C {devices/ipin.sym} -200 -480 0 0 {name=p5 lab=band1}
C {devices/ipin.sym} -200 -450 0 0 {name=p6 lab=band2}
C {devices/ipin.sym} -200 -420 0 0 {name=p7 lab=band3}
C {devices/iopin.sym} -200 -390 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -600 0 0 {name=C1 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l1 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l2 sig_type=std_logic lab=drain_p0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -600 0 0 {name=C2 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -630 0 0 {name=l3 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 -570 0 0 {name=l4 sig_type=std_logic lab=drain_n0}
C {sky130_fd_pr/nfet_01v8.sym} 820 -600 0 0 {name=M1 W=26 L=0.15 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -630 0 0 {name=l5 sig_type=std_logic lab=drain_p0}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l6 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 840 -570 0 0 {name=l7 sig_type=std_logic lab=drain_n0}
C {devices/lab_pin.sym} 840 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -600 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -630 0 0 {name=l9 sig_type=std_logic lab=drain_p0}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l10 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1100 -570 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -600 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -630 0 0 {name=l13 sig_type=std_logic lab=drain_n0}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l14 sig_type=std_logic lab=band0}
C {devices/lab_pin.sym} 1360 -570 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -600 0 0 {name=R1
W=0.35
L=39.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l17 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l18 sig_type=std_logic lab=drain_p0}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -400 0 0 {name=R2
W=0.35
L=39.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -430 0 0 {name=l20 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l21 sig_type=std_logic lab=drain_n0}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C3 model=cap_mim_m3_1 W=6.0 L=6.0 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l23 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l24 sig_type=std_logic lab=drain_p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -200 0 0 {name=C4 model=cap_mim_m3_1 W=6.0 L=6.0 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l25 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l26 sig_type=std_logic lab=drain_n1}
C {sky130_fd_pr/nfet_01v8.sym} 820 -200 0 0 {name=M4 W=52 L=0.15 nf=12 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -230 0 0 {name=l27 sig_type=std_logic lab=drain_p1}
C {devices/lab_pin.sym} 800 -200 0 0 {name=l28 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 840 -170 0 0 {name=l29 sig_type=std_logic lab=drain_n1}
C {devices/lab_pin.sym} 840 -200 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -230 0 0 {name=l31 sig_type=std_logic lab=drain_p1}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l32 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1100 -170 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -200 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -200 0 0 {name=M6 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -230 0 0 {name=l35 sig_type=std_logic lab=drain_n1}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l36 sig_type=std_logic lab=band1}
C {devices/lab_pin.sym} 1360 -170 0 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=R3
W=0.35
L=39.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l39 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l40 sig_type=std_logic lab=drain_p1}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R4
W=0.35
L=39.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l42 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 300 30 0 0 {name=l43 sig_type=std_logic lab=drain_n1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C5 model=cap_mim_m3_1 W=6.0 L=6.0 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l45 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 230 0 0 {name=l46 sig_type=std_logic lab=drain_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 200 0 0 {name=C6 model=cap_mim_m3_1 W=6.0 L=6.0 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 0 {name=l47 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 230 0 0 {name=l48 sig_type=std_logic lab=drain_n2}
C {sky130_fd_pr/nfet_01v8.sym} 820 200 0 0 {name=M7 W=104 L=0.15 nf=24 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 170 0 0 {name=l49 sig_type=std_logic lab=drain_p2}
C {devices/lab_pin.sym} 800 200 0 0 {name=l50 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 840 230 0 0 {name=l51 sig_type=std_logic lab=drain_n2}
C {devices/lab_pin.sym} 840 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M8 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l53 sig_type=std_logic lab=drain_p2}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l54 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 200 0 0 {name=M9 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 170 0 0 {name=l57 sig_type=std_logic lab=drain_n2}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l58 sig_type=std_logic lab=band2}
C {devices/lab_pin.sym} 1360 230 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R5
W=0.35
L=39.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l61 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l62 sig_type=std_logic lab=drain_p2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 400 0 0 {name=R6
W=0.35
L=39.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 370 0 0 {name=l64 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 300 430 0 0 {name=l65 sig_type=std_logic lab=drain_n2}
C {devices/lab_pin.sym} 280 400 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C7 model=cap_mim_m3_1 W=6.0 L=6.0 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l67 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 630 0 0 {name=l68 sig_type=std_logic lab=drain_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 600 0 0 {name=C8 model=cap_mim_m3_1 W=6.0 L=6.0 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 560 570 0 0 {name=l69 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 630 0 0 {name=l70 sig_type=std_logic lab=drain_n3}
C {sky130_fd_pr/nfet_01v8.sym} 820 600 0 0 {name=M10 W=208 L=0.15 nf=48 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 570 0 0 {name=l71 sig_type=std_logic lab=drain_p3}
C {devices/lab_pin.sym} 800 600 0 0 {name=l72 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 840 630 0 0 {name=l73 sig_type=std_logic lab=drain_n3}
C {devices/lab_pin.sym} 840 600 0 0 {name=l74 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 600 0 0 {name=M11 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 570 0 0 {name=l75 sig_type=std_logic lab=drain_p3}
C {devices/lab_pin.sym} 1060 600 0 0 {name=l76 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1100 630 0 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 600 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 600 0 0 {name=M12 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 570 0 0 {name=l79 sig_type=std_logic lab=drain_n3}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l80 sig_type=std_logic lab=band3}
C {devices/lab_pin.sym} 1360 630 0 0 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 600 0 0 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R7
W=0.35
L=39.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l83 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l84 sig_type=std_logic lab=drain_p3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l85 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 800 0 0 {name=R8
W=0.35
L=39.24
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 770 0 0 {name=l86 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 300 830 0 0 {name=l87 sig_type=std_logic lab=drain_n3}
C {devices/lab_pin.sym} 280 800 0 0 {name=l88 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1000 0 0 {name=Cw1
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 970 0 0 {name=l89 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 1000 0 0 {name=Cw2
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 970 0 0 {name=l91 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l92 sig_type=std_logic lab=vss}
