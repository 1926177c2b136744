v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Threshold ladder: three resistors, 3.5 uA from vdd. The taps sit at 0.753 and 0.188 of the supply, 1.356 V and 0.338 V at 1.8 V. The lengths were solved on the kit model for the taps of the earlier 36-unit string (within 0.07 mV at every corner and supply end). One resistor a leg, since each xhigh_po instance carries a voltage-dependent body that the simulator evaluates at every step} -400 -480 0 0 0.3 0.3 {}
T {vdd to ref_hi} -60 50 0 0 0.2 0.2 {}
T {ref_hi to ref_lo} 240 50 0 0 0.2 0.2 {}
T {ref_lo to vss} 540 50 0 0 0.2 0.2 {}
T {3 uA} -60 1370 0 0 0.2 0.2 {}
T {3 uA tail} 1140 1370 0 0 0.2 0.2 {}
T {3 uA tail} 1140 1590 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=vctrl}
C {devices/opin.sym} -400 -270 0 0 {name=p2 lab=vc_low}
C {devices/opin.sym} -400 -240 0 0 {name=p3 lab=vc_high}
C {devices/iopin.sym} -400 -210 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1 W=0.35 L=34.72 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 300 0 0 0 {name=R2 W=0.35 L=79.46 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l4 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 300 30 0 0 {name=l5 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 600 0 0 0 {name=R3 W=0.35 L=26.41 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1320 0 0 {name=R4 W=0.35 L=28 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l109 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1320 0 0 {name=M1 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l112 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l113 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l114 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l115 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=M2 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l116 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l117 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l118 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l119 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1320 0 0 {name=M3 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l120 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 880 1320 0 0 {name=l121 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 920 1290 0 1 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l123 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1320 0 0 {name=M4 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1350 0 1 {name=l124 sig_type=std_logic lab=tail_lo}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l125 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 1220 1290 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 1320 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1320 0 0 {name=M5 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1350 0 1 {name=l128 sig_type=std_logic lab=load_lo}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l129 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1520 1290 0 1 {name=l130 sig_type=std_logic lab=tail_lo}
C {devices/lab_pin.sym} 1520 1320 0 1 {name=l131 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1540 0 0 {name=M6 W=4 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l132 sig_type=std_logic lab=cmp_lo}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l133 sig_type=std_logic lab=ref_lo}
C {devices/lab_pin.sym} 20 1510 0 1 {name=l134 sig_type=std_logic lab=tail_lo}
C {devices/lab_pin.sym} 20 1540 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1540 0 0 {name=M7 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1510 0 1 {name=l136 sig_type=std_logic lab=load_lo}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l137 sig_type=std_logic lab=load_lo}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l138 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1540 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1540 0 0 {name=M8 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1510 0 1 {name=l140 sig_type=std_logic lab=cmp_lo}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l141 sig_type=std_logic lab=load_lo}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l142 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 1540 0 1 {name=l143 sig_type=std_logic lab=vss}
C {sky130_stdcells/inv_1.sym} 900 1540 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1540 0 0 {name=l144 sig_type=std_logic lab=cmp_lo}
C {devices/lab_pin.sym} 940 1540 0 1 {name=l145 sig_type=std_logic lab=vc_low}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1540 0 0 {name=M9 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1510 0 1 {name=l146 sig_type=std_logic lab=tail_hi}
C {devices/lab_pin.sym} 1180 1540 0 0 {name=l147 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l148 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 1540 0 1 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1540 0 0 {name=M10 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1510 0 1 {name=l150 sig_type=std_logic lab=load_hi}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=l151 sig_type=std_logic lab=vctrl}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l152 sig_type=std_logic lab=tail_hi}
C {devices/lab_pin.sym} 1520 1540 0 1 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1760 0 0 {name=M11 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1730 0 1 {name=l154 sig_type=std_logic lab=cmp_hi}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l155 sig_type=std_logic lab=ref_hi}
C {devices/lab_pin.sym} 20 1790 0 1 {name=l156 sig_type=std_logic lab=tail_hi}
C {devices/lab_pin.sym} 20 1760 0 1 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1760 0 0 {name=M12 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1790 0 1 {name=l158 sig_type=std_logic lab=load_hi}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l159 sig_type=std_logic lab=load_hi}
C {devices/lab_pin.sym} 320 1730 0 1 {name=l160 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1760 0 1 {name=l161 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 1760 0 0 {name=M13 W=1 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1790 0 1 {name=l162 sig_type=std_logic lab=cmp_hi}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l163 sig_type=std_logic lab=load_hi}
C {devices/lab_pin.sym} 620 1730 0 1 {name=l164 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1760 0 1 {name=l165 sig_type=std_logic lab=vdd}
C {sky130_stdcells/inv_1.sym} 900 1760 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 860 1760 0 0 {name=l166 sig_type=std_logic lab=cmp_hi}
C {devices/lab_pin.sym} 940 1760 0 1 {name=l167 sig_type=std_logic lab=hi_b}
C {sky130_stdcells/inv_1.sym} 1200 1760 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 1760 0 0 {name=l168 sig_type=std_logic lab=hi_b}
C {devices/lab_pin.sym} 1240 1760 0 1 {name=l169 sig_type=std_logic lab=vc_high}
