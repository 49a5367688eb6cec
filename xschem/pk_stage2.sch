v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------} 0 -680 0 0 0.3 0.3 {}
T {pk_stage2.sch   PMOS output stage, split sinks, start-up clamp} 0 -650 0 0 0.3 0.3 {}
T {-------------------------------------------------------------------} 0 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -550 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=o1p}
C {ipin.sym} -400 -430 0 0 {name=p5 lab=o1n}
C {opin.sym} -400 -400 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -370 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 -340 0 0 {name=p8 lab=vbias}
C {ipin.sym} -400 -310 0 0 {name=p9 lab=ctrl}

T {common-source devices} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.18 W=160 nf=16 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -70 0 1 {name=l1 lab=outp}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=o1n}
C {lab_pin.sym} 20 -130 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {400 uA, gm near 5 mS puts the second pole above twice the unity-gain frequency; overdrive under 0.14 V leaves headroom at ss, 125 C} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M2 L=0.18 W=160 nf=16 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -70 0 1 {name=l5 lab=outn}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=o1p}
C {lab_pin.sym} 620 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=vdd}
T {matched to M1} 660 -60 0 0 0.2 0.2 {}

T {sinks, a quarter on vbias and three quarters on ctrl} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.5 W=20 nf=4 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=vbias}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {two 10/0.5 units, each an exact copy of the replica sink} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 L=0.5 W=60 nf=12 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=ctrl}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
T {six units on ctrl} 360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M5 L=0.5 W=20 nf=4 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 580 200 0 0 {name=l18 lab=vbias}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M6 L=0.5 W=60 nf=12 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 170 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 880 200 0 0 {name=l22 lab=ctrl}
C {lab_pin.sym} 920 230 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=l24 lab=vss}

T {Miller compensation} 1300 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l25 lab=o1n}
C {lab_pin.sym} 1300 -70 0 1 {name=l26 lab=zp}
T {2 pF sets 100 MHz with the pair gm of 1.3 mS and 100 V/us at 200 uA} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 100 0 0 {name=R1 L=1.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 70 0 1 {name=l27 lab=zp}
C {lab_pin.sym} 1300 130 0 1 {name=l28 lab=outp}
C {lab_pin.sym} 1280 100 0 0 {name=l29 lab=vss}
T {300 ohm, slightly above 1/gm2, moves the zero into the left half plane} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=32 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 1 {name=l30 lab=o1p}
C {lab_pin.sym} 1700 -70 0 1 {name=l31 lab=zn}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 100 0 0 {name=R2 L=1.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 70 0 1 {name=l32 lab=zn}
C {lab_pin.sym} 1700 130 0 1 {name=l33 lab=outn}
C {lab_pin.sym} 1680 100 0 0 {name=l34 lab=vss}

T {output parking while en is low} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M7 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=outp}
C {lab_pin.sym} -20 500 0 0 {name=l36 lab=en}
C {lab_pin.sym} 20 470 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l38 lab=vdd}
T {pulls 3 pF to vdd within a few us while the sinks are off} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=M8 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 530 0 1 {name=l39 lab=outn}
C {lab_pin.sym} 380 500 0 0 {name=l40 lab=en}
C {lab_pin.sym} 420 470 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 420 500 0 1 {name=l42 lab=vdd}

T {local enable inverter} 800 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=M9 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 530 0 1 {name=l43 lab=enb}
C {lab_pin.sym} 780 500 0 0 {name=l44 lab=en}
C {lab_pin.sym} 820 470 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 820 500 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 650 0 0 {name=M10 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 620 0 1 {name=l47 lab=enb}
C {lab_pin.sym} 780 650 0 0 {name=l48 lab=en}
C {lab_pin.sym} 820 680 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 820 650 0 1 {name=l50 lab=vss}

T {common-mode start-up clamp} 1300 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 650 0 0 {name=M11 L=0.5 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 620 0 1 {name=l51 lab=det}
C {lab_pin.sym} 1280 650 0 0 {name=l52 lab=outp}
C {lab_pin.sym} 1320 680 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 1320 650 0 1 {name=l54 lab=vss}
T {either output above about 0.5 V sinks the 1 uA and releases the clamp} 1360 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 650 0 0 {name=M12 L=0.5 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 620 0 1 {name=l55 lab=det}
C {lab_pin.sym} 1580 650 0 0 {name=l56 lab=outn}
C {lab_pin.sym} 1620 680 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1620 650 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=M13 L=16 W=0.42 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 530 0 1 {name=l59 lab=det}
C {lab_pin.sym} 1280 500 0 0 {name=l60 lab=enb}
C {lab_pin.sym} 1320 470 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1320 500 0 1 {name=l62 lab=vdd}
T {long, weak load near 1 uA; off while en is low} 1360 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 500 0 0 {name=M14 L=0.15 W=2 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 470 0 1 {name=l63 lab=o1p}
C {lab_pin.sym} 1880 500 0 0 {name=l64 lab=det}
C {lab_pin.sym} 1920 530 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1920 500 0 1 {name=l66 lab=vss}
T {outruns a 100 uA load, so the PMOS devices lift the outputs} 1960 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 500 0 0 {name=M15 L=0.15 W=2 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 470 0 1 {name=l67 lab=o1n}
C {lab_pin.sym} 2180 500 0 0 {name=l68 lab=det}
C {lab_pin.sym} 2220 530 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2220 500 0 1 {name=l70 lab=vss}
