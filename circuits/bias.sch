v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {unit} 240 50 0 0 0.2 0.2 {}
T {K = 4} 540 50 0 0 0.2 0.2 {}
T {sets gm of M1} 840 50 0 0 0.2 0.2 {}
T {1.25 uA/um} 1140 50 0 0 0.2 0.2 {}
T {wire estimate, gate bus} -60 270 0 0 0.2 0.2 {}
T {weak pull-up, under 1 uA} 240 270 0 0 0.2 0.2 {}
T {releases once running} 540 270 0 0 0.2 0.2 {}
T {kicks the core} 840 270 0 0 0.2 0.2 {}
T {off with en} 1440 270 0 0 0.2 0.2 {}
T {off with en} -60 490 0 0 0.2 0.2 {}
T {20 uA} 240 490 0 0 0.2 0.2 {}
T {Vsd of sources about 0.25 V} 540 490 0 0 0.2 0.2 {}
T {20 uA} 840 490 0 0 0.2 0.2 {}
T {cascode} 1140 490 0 0 0.2 0.2 {}
T {40 uA, shared by two dividers} 1440 490 0 0 0.2 0.2 {}
T {cascode} -60 710 0 0 0.2 0.2 {}
T {20 uA} 240 710 0 0 0.2 0.2 {}
T {cascode} 540 710 0 0 0.2 0.2 {}
T {20 uA} 840 710 0 0 0.2 0.2 {}
T {cascode} 1140 710 0 0 0.2 0.2 {}
T {20 uA} 1440 710 0 0 0.2 0.2 {}
T {cascode} -60 930 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -210 0 0 {name=p4 lab=ib_vco}
C {devices/opin.sym} -400 -180 0 0 {name=p5 lab=ib_div}
C {devices/opin.sym} -400 -150 0 0 {name=p6 lab=ib_buf}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=ib_cp}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=ib_det}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l3 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M2 W=4 L=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l7 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=R1 W=1 L=12.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -30 0 0 {name=l11 sig_type=std_logic lab=rs}
C {devices/lab_pin.sym} 900 30 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M3 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l14 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l15 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l18 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l19 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/capa.sym} 0 220 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 190 0 0 {name=l22 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 0 250 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M5 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 250 0 1 {name=l24 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 280 220 0 0 {name=l25 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 320 190 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 220 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M6 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 190 0 1 {name=l28 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 580 220 0 0 {name=l29 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 620 250 0 1 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 220 0 1 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M7 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 190 0 1 {name=l32 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 880 220 0 0 {name=l33 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 920 250 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 220 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l36 sig_type=std_logic lab=su}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l37 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l40 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l41 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l42 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l44 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} -20 440 0 0 {name=l45 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 20 470 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 440 0 1 {name=l47 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 440 0 0 {name=M11 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 410 0 1 {name=l48 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 280 440 0 0 {name=l49 sig_type=std_logic lab=nb}
C {devices/lab_pin.sym} 320 470 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 440 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 440 0 0 {name=M12 W=4 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 470 0 1 {name=l52 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 580 440 0 0 {name=l53 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 620 410 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 440 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M13 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 470 0 1 {name=l56 sig_type=std_logic lab=ib_vco_s}
C {devices/lab_pin.sym} 880 440 0 0 {name=l57 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 410 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 440 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=M14 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l60 sig_type=std_logic lab=ib_vco}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l61 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l62 sig_type=std_logic lab=ib_vco_s}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 440 0 0 {name=M15 W=16 L=1 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l64 sig_type=std_logic lab=ib_div_s}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l65 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 440 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=M16 W=16 L=0.5 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 690 0 1 {name=l68 sig_type=std_logic lab=ib_div}
C {devices/lab_pin.sym} -20 660 0 0 {name=l69 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 20 630 0 1 {name=l70 sig_type=std_logic lab=ib_div_s}
C {devices/lab_pin.sym} 20 660 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=M17 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 690 0 1 {name=l72 sig_type=std_logic lab=ib_buf_s}
C {devices/lab_pin.sym} 280 660 0 0 {name=l73 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 320 630 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 660 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 660 0 0 {name=M18 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 690 0 1 {name=l76 sig_type=std_logic lab=ib_buf}
C {devices/lab_pin.sym} 580 660 0 0 {name=l77 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 620 630 0 1 {name=l78 sig_type=std_logic lab=ib_buf_s}
C {devices/lab_pin.sym} 620 660 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 660 0 0 {name=M19 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 690 0 1 {name=l80 sig_type=std_logic lab=ib_cp_s}
C {devices/lab_pin.sym} 880 660 0 0 {name=l81 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 630 0 1 {name=l82 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 660 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 660 0 0 {name=M20 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l84 sig_type=std_logic lab=ib_cp}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l85 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l86 sig_type=std_logic lab=ib_cp_s}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 660 0 0 {name=M21 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l88 sig_type=std_logic lab=ib_det_s}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l89 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 660 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M22 W=16 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 910 0 1 {name=l92 sig_type=std_logic lab=ib_det}
C {devices/lab_pin.sym} -20 880 0 0 {name=l93 sig_type=std_logic lab=vbc}
C {devices/lab_pin.sym} 20 850 0 1 {name=l94 sig_type=std_logic lab=ib_det_s}
C {devices/lab_pin.sym} 20 880 0 1 {name=l95 sig_type=std_logic lab=vdd}
