* ----------------------------------------------------------------------------
* pk_core.spice   OTA core: stages and common-mode detector
* ----------------------------------------------------------------------------
* drvp and drvn are the stage-2 drains. pk_top joins them to outp and outn;
* the common-mode loop bench breaks the loop between them. ctrl is brought
* out for the DC closure of the .ac benches.

.subckt pk_core vdd vss en inp inn drvp drvn outp outn ref p1 p2
+               ntail ncas vbias o1cm ctrl

* amplifier
xstage1  vdd vss inp inn o1p o1n o1cm ntail                   pk_stage1
xstage2  vdd vss en o1p o1n drvp drvn vbias ncas ctrl         pk_stage2

* common-mode detector
xcmfb    vdd vss en outp outn ref vbias p1 p2 ctrl            pk_cmfb

* estimated wire loads
cw_outp  outp  vss  30f
cw_outn  outn  vss  30f
cw_o1p   o1p   vss  15f
cw_o1n   o1n   vss  15f
cw_o1cm  o1cm  vss  10f
cw_ctrl  ctrl  vss  10f

.ends pk_core
