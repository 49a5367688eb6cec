v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------} 0 -680 0 0 0.3 0.3 {}
T {pk_bias.sch   tail bias and leg replica loop for vbias} 0 -650 0 0 0.3 0.3 {}
T {-------------------------------------------------------------------} 0 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -550 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -460 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -430 0 0 {name=p5 lab=o1cm}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ref}
C {opin.sym} -400 -370 0 0 {name=p7 lab=vbias}
C {opin.sym} -400 -340 0 0 {name=p8 lab=rep}
C {ipin.sym} -400 -310 0 0 {name=p9 lab=sense}
T {rep and sense are joined one level up; a loop-gain bench breaks them} -400 -280 0 0 0.2 0.2 {}

T {reference diode, also the stage-1 tail gate} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.5 W=15 nf=2 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vss}
T {20 uA; the tail is 13x at equal L} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M2 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=ibias}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vss}
T {holds every mirror off while en is low} 460 -60 0 0 0.2 0.2 {}

T {leg replica} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=M3 L=0.18 W=80 nf=8 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 230 0 1 {name=l9 lab=rep}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=o1cm}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vdd}
T {four of the eight units of a stage-2 PMOS, half a leg, for 3.4 mV of held-CM sigma} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M4 L=0.5 W=40 nf=8 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l13 lab=rep}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=vbias}
C {lab_pin.sym} 20 430 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vss}
T {four of the eight sink units of a stage-2 leg} 60 440 0 0 0.2 0.2 {}

T {replica amplifier} 800 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 500 0 0 {name=M5 L=0.5 W=7.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 470 0 1 {name=l17 lab=atail}
C {lab_pin.sym} 780 500 0 0 {name=l18 lab=ibias}
C {lab_pin.sym} 820 530 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 820 500 0 1 {name=l20 lab=vss}
T {10 uA tail} 860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M6 L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l21 lab=adiode}
C {lab_pin.sym} 780 300 0 0 {name=l22 lab=sense}
C {lab_pin.sym} 820 330 0 1 {name=l23 lab=atail}
C {lab_pin.sym} 820 300 0 1 {name=l24 lab=vss}
T {long pair, low gm sets a slow loop} 860 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M7 L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=vbias}
C {lab_pin.sym} 1180 300 0 0 {name=l26 lab=ref}
C {lab_pin.sym} 1220 330 0 1 {name=l27 lab=atail}
C {lab_pin.sym} 1220 300 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=M8 L=1 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 130 0 1 {name=l29 lab=adiode}
C {lab_pin.sym} 780 100 0 0 {name=l30 lab=adiode}
C {lab_pin.sym} 820 70 0 1 {name=l31 lab=ahead}
C {lab_pin.sym} 820 100 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=M9 L=1 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 130 0 1 {name=l33 lab=vbias}
C {lab_pin.sym} 1180 100 0 0 {name=l34 lab=adiode}
C {lab_pin.sym} 1220 70 0 1 {name=l35 lab=ahead}
C {lab_pin.sym} 1220 100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 300 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 1 {name=l37 lab=vbias}
C {lab_pin.sym} 1600 330 0 1 {name=l38 lab=rep}
T {1 pF Miller capacitor across the replica sink makes vbias the dominant pole} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 500 0 0 {name=M10 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 470 0 1 {name=l39 lab=vbias}
C {lab_pin.sym} 1580 500 0 0 {name=l40 lab=enb}
C {lab_pin.sym} 1620 530 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1620 500 0 1 {name=l42 lab=vss}
T {vbias low while en is low} 1660 540 0 0 0.2 0.2 {}

T {local enable inverter} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M11 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 730 0 1 {name=l43 lab=enb}
C {lab_pin.sym} -20 700 0 0 {name=l44 lab=en}
C {lab_pin.sym} 20 670 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 20 700 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 850 0 0 {name=M12 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 820 0 1 {name=l47 lab=enb}
C {lab_pin.sym} -20 850 0 0 {name=l48 lab=en}
C {lab_pin.sym} 20 880 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 850 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M13 L=0.15 W=4 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -70 0 1 {name=l100 lab=ahead}
C {lab_pin.sym} 1180 -100 0 0 {name=l101 lab=enb}
C {lab_pin.sym} 1220 -130 0 1 {name=l102 lab=vdd}
C {lab_pin.sym} 1220 -100 0 1 {name=l103 lab=vdd}
T {head switch, opens the amplifier while en is low so that nothing flows into the vbias clamp} 1260 -60 0 0 0.2 0.2 {}
