v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------} 0 -680 0 0 0.3 0.3 {}
T {pk_cmfb.sch   switched-capacitor common-mode detector} 0 -650 0 0 0.3 0.3 {}
T {-------------------------------------------------------------------} 0 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -550 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=outp}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -430 0 0 {name=p5 lab=ref}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=vbias}
C {ipin.sym} -400 -370 0 0 {name=p7 lab=p1}
C {ipin.sym} -400 -340 0 0 {name=p8 lab=p2}
C {iopin.sym} -400 -310 0 0 {name=p9 lab=ctrl}

T {sensing capacitors} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=ctrl}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=outp}
T {500 fF; bottom plate on the output, so its parasitic stays off ctrl} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l3 lab=ctrl}
C {lab_pin.sym} 400 -70 0 1 {name=l4 lab=outn}

T {switched capacitors} 800 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C3 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l5 lab=bp}
C {lab_pin.sym} 800 -70 0 1 {name=l6 lab=ap}
T {250 fF, half of the sensing capacitor} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C4 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l7 lab=bn}
C {lab_pin.sym} 1200 -70 0 1 {name=l8 lab=an}

T {phase 1, recharge to ref less vbias} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M5 L=0.15 W=4.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=ap}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=p1}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=ref}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M6 L=0.15 W=9 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 230 0 1 {name=l13 lab=ap}
C {lab_pin.sym} 180 200 0 0 {name=l14 lab=p1b}
C {lab_pin.sym} 220 170 0 1 {name=l15 lab=ref}
C {lab_pin.sym} 220 200 0 1 {name=l16 lab=vdd}
T {4.5/9 um on the output and ref side, where the swing makes the on-resistance unequal between sides}  260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M7 L=0.15 W=1.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 170 0 1 {name=l17 lab=bp}
C {lab_pin.sym} 480 200 0 0 {name=l18 lab=p1}
C {lab_pin.sym} 520 230 0 1 {name=l19 lab=vbias}
C {lab_pin.sym} 520 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M8 L=0.15 W=3 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 230 0 1 {name=l21 lab=bp}
C {lab_pin.sym} 680 200 0 0 {name=l22 lab=p1b}
C {lab_pin.sym} 720 170 0 1 {name=l23 lab=vbias}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M9 L=0.15 W=4.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 1 {name=l25 lab=an}
C {lab_pin.sym} 980 200 0 0 {name=l26 lab=p1}
C {lab_pin.sym} 1020 230 0 1 {name=l27 lab=ref}
C {lab_pin.sym} 1020 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M10 L=0.15 W=9 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 230 0 1 {name=l29 lab=an}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=p1b}
C {lab_pin.sym} 1220 170 0 1 {name=l31 lab=ref}
C {lab_pin.sym} 1220 200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M11 L=0.15 W=1.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 1 {name=l33 lab=bn}
C {lab_pin.sym} 1480 200 0 0 {name=l34 lab=p1}
C {lab_pin.sym} 1520 230 0 1 {name=l35 lab=vbias}
C {lab_pin.sym} 1520 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M12 L=0.15 W=3 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 230 0 1 {name=l37 lab=bn}
C {lab_pin.sym} 1680 200 0 0 {name=l38 lab=p1b}
C {lab_pin.sym} 1720 170 0 1 {name=l39 lab=vbias}
C {lab_pin.sym} 1720 200 0 1 {name=l40 lab=vdd}

T {phase 2, across the sensing capacitors} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13 L=0.15 W=4.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l41 lab=ap}
C {lab_pin.sym} -20 500 0 0 {name=l42 lab=p2}
C {lab_pin.sym} 20 530 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 20 500 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M14 L=0.15 W=9 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 530 0 1 {name=l45 lab=ap}
C {lab_pin.sym} 180 500 0 0 {name=l46 lab=p2b}
C {lab_pin.sym} 220 470 0 1 {name=l47 lab=outp}
C {lab_pin.sym} 220 500 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M15 L=0.15 W=1.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 470 0 1 {name=l49 lab=bp}
C {lab_pin.sym} 480 500 0 0 {name=l50 lab=p2}
C {lab_pin.sym} 520 530 0 1 {name=l51 lab=ctrl}
C {lab_pin.sym} 520 500 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=M16 L=0.15 W=3 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 530 0 1 {name=l53 lab=bp}
C {lab_pin.sym} 680 500 0 0 {name=l54 lab=p2b}
C {lab_pin.sym} 720 470 0 1 {name=l55 lab=ctrl}
C {lab_pin.sym} 720 500 0 1 {name=l56 lab=vdd}
T {gate pairs on ctrl and vbias too, since an NMOS alone has under 0.15 V of overdrive at ss, -40 C, 1.7 V} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M17 L=0.15 W=4.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 470 0 1 {name=l57 lab=an}
C {lab_pin.sym} 980 500 0 0 {name=l58 lab=p2}
C {lab_pin.sym} 1020 530 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1020 500 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M18 L=0.15 W=9 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 530 0 1 {name=l61 lab=an}
C {lab_pin.sym} 1180 500 0 0 {name=l62 lab=p2b}
C {lab_pin.sym} 1220 470 0 1 {name=l63 lab=outn}
C {lab_pin.sym} 1220 500 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M19 L=0.15 W=1.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 470 0 1 {name=l65 lab=bn}
C {lab_pin.sym} 1480 500 0 0 {name=l66 lab=p2}
C {lab_pin.sym} 1520 530 0 1 {name=l67 lab=ctrl}
C {lab_pin.sym} 1520 500 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=M20 L=0.15 W=3 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 530 0 1 {name=l69 lab=bn}
C {lab_pin.sym} 1680 500 0 0 {name=l70 lab=p2b}
C {lab_pin.sym} 1720 470 0 1 {name=l71 lab=ctrl}
C {lab_pin.sym} 1720 500 0 1 {name=l72 lab=vdd}

T {local phase inverters} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M21 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 830 0 1 {name=l73 lab=p1b}
C {lab_pin.sym} -20 800 0 0 {name=l74 lab=p1}
C {lab_pin.sym} 20 770 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M22 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 920 0 1 {name=l77 lab=p1b}
C {lab_pin.sym} -20 950 0 0 {name=l78 lab=p1}
C {lab_pin.sym} 20 980 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M23 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 830 0 1 {name=l81 lab=p2b}
C {lab_pin.sym} 480 800 0 0 {name=l82 lab=p2}
C {lab_pin.sym} 520 770 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 520 800 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 950 0 0 {name=M24 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 920 0 1 {name=l85 lab=p2b}
C {lab_pin.sym} 480 950 0 0 {name=l86 lab=p2}
C {lab_pin.sym} 520 980 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 520 950 0 1 {name=l88 lab=vss}
