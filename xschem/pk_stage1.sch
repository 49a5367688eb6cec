v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------} 0 -480 0 0 0.3 0.3 {}
T {pk_stage1.sch   NMOS-input first stage, resistive CM sense} 0 -450 0 0 0.3 0.3 {}
T {-------------------------------------------------------------------} 0 -420 0 0 0.3 0.3 {}
C {iopin.sym} -400 -350 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -320 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -290 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -260 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -230 0 0 {name=p5 lab=o1p}
C {opin.sym} -400 -200 0 0 {name=p6 lab=o1n}
C {opin.sym} -400 -170 0 0 {name=p7 lab=o1cm}
C {ipin.sym} -400 -140 0 0 {name=p8 lab=ntail}

T {input pair} 0 80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M1 L=0.55 W=96 nf=16 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l1 lab=o1n}
C {lab_pin.sym} -20 200 0 0 {name=l2 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l4 lab=tail}
T {96/0.55 um: 53 um^2 of gate for flicker noise at gm/ID near 18, the most that keeps the sample-phase margin at 60 degrees; body on the source in an isolated p-well, for tail headroom} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M2 L=0.55 W=96 nf=16 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 170 0 1 {name=l5 lab=o1p}
C {lab_pin.sym} 380 200 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 420 200 0 1 {name=l8 lab=tail}
T {matched to M1} 460 240 0 0 0.2 0.2 {}

T {tail} 0 380 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M3 L=0.5 W=400 nf=40 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 470 0 1 {name=l9 lab=tail}
C {lab_pin.sym} -20 500 0 0 {name=l10 lab=ntail}
C {lab_pin.sym} 20 530 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 500 0 1 {name=l12 lab=vss}
T {200 uA, 13x the bias diode; wide so it keeps saturation with about 0.1 V across it at ss, -40 C} 60 540 0 0 0.2 0.2 {}

T {PMOS loads} 0 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M4 L=0.3 W=96 nf=6 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=o1n}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=o1cm}
C {lab_pin.sym} 20 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l16 lab=vdd}
T {3/8 of a stage-2 PMOS at equal L, so both sit at one VSG; 0.3 um for the stage-1 gain} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M5 L=0.3 W=96 nf=6 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=o1p}
C {lab_pin.sym} 380 0 0 0 {name=l18 lab=o1cm}
C {lab_pin.sym} 420 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
T {matched to M4} 460 40 0 0 0.2 0.2 {}

T {common-mode sense} 800 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 0 0 0 {name=R1 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l21 lab=o1p}
C {lab_pin.sym} 800 30 0 1 {name=l22 lab=o1cm}
C {lab_pin.sym} 780 0 0 0 {name=l23 lab=vss}
T {250 kohm, several times the stage output resistance} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1200 0 0 0 {name=R2 L=270 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l24 lab=o1n}
C {lab_pin.sym} 1200 30 0 1 {name=l25 lab=o1cm}
C {lab_pin.sym} 1180 0 0 0 {name=l26 lab=vss}
T {matched to R1} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 250 0 0 {name=C1 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 220 0 1 {name=l27 lab=o1p}
C {lab_pin.sym} 800 280 0 1 {name=l28 lab=o1cm}
T {130 fF bypass; the gates of the longer loads would otherwise bring the o1cm pole down to the common-mode loop's crossover} 840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 250 0 0 {name=C2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l29 lab=o1n}
C {lab_pin.sym} 1200 280 0 1 {name=l30 lab=o1cm}
