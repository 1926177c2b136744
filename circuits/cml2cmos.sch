v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Self-biased input inverter, p side} -60 -90 0 0 0.3 0.3 {}
T {34 fF coupling} 50 -20 0 0 0.2 0.2 {}
T {100 kOhm, bias at the trip point} 470 -20 0 0 0.2 0.2 {}
T {3 to 1, trip near mid-rail} 910 -20 0 0 0.2 0.2 {}
T {Self-biased input inverter, n side} -60 130 0 0 0.3 0.3 {}
T {balances the div2 load} 50 200 0 0 0.2 0.2 {}
T {Output inverters} -60 350 0 0 0.3 0.3 {}
T {squares up the edges} 70 420 0 0 0.2 0.2 {}
T {drives the first TSPC stage} 910 420 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -300 -340 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -310 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 -280 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sel=true lab=in_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sel=true lab=gp}
C {sky130_fd_pr/res_xhigh_po.sym} 420 0 0 0 {name=R1 W=0.35 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l3 sel=true lab=ap}
C {devices/lab_pin.sym} 420 30 0 1 {name=l4 sel=true lab=gp}
C {devices/lab_pin.sym} 400 0 0 0 {name=l5 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=M1 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -30 0 1 {name=l6 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l7 sel=true lab=gp}
C {devices/lab_pin.sym} 860 30 0 1 {name=l8 sel=true lab=ap}
C {devices/lab_pin.sym} 860 0 0 1 {name=l9 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -30 0 1 {name=l10 sel=true lab=ap}
C {devices/lab_pin.sym} 1240 0 0 0 {name=l11 sel=true lab=gp}
C {devices/lab_pin.sym} 1280 30 0 1 {name=l12 sel=true lab=vss}
C {devices/lab_pin.sym} 1280 0 0 1 {name=l13 sel=true lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=C2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 190 0 1 {name=l14 sel=true lab=in_n}
C {devices/lab_pin.sym} 0 250 0 1 {name=l15 sel=true lab=gn}
C {sky130_fd_pr/res_xhigh_po.sym} 420 220 0 0 {name=R2 W=0.35 L=14 model=res_xhigh_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 420 190 0 1 {name=l16 sel=true lab=an}
C {devices/lab_pin.sym} 420 250 0 1 {name=l17 sel=true lab=gn}
C {devices/lab_pin.sym} 400 220 0 0 {name=l18 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 220 0 0 {name=M3 W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 190 0 1 {name=l19 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 220 0 0 {name=l20 sel=true lab=gn}
C {devices/lab_pin.sym} 860 250 0 1 {name=l21 sel=true lab=an}
C {devices/lab_pin.sym} 860 220 0 1 {name=l22 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 220 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 190 0 1 {name=l23 sel=true lab=an}
C {devices/lab_pin.sym} 1240 220 0 0 {name=l24 sel=true lab=gn}
C {devices/lab_pin.sym} 1280 250 0 1 {name=l25 sel=true lab=vss}
C {devices/lab_pin.sym} 1280 220 0 1 {name=l26 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l27 sel=true lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l28 sel=true lab=ap}
C {devices/lab_pin.sym} 20 470 0 1 {name=l29 sel=true lab=bp}
C {devices/lab_pin.sym} 20 440 0 1 {name=l30 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 440 0 0 {name=M6 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 440 410 0 1 {name=l31 sel=true lab=bp}
C {devices/lab_pin.sym} 400 440 0 0 {name=l32 sel=true lab=ap}
C {devices/lab_pin.sym} 440 470 0 1 {name=l33 sel=true lab=vss}
C {devices/lab_pin.sym} 440 440 0 1 {name=l34 sel=true lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 440 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 410 0 1 {name=l35 sel=true lab=vdd}
C {devices/lab_pin.sym} 820 440 0 0 {name=l36 sel=true lab=bp}
C {devices/lab_pin.sym} 860 470 0 1 {name=l37 sel=true lab=out}
C {devices/lab_pin.sym} 860 440 0 1 {name=l38 sel=true lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 440 0 0 {name=M8 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 410 0 1 {name=l39 sel=true lab=out}
C {devices/lab_pin.sym} 1240 440 0 0 {name=l40 sel=true lab=bp}
C {devices/lab_pin.sym} 1280 470 0 1 {name=l41 sel=true lab=vss}
C {devices/lab_pin.sym} 1280 440 0 1 {name=l42 sel=true lab=vss}
