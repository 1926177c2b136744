v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up and dn are sampled together, 1.2 ns after the earlier of ref and fb} -400 -440 0 0 0.3 0.3 {}
T {earlier of ref and fb} -60 50 0 0 0.2 0.2 {}
T {0.38 ns at tt, tracks the PFD flops} 240 50 0 0 0.2 0.2 {}
T {0.38 ns at tt} 540 50 0 0 0.2 0.2 {}
T {0.3 ns past the in-lock pulse} 840 50 0 0 0.2 0.2 {}
T {neither pulse high} -60 350 0 0 0.2 0.2 {}
T {holds phase_ok for the cycle} 340 350 0 0 0.2 0.2 {}
T {wire estimate} 1220 40 0 0 0.2 0.2 {}
T {wire estimate} 1220 340 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=dn}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=phase_ok}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
C {sky130_stdcells/or2_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 -20 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -60 20 0 0 {name=l2 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 60 0 0 1 {name=l3 sig_type=std_logic lab=edge}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 0 0 0 {name=l4 sig_type=std_logic lab=edge}
C {devices/lab_pin.sym} 340 0 0 1 {name=l5 sig_type=std_logic lab=edge_delayed}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 sig_type=std_logic lab=edge_delayed}
C {devices/lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=edge_later}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 900 0 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 0 0 0 {name=l8 sig_type=std_logic lab=edge_later}
C {devices/lab_pin.sym} 940 0 0 1 {name=l9 sig_type=std_logic lab=sample}
C {sky130_stdcells/nor2_1.sym} 0 300 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 280 0 0 {name=l10 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} -60 320 0 0 {name=l11 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 60 300 0 1 {name=l12 sig_type=std_logic lab=idle}
C {sky130_stdcells/dfxtp_1.sym} 400 300 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 290 0 0 {name=l13 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 310 310 0 0 {name=l14 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 490 290 0 1 {name=l15 sig_type=std_logic lab=phase_ok}
C {devices/capa.sym} 1200 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l16 sig_type=std_logic lab=sample}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 300 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l18 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l19 sig_type=std_logic lab=vss}
