v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up is sampled after each reference edge and dn after each feedback edge, so a long pulse on either side is seen however far apart the edges are} -400 -440 0 0 0.3 0.3 {}
T {reference delay, about 1.1 ns at tt} -60 50 0 0 0.2 0.2 {}
T {feedback delay, equal} -60 250 0 0 0.2 0.2 {}
T {up still high: feedback late} -60 450 0 0 0.2 0.2 {}
T {dn still high: feedback early} 340 450 0 0 0.2 0.2 {}
T {neither side late} 740 450 0 0 0.2 0.2 {}
T {renewed on the reference's falling edge, half a period from each clk_cfg edge} 340 650 0 0 0.2 0.2 {}
T {wire estimate} 1220 40 0 0 0.2 0.2 {}
T {wire estimate} 1220 240 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=dn}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=phase_ok}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=ref_delayed}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 0 0 0 {name=l3 sig_type=std_logic lab=ref_delayed}
C {devices/lab_pin.sym} 340 0 0 1 {name=l4 sig_type=std_logic lab=ref_later}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 0 0 0 {name=l5 sig_type=std_logic lab=ref_later}
C {devices/lab_pin.sym} 640 0 0 1 {name=l6 sig_type=std_logic lab=sample_up}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 0 200 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 200 0 0 {name=l7 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} 40 200 0 1 {name=l8 sig_type=std_logic lab=fb_delayed}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 300 200 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 200 0 0 {name=l9 sig_type=std_logic lab=fb_delayed}
C {devices/lab_pin.sym} 340 200 0 1 {name=l10 sig_type=std_logic lab=fb_later}
C {sky130_stdcells/clkdlybuf4s50_1.sym} 600 200 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 200 0 0 {name=l11 sig_type=std_logic lab=fb_later}
C {devices/lab_pin.sym} 640 200 0 1 {name=l12 sig_type=std_logic lab=sample_dn}
C {sky130_stdcells/dfxtp_1.sym} 0 400 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 390 0 0 {name=l13 sig_type=std_logic lab=sample_up}
C {devices/lab_pin.sym} -90 410 0 0 {name=l14 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 90 390 0 1 {name=l15 sig_type=std_logic lab=late}
C {sky130_stdcells/dfxtp_1.sym} 400 400 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 390 0 0 {name=l16 sig_type=std_logic lab=sample_dn}
C {devices/lab_pin.sym} 310 410 0 0 {name=l17 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 490 390 0 1 {name=l18 sig_type=std_logic lab=early}
C {sky130_stdcells/nor2_1.sym} 800 400 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 740 380 0 0 {name=l19 sig_type=std_logic lab=late}
C {devices/lab_pin.sym} 740 420 0 0 {name=l20 sig_type=std_logic lab=early}
C {devices/lab_pin.sym} 860 400 0 1 {name=l21 sig_type=std_logic lab=ok_next}
C {devices/capa.sym} 1200 0 0 0 {name=Cw1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l22 sig_type=std_logic lab=sample_up}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 200 0 0 {name=Cw2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l24 sig_type=std_logic lab=sample_dn}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 0 600 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 600 0 0 {name=l26 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} 40 600 0 1 {name=l27 sig_type=std_logic lab=ref_b}
C {sky130_stdcells/dfxtp_1.sym} 400 600 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 310 590 0 0 {name=l28 sig_type=std_logic lab=ref_b}
C {devices/lab_pin.sym} 310 610 0 0 {name=l29 sig_type=std_logic lab=ok_next}
C {devices/lab_pin.sym} 490 590 0 1 {name=l30 sig_type=std_logic lab=phase_ok}
