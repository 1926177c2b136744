v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {While clamped the tails are doubled, so vctrl follows the ladder closely while C1 charges through R} -400 -480 0 0 0.3 0.3 {}
T {Ladder tap at 8/17 of vdd, 0.85 V at 1.8 V} -400 -440 0 0 0.3 0.3 {}
T {20 uA reference diode} 540 50 0 0 0.2 0.2 {}
T {copy for pump pfet diode} 840 50 0 0 0.2 0.2 {}
T {off with en} 1140 50 0 0 0.2 0.2 {}
T {pump pfet diode 1.25 uA/um} 1440 50 0 0 0.2 0.2 {}
T {off with en} -60 270 0 0 0.2 0.2 {}
T {20 uA to sink diode} 240 270 0 0 0.2 0.2 {}
T {pump nfet diode 2 uA/um} 540 270 0 0 0.2 0.2 {}
T {off with en} 840 270 0 0 0.2 0.2 {}
T {amplifier pfet bias} 1140 270 0 0 0.2 0.2 {}
T {amplifier pfet diode} 1440 270 0 0 0.2 0.2 {}
T {matches M3} -60 490 0 0 0.2 0.2 {}
T {400 uA up, Vsd sat 0.2 V} 240 490 0 0 0.2 0.2 {}
T {400 uA down} 540 490 0 0 0.2 0.2 {}
T {up switch, twice the first cut: the drop at 650 uA (ff, 125 C) had pushed the source out of saturation} 840 490 0 0 0.2 0.2 {}
T {up idle switch, equal to the up switch} 1140 490 0 0 0.2 0.2 {}
T {down switch, twice the first cut, for the window bottom} 1440 490 0 0 0.2 0.2 {}
T {down idle switch, equal to the down switch} -60 710 0 0 0.2 0.2 {}
T {upper-window pair, 3x so the idle node holds closer against the up and down difference} 240 710 0 0 0.2 0.2 {}
T {lvt load for headroom} 840 710 0 0 0.2 0.2 {}
T {60 uA tail} 1440 710 0 0 0.2 0.2 {}
T {lower-window pair, 3x as the upper one} -60 930 0 0 0.2 0.2 {}
T {load} 540 930 0 0 0.2 0.2 {}
T {60 uA tail} 1140 930 0 0 0.2 0.2 {}
T {idle hold, 0.8 pF} 1440 930 0 0 0.2 0.2 {}
T {60 uA more while clamped} -60 1150 0 0 0.2 0.2 {}
T {60 uA more while clamped} 540 1150 0 0 0.2 0.2 {}
T {follow out} 1140 1150 0 0 0.2 0.2 {}
T {follow ladder} -60 1370 0 0 0.2 0.2 {}
T {clamp path, 300 Ohm} 540 1370 0 0 0.2 0.2 {}
T {10 kOhm unit} 1140 1370 0 0 0.2 0.2 {}
T {ladder off unless clamped} 840 2030 0 0 0.2 0.2 {}
T {wire estimate} 1140 2030 0 0 0.2 0.2 {}
T {wire estimate} 1440 2030 0 0 0.2 0.2 {}
T {wire estimate} -60 2250 0 0 0.2 0.2 {}
T {wire estimate} 240 2250 0 0 0.2 0.2 {}
T {up switch off while clamped, 4x the switch so the window top keeps its headroom} 540 2270 0 0 0.2 0.2 {}
T {matches M39 in the idle branch, so the source sees the same drop either way} 840 2270 0 0 0.2 0.2 {}
T {up to idle while clamped} 1140 2270 0 0 0.2 0.2 {}
T {down to idle while clamped} 1440 2270 0 0 0.2 0.2 {}
T {down switch off while clamped, 4x the switch} -60 2490 0 0 0.2 0.2 {}
T {matches M42 in the idle branch} 240 2490 0 0 0.2 0.2 {}
T {While clamped both switches steer to the idle branch, so the pump keeps its bias and only the clamp drives out} -400 -400 0 0 0.3 0.3 {}
C {devices/ipin.sym} -400 -300 0 0 {name=p1 lab=up}
C {devices/ipin.sym} -400 -270 0 0 {name=p2 lab=up_b}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=dn}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=dn_b}
C {devices/iopin.sym} -400 -180 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=clamp}
C {devices/ipin.sym} -400 -120 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -400 -90 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -400 -60 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -400 -30 0 0 {name=p10 lab=vss}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 sig_type=std_logic lab=en_b}
C {sky130_stdcells/inv_1.sym} 300 0 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 260 0 0 0 {name=l3 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 340 0 0 1 {name=l4 sig_type=std_logic lab=clamp_b}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M1 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l5 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 580 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M2 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l9 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 880 0 0 0 {name=l10 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 920 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l15 sig_type=std_logic lab=pref}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M4 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 220 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 250 0 1 {name=l21 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 220 0 0 {name=l22 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 190 0 1 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 220 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 220 0 0 {name=M6 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 250 0 1 {name=l25 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 280 220 0 0 {name=l26 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 190 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 220 0 1 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 220 0 0 {name=M7 W=10 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 190 0 1 {name=l29 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 580 220 0 0 {name=l30 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 250 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 220 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 190 0 1 {name=l33 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 220 0 0 {name=l34 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 920 250 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 220 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 220 0 0 {name=M9 W=2 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l37 sig_type=std_logic lab=aref}
C {devices/lab_pin.sym} 1180 220 0 0 {name=l38 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1220 250 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 220 0 0 {name=M10 W=16 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 250 0 1 {name=l41 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 1480 220 0 0 {name=l42 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1520 220 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 410 0 1 {name=l45 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} -20 440 0 0 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 470 0 1 {name=l47 sig_type=std_logic lab=aref}
C {devices/lab_pin.sym} 20 440 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 440 0 0 {name=M12 W=16 L=1 nf=1 mult=21 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 470 0 1 {name=l49 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 280 440 0 0 {name=l50 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 410 0 1 {name=l51 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 440 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 440 0 0 {name=M13 W=10 L=1 nf=1 mult=21 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 410 0 1 {name=l53 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 580 440 0 0 {name=l54 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 470 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 440 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 440 0 0 {name=M14 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 470 0 1 {name=l57 sig_type=std_logic lab=usw}
C {devices/lab_pin.sym} 880 440 0 0 {name=l58 sig_type=std_logic lab=up_b}
C {devices/lab_pin.sym} 920 410 0 1 {name=l59 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 920 440 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 440 0 0 {name=M15 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l61 sig_type=std_logic lab=isw}
C {devices/lab_pin.sym} 1180 440 0 0 {name=l62 sig_type=std_logic lab=up}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l63 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 440 0 0 {name=M16 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l65 sig_type=std_logic lab=dsw}
C {devices/lab_pin.sym} 1480 440 0 0 {name=l66 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l67 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 1520 440 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 660 0 0 {name=M17 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 630 0 1 {name=l69 sig_type=std_logic lab=jsw}
C {devices/lab_pin.sym} -20 660 0 0 {name=l70 sig_type=std_logic lab=dn_b}
C {devices/lab_pin.sym} 20 690 0 1 {name=l71 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 20 660 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 660 0 0 {name=M18 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 630 0 1 {name=l73 sig_type=std_logic lab=an_d}
C {devices/lab_pin.sym} 280 660 0 0 {name=l74 sig_type=std_logic lab=amp_in}
C {devices/lab_pin.sym} 320 690 0 1 {name=l75 sig_type=std_logic lab=an_t}
C {devices/lab_pin.sym} 320 660 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 660 0 0 {name=M19 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 630 0 1 {name=l77 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 580 660 0 0 {name=l78 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 620 690 0 1 {name=l79 sig_type=std_logic lab=an_t}
C {devices/lab_pin.sym} 620 660 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 660 0 0 {name=M20 W=4 L=0.5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 690 0 1 {name=l81 sig_type=std_logic lab=an_d}
C {devices/lab_pin.sym} 880 660 0 0 {name=l82 sig_type=std_logic lab=an_d}
C {devices/lab_pin.sym} 920 630 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 660 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 660 0 0 {name=M21 W=4 L=0.5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 690 0 1 {name=l85 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1180 660 0 0 {name=l86 sig_type=std_logic lab=an_d}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 660 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 660 0 0 {name=M22 W=2 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l89 sig_type=std_logic lab=an_t}
C {devices/lab_pin.sym} 1480 660 0 0 {name=l90 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 660 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 880 0 0 {name=M23 W=8 L=0.5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 910 0 1 {name=l93 sig_type=std_logic lab=ap_d}
C {devices/lab_pin.sym} -20 880 0 0 {name=l94 sig_type=std_logic lab=amp_in}
C {devices/lab_pin.sym} 20 850 0 1 {name=l95 sig_type=std_logic lab=ap_t}
C {devices/lab_pin.sym} 20 880 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 880 0 0 {name=M24 W=8 L=0.5 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 910 0 1 {name=l97 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 280 880 0 0 {name=l98 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 320 850 0 1 {name=l99 sig_type=std_logic lab=ap_t}
C {devices/lab_pin.sym} 320 880 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 880 0 0 {name=M25 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 850 0 1 {name=l101 sig_type=std_logic lab=ap_d}
C {devices/lab_pin.sym} 580 880 0 0 {name=l102 sig_type=std_logic lab=ap_d}
C {devices/lab_pin.sym} 620 910 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 880 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 880 0 0 {name=M26 W=4 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 850 0 1 {name=l105 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 880 880 0 0 {name=l106 sig_type=std_logic lab=ap_d}
C {devices/lab_pin.sym} 920 910 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 880 0 1 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 880 0 0 {name=M27 W=16 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 910 0 1 {name=l109 sig_type=std_logic lab=ap_t}
C {devices/lab_pin.sym} 1180 880 0 0 {name=l110 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 1220 850 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 880 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 880 0 0 {name=C1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 850 0 0 {name=l113 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1500 910 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=M35 W=2 L=0.5 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l115 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l116 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 1130 0 1 {name=l117 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1100 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=M36 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l119 sig_type=std_logic lab=an_t}
C {devices/lab_pin.sym} 280 1100 0 0 {name=l120 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l121 sig_type=std_logic lab=boost_n}
C {devices/lab_pin.sym} 320 1100 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1100 0 0 {name=M37 W=16 L=1 nf=1 mult=3 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1130 0 1 {name=l123 sig_type=std_logic lab=boost_p}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l124 sig_type=std_logic lab=vba}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l125 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1100 0 1 {name=l126 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1100 0 0 {name=M38 W=4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l127 sig_type=std_logic lab=ap_t}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l128 sig_type=std_logic lab=clamp_b}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l129 sig_type=std_logic lab=boost_p}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M28 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l131 sig_type=std_logic lab=amp_in}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l132 sig_type=std_logic lab=clamp_b}
C {devices/lab_pin.sym} 1220 1130 0 1 {name=l133 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1220 1100 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1100 0 0 {name=M29 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 1130 0 1 {name=l135 sig_type=std_logic lab=amp_in}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l136 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1520 1070 0 1 {name=l137 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1520 1100 0 1 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1320 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1290 0 1 {name=l139 sig_type=std_logic lab=amp_in}
C {devices/lab_pin.sym} -20 1320 0 0 {name=l140 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l141 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1320 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l143 sig_type=std_logic lab=amp_in}
C {devices/lab_pin.sym} 280 1320 0 0 {name=l144 sig_type=std_logic lab=clamp_b}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l145 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1320 0 0 {name=M32 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1290 0 1 {name=l147 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 1320 0 0 {name=l148 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 620 1350 0 1 {name=l149 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 620 1320 0 1 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1320 0 0 {name=M33 W=8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1350 0 1 {name=l151 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 880 1320 0 0 {name=l152 sig_type=std_logic lab=clamp_b}
C {devices/lab_pin.sym} 920 1290 0 1 {name=l153 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 920 1320 0 1 {name=l154 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1200 1320 0 0 {name=R1 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1290 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1200 1350 0 0 {name=l156 sig_type=std_logic lab=lad1}
C {devices/lab_pin.sym} 1180 1320 0 0 {name=l157 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1320 0 0 {name=R2 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1290 0 0 {name=l158 sig_type=std_logic lab=lad1}
C {devices/lab_pin.sym} 1500 1350 0 0 {name=l159 sig_type=std_logic lab=lad2}
C {devices/lab_pin.sym} 1480 1320 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1540 0 0 {name=R3 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1510 0 0 {name=l161 sig_type=std_logic lab=lad2}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l162 sig_type=std_logic lab=lad3}
C {devices/lab_pin.sym} -20 1540 0 0 {name=l163 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1540 0 0 {name=R4 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1510 0 0 {name=l164 sig_type=std_logic lab=lad3}
C {devices/lab_pin.sym} 300 1570 0 0 {name=l165 sig_type=std_logic lab=lad4}
C {devices/lab_pin.sym} 280 1540 0 0 {name=l166 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1540 0 0 {name=R5 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1510 0 0 {name=l167 sig_type=std_logic lab=lad4}
C {devices/lab_pin.sym} 600 1570 0 0 {name=l168 sig_type=std_logic lab=lad5}
C {devices/lab_pin.sym} 580 1540 0 0 {name=l169 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1540 0 0 {name=R6 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1510 0 0 {name=l170 sig_type=std_logic lab=lad5}
C {devices/lab_pin.sym} 900 1570 0 0 {name=l171 sig_type=std_logic lab=lad6}
C {devices/lab_pin.sym} 880 1540 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1540 0 0 {name=R7 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1510 0 0 {name=l173 sig_type=std_logic lab=lad6}
C {devices/lab_pin.sym} 1200 1570 0 0 {name=l174 sig_type=std_logic lab=lad7}
C {devices/lab_pin.sym} 1180 1540 0 0 {name=l175 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1540 0 0 {name=R8 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1510 0 0 {name=l176 sig_type=std_logic lab=lad7}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l177 sig_type=std_logic lab=lad8}
C {devices/lab_pin.sym} 1480 1540 0 0 {name=l178 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1760 0 0 {name=R9 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l179 sig_type=std_logic lab=lad8}
C {devices/lab_pin.sym} 0 1790 0 0 {name=l180 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} -20 1760 0 0 {name=l181 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1760 0 0 {name=R10 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1730 0 0 {name=l182 sig_type=std_logic lab=centre}
C {devices/lab_pin.sym} 300 1790 0 0 {name=l183 sig_type=std_logic lab=lad10}
C {devices/lab_pin.sym} 280 1760 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1760 0 0 {name=R11 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1730 0 0 {name=l185 sig_type=std_logic lab=lad10}
C {devices/lab_pin.sym} 600 1790 0 0 {name=l186 sig_type=std_logic lab=lad11}
C {devices/lab_pin.sym} 580 1760 0 0 {name=l187 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 1760 0 0 {name=R12 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 1730 0 0 {name=l188 sig_type=std_logic lab=lad11}
C {devices/lab_pin.sym} 900 1790 0 0 {name=l189 sig_type=std_logic lab=lad12}
C {devices/lab_pin.sym} 880 1760 0 0 {name=l190 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 1760 0 0 {name=R13 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 1730 0 0 {name=l191 sig_type=std_logic lab=lad12}
C {devices/lab_pin.sym} 1200 1790 0 0 {name=l192 sig_type=std_logic lab=lad13}
C {devices/lab_pin.sym} 1180 1760 0 0 {name=l193 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1760 0 0 {name=R14 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l194 sig_type=std_logic lab=lad13}
C {devices/lab_pin.sym} 1500 1790 0 0 {name=l195 sig_type=std_logic lab=lad14}
C {devices/lab_pin.sym} 1480 1760 0 0 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 1980 0 0 {name=R15 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1950 0 0 {name=l197 sig_type=std_logic lab=lad14}
C {devices/lab_pin.sym} 0 2010 0 0 {name=l198 sig_type=std_logic lab=lad15}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l199 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 1980 0 0 {name=R16 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1950 0 0 {name=l200 sig_type=std_logic lab=lad15}
C {devices/lab_pin.sym} 300 2010 0 0 {name=l201 sig_type=std_logic lab=lad16}
C {devices/lab_pin.sym} 280 1980 0 0 {name=l202 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1980 0 0 {name=R17 W=1 L=29.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1950 0 0 {name=l203 sig_type=std_logic lab=lad16}
C {devices/lab_pin.sym} 600 2010 0 0 {name=l204 sig_type=std_logic lab=lad_end}
C {devices/lab_pin.sym} 580 1980 0 0 {name=l205 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1980 0 0 {name=M34 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1950 0 1 {name=l206 sig_type=std_logic lab=lad_end}
C {devices/lab_pin.sym} 880 1980 0 0 {name=l207 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 920 2010 0 1 {name=l208 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1980 0 1 {name=l209 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1200 1980 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1200 1950 0 0 {name=l210 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1200 2010 0 0 {name=l211 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1500 1980 0 0 {name=Cw2 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1500 1950 0 0 {name=l212 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1500 2010 0 0 {name=l213 sig_type=std_logic lab=vss}
C {devices/capa.sym} 0 2200 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2170 0 0 {name=l214 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 0 2230 0 0 {name=l215 sig_type=std_logic lab=vss}
C {devices/capa.sym} 300 2200 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 300 2170 0 0 {name=l216 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 300 2230 0 0 {name=l217 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2320 0 0 {name=M39 W=80 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 2350 0 1 {name=l216 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 2320 0 0 {name=l217 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 620 2290 0 1 {name=l218 sig_type=std_logic lab=usw}
C {devices/lab_pin.sym} 620 2320 0 1 {name=l219 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 2320 0 0 {name=M43 W=80 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 2350 0 1 {name=l220 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 880 2320 0 0 {name=l221 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 2290 0 1 {name=l222 sig_type=std_logic lab=isw}
C {devices/lab_pin.sym} 920 2320 0 1 {name=l223 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2320 0 0 {name=M40 W=20 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 2350 0 1 {name=l224 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1180 2320 0 0 {name=l225 sig_type=std_logic lab=clamp_b}
C {devices/lab_pin.sym} 1220 2290 0 1 {name=l226 sig_type=std_logic lab=src_p}
C {devices/lab_pin.sym} 1220 2320 0 1 {name=l227 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2320 0 0 {name=M41 W=8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 2290 0 1 {name=l228 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 1480 2320 0 0 {name=l229 sig_type=std_logic lab=clamp}
C {devices/lab_pin.sym} 1520 2350 0 1 {name=l230 sig_type=std_logic lab=src_n}
C {devices/lab_pin.sym} 1520 2320 0 1 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2540 0 0 {name=M42 W=32 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 2510 0 1 {name=l232 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 2540 0 0 {name=l233 sig_type=std_logic lab=clamp_b}
C {devices/lab_pin.sym} 20 2570 0 1 {name=l234 sig_type=std_logic lab=dsw}
C {devices/lab_pin.sym} 20 2540 0 1 {name=l235 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2540 0 0 {name=M44 W=32 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 2510 0 1 {name=l236 sig_type=std_logic lab=idle}
C {devices/lab_pin.sym} 280 2540 0 0 {name=l237 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l238 sig_type=std_logic lab=jsw}
C {devices/lab_pin.sym} 320 2540 0 1 {name=l239 sig_type=std_logic lab=vss}
