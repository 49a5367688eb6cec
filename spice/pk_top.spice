* ----------------------------------------------------------------------------
* pk_top.spice   phase-keeper analog macro
* ----------------------------------------------------------------------------

.subckt pk_top vdd vss en ten trim0 trim1 trim2 trim3 trim4 itest
+              inp inn outp outn ref p1 p2

* reference and bias
xiref  vdd vss en ten trim0 trim1 trim2 trim3 trim4 ncas itest   pk_iref
xbias  vdd vss en ncas o1cm ref ntail vbias vrep vrep            pk_bias

* core, stage-2 drains joined to the outputs
xcore  vdd vss en inp inn outp outn outp outn ref p1 p2
+      ntail ncas vbias o1cm ctrl                                pk_core

* estimated wire loads
cw_ncas   ncas   vss  40f
cw_ntail  ntail  vss  40f
cw_vbias  vbias  vss  40f
cw_o1cm   o1cm   vss  30f
cw_ref    ref    vss  20f

.ends pk_top
