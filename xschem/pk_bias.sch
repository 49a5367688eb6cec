v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------} 0 -680 0 0 0.3 0.3 {}
T {pk_bias.sch   cascoded master, cascode gate and leg replica loop} 0 -650 0 0 0.3 0.3 {}
T {-------------------------------------------------------------------} 0 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -550 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -460 0 0 {name=p4 lab=ncas}
C {ipin.sym} -400 -430 0 0 {name=p5 lab=o1cm}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=ref}
C {opin.sym} -400 -370 0 0 {name=p7 lab=ntail}
C {opin.sym} -400 -340 0 0 {name=p8 lab=vbias}
C {opin.sym} -400 -310 0 0 {name=p9 lab=rep}
C {ipin.sym} -400 -280 0 0 {name=p10 lab=sense}
T {the reference current enters at ncas; rep and sense are joined one level up, where a loop-gain bench breaks them} -400 -240 0 0 0.2 0.2 {}

T {self-biased cascode master} 0 -200 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -100 0 0 {name=R1 L=20 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 1 {name=l1 lab=ncas}
C {lab_pin.sym} 0 -70 0 1 {name=l2 lab=ntail}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
T {IR near 0.38 V at tt keeps the sinks 50 mV above saturation at the 0.5 V trough at ss, -40 C; tracks the overdrive under constant gm} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=M1 L=0.15 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -130 0 1 {name=l4 lab=ntail}
C {lab_pin.sym} 380 -100 0 0 {name=l5 lab=ncas}
C {lab_pin.sym} 420 -70 0 1 {name=l6 lab=nm}
C {lab_pin.sym} 420 -100 0 1 {name=l7 lab=vss}
T {cascode at the stage-2 cascode density, 5 uA/um} 460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2[2:0] L=0.5 W=10 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 70 0 1 {name=l8 lab=nm}
C {lab_pin.sym} 380 100 0 0 {name=l9 lab=ntail}
C {lab_pin.sym} 420 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l11 lab=vss}
T {20 uA in three 10 um fingers; the stage-1 tail is a 13x copy of it} 460 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M3 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -130 0 1 {name=l12 lab=ncas}
C {lab_pin.sym} 780 -100 0 0 {name=l13 lab=enb}
C {lab_pin.sym} 820 -70 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 820 -100 0 1 {name=l15 lab=vss}
T {holds the cascodes off while en is low} 860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M4 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 70 0 1 {name=l16 lab=ntail}
C {lab_pin.sym} 780 100 0 0 {name=l17 lab=enb}
C {lab_pin.sym} 820 130 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 820 100 0 1 {name=l19 lab=vss}
T {holds every mirror off while en is low} 860 140 0 0 0.2 0.2 {}

T {leg replica, half a stage-2 leg} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M5[7:0] L=0.3 W=16 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l20 lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=o1cm}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=rep}
C {lab_pin.sym} 20 400 0 1 {name=l23 lab=vdd}
T {eight of the sixteen 16/0.3 um fingers of a stage-2 PMOS, drawn as single fingers like the extracted core, since the models give a multi-finger device up to 3 % less current at fs, 125 C} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M6[7:0] L=0.15 W=5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l24 lab=rep}
C {lab_pin.sym} -20 600 0 0 {name=l25 lab=ncas}
C {lab_pin.sym} 20 630 0 1 {name=l26 lab=rs}
C {lab_pin.sym} 20 600 0 1 {name=l27 lab=vss}
T {half of a stage-2 cascode, single fingers} 60 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=M7[11:0] L=0.5 W=5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 770 0 1 {name=l28 lab=rs}
C {lab_pin.sym} -20 800 0 0 {name=l29 lab=vbias}
C {lab_pin.sym} 20 830 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l31 lab=vss}
T {half of the sink units of a stage-2 leg, single fingers, 4.9 um against the legs' 5 um: the 2 % lower replica current centres the drawn core's held common mode on ref, which sat 1.7 to 4.8 mV above it at every corner with 5 um} 60 840 0 0 0.2 0.2 {}

T {replica amplifier} 800 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M8 L=0.5 W=15 nf=2 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 870 0 1 {name=l32 lab=atail}
C {lab_pin.sym} 780 900 0 0 {name=l33 lab=ntail}
C {lab_pin.sym} 820 930 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l35 lab=vss}
T {10 uA; a single wide tail, since the pair sits at ref and leaves no room for a cascode} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M9 L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 670 0 1 {name=l36 lab=adiode}
C {lab_pin.sym} 780 700 0 0 {name=l37 lab=sense}
C {lab_pin.sym} 820 730 0 1 {name=l38 lab=atail}
C {lab_pin.sym} 820 700 0 1 {name=l39 lab=vss}
T {long pair, low gm sets a slow loop} 860 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=M10 L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 670 0 1 {name=l40 lab=vbias}
C {lab_pin.sym} 1180 700 0 0 {name=l41 lab=ref}
C {lab_pin.sym} 1220 730 0 1 {name=l42 lab=atail}
C {lab_pin.sym} 1220 700 0 1 {name=l43 lab=vss}
T {matched to M9} 1260 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M11 L=1 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 470 0 1 {name=l44 lab=ahead}
C {lab_pin.sym} 780 500 0 0 {name=l45 lab=adiode}
C {lab_pin.sym} 820 530 0 1 {name=l46 lab=adiode}
C {lab_pin.sym} 820 500 0 1 {name=l47 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=M12 L=1 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 470 0 1 {name=l48 lab=ahead}
C {lab_pin.sym} 1180 500 0 0 {name=l49 lab=adiode}
C {lab_pin.sym} 1220 530 0 1 {name=l50 lab=vbias}
C {lab_pin.sym} 1220 500 0 1 {name=l51 lab=vdd}
T {matched to M11} 1260 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M13 L=0.15 W=4 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 1 {name=l52 lab=vdd}
C {lab_pin.sym} 1180 300 0 0 {name=l53 lab=enb}
C {lab_pin.sym} 1220 330 0 1 {name=l54 lab=ahead}
C {lab_pin.sym} 1220 300 0 1 {name=l55 lab=vdd}
T {head switch, opens the amplifier while en is low so that nothing flows into the vbias clamp} 1260 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 1 {name=l56 lab=vbias}
C {lab_pin.sym} 1600 730 0 1 {name=l57 lab=rep}
T {1 pF Miller capacitor across the replica sink makes vbias the dominant pole} 1640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=M14 L=0.15 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 870 0 1 {name=l58 lab=vbias}
C {lab_pin.sym} 1580 900 0 0 {name=l59 lab=enb}
C {lab_pin.sym} 1620 930 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1620 900 0 1 {name=l61 lab=vss}
T {vbias low while en is low} 1660 940 0 0 0.2 0.2 {}

T {local enable inverter} 0 1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M15 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1070 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} -20 1100 0 0 {name=l63 lab=en}
C {lab_pin.sym} 20 1130 0 1 {name=l64 lab=enb}
C {lab_pin.sym} 20 1100 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1250 0 0 {name=M16 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1220 0 1 {name=l66 lab=enb}
C {lab_pin.sym} -20 1250 0 0 {name=l67 lab=en}
C {lab_pin.sym} 20 1280 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 20 1250 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=M17 L=0.15 W=24 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -130 0 1 {name=l70 lab=ncas}
C {lab_pin.sym} 1180 -100 0 0 {name=l71 lab=ntail}
C {lab_pin.sym} 1220 -70 0 1 {name=l72 lab=ntail}
C {lab_pin.sym} 1220 -100 0 1 {name=l73 lab=ncas}
T {clamps R1's drop near one PMOS threshold, so that the constant-gm current of the hot corners with passives low does not lift ncas 130 mV too high; its current still reaches the master} 1260 -60 0 0 0.2 0.2 {}
