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
C {ipin.sym} -400 -490 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=outp}
C {ipin.sym} -400 -430 0 0 {name=p5 lab=outn}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ref}
C {ipin.sym} -400 -370 0 0 {name=p7 lab=vbias}
C {ipin.sym} -400 -340 0 0 {name=p8 lab=p1}
C {ipin.sym} -400 -310 0 0 {name=p9 lab=p2}
C {iopin.sym} -400 -280 0 0 {name=p10 lab=ctrl}

T {sensing capacitors} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=C1 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -130 0 1 {name=l79 lab=ctrl}
C {lab_pin.sym} 0 -70 0 1 {name=l80 lab=outp}
T {500 fF; bottom plate on the output, so its parasitic stays off ctrl} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=C2 model=cap_mim_m3_1 W=15.8 L=15.8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l81 lab=ctrl}
C {lab_pin.sym} 400 -70 0 1 {name=l82 lab=outn}

T {switched capacitors} 800 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -100 0 0 {name=C3 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -130 0 1 {name=l83 lab=bp}
C {lab_pin.sym} 800 -70 0 1 {name=l84 lab=ap}
T {250 fF, half of the sensing capacitor} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -100 0 0 {name=C4 model=cap_mim_m3_1 W=11.2 L=11.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -130 0 1 {name=l85 lab=bn}
C {lab_pin.sym} 1200 -70 0 1 {name=l86 lab=an}

T {phase 1, recharge to ref less vbias} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.15 W=12 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l87 lab=ap}
C {lab_pin.sym} -20 200 0 0 {name=l88 lab=q1d}
C {lab_pin.sym} 20 230 0 1 {name=l89 lab=ref}
C {lab_pin.sym} 20 200 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 200 0 0 {name=M2 L=0.15 W=24 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 170 0 1 {name=l91 lab=ref}
C {lab_pin.sym} 180 200 0 0 {name=l92 lab=q1db}
C {lab_pin.sym} 220 230 0 1 {name=l93 lab=ap}
C {lab_pin.sym} 220 200 0 1 {name=l94 lab=vdd}
T {12/24 um on ref, so CS recharges fully at mid-rail at ss, -40 C, 1.7 V} 260 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M3 L=0.15 W=1.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 170 0 1 {name=l95 lab=bp}
C {lab_pin.sym} 480 200 0 0 {name=l96 lab=q1}
C {lab_pin.sym} 520 230 0 1 {name=l97 lab=vbias}
C {lab_pin.sym} 520 200 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 200 0 0 {name=M4 L=0.15 W=3 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 170 0 1 {name=l99 lab=vbias}
C {lab_pin.sym} 680 200 0 0 {name=l100 lab=q1b}
C {lab_pin.sym} 720 230 0 1 {name=l101 lab=bp}
C {lab_pin.sym} 720 200 0 1 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M5 L=0.15 W=12 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 170 0 1 {name=l103 lab=an}
C {lab_pin.sym} 980 200 0 0 {name=l104 lab=q1d}
C {lab_pin.sym} 1020 230 0 1 {name=l105 lab=ref}
C {lab_pin.sym} 1020 200 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=M6 L=0.15 W=24 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 170 0 1 {name=l107 lab=ref}
C {lab_pin.sym} 1180 200 0 0 {name=l108 lab=q1db}
C {lab_pin.sym} 1220 230 0 1 {name=l109 lab=an}
C {lab_pin.sym} 1220 200 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M7 L=0.15 W=1.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 170 0 1 {name=l111 lab=bn}
C {lab_pin.sym} 1480 200 0 0 {name=l112 lab=q1}
C {lab_pin.sym} 1520 230 0 1 {name=l113 lab=vbias}
C {lab_pin.sym} 1520 200 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=M8 L=0.15 W=3 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 170 0 1 {name=l115 lab=vbias}
C {lab_pin.sym} 1680 200 0 0 {name=l116 lab=q1b}
C {lab_pin.sym} 1720 230 0 1 {name=l117 lab=bn}
C {lab_pin.sym} 1720 200 0 1 {name=l118 lab=vdd}

T {phase 2, across the sensing capacitors} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M9 L=0.15 W=9 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l119 lab=ap}
C {lab_pin.sym} -20 500 0 0 {name=l120 lab=q2d}
C {lab_pin.sym} 20 530 0 1 {name=l121 lab=outp}
C {lab_pin.sym} 20 500 0 1 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 500 0 0 {name=M10 L=0.18 W=7 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 220 470 0 1 {name=l123 lab=outp}
C {lab_pin.sym} 180 500 0 0 {name=l124 lab=q2db}
C {lab_pin.sym} 220 530 0 1 {name=l125 lab=ap}
C {lab_pin.sym} 220 500 0 1 {name=l126 lab=outp}
T {9/7 um, PMOS 0.18 um long in an n-well on its output, so CS follows an output between 0.9 V and 1.1 V within the phase at ss, -40 C, 1.7 V, where the NMOS is cut off by its body. A well on vdd raised the PMOS threshold there, and shorter PMOS leak into ref with en low. The well takes the gate charge of each edge onto the output, so the PMOS is no wider than the charge sharing needs} 0 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 500 0 0 {name=M11 L=0.15 W=1.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 470 0 1 {name=l127 lab=bp}
C {lab_pin.sym} 480 500 0 0 {name=l128 lab=q2}
C {lab_pin.sym} 520 530 0 1 {name=l129 lab=ctrl}
C {lab_pin.sym} 520 500 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 500 0 0 {name=M12 L=0.15 W=3 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 470 0 1 {name=l131 lab=ctrl}
C {lab_pin.sym} 680 500 0 0 {name=l132 lab=q2b}
C {lab_pin.sym} 720 530 0 1 {name=l133 lab=bp}
C {lab_pin.sym} 720 500 0 1 {name=l134 lab=vdd}
T {gate pairs on ctrl and vbias too, since an NMOS alone has under 0.15 V of overdrive at ss, -40 C, 1.7 V} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 500 0 0 {name=M13 L=0.15 W=9 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 470 0 1 {name=l135 lab=an}
C {lab_pin.sym} 980 500 0 0 {name=l136 lab=q2d}
C {lab_pin.sym} 1020 530 0 1 {name=l137 lab=outn}
C {lab_pin.sym} 1020 500 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M14 L=0.18 W=7 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 1 {name=l139 lab=outn}
C {lab_pin.sym} 1180 500 0 0 {name=l140 lab=q2db}
C {lab_pin.sym} 1220 530 0 1 {name=l141 lab=an}
C {lab_pin.sym} 1220 500 0 1 {name=l142 lab=outn}
T {9/7 um, well on outn, as on outp} 1000 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M15 L=0.15 W=1.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 470 0 1 {name=l143 lab=bn}
C {lab_pin.sym} 1480 500 0 0 {name=l144 lab=q2}
C {lab_pin.sym} 1520 530 0 1 {name=l145 lab=ctrl}
C {lab_pin.sym} 1520 500 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 500 0 0 {name=M16 L=0.15 W=3 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1720 470 0 1 {name=l147 lab=ctrl}
C {lab_pin.sym} 1680 500 0 0 {name=l148 lab=q2b}
C {lab_pin.sym} 1720 530 0 1 {name=l149 lab=bn}
C {lab_pin.sym} 1720 500 0 1 {name=l150 lab=vdd}

T {local phase gates, p1 closed and p2 open while en is low} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M17 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} -20 800 0 0 {name=l152 lab=en}
C {lab_pin.sym} 20 830 0 1 {name=l153 lab=enb}
C {lab_pin.sym} 20 800 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M18 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 920 0 1 {name=l155 lab=enb}
C {lab_pin.sym} -20 950 0 0 {name=l156 lab=en}
C {lab_pin.sym} 20 980 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M19 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 770 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 280 800 0 0 {name=l160 lab=p1}
C {lab_pin.sym} 320 830 0 1 {name=l161 lab=nor1}
C {lab_pin.sym} 320 800 0 1 {name=l162 lab=vdd}
T {NOR of p1 and enb gives q1b} 360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 950 0 0 {name=M20 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 920 0 1 {name=l163 lab=nor1}
C {lab_pin.sym} 280 950 0 0 {name=l164 lab=enb}
C {lab_pin.sym} 320 980 0 1 {name=l165 lab=q1b}
C {lab_pin.sym} 320 950 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=M21 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 920 0 1 {name=l167 lab=q1b}
C {lab_pin.sym} 580 950 0 0 {name=l168 lab=p1}
C {lab_pin.sym} 620 980 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 620 950 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 950 0 0 {name=M22 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 920 0 1 {name=l171 lab=q1b}
C {lab_pin.sym} 780 950 0 0 {name=l172 lab=enb}
C {lab_pin.sym} 820 980 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 820 950 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M23 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 770 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 980 800 0 0 {name=l176 lab=q1b}
C {lab_pin.sym} 1020 830 0 1 {name=l177 lab=q1}
C {lab_pin.sym} 1020 800 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=M24 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 920 0 1 {name=l179 lab=q1}
C {lab_pin.sym} 980 950 0 0 {name=l180 lab=q1b}
C {lab_pin.sym} 1020 980 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1020 950 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=M25 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 770 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 1280 800 0 0 {name=l184 lab=p2}
C {lab_pin.sym} 1320 830 0 1 {name=l185 lab=q2b}
C {lab_pin.sym} 1320 800 0 1 {name=l186 lab=vdd}
T {NAND of p2 and en gives q2b} 1360 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M26 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 770 0 1 {name=l187 lab=vdd}
C {lab_pin.sym} 1480 800 0 0 {name=l188 lab=en}
C {lab_pin.sym} 1520 830 0 1 {name=l189 lab=q2b}
C {lab_pin.sym} 1520 800 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 950 0 0 {name=M27 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 920 0 1 {name=l191 lab=q2b}
C {lab_pin.sym} 1280 950 0 0 {name=l192 lab=p2}
C {lab_pin.sym} 1320 980 0 1 {name=l193 lab=nand2}
C {lab_pin.sym} 1320 950 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M28 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1070 0 1 {name=l195 lab=nand2}
C {lab_pin.sym} 1480 1100 0 0 {name=l196 lab=en}
C {lab_pin.sym} 1520 1130 0 1 {name=l197 lab=vss}
C {lab_pin.sym} 1520 1100 0 1 {name=l198 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M29 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 770 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 1780 800 0 0 {name=l200 lab=q2b}
C {lab_pin.sym} 1820 830 0 1 {name=l201 lab=q2}
C {lab_pin.sym} 1820 800 0 1 {name=l202 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 950 0 0 {name=M30 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1820 920 0 1 {name=l203 lab=q2}
C {lab_pin.sym} 1780 950 0 0 {name=l204 lab=q2b}
C {lab_pin.sym} 1820 980 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 1820 950 0 1 {name=l206 lab=vss}

T {ctrl clamp} 0 1200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=M31 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1270 0 1 {name=l207 lab=ctrl}
C {lab_pin.sym} -20 1300 0 0 {name=l208 lab=enb}
C {lab_pin.sym} 20 1330 0 1 {name=l209 lab=vss}
C {lab_pin.sym} 20 1300 0 1 {name=l210 lab=vss}
T {ctrl low while en is low, so no sink conducts against the parked outputs} 60 1340 0 0 0.2 0.2 {}

T {delayed phases for the output and ref side, which opens after the ctrl and vbias side so that its charge injection cannot reach CS} 0 1450 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1550 0 0 {name=M32 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1520 0 1 {name=l901 lab=vdd}
C {lab_pin.sym} -20 1550 0 0 {name=l902 lab=q1}
C {lab_pin.sym} 20 1580 0 1 {name=l903 lab=q1db}
C {lab_pin.sym} 20 1550 0 1 {name=l904 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=M33 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1670 0 1 {name=l905 lab=q1db}
C {lab_pin.sym} -20 1700 0 0 {name=l906 lab=q1}
C {lab_pin.sym} 20 1730 0 1 {name=l907 lab=vss}
C {lab_pin.sym} 20 1700 0 1 {name=l908 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1550 0 0 {name=M34 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1520 0 1 {name=l909 lab=vdd}
C {lab_pin.sym} 280 1550 0 0 {name=l910 lab=q1db}
C {lab_pin.sym} 320 1580 0 1 {name=l911 lab=q1d}
C {lab_pin.sym} 320 1550 0 1 {name=l912 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1700 0 0 {name=M35 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 1670 0 1 {name=l913 lab=q1d}
C {lab_pin.sym} 280 1700 0 0 {name=l914 lab=q1db}
C {lab_pin.sym} 320 1730 0 1 {name=l915 lab=vss}
C {lab_pin.sym} 320 1700 0 1 {name=l916 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1550 0 0 {name=M36 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1520 0 1 {name=l917 lab=vdd}
C {lab_pin.sym} 580 1550 0 0 {name=l918 lab=q2}
C {lab_pin.sym} 620 1580 0 1 {name=l919 lab=q2db}
C {lab_pin.sym} 620 1550 0 1 {name=l920 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 1700 0 0 {name=M37 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1670 0 1 {name=l921 lab=q2db}
C {lab_pin.sym} 580 1700 0 0 {name=l922 lab=q2}
C {lab_pin.sym} 620 1730 0 1 {name=l923 lab=vss}
C {lab_pin.sym} 620 1700 0 1 {name=l924 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 1550 0 0 {name=M38 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1520 0 1 {name=l925 lab=vdd}
C {lab_pin.sym} 880 1550 0 0 {name=l926 lab=q2db}
C {lab_pin.sym} 920 1580 0 1 {name=l927 lab=q2d}
C {lab_pin.sym} 920 1550 0 1 {name=l928 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 1700 0 0 {name=M39 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 1670 0 1 {name=l929 lab=q2d}
C {lab_pin.sym} 880 1700 0 0 {name=l930 lab=q2db}
C {lab_pin.sym} 920 1730 0 1 {name=l931 lab=vss}
C {lab_pin.sym} 920 1700 0 1 {name=l932 lab=vss}
