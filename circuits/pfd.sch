v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dn_b falls only after dn has risen, so the sink is never left floating} -400 -440 0 0 0.3 0.3 {}
T {up flop} -60 50 0 0 0.2 0.2 {}
T {down flop} 240 50 0 0 0.2 0.2 {}
T {both high} 540 50 0 0 0.2 0.2 {}
T {reset delay against dead zone} 840 50 0 0 0.2 0.2 {}
T {idle switch drive} 1140 50 0 0 0.2 0.2 {}
T {up switch drive, sized with the switch so the up and down pulses match} 1440 50 0 0 0.2 0.2 {}
T {down switch drive} -60 270 0 0 0.2 0.2 {}
T {idle switch drive} 240 270 0 0 0.2 0.2 {}
T {wire estimate} 540 270 0 0 0.2 0.2 {}
T {wire estimate} 840 270 0 0 0.2 0.2 {}
T {wire estimate} 1140 270 0 0 0.2 0.2 {}
T {wire estimate} 1440 270 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=fb}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=up}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=up_b}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=dn}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=dn_b}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 -90 0 0 {name=p8 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=q_up}
C {sky130_stdcells/dfrtp_1.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -20 0 0 {name=l5 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 210 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 210 20 0 0 {name=l7 sig_type=std_logic lab=rst_b}
C {devices/lab_pin.sym} 390 -20 0 1 {name=l8 sig_type=std_logic lab=q_dn}
C {sky130_stdcells/nand2_1.sym} 600 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 540 -20 0 0 {name=l9 sig_type=std_logic lab=q_up}
C {devices/lab_pin.sym} 540 20 0 0 {name=l10 sig_type=std_logic lab=q_dn}
C {devices/lab_pin.sym} 660 0 0 1 {name=l11 sig_type=std_logic lab=both_b}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 900 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=both_b}
C {devices/lab_pin.sym} 940 0 0 1 {name=l13 sig_type=std_logic lab=rst_b}
C {sky130_stdcells/buf_2.sym} 1200 0 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l14 sig_type=std_logic lab=q_up}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l15 sig_type=std_logic lab=up}
C {sky130_stdcells/inv_4.sym} 1500 0 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=q_up}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l17 sig_type=std_logic lab=up_b}
C {sky130_stdcells/buf_2.sym} 0 220 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 220 0 0 {name=l18 sig_type=std_logic lab=q_dn}
C {devices/lab_pin.sym} 40 220 0 1 {name=l19 sig_type=std_logic lab=dn}
C {sky130_stdcells/nand2_2.sym} 300 220 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 200 0 0 {name=l20 sig_type=std_logic lab=q_dn}
C {devices/lab_pin.sym} 240 240 0 0 {name=l21 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 360 220 0 1 {name=l22 sig_type=std_logic lab=dn_b}
C {devices/capa.sym} 600 220 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 600 190 0 0 {name=l23 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 600 250 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/capa.sym} 900 220 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 900 190 0 0 {name=l25 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 900 250 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 220 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 190 0 0 {name=l27 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 220 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 190 0 0 {name=l29 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 1500 250 0 0 {name=l30 sig_type=std_logic lab=vss}
