.subckt pk_core vdd vss inp inn outp outn
xstage1 vdd vss inp inn o1p o1n o1cm ntail pk_stage1
x4 o1p inp tail tail sky130_fd_pr__nfet_01v8 ad=1.74 pd=12.58 as=0.87 ps=6.29 w=6 l=0.55
x5 o1n o1cm vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3
x6 outp o1n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.3
x7 outp ncas sp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
x8 q1 q2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
.subckt pk_stage1 vdd vss inp inn o1p o1n o1cm ntail
XM1 o1n inp tail tail sky130_fd_pr__nfet_01v8 L=0.55 W=96 nf=16
+ mult=1 m=1
XM4 o1n o1cm vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=96 nf=6 mult=1 m=1
.ends
.subckt pk_bias vdd vss
XM5 rep o1cm vdd vdd sky130_fd_pr__pfet_01v8 L=0.3 W=16 nf=1 mult=1 m=1
.ends
.subckt pk_load outp outn
xmn outp p1 inn well sky130_fd_pr__nfet_01v8 l=0.15 w=80
.ends
