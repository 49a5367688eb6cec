* ----------------------------------------------------------------------------
* pk_core.spice   OTA core: stages and common-mode detector
* ----------------------------------------------------------------------------
* drvp and drvn are the stage-2 drains. pk_top joins them to outp and outn;
* the common-mode loop bench breaks the loop between them. ctrl is brought
* out for the DC closure of the .ac benches. The core is drawn
* (layout/pk_core.tcl), so its wiring comes from the extraction.

.subckt pk_core vdd vss en inp inn drvp drvn outp outn ref p1 p2
+               ntail ncas vbias o1cm ctrl

* amplifier
xstage1  vdd vss inp inn o1p o1n o1cm ntail                   pk_stage1
xstage2  vdd vss en o1p o1n drvp drvn vbias ncas ctrl         pk_stage2

* common-mode detector
xcmfb    vdd vss en outp outn ref vbias p1 p2 ctrl            pk_cmfb

.ends pk_core
