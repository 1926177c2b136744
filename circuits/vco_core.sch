v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {20 uA unit reference, wide for mirror headroom} 340 -560 0 0 0.2 0.2 {}
T {off when en low} 600 -560 0 0 0.2 0.2 {}
T {en inverter} 860 -560 0 0 0.2 0.2 {}
T {en inverter} 1120 -560 0 0 0.2 0.2 {}
T {240 uA, the most the tail may take} 1380 -560 0 0 0.2 0.2 {}
T {cascode headroom, 0.3 V at 160 uA} 1630 -560 0 0 0.2 0.2 {}
T {mirror reference, lvt for headroom} 340 -360 0 0 0.2 0.2 {}
T {reference cascode, lvt} 600 -360 0 0 0.2 0.2 {}
T {tail, 60x the reference} 860 -360 0 0 0.2 0.2 {}
T {cascode} 1120 -360 0 0 0.2 0.2 {}
T {source off when en low} 1380 -360 0 0 0.2 0.2 {}
T {2.75 mA at gm/Id 14, min L} 1640 -360 0 0 0.2 0.2 {}
T {2.75 mA at gm/Id 14, min L} 340 -160 0 0 0.2 0.2 {}
T {cross coupling, 7x gate C} 590 -160 0 0 0.2 0.2 {}
T {cross coupling, 7x gate C} 850 -160 0 0 0.2 0.2 {}
T {gate bias feed} 1110 -160 0 0 0.2 0.2 {}
T {gate bias feed} 1370 -160 0 0 0.2 0.2 {}
T {ctap divider, 1/2} 1630 -160 0 0 0.2 0.2 {}
T {ctap divider, 1/2} 330 40 0 0 0.2 0.2 {}
T {second harmonic filter} 590 40 0 0 0.2 0.2 {}
T {reference, 1.0 V at ctap} 850 40 0 0 0.2 0.2 {}
T {reference, 1.0 V at ctap} 1110 40 0 0 0.2 0.2 {}
T {reference filter} 1370 40 0 0 0.2 0.2 {}
T {OTA tail, lvt, 1.25x the reference} 1640 40 0 0 0.2 0.2 {}
T {OTA input, lvt, L 1 for gain} 340 240 0 0 0.2 0.2 {}
T {OTA input, lvt, L 1 for gain} 600 240 0 0 0.2 0.2 {}
T {OTA load} 860 240 0 0 0.2 0.2 {}
T {OTA load} 1120 240 0 0 0.2 0.2 {}
T {loop compensation} 1370 240 0 0 0.2 0.2 {}
T {loop zero} 1630 240 0 0 0.2 0.2 {}
T {pair off when en low} 340 440 0 0 0.2 0.2 {}
T {centre-tap decoupling} 590 440 0 0 0.2 0.2 {}
T {fixed tank C at the ends} 850 440 0 0 0.2 0.2 {}
T {wire estimate} 1110 440 0 0 0.2 0.2 {}
T {wire estimate} 1370 440 0 0 0.2 0.2 {}
T {wire estimate} 1630 440 0 0 0.2 0.2 {}
T {wire estimate} 330 640 0 0 0.2 0.2 {}
T {wire estimate} 590 640 0 0 0.2 0.2 {}
T {wire estimate} 850 640 0 0 0.2 0.2 {}
T {wire estimate} 1110 640 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=end_p}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=end_n}
C {devices/iopin.sym} -200 -540 0 0 {name=p3 lab=tap_p}
C {devices/iopin.sym} -200 -510 0 0 {name=p4 lab=tap_n}
C {devices/iopin.sym} -200 -480 0 0 {name=p5 lab=ctap}
C {devices/ipin.sym} -200 -450 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -200 -420 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -200 -390 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -200 -360 0 0 {name=p9 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -600 0 0 {name=M1 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -630 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 -570 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -600 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 560 -600 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -630 0 0 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l6 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 580 -570 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 -600 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -570 0 0 {name=l9 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 800 -600 0 0 {name=l10 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 840 -630 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -600 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -600 0 0 {name=M4 W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -630 0 0 {name=l13 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1100 -570 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 -600 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1340 -600 0 0 {name=M5 W=8 L=0.5 nf=1 mult=12 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -630 0 0 {name=l17 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l18 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1360 -570 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1360 -600 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -600 0 0 {name=R1
W=0.69
L=3.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l22 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1580 -600 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=M6 W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l24 sig_type=std_logic lab=pmid}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l25 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 -400 0 0 {name=M7 W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -370 0 0 {name=l28 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l29 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 580 -430 0 0 {name=l30 sig_type=std_logic lab=pmid}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 -400 0 0 {name=M8 W=24 L=0.5 nf=4 mult=60 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 -370 0 0 {name=l32 sig_type=std_logic lab=pout}
C {devices/lab_pin.sym} 800 -400 0 0 {name=l33 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 840 -430 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 -400 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1080 -400 0 0 {name=M9 W=24 L=0.5 nf=4 mult=60 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 -370 0 0 {name=l36 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l37 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 1100 -430 0 0 {name=l38 sig_type=std_logic lab=pout}
C {devices/lab_pin.sym} 1100 -400 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 -400 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 -370 0 0 {name=l40 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1320 -400 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1360 -430 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1360 -400 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -400 0 0 {name=M11 W=360 L=0.15 nf=72 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -430 0 0 {name=l44 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 1580 -400 0 0 {name=l45 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1620 -370 0 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -400 0 0 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M12 W=360 L=0.15 nf=72 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l48 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l49 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 320 -170 0 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 -200 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -200 0 0 {name=C1 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l52 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l53 sig_type=std_logic lab=gate_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -200 0 0 {name=C2 model=cap_mim_m3_1 W=42 L=42 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l54 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l55 sig_type=std_logic lab=gate_n}
C {sky130_fd_pr/res_high_po.sym} 1080 -200 0 0 {name=R2
W=0.35
L=4.06
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -230 0 0 {name=l56 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1080 -170 0 0 {name=l57 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 1060 -200 0 0 {name=l58 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 -200 0 0 {name=R3
W=0.35
L=4.06
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 -230 0 0 {name=l59 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1340 -170 0 0 {name=l60 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=R4
W=0.35
L=74.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l62 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l63 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R5
W=0.35
L=74.4
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l65 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 300 30 0 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 0 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -30 0 0 {name=l68 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 560 30 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 0 0 0 {name=R6
W=0.35
L=196.16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 30 0 0 {name=l71 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 800 0 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R7
W=0.35
L=74.85
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l73 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 0 0 0 {name=C4 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=l76 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 1340 30 0 0 {name=l77 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M13 W=30 L=0.5 nf=5 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l78 sig_type=std_logic lab=otas}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l79 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 200 0 0 {name=M14 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 0 {name=l82 sig_type=std_logic lab=ota_d}
C {devices/lab_pin.sym} 280 200 0 0 {name=l83 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 320 170 0 0 {name=l84 sig_type=std_logic lab=otas}
C {devices/lab_pin.sym} 320 200 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 200 0 0 {name=M15 W=80 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 230 0 0 {name=l86 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 540 200 0 0 {name=l87 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 580 170 0 0 {name=l88 sig_type=std_logic lab=otas}
C {devices/lab_pin.sym} 580 200 0 0 {name=l89 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 820 200 0 0 {name=M16 W=40 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 170 0 0 {name=l90 sig_type=std_logic lab=ota_d}
C {devices/lab_pin.sym} 800 200 0 0 {name=l91 sig_type=std_logic lab=ota_d}
C {devices/lab_pin.sym} 840 230 0 0 {name=l92 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 840 200 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 200 0 0 {name=M17 W=40 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 170 0 0 {name=l94 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l95 sig_type=std_logic lab=ota_d}
C {devices/lab_pin.sym} 1100 230 0 0 {name=l96 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 200 0 0 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 200 0 0 {name=C5 model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l98 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 1340 230 0 0 {name=l99 sig_type=std_logic lab=comp}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R8
W=0.35
L=2.05
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l100 sig_type=std_logic lab=comp}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l101 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M18 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 370 0 0 {name=l103 sig_type=std_logic lab=vgb}
C {devices/lab_pin.sym} 280 400 0 0 {name=l104 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 430 0 0 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 400 0 0 {name=l106 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 400 0 0 {name=C6 model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 370 0 0 {name=l107 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 560 430 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 400 0 0 {name=C7 model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l109 sig_type=std_logic lab=end_p}
C {devices/lab_pin.sym} 820 430 0 0 {name=l110 sig_type=std_logic lab=end_n}
C {devices/capa.sym} 1080 400 0 0 {name=Cw1
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1080 370 0 0 {name=l111 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 1080 430 0 0 {name=l112 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1340 400 0 0 {name=Cw2
m=1
value=15f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1340 370 0 0 {name=l113 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 1340 430 0 0 {name=l114 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1600 400 0 0 {name=Cw3
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l115 sig_type=std_logic lab=end_p}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l116 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 600 0 0 {name=Cw4
m=1
value=8f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 570 0 0 {name=l117 sig_type=std_logic lab=end_n}
C {devices/lab_pin.sym} 300 630 0 0 {name=l118 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 600 0 0 {name=Cw5
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 570 0 0 {name=l119 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 560 630 0 0 {name=l120 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 600 0 0 {name=Cw6
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 570 0 0 {name=l121 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 820 630 0 0 {name=l122 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1080 600 0 0 {name=Cw7
m=1
value=3f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l123 sig_type=std_logic lab=gate_n}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l124 sig_type=std_logic lab=vss}
T {detector coupling, 50 fF} 340 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C8 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 770 0 0 {name=l125 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 830 0 0 {name=l126 sig_type=std_logic lab=dg_p}
T {detector coupling, 50 fF} 600 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 800 0 0 {name=C9 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 770 0 0 {name=l127 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 830 0 0 {name=l128 sig_type=std_logic lab=dg_n}
T {detector gate feed, 12 kOhm} 860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 800 0 0 {name=R9
W=0.35
L=13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 770 0 0 {name=l129 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 820 830 0 0 {name=l130 sig_type=std_logic lab=dg_p}
C {devices/lab_pin.sym} 800 800 0 0 {name=l131 sig_type=std_logic lab=vss}
T {detector gate feed, 12 kOhm} 1120 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 800 0 0 {name=R10
W=0.35
L=13
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 770 0 0 {name=l132 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1080 830 0 0 {name=l133 sig_type=std_logic lab=dg_n}
C {devices/lab_pin.sym} 1060 800 0 0 {name=l134 sig_type=std_logic lab=vss}
T {peak detector, lvt for headroom} 1380 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 800 0 0 {name=M19 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 770 0 0 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 800 0 0 {name=l136 sig_type=std_logic lab=dg_p}
C {devices/lab_pin.sym} 1360 830 0 0 {name=l137 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1360 800 0 0 {name=l138 sig_type=std_logic lab=vss}
T {peak detector, lvt for headroom} 1640 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 800 0 0 {name=M20 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l139 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l140 sig_type=std_logic lab=dg_n}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l141 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l142 sig_type=std_logic lab=vss}
T {detector sink, 20 uA} 340 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1000 0 0 {name=M21 W=8 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 970 0 0 {name=l143 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l144 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 1030 0 0 {name=l145 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1000 0 0 {name=l146 sig_type=std_logic lab=vss}
T {peak hold, 0.2 pF} 600 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1000 0 0 {name=C10 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 970 0 0 {name=l147 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l148 sig_type=std_logic lab=vss}
T {replica, 4x the detector's current density} 860 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1000 0 0 {name=M22 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 970 0 0 {name=l149 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l150 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l151 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 840 1000 0 0 {name=l152 sig_type=std_logic lab=vss}
T {replica sink, 40 uA} 1120 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 1000 0 0 {name=M23 W=8 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 970 0 0 {name=l153 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 1060 1000 0 0 {name=l154 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1100 1030 0 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1100 1000 0 0 {name=l156 sig_type=std_logic lab=vss}
T {as the peak hold} 1380 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1000 0 0 {name=C11 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 970 0 0 {name=l157 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 1340 1030 0 0 {name=l158 sig_type=std_logic lab=vss}
T {amplitude reference divider} 1640 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=R11
W=0.35
L=26.46
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l159 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l161 sig_type=std_logic lab=vss}
T {amplitude step, 0.14 of vdd} 340 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1200 0 0 {name=R12
W=0.35
L=23.84
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 1170 0 0 {name=l162 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l163 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l164 sig_type=std_logic lab=vss}
T {detector bias, 0.70 of vdd} 600 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 560 1200 0 0 {name=R13
W=0.35
L=42.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 1170 0 0 {name=l165 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 560 1230 0 0 {name=l166 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 540 1200 0 0 {name=l167 sig_type=std_logic lab=vss}
T {reference filter} 860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 1200 0 0 {name=C12 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l168 sig_type=std_logic lab=vh}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l169 sig_type=std_logic lab=vss}
T {holds vg while the taps' DC rises} 1120 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1200 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1170 0 0 {name=l170 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 1080 1230 0 0 {name=l171 sig_type=std_logic lab=vss}
T {amplitude OTA input} 1380 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 1200 0 0 {name=M24 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 1170 0 0 {name=l172 sig_type=std_logic lab=oa_d}
C {devices/lab_pin.sym} 1320 1200 0 0 {name=l173 sig_type=std_logic lab=level}
C {devices/lab_pin.sym} 1360 1230 0 0 {name=l174 sig_type=std_logic lab=oa_t}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l175 sig_type=std_logic lab=vss}
T {amplitude OTA input} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 1200 0 0 {name=M25 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l176 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l177 sig_type=std_logic lab=peak}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l178 sig_type=std_logic lab=oa_t}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l179 sig_type=std_logic lab=vss}
T {OTA tail, 40 uA} 340 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1400 0 0 {name=M26 W=8 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l180 sig_type=std_logic lab=oa_t}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l181 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l182 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1400 0 0 {name=l183 sig_type=std_logic lab=vss}
T {OTA load, lvt for headroom} 600 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 1400 0 0 {name=M27 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 1430 0 0 {name=l184 sig_type=std_logic lab=oa_d}
C {devices/lab_pin.sym} 540 1400 0 0 {name=l185 sig_type=std_logic lab=oa_d}
C {devices/lab_pin.sym} 580 1370 0 0 {name=l186 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l187 sig_type=std_logic lab=vdd}
T {OTA load, lvt for headroom} 860 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1400 0 0 {name=M28 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 1430 0 0 {name=l188 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 800 1400 0 0 {name=l189 sig_type=std_logic lab=oa_d}
C {devices/lab_pin.sym} 840 1370 0 0 {name=l190 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 840 1400 0 0 {name=l191 sig_type=std_logic lab=vdd}
T {loop zero, 5 kOhm} 1120 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 1400 0 0 {name=R14
W=0.35
L=5.38
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 1370 0 0 {name=l192 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 1080 1430 0 0 {name=l193 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 1060 1400 0 0 {name=l194 sig_type=std_logic lab=vss}
T {loop integrator, 3.2 pF, the loop's dominant pole} 1380 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 1400 0 0 {name=C14 model=cap_mim_m3_1 W=40 L=40 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 1370 0 0 {name=l195 sig_type=std_logic lab=ci}
C {devices/lab_pin.sym} 1340 1430 0 0 {name=l196 sig_type=std_logic lab=vdd}
T {ctl preset to vpre until enable} 1640 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1400 0 0 {name=M29 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l197 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l198 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l199 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l200 sig_type=std_logic lab=vss}
T {takes current off the reference} 340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1600 0 0 {name=M30 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1630 0 0 {name=l201 sig_type=std_logic lab=pcas}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l202 sig_type=std_logic lab=ctl}
C {devices/lab_pin.sym} 320 1570 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1600 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {slows the enable edge, 0.1 pF, so the driver's Miller kick stays inside the rails} 600 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1600 0 0 {name=C15 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1570 0 0 {name=l205 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 560 1630 0 0 {name=l206 sig_type=std_logic lab=vss}
T {start-up tap, 0.45 of vdd} 860 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 820 1600 0 0 {name=R15
W=0.35
L=77.1
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l207 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l208 sig_type=std_logic lab=vpre}
C {devices/lab_pin.sym} 800 1600 0 0 {name=l209 sig_type=std_logic lab=vss}
T {flattens the sense divider, as C3 and the OTA gate} 1110 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1080 1600 0 0 {name=C16 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1080 1570 0 0 {name=l210 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 1080 1630 0 0 {name=l211 sig_type=std_logic lab=sense}
