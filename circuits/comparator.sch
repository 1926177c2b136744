v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Auto-zeroed comparator} -400 -520 0 0 0.4 0.4 {}
T {self bias} -60 -120 0 0 0.3 0.3 {}
T {20k, vref near 1.4 V} 30 -70 0 0 0.2 0.2 {}
T {40k, 20 uA} 350 -70 0 0 0.2 0.2 {}
T {reference diode} 680 -70 0 0 0.2 0.2 {}
T {decoupling} 990 -70 0 0 0.2 0.2 {}
T {control buffers} -60 100 0 0 0.3 0.3 {}
T {drives latch clock} 680 370 0 0 0.2 0.2 {}
T {The storage switches close only while the latch is in reset, so no kickback is stored. They open two gate delays after clk rises, two before the latch tail.} -60 540 0 0 0.3 0.3 {}
T {wire estimate} 1310 590 0 0 0.2 0.2 {}
T {input steering, gate_p takes in_n during auto-zero} -60 760 0 0 0.3 0.3 {}
T {on outside auto-zero} 40 810 0 0 0.2 0.2 {}
T {on during auto-zero} 360 810 0 0 0.2 0.2 {}
T {always on, matches M2} 680 810 0 0 0.2 0.2 {}
T {always off, matches M3} 1000 810 0 0 0.2 0.2 {}
T {first stage} -60 980 0 0 0.3 0.3 {}
T {2 units, 40 uA} 40 1030 0 0 0.2 0.2 {}
T {near weak inversion, gain near 9} 360 1030 0 0 0.2 0.2 {}
T {30k, tracks R2} 990 1030 0 0 0.2 0.2 {}
T {wire estimate} 1630 1030 0 0 0.2 0.2 {}
T {wire estimate} 1950 1030 0 0 0.2 0.2 {}
T {first offset storage} -60 1200 0 0 0.3 0.3 {}
T {0.2 pF storage} 30 1250 0 0 0.2 0.2 {}
T {off with Vgs above 0 V, low leakage} 680 1250 0 0 0.2 0.2 {}
T {second stage} -60 1420 0 0 0.3 0.3 {}
T {2 units, 40 uA} 40 1470 0 0 0.2 0.2 {}
T {wire estimate} 1630 1470 0 0 0.2 0.2 {}
T {wire estimate} 1950 1470 0 0 0.2 0.2 {}
T {second offset storage} -60 1640 0 0 0.3 0.3 {}
T {0.2 pF storage} 30 1690 0 0 0.2 0.2 {}
T {StrongARM latch} -60 1860 0 0 0.3 0.3 {}
T {clock tail} 40 1910 0 0 0.2 0.2 {}
T {input pair, offset divided by preamp} 360 1910 0 0 0.2 0.2 {}
T {reset} 2280 1910 0 0 0.2 0.2 {}
T {wire estimate} 990 2130 0 0 0.2 0.2 {}
T {wire estimate} 1310 2130 0 0 0.2 0.2 {}
T {hold for the cycle (clk must be low for part of the az time)} -60 2300 0 0 0.3 0.3 {}
T {equal load on both ready nodes} 40 2350 0 0 0.2 0.2 {}
T {output driver} 1320 2570 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -480 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 -450 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -400 -390 0 0 {name=p4 lab=az}
C {devices/opin.sym} -400 -360 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -400 -330 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -400 -300 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=19.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=vref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 0 0 0 {name=R2 W=0.35 L=39.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l4 lab=vref}
C {devices/lab_pin.sym} 320 30 0 0 {name=l5 lab=nbias}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l7 lab=nbias}
C {devices/lab_pin.sym} 620 0 0 0 {name=l8 lab=nbias}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=vss}
C {devices/lab_pin.sym} 660 0 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 960 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l11 lab=vref}
C {devices/lab_pin.sym} 960 30 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=MI1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 190 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} -20 220 0 0 {name=l14 lab=az}
C {devices/lab_pin.sym} 20 250 0 0 {name=l15 lab=az_b}
C {devices/lab_pin.sym} 20 220 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 220 0 0 {name=MI1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 190 0 0 {name=l17 lab=az_b}
C {devices/lab_pin.sym} 300 220 0 0 {name=l18 lab=az}
C {devices/lab_pin.sym} 340 250 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 340 220 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 220 0 0 {name=MI2P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 190 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 620 220 0 0 {name=l22 lab=az_b}
C {devices/lab_pin.sym} 660 250 0 0 {name=l23 lab=az_d}
C {devices/lab_pin.sym} 660 220 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MI2N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 190 0 0 {name=l25 lab=az_d}
C {devices/lab_pin.sym} 940 220 0 0 {name=l26 lab=az_b}
C {devices/lab_pin.sym} 980 250 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 980 220 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 220 0 0 {name=MI3P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 190 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1260 220 0 0 {name=l30 lab=clk}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l31 lab=clk_b}
C {devices/lab_pin.sym} 1300 220 0 0 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 220 0 0 {name=MI3N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l33 lab=clk_b}
C {devices/lab_pin.sym} 1580 220 0 0 {name=l34 lab=clk}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 220 0 0 {name=MI8P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 190 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 1900 220 0 0 {name=l38 lab=clk_b}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l39 lab=clk_c}
C {devices/lab_pin.sym} 1940 220 0 0 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2240 220 0 0 {name=MI8N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 190 0 0 {name=l41 lab=clk_c}
C {devices/lab_pin.sym} 2220 220 0 0 {name=l42 lab=clk_b}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2260 220 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 440 0 0 {name=MI9P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 440 0 0 {name=l46 lab=clk_c}
C {devices/lab_pin.sym} 20 470 0 0 {name=l47 lab=clk_d}
C {devices/lab_pin.sym} 20 440 0 0 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 440 0 0 {name=MI9N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 410 0 0 {name=l49 lab=clk_d}
C {devices/lab_pin.sym} 300 440 0 0 {name=l50 lab=clk_c}
C {devices/lab_pin.sym} 340 470 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 340 440 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 440 0 0 {name=MI4P W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 410 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 620 440 0 0 {name=l54 lab=clk_d}
C {devices/lab_pin.sym} 660 470 0 0 {name=l55 lab=clk_i}
C {devices/lab_pin.sym} 660 440 0 0 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 440 0 0 {name=MI4N W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 410 0 0 {name=l57 lab=clk_i}
C {devices/lab_pin.sym} 940 440 0 0 {name=l58 lab=clk_d}
C {devices/lab_pin.sym} 980 470 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 980 440 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MN3PA W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l62 lab=az}
C {devices/lab_pin.sym} 20 690 0 0 {name=l63 lab=store_b}
C {devices/lab_pin.sym} 20 660 0 0 {name=l64 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 660 0 0 {name=MN3PB W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 630 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 300 660 0 0 {name=l66 lab=clk_b}
C {devices/lab_pin.sym} 340 690 0 0 {name=l67 lab=store_b}
C {devices/lab_pin.sym} 340 660 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 660 0 0 {name=MN3NA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 630 0 0 {name=l69 lab=store_b}
C {devices/lab_pin.sym} 620 660 0 0 {name=l70 lab=az}
C {devices/lab_pin.sym} 660 690 0 0 {name=l71 lab=stack_3}
C {devices/lab_pin.sym} 660 660 0 0 {name=l72 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 660 0 0 {name=MN3NB W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 630 0 0 {name=l73 lab=stack_3}
C {devices/lab_pin.sym} 940 660 0 0 {name=l74 lab=clk_b}
C {devices/lab_pin.sym} 980 690 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 980 660 0 0 {name=l76 lab=vss}
C {devices/capa.sym} 1280 660 0 0 {name=Cw1 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 630 0 0 {name=l77 lab=clk_i}
C {devices/lab_pin.sym} 1280 690 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 880 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 850 0 0 {name=l79 lab=in_p}
C {devices/lab_pin.sym} -20 880 0 0 {name=l80 lab=az_d}
C {devices/lab_pin.sym} 20 910 0 0 {name=l81 lab=gate_p}
C {devices/lab_pin.sym} 20 880 0 0 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 880 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 850 0 0 {name=l83 lab=in_n}
C {devices/lab_pin.sym} 300 880 0 0 {name=l84 lab=az_b}
C {devices/lab_pin.sym} 340 910 0 0 {name=l85 lab=gate_p}
C {devices/lab_pin.sym} 340 880 0 0 {name=l86 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 880 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 850 0 0 {name=l87 lab=in_n}
C {devices/lab_pin.sym} 620 880 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 660 910 0 0 {name=l89 lab=gate_n}
C {devices/lab_pin.sym} 660 880 0 0 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 880 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 850 0 0 {name=l91 lab=in_n}
C {devices/lab_pin.sym} 940 880 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 980 910 0 0 {name=l93 lab=gate_n}
C {devices/lab_pin.sym} 980 880 0 0 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M6 W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l95 lab=pre_tail}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l96 lab=nbias}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l97 lab=vss}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1100 0 0 {name=M7 W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l99 lab=pre_n}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l100 lab=gate_p}
C {devices/lab_pin.sym} 340 1130 0 0 {name=l101 lab=pre_tail}
C {devices/lab_pin.sym} 340 1100 0 0 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1100 0 0 {name=M8 W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1070 0 0 {name=l103 lab=pre_p}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l104 lab=gate_n}
C {devices/lab_pin.sym} 660 1130 0 0 {name=l105 lab=pre_tail}
C {devices/lab_pin.sym} 660 1100 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 1100 0 0 {name=R3 W=0.35 L=29.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1070 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 960 1130 0 0 {name=l108 lab=pre_p}
C {devices/lab_pin.sym} 940 1100 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1100 0 0 {name=R4 W=0.35 L=29.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l111 lab=pre_n}
C {devices/lab_pin.sym} 1260 1100 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 1600 1100 0 0 {name=Cw2 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1070 0 0 {name=l113 lab=pre_p}
C {devices/lab_pin.sym} 1600 1130 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 1920 1100 0 0 {name=Cw3 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1920 1070 0 0 {name=l115 lab=pre_n}
C {devices/lab_pin.sym} 1920 1130 0 0 {name=l116 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l117 lab=mid_p}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l118 lab=pre_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1320 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1290 0 0 {name=l119 lab=mid_n}
C {devices/lab_pin.sym} 320 1350 0 0 {name=l120 lab=pre_n}
C {sky130_fd_pr/pfet_01v8.sym} 640 1320 0 0 {name=M22 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1290 0 0 {name=l121 lab=vref}
C {devices/lab_pin.sym} 620 1320 0 0 {name=l122 lab=store_b}
C {devices/lab_pin.sym} 660 1350 0 0 {name=l123 lab=mid_p}
C {devices/lab_pin.sym} 660 1320 0 0 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1320 0 0 {name=M23 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1290 0 0 {name=l125 lab=vref}
C {devices/lab_pin.sym} 940 1320 0 0 {name=l126 lab=store_b}
C {devices/lab_pin.sym} 980 1350 0 0 {name=l127 lab=mid_n}
C {devices/lab_pin.sym} 980 1320 0 0 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1540 0 0 {name=M24 W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1510 0 0 {name=l129 lab=amp_tail}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l130 lab=nbias}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1540 0 0 {name=l132 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1540 0 0 {name=M25 W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1510 0 0 {name=l133 lab=amp_n}
C {devices/lab_pin.sym} 300 1540 0 0 {name=l134 lab=mid_p}
C {devices/lab_pin.sym} 340 1570 0 0 {name=l135 lab=amp_tail}
C {devices/lab_pin.sym} 340 1540 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1540 0 0 {name=M26 W=10 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1510 0 0 {name=l137 lab=amp_p}
C {devices/lab_pin.sym} 620 1540 0 0 {name=l138 lab=mid_n}
C {devices/lab_pin.sym} 660 1570 0 0 {name=l139 lab=amp_tail}
C {devices/lab_pin.sym} 660 1540 0 0 {name=l140 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 1540 0 0 {name=R5 W=0.35 L=29.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 1510 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 960 1570 0 0 {name=l142 lab=amp_p}
C {devices/lab_pin.sym} 940 1540 0 0 {name=l143 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 1540 0 0 {name=R6 W=0.35 L=29.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1280 1510 0 0 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1280 1570 0 0 {name=l145 lab=amp_n}
C {devices/lab_pin.sym} 1260 1540 0 0 {name=l146 lab=vss}
C {devices/capa.sym} 1600 1540 0 0 {name=Cw6 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1510 0 0 {name=l147 lab=amp_p}
C {devices/lab_pin.sym} 1600 1570 0 0 {name=l148 lab=vss}
C {devices/capa.sym} 1920 1540 0 0 {name=Cw7 m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1920 1510 0 0 {name=l149 lab=amp_n}
C {devices/lab_pin.sym} 1920 1570 0 0 {name=l150 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1760 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l151 lab=latch_p}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l152 lab=amp_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 320 1760 0 0 {name=C5 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 320 1730 0 0 {name=l153 lab=latch_n}
C {devices/lab_pin.sym} 320 1790 0 0 {name=l154 lab=amp_n}
C {sky130_fd_pr/pfet_01v8.sym} 640 1760 0 0 {name=M9 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1730 0 0 {name=l155 lab=vref}
C {devices/lab_pin.sym} 620 1760 0 0 {name=l156 lab=store_b}
C {devices/lab_pin.sym} 660 1790 0 0 {name=l157 lab=latch_p}
C {devices/lab_pin.sym} 660 1760 0 0 {name=l158 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 960 1760 0 0 {name=M10 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1730 0 0 {name=l159 lab=vref}
C {devices/lab_pin.sym} 940 1760 0 0 {name=l160 lab=store_b}
C {devices/lab_pin.sym} 980 1790 0 0 {name=l161 lab=latch_n}
C {devices/lab_pin.sym} 980 1760 0 0 {name=l162 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1980 0 0 {name=M11 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l163 lab=sa_tail}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l164 lab=clk_i}
C {devices/lab_pin.sym} 20 2010 0 0 {name=l165 lab=vss}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l166 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 320 1980 0 0 {name=M12 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 1950 0 0 {name=l167 lab=x_p}
C {devices/lab_pin.sym} 300 1980 0 0 {name=l168 lab=latch_p}
C {devices/lab_pin.sym} 340 2010 0 0 {name=l169 lab=sa_tail}
C {devices/lab_pin.sym} 340 1980 0 0 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1980 0 0 {name=M13 W=4 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 1950 0 0 {name=l171 lab=x_n}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l172 lab=latch_n}
C {devices/lab_pin.sym} 660 2010 0 0 {name=l173 lab=sa_tail}
C {devices/lab_pin.sym} 660 1980 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1980 0 0 {name=M14 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 1950 0 0 {name=l175 lab=ready_n}
C {devices/lab_pin.sym} 940 1980 0 0 {name=l176 lab=ready_p}
C {devices/lab_pin.sym} 980 2010 0 0 {name=l177 lab=x_p}
C {devices/lab_pin.sym} 980 1980 0 0 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1280 1980 0 0 {name=M15 W=2 L=0.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 1950 0 0 {name=l179 lab=ready_p}
C {devices/lab_pin.sym} 1260 1980 0 0 {name=l180 lab=ready_n}
C {devices/lab_pin.sym} 1300 2010 0 0 {name=l181 lab=x_n}
C {devices/lab_pin.sym} 1300 1980 0 0 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1980 0 0 {name=M16 W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 1950 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1580 1980 0 0 {name=l184 lab=ready_p}
C {devices/lab_pin.sym} 1620 2010 0 0 {name=l185 lab=ready_n}
C {devices/lab_pin.sym} 1620 1980 0 0 {name=l186 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1920 1980 0 0 {name=M17 W=2 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 1950 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 1900 1980 0 0 {name=l188 lab=ready_n}
C {devices/lab_pin.sym} 1940 2010 0 0 {name=l189 lab=ready_p}
C {devices/lab_pin.sym} 1940 1980 0 0 {name=l190 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 1980 0 0 {name=M18 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 1950 0 0 {name=l191 lab=vdd}
C {devices/lab_pin.sym} 2220 1980 0 0 {name=l192 lab=clk_i}
C {devices/lab_pin.sym} 2260 2010 0 0 {name=l193 lab=ready_n}
C {devices/lab_pin.sym} 2260 1980 0 0 {name=l194 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 2200 0 0 {name=M19 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2170 0 0 {name=l195 lab=vdd}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l196 lab=clk_i}
C {devices/lab_pin.sym} 20 2230 0 0 {name=l197 lab=ready_p}
C {devices/lab_pin.sym} 20 2200 0 0 {name=l198 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 2200 0 0 {name=M20 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 2170 0 0 {name=l199 lab=vdd}
C {devices/lab_pin.sym} 300 2200 0 0 {name=l200 lab=clk_i}
C {devices/lab_pin.sym} 340 2230 0 0 {name=l201 lab=x_p}
C {devices/lab_pin.sym} 340 2200 0 0 {name=l202 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 640 2200 0 0 {name=M21 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 2170 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 620 2200 0 0 {name=l204 lab=clk_i}
C {devices/lab_pin.sym} 660 2230 0 0 {name=l205 lab=x_n}
C {devices/lab_pin.sym} 660 2200 0 0 {name=l206 lab=vdd}
C {devices/capa.sym} 960 2200 0 0 {name=Cw4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 960 2170 0 0 {name=l207 lab=ready_p}
C {devices/lab_pin.sym} 960 2230 0 0 {name=l208 lab=vss}
C {devices/capa.sym} 1280 2200 0 0 {name=Cw5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1280 2170 0 0 {name=l209 lab=ready_n}
C {devices/lab_pin.sym} 1280 2230 0 0 {name=l210 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2420 0 0 {name=MI6P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2390 0 0 {name=l211 lab=vdd}
C {devices/lab_pin.sym} -20 2420 0 0 {name=l212 lab=ready_n}
C {devices/lab_pin.sym} 20 2450 0 0 {name=l213 lab=set}
C {devices/lab_pin.sym} 20 2420 0 0 {name=l214 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 320 2420 0 0 {name=MI6N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 2390 0 0 {name=l215 lab=set}
C {devices/lab_pin.sym} 300 2420 0 0 {name=l216 lab=ready_n}
C {devices/lab_pin.sym} 340 2450 0 0 {name=l217 lab=vss}
C {devices/lab_pin.sym} 340 2420 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 640 2420 0 0 {name=MI7P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 2390 0 0 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 620 2420 0 0 {name=l220 lab=ready_p}
C {devices/lab_pin.sym} 660 2450 0 0 {name=l221 lab=reset}
C {devices/lab_pin.sym} 660 2420 0 0 {name=l222 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 960 2420 0 0 {name=MI7N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2390 0 0 {name=l223 lab=reset}
C {devices/lab_pin.sym} 940 2420 0 0 {name=l224 lab=ready_p}
C {devices/lab_pin.sym} 980 2450 0 0 {name=l225 lab=vss}
C {devices/lab_pin.sym} 980 2420 0 0 {name=l226 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2420 0 0 {name=MN1PA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 2390 0 0 {name=l227 lab=stack_1}
C {devices/lab_pin.sym} 1260 2420 0 0 {name=l228 lab=set}
C {devices/lab_pin.sym} 1300 2450 0 0 {name=l229 lab=hold_b}
C {devices/lab_pin.sym} 1300 2420 0 0 {name=l230 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2420 0 0 {name=MN1PB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2390 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1580 2420 0 0 {name=l232 lab=hold}
C {devices/lab_pin.sym} 1620 2450 0 0 {name=l233 lab=stack_1}
C {devices/lab_pin.sym} 1620 2420 0 0 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1920 2420 0 0 {name=MN1NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1940 2390 0 0 {name=l235 lab=hold_b}
C {devices/lab_pin.sym} 1900 2420 0 0 {name=l236 lab=set}
C {devices/lab_pin.sym} 1940 2450 0 0 {name=l237 lab=vss}
C {devices/lab_pin.sym} 1940 2420 0 0 {name=l238 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2240 2420 0 0 {name=MN1NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2260 2390 0 0 {name=l239 lab=hold_b}
C {devices/lab_pin.sym} 2220 2420 0 0 {name=l240 lab=hold}
C {devices/lab_pin.sym} 2260 2450 0 0 {name=l241 lab=vss}
C {devices/lab_pin.sym} 2260 2420 0 0 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2640 0 0 {name=MN2PA W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2610 0 0 {name=l243 lab=stack_2}
C {devices/lab_pin.sym} -20 2640 0 0 {name=l244 lab=reset}
C {devices/lab_pin.sym} 20 2670 0 0 {name=l245 lab=hold}
C {devices/lab_pin.sym} 20 2640 0 0 {name=l246 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 320 2640 0 0 {name=MN2PB W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 2610 0 0 {name=l247 lab=vdd}
C {devices/lab_pin.sym} 300 2640 0 0 {name=l248 lab=hold_b}
C {devices/lab_pin.sym} 340 2670 0 0 {name=l249 lab=stack_2}
C {devices/lab_pin.sym} 340 2640 0 0 {name=l250 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 640 2640 0 0 {name=MN2NA W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 2610 0 0 {name=l251 lab=hold}
C {devices/lab_pin.sym} 620 2640 0 0 {name=l252 lab=reset}
C {devices/lab_pin.sym} 660 2670 0 0 {name=l253 lab=vss}
C {devices/lab_pin.sym} 660 2640 0 0 {name=l254 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 2640 0 0 {name=MN2NB W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 980 2610 0 0 {name=l255 lab=hold}
C {devices/lab_pin.sym} 940 2640 0 0 {name=l256 lab=hold_b}
C {devices/lab_pin.sym} 980 2670 0 0 {name=l257 lab=vss}
C {devices/lab_pin.sym} 980 2640 0 0 {name=l258 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1280 2640 0 0 {name=MI5P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1300 2610 0 0 {name=l259 lab=vdd}
C {devices/lab_pin.sym} 1260 2640 0 0 {name=l260 lab=hold_b}
C {devices/lab_pin.sym} 1300 2670 0 0 {name=l261 lab=out}
C {devices/lab_pin.sym} 1300 2640 0 0 {name=l262 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2640 0 0 {name=MI5N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2610 0 0 {name=l263 lab=out}
C {devices/lab_pin.sym} 1580 2640 0 0 {name=l264 lab=hold_b}
C {devices/lab_pin.sym} 1620 2670 0 0 {name=l265 lab=vss}
C {devices/lab_pin.sym} 1620 2640 0 0 {name=l266 lab=vss}
