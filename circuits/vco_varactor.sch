v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {local from the centre tap: stiff, no tank loss (note 760)} 330 -560 0 0 0.2 0.2 {}
T {local decoupling} 850 -560 0 0 0.2 0.2 {}
T {divider from ctap, 0.64 of local, 3.5 kOhm} 1110 -560 0 0 0.2 0.2 {}
T {divider from ctap, 0.64 of local, 3.5 kOhm} 1370 -560 0 0 0.2 0.2 {}
T {bias decoupling} 1630 -560 0 0 0.2 0.2 {}
T {follower from ctap, 4 ns pole at well_low} 340 -360 0 0 0.2 0.2 {}
T {follower load, up to 45 uA} 590 -360 0 0 0.2 0.2 {}
T {AC coupling, 2 to 5x slice C} 330 -160 0 0 0.2 0.2 {}
T {AC coupling, 2 to 5x slice C} 590 -160 0 0 0.2 0.2 {}
T {slice 1} 850 -160 0 0 0.2 0.2 {}
T {slice 1} 1110 -160 0 0 0.2 0.2 {}
T {slice bias feed, 15 ns} 1370 -160 0 0 0.2 0.2 {}
T {slice bias feed, 15 ns} 1630 -160 0 0 0.2 0.2 {}
T {AC coupling, 2 to 5x slice C} 330 240 0 0 0.2 0.2 {}
T {AC coupling, 2 to 5x slice C} 590 240 0 0 0.2 0.2 {}
T {slice 2} 850 240 0 0 0.2 0.2 {}
T {slice 2} 1110 240 0 0 0.2 0.2 {}
T {slice bias feed, 15 ns} 1370 240 0 0 0.2 0.2 {}
T {slice bias feed, 15 ns} 1630 240 0 0 0.2 0.2 {}
T {AC coupling, 2 to 5x slice C} 330 640 0 0 0.2 0.2 {}
T {AC coupling, 2 to 5x slice C} 590 640 0 0 0.2 0.2 {}
T {slice 3} 850 640 0 0 0.2 0.2 {}
T {slice 3} 1110 640 0 0 0.2 0.2 {}
T {slice bias feed, 15 ns} 1370 640 0 0 0.2 0.2 {}
T {slice bias feed, 15 ns} 1630 640 0 0 0.2 0.2 {}
T {AC coupling, 2 to 5x slice C} 330 1040 0 0 0.2 0.2 {}
T {AC coupling, 2 to 5x slice C} 590 1040 0 0 0.2 0.2 {}
T {slice 4} 850 1040 0 0 0.2 0.2 {}
T {slice 4} 1110 1040 0 0 0.2 0.2 {}
T {slice bias feed, 15 ns} 1370 1040 0 0 0.2 0.2 {}
T {slice bias feed, 15 ns} 1630 1040 0 0 0.2 0.2 {}
T {wire estimate} 330 1440 0 0 0.2 0.2 {}
T {wire estimate} 590 1440 0 0 0.2 0.2 {}
T {wire estimate} 850 1440 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=tap_p}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=tap_n}
C {devices/iopin.sym} -200 -480 0 0 {name=p5 lab=ctap}
C {devices/ipin.sym} -200 -540 0 0 {name=p3 lab=vctrl}
C {devices/iopin.sym} -200 -510 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 -600 0 0 {name=R1
W=0.69
L=2.94
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 300 -630 0 0 {name=l1 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 300 -570 0 0 {name=l2 sig_type=std_logic lab=local}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 -600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -630 0 0 {name=l7 sig_type=std_logic lab=local}
C {devices/lab_pin.sym} 820 -570 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 -600 0 0 {name=R3
W=0.35
L=3.476
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1080 -630 0 0 {name=l9 sig_type=std_logic lab=local}
C {devices/lab_pin.sym} 1080 -570 0 0 {name=l10 sig_type=std_logic lab=bias_low}
C {devices/lab_pin.sym} 1060 -600 0 0 {name=l11 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 -600 0 0 {name=R4
W=0.35
L=7.0
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 -630 0 0 {name=l12 sig_type=std_logic lab=bias_low}
C {devices/lab_pin.sym} 1340 -570 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 -600 0 0 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -600 0 0 {name=C2 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -630 0 0 {name=l15 sig_type=std_logic lab=bias_low}
C {devices/lab_pin.sym} 1600 -570 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -400 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l17 sig_type=std_logic lab=ctap}
C {devices/lab_pin.sym} 280 -400 0 0 {name=l18 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 320 -370 0 0 {name=l19 sig_type=std_logic lab=well_low}
C {devices/lab_pin.sym} 320 -400 0 0 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 560 -400 0 0 {name=R5
W=0.35
L=12.32
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 560 -430 0 0 {name=l21 sig_type=std_logic lab=well_low}
C {devices/lab_pin.sym} 560 -370 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -400 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -200 0 0 {name=C3 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -230 0 0 {name=l24 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 -170 0 0 {name=l25 sig_type=std_logic lab=slice_p1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 -200 0 0 {name=C4 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 -230 0 0 {name=l26 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 -170 0 0 {name=l27 sig_type=std_logic lab=slice_n1}
C {sky130_fd_pr/cap_var_lvt.sym} 820 -200 0 0 {name=C5 model=cap_var_lvt W=1 L=0.18 VM=9 spiceprefix=X}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l28 sig_type=std_logic lab=slice_p1}
C {devices/lab_pin.sym} 820 -170 0 0 {name=l29 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 780 -180 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1080 -200 0 0 {name=C6 model=cap_var_lvt W=1 L=0.18 VM=9 spiceprefix=X}
C {devices/lab_pin.sym} 1080 -230 0 0 {name=l31 sig_type=std_logic lab=slice_n1}
C {devices/lab_pin.sym} 1080 -170 0 0 {name=l32 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1040 -180 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 -200 0 0 {name=R6
W=0.35
L=12.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 -230 0 0 {name=l34 sig_type=std_logic lab=bias_low}
C {devices/lab_pin.sym} 1340 -170 0 0 {name=l35 sig_type=std_logic lab=slice_p1}
C {devices/lab_pin.sym} 1320 -200 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 -200 0 0 {name=R7
W=0.35
L=12.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 -230 0 0 {name=l37 sig_type=std_logic lab=bias_low}
C {devices/lab_pin.sym} 1600 -170 0 0 {name=l38 sig_type=std_logic lab=slice_n1}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C7 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=l40 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 230 0 0 {name=l41 sig_type=std_logic lab=slice_p2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 200 0 0 {name=C8 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 170 0 0 {name=l42 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 230 0 0 {name=l43 sig_type=std_logic lab=slice_n2}
C {sky130_fd_pr/cap_var_lvt.sym} 820 200 0 0 {name=C9 model=cap_var_lvt W=1 L=0.18 VM=10 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 0 {name=l44 sig_type=std_logic lab=slice_p2}
C {devices/lab_pin.sym} 820 230 0 0 {name=l45 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 780 220 0 0 {name=l46 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1080 200 0 0 {name=C10 model=cap_var_lvt W=1 L=0.18 VM=10 spiceprefix=X}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l47 sig_type=std_logic lab=slice_n2}
C {devices/lab_pin.sym} 1080 230 0 0 {name=l48 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1040 220 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 200 0 0 {name=R8
W=0.35
L=12.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 170 0 0 {name=l50 sig_type=std_logic lab=local}
C {devices/lab_pin.sym} 1340 230 0 0 {name=l51 sig_type=std_logic lab=slice_p2}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R9
W=0.35
L=12.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l53 sig_type=std_logic lab=local}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l54 sig_type=std_logic lab=slice_n2}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C11 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 570 0 0 {name=l56 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 630 0 0 {name=l57 sig_type=std_logic lab=slice_p3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 600 0 0 {name=C12 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 570 0 0 {name=l58 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 630 0 0 {name=l59 sig_type=std_logic lab=slice_n3}
C {sky130_fd_pr/cap_var_lvt.sym} 820 600 0 0 {name=C13 model=cap_var_lvt W=1 L=0.18 VM=11 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 0 {name=l60 sig_type=std_logic lab=slice_p3}
C {devices/lab_pin.sym} 820 630 0 0 {name=l61 sig_type=std_logic lab=well_low}
C {devices/lab_pin.sym} 780 620 0 0 {name=l62 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1080 600 0 0 {name=C14 model=cap_var_lvt W=1 L=0.18 VM=11 spiceprefix=X}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l63 sig_type=std_logic lab=slice_n3}
C {devices/lab_pin.sym} 1080 630 0 0 {name=l64 sig_type=std_logic lab=well_low}
C {devices/lab_pin.sym} 1040 620 0 0 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 600 0 0 {name=R10
W=0.35
L=12.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 570 0 0 {name=l66 sig_type=std_logic lab=bias_low}
C {devices/lab_pin.sym} 1340 630 0 0 {name=l67 sig_type=std_logic lab=slice_p3}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R11
W=0.35
L=12.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l69 sig_type=std_logic lab=bias_low}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l70 sig_type=std_logic lab=slice_n3}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l71 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1000 0 0 {name=C15 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 970 0 0 {name=l72 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 1030 0 0 {name=l73 sig_type=std_logic lab=slice_p4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1000 0 0 {name=C16 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 970 0 0 {name=l74 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 1030 0 0 {name=l75 sig_type=std_logic lab=slice_n4}
C {sky130_fd_pr/cap_var_lvt.sym} 820 1000 0 0 {name=C17 model=cap_var_lvt W=1 L=0.18 VM=14 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l76 sig_type=std_logic lab=slice_p4}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l77 sig_type=std_logic lab=well_low}
C {devices/lab_pin.sym} 780 1020 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_var_lvt.sym} 1080 1000 0 0 {name=C18 model=cap_var_lvt W=1 L=0.18 VM=14 spiceprefix=X}
C {devices/lab_pin.sym} 1080 970 0 0 {name=l79 sig_type=std_logic lab=slice_n4}
C {devices/lab_pin.sym} 1080 1030 0 0 {name=l80 sig_type=std_logic lab=well_low}
C {devices/lab_pin.sym} 1040 1020 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 1000 0 0 {name=R12
W=0.35
L=12.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1340 970 0 0 {name=l82 sig_type=std_logic lab=local}
C {devices/lab_pin.sym} 1340 1030 0 0 {name=l83 sig_type=std_logic lab=slice_p4}
C {devices/lab_pin.sym} 1320 1000 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 1000 0 0 {name=R13
W=0.35
L=12.9
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1600 970 0 0 {name=l85 sig_type=std_logic lab=local}
C {devices/lab_pin.sym} 1600 1030 0 0 {name=l86 sig_type=std_logic lab=slice_n4}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 1400 0 0 {name=Cw1
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l88 sig_type=std_logic lab=tap_p}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l89 sig_type=std_logic lab=vss}
C {devices/capa.sym} 560 1400 0 0 {name=Cw2
m=1
value=6f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 560 1370 0 0 {name=l90 sig_type=std_logic lab=tap_n}
C {devices/lab_pin.sym} 560 1430 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/capa.sym} 820 1400 0 0 {name=Cw3
m=1
value=10f
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 820 1370 0 0 {name=l92 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 820 1430 0 0 {name=l93 sig_type=std_logic lab=vss}
