v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {toggle} -60 50 0 0 0.2 0.2 {}
T {drives the logic clock tree} 540 50 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=clk_cfg}
C {devices/iopin.sym} -400 -240 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vss}
C {sky130_stdcells/dfxtp_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -10 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -90 10 0 0 {name=l2 sig_type=std_logic lab=half_b}
C {devices/lab_pin.sym} 90 -10 0 1 {name=l3 sig_type=std_logic lab=half}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 0 0 0 {name=l4 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 340 0 0 1 {name=l5 sig_type=std_logic lab=half_b}
C {sky130_stdcells/buf_4.sym} 600 0 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 0 0 0 {name=l6 sig_type=std_logic lab=half}
C {devices/lab_pin.sym} 640 0 0 1 {name=l7 sig_type=std_logic lab=clk_cfg}
