v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {-------------------------------------------------------------------} 0 -680 0 0 0.3 0.3 {}
T {pk_stage2.sch   PMOS output stage, cascoded split sinks, start-up clamp} 0 -650 0 0 0.3 0.3 {}
T {-------------------------------------------------------------------} 0 -620 0 0 0.3 0.3 {}
C {iopin.sym} -400 -550 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -520 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -490 0 0 {name=p3 lab=en}
C {ipin.sym} -400 -460 0 0 {name=p4 lab=o1p}
C {ipin.sym} -400 -430 0 0 {name=p5 lab=o1n}
C {opin.sym} -400 -400 0 0 {name=p6 lab=outp}
C {opin.sym} -400 -370 0 0 {name=p7 lab=outn}
C {ipin.sym} -400 -340 0 0 {name=p8 lab=vbias}
C {ipin.sym} -400 -310 0 0 {name=p9 lab=ncas}
C {ipin.sym} -400 -280 0 0 {name=p10 lab=ctrl}

T {common-source devices} 0 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=M1 L=0.3 W=256 nf=16 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -100 0 0 {name=l2 lab=o1n}
C {lab_pin.sym} 20 -70 0 1 {name=l3 lab=outp}
C {lab_pin.sym} 20 -100 0 1 {name=l4 lab=vdd}
T {350 uA at 0.3 um for the stage-2 gain; gm near 5 mS keeps the sample-phase margin; overdrive under 0.14 V leaves headroom at ss, 125 C} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M2 L=0.3 W=256 nf=16 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -130 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 580 -100 0 0 {name=l6 lab=o1p}
C {lab_pin.sym} 620 -70 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 620 -100 0 1 {name=l8 lab=vdd}
T {matched to M1} 660 -60 0 0 0.2 0.2 {}

T {cascoded sinks, a quarter on vbias and three quarters on ctrl} 0 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3 L=0.15 W=80 nf=16 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -20 200 0 0 {name=l10 lab=ncas}
C {lab_pin.sym} 20 230 0 1 {name=l11 lab=sp}
C {lab_pin.sym} 20 200 0 1 {name=l12 lab=vss}
T {cascode at 5 uA/um, about 0.1 V of saturation voltage} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M4 L=0.15 W=80 nf=16 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 170 0 1 {name=l13 lab=outn}
C {lab_pin.sym} 580 200 0 0 {name=l14 lab=ncas}
C {lab_pin.sym} 620 230 0 1 {name=l15 lab=sn}
C {lab_pin.sym} 620 200 0 1 {name=l16 lab=vss}
T {matched to M3} 660 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M5 L=0.5 W=30 nf=6 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 370 0 1 {name=l17 lab=sp}
C {lab_pin.sym} -20 400 0 0 {name=l18 lab=vbias}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l20 lab=vss}
T {six 5/0.5 units, each an exact copy of a replica sink finger} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=M6 L=0.5 W=90 nf=18 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 370 0 1 {name=l21 lab=sp}
C {lab_pin.sym} 280 400 0 0 {name=l22 lab=ctrl}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vss}
T {eighteen units on ctrl} 360 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M7 L=0.5 W=30 nf=6 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 370 0 1 {name=l25 lab=sn}
C {lab_pin.sym} 580 400 0 0 {name=l26 lab=vbias}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M8 L=0.5 W=90 nf=18 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 370 0 1 {name=l29 lab=sn}
C {lab_pin.sym} 880 400 0 0 {name=l30 lab=ctrl}
C {lab_pin.sym} 920 430 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l32 lab=vss}

T {Miller compensation} 1300 -220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=C1 model=cap_mim_m3_1 W=31 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -130 0 1 {name=l33 lab=o1n}
C {lab_pin.sym} 1300 -70 0 1 {name=l34 lab=zp}
T {2 pF sets the unity-gain frequency near 100 MHz at ss, -40 C, and 100 V/us at 200 uA} 1340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1300 100 0 0 {name=R1 L=1.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 70 0 1 {name=l35 lab=zp}
C {lab_pin.sym} 1300 130 0 1 {name=l36 lab=outp}
C {lab_pin.sym} 1280 100 0 0 {name=l37 lab=vss}
T {300 ohm, slightly above 1/gm2, moves the zero into the left half plane} 1340 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=C2 model=cap_mim_m3_1 W=31 L=33 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 -130 0 1 {name=l38 lab=o1p}
C {lab_pin.sym} 1700 -70 0 1 {name=l39 lab=zn}
C {sky130_fd_pr/res_high_po_1p41.sym} 1700 100 0 0 {name=R2 L=1.3 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1700 70 0 1 {name=l40 lab=zn}
C {lab_pin.sym} 1700 130 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 1680 100 0 0 {name=l42 lab=vss}

T {output parking while en is low} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=M9 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 670 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} -20 700 0 0 {name=l44 lab=en}
C {lab_pin.sym} 20 730 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 20 700 0 1 {name=l46 lab=vdd}
T {pulls 3 pF to vdd within a few us while the sinks are off} 60 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=M10 L=0.15 W=2 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 670 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 380 700 0 0 {name=l48 lab=en}
C {lab_pin.sym} 420 730 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 420 700 0 1 {name=l50 lab=vdd}

T {local enable inverter} 800 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 700 0 0 {name=M11 L=0.15 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 670 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 780 700 0 0 {name=l52 lab=en}
C {lab_pin.sym} 820 730 0 1 {name=l53 lab=enb}
C {lab_pin.sym} 820 700 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 850 0 0 {name=M12 L=0.15 W=0.5 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 820 0 1 {name=l55 lab=enb}
C {lab_pin.sym} 780 850 0 0 {name=l56 lab=en}
C {lab_pin.sym} 820 880 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 820 850 0 1 {name=l58 lab=vss}

T {common-mode start-up clamp} 1300 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 850 0 0 {name=M13 L=0.5 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 820 0 1 {name=l59 lab=det}
C {lab_pin.sym} 1280 850 0 0 {name=l60 lab=outp}
C {lab_pin.sym} 1320 880 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1320 850 0 1 {name=l62 lab=vss}
T {either output above about 0.5 V sinks the 1 uA and releases the clamp} 1360 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 850 0 0 {name=M14 L=0.5 W=1 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 820 0 1 {name=l63 lab=det}
C {lab_pin.sym} 1580 850 0 0 {name=l64 lab=outn}
C {lab_pin.sym} 1620 880 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1620 850 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 700 0 0 {name=M15 L=16 W=0.42 nf=1 model=pfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1320 670 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 1280 700 0 0 {name=l68 lab=enb}
C {lab_pin.sym} 1320 730 0 1 {name=l69 lab=det}
C {lab_pin.sym} 1320 700 0 1 {name=l70 lab=vdd}
T {long, weak load near 1 uA; off while en is low} 1360 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M16 L=0.15 W=2 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1920 670 0 1 {name=l71 lab=o1p}
C {lab_pin.sym} 1880 700 0 0 {name=l72 lab=det}
C {lab_pin.sym} 1920 730 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1920 700 0 1 {name=l74 lab=vss}
T {outruns a 100 uA load, so the PMOS devices lift the outputs} 1960 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=M17 L=0.15 W=2 nf=1 model=nfet_01v8 mult=1 spiceprefix=X ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2220 670 0 1 {name=l75 lab=o1n}
C {lab_pin.sym} 2180 700 0 0 {name=l76 lab=det}
C {lab_pin.sym} 2220 730 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 2220 700 0 1 {name=l78 lab=vss}
