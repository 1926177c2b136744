v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {10 kOhm, 1 um wide: crossover near 2.5 MHz at 400 uA} -60 50 0 0 0.2 0.2 {}
T {24 pF in 13 units: zero near a quarter of the crossover} 240 50 0 0 0.2 0.2 {}
T {0.9 pF: with the pump, monitor and varactor, about 1.6 pF on vctrl, the planned pole} 540 50 0 0 0.2 0.2 {}
T {wire estimate} 840 50 0 0 0.2 0.2 {}
T {wire estimate, strap along the C1 units} 1140 50 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=30.35 L=30.35 MF=13 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2 model=cap_mim_m3_1 W=21 L=21 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l6 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 600 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 0 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l8 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 900 30 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 0 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l10 sig_type=std_logic lab=zero}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l11 sig_type=std_logic lab=vss}
