v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Each side holds a replica of the PFD reset loop, so the sample follows the in-lock pulse at every corner} -400 -440 0 0 0.3 0.3 {}
T {replica flop} -60 50 0 0 0.2 0.2 {}
T {as in pfd} 240 50 0 0 0.2 0.2 {}
T {as in pfd} 540 50 0 0 0.2 0.2 {}
T {as pfd output} 840 50 0 0 0.2 0.2 {}
T {setup margin, 50 ps a stage} 1440 50 0 0 0.2 0.2 {}
T {up after ref} 1440 270 0 0 0.2 0.2 {}
T {replica flop} -60 490 0 0 0.2 0.2 {}
T {as in pfd} 240 490 0 0 0.2 0.2 {}
T {as in pfd} 540 490 0 0 0.2 0.2 {}
T {as pfd output} 840 490 0 0 0.2 0.2 {}
T {setup margin, 50 ps a stage} 1440 490 0 0 0.2 0.2 {}
T {down after fb} 1440 710 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=ref}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=fb}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=dn}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=phase_ok}
C {devices/iopin.sym} -400 -150 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -120 0 0 {name=p7 lab=vss}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x_ref1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 sig_type=std_logic lab=ref}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 sig_type=std_logic lab=ref_rst_b}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l4 sig_type=std_logic lab=ref_q}
C {sky130_stdcells/nand2_1.sym} 300 0 0 0 {name=x_ref2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 -20 0 0 {name=l5 sig_type=std_logic lab=ref_q}
C {devices/lab_pin.sym} 240 20 0 0 {name=l6 sig_type=std_logic lab=ref_q}
C {devices/lab_pin.sym} 360 0 0 1 {name=l7 sig_type=std_logic lab=ref_set}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 600 0 0 0 {name=x_ref3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=ref_set}
C {devices/lab_pin.sym} 640 0 0 1 {name=l9 sig_type=std_logic lab=ref_rst_b}
C {sky130_stdcells/buf_2.sym} 900 0 0 0 {name=x_ref4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 0 0 0 {name=l10 sig_type=std_logic lab=ref_q}
C {devices/lab_pin.sym} 940 0 0 1 {name=l11 sig_type=std_logic lab=ref_pulse}
C {sky130_stdcells/inv_1.sym} 1200 0 0 0 {name=x_ref5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 0 0 0 {name=l12 sig_type=std_logic lab=ref_pulse}
C {devices/lab_pin.sym} 1240 0 0 1 {name=l13 sig_type=std_logic lab=ref_end}
C {sky130_stdcells/buf_1.sym} 1500 0 0 0 {name=x_ref6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 0 0 0 {name=l14 sig_type=std_logic lab=ref_end}
C {devices/lab_pin.sym} 1540 0 0 1 {name=l15 sig_type=std_logic lab=ref_end1}
C {sky130_stdcells/buf_1.sym} 0 220 0 0 {name=x_ref7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 220 0 0 {name=l16 sig_type=std_logic lab=ref_end1}
C {devices/lab_pin.sym} 40 220 0 1 {name=l17 sig_type=std_logic lab=ref_end2}
C {sky130_stdcells/buf_1.sym} 300 220 0 0 {name=x_ref8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 220 0 0 {name=l18 sig_type=std_logic lab=ref_end2}
C {devices/lab_pin.sym} 340 220 0 1 {name=l19 sig_type=std_logic lab=ref_end3}
C {sky130_stdcells/buf_1.sym} 600 220 0 0 {name=x_ref9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 220 0 0 {name=l20 sig_type=std_logic lab=ref_end3}
C {devices/lab_pin.sym} 640 220 0 1 {name=l21 sig_type=std_logic lab=ref_end4}
C {sky130_stdcells/buf_1.sym} 900 220 0 0 {name=x_ref10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 220 0 0 {name=l22 sig_type=std_logic lab=ref_end4}
C {devices/lab_pin.sym} 940 220 0 1 {name=l23 sig_type=std_logic lab=ref_end5}
C {sky130_stdcells/buf_1.sym} 1200 220 0 0 {name=x_ref11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 220 0 0 {name=l24 sig_type=std_logic lab=ref_end5}
C {devices/lab_pin.sym} 1240 220 0 1 {name=l25 sig_type=std_logic lab=ref_sample}
C {sky130_stdcells/dfxtp_1.sym} 1500 220 0 0 {name=x_ref12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 210 0 0 {name=l26 sig_type=std_logic lab=ref_sample}
C {devices/lab_pin.sym} 1410 230 0 0 {name=l27 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1590 210 0 1 {name=l28 sig_type=std_logic lab=up_late}
C {sky130_stdcells/dfrtp_1.sym} 0 440 0 0 {name=x_fb1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 420 0 0 {name=l29 sig_type=std_logic lab=fb}
C {devices/lab_pin.sym} -90 440 0 0 {name=l30 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -90 460 0 0 {name=l31 sig_type=std_logic lab=fb_rst_b}
C {devices/lab_pin.sym} 90 420 0 1 {name=l32 sig_type=std_logic lab=fb_q}
C {sky130_stdcells/nand2_1.sym} 300 440 0 0 {name=x_fb2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 240 420 0 0 {name=l33 sig_type=std_logic lab=fb_q}
C {devices/lab_pin.sym} 240 460 0 0 {name=l34 sig_type=std_logic lab=fb_q}
C {devices/lab_pin.sym} 360 440 0 1 {name=l35 sig_type=std_logic lab=fb_set}
C {sky130_stdcells/clkdlybuf4s15_1.sym} 600 440 0 0 {name=x_fb3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 440 0 0 {name=l36 sig_type=std_logic lab=fb_set}
C {devices/lab_pin.sym} 640 440 0 1 {name=l37 sig_type=std_logic lab=fb_rst_b}
C {sky130_stdcells/buf_2.sym} 900 440 0 0 {name=x_fb4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 440 0 0 {name=l38 sig_type=std_logic lab=fb_q}
C {devices/lab_pin.sym} 940 440 0 1 {name=l39 sig_type=std_logic lab=fb_pulse}
C {sky130_stdcells/inv_1.sym} 1200 440 0 0 {name=x_fb5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 440 0 0 {name=l40 sig_type=std_logic lab=fb_pulse}
C {devices/lab_pin.sym} 1240 440 0 1 {name=l41 sig_type=std_logic lab=fb_end}
C {sky130_stdcells/buf_1.sym} 1500 440 0 0 {name=x_fb6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1460 440 0 0 {name=l42 sig_type=std_logic lab=fb_end}
C {devices/lab_pin.sym} 1540 440 0 1 {name=l43 sig_type=std_logic lab=fb_end1}
C {sky130_stdcells/buf_1.sym} 0 660 0 0 {name=x_fb7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 660 0 0 {name=l44 sig_type=std_logic lab=fb_end1}
C {devices/lab_pin.sym} 40 660 0 1 {name=l45 sig_type=std_logic lab=fb_end2}
C {sky130_stdcells/buf_1.sym} 300 660 0 0 {name=x_fb8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 660 0 0 {name=l46 sig_type=std_logic lab=fb_end2}
C {devices/lab_pin.sym} 340 660 0 1 {name=l47 sig_type=std_logic lab=fb_end3}
C {sky130_stdcells/buf_1.sym} 600 660 0 0 {name=x_fb9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 560 660 0 0 {name=l48 sig_type=std_logic lab=fb_end3}
C {devices/lab_pin.sym} 640 660 0 1 {name=l49 sig_type=std_logic lab=fb_end4}
C {sky130_stdcells/buf_1.sym} 900 660 0 0 {name=x_fb10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 660 0 0 {name=l50 sig_type=std_logic lab=fb_end4}
C {devices/lab_pin.sym} 940 660 0 1 {name=l51 sig_type=std_logic lab=fb_end5}
C {sky130_stdcells/buf_1.sym} 1200 660 0 0 {name=x_fb11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 660 0 0 {name=l52 sig_type=std_logic lab=fb_end5}
C {devices/lab_pin.sym} 1240 660 0 1 {name=l53 sig_type=std_logic lab=fb_sample}
C {sky130_stdcells/dfxtp_1.sym} 1500 660 0 0 {name=x_fb12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1410 650 0 0 {name=l54 sig_type=std_logic lab=fb_sample}
C {devices/lab_pin.sym} 1410 670 0 0 {name=l55 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1590 650 0 1 {name=l56 sig_type=std_logic lab=dn_late}
C {sky130_stdcells/nor2_1.sym} 0 880 0 0 {name=x_ok VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -60 860 0 0 {name=l57 sig_type=std_logic lab=up_late}
C {devices/lab_pin.sym} -60 900 0 0 {name=l58 sig_type=std_logic lab=dn_late}
C {devices/lab_pin.sym} 60 880 0 1 {name=l59 sig_type=std_logic lab=ok_n}
C {sky130_stdcells/buf_1.sym} 300 880 0 0 {name=x_buf VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 880 0 0 {name=l60 sig_type=std_logic lab=ok_n}
C {devices/lab_pin.sym} 340 880 0 1 {name=l61 sig_type=std_logic lab=phase_ok}
