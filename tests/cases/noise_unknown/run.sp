* noise case
.subckt pk_top vdd vss inp inn outp outn
xcore vdd vss inp inn outp outn pk_core
xbias vdd vss pk_bias
.ends pk_top
xdut vdd 0 inp inn outp outn
+ pk_top
xload outp outn pk_load
