* ----------------------------------------------------------------------------
* pk_load.spice   bench-only gain-of-two test load
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- switch
* Transmission gate, L = 0.15 um, junction areas from the finger count as
* the kit's xschem symbols compute them. Both bodies sit on well, at the
* 0.9 V common mode (NMOS in an isolated p-well). With bodies at the rails
* both devices are off at mid-rail at ss, -40 C, 1.7 V.

.subckt pk_tg a b on onb well wn=10 fn=2 wp=20 fp=4
xmn a on  b well sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={fn}
+ ad={floor((fn+1)/2)*wn/fn*0.29} as={floor((fn+2)/2)*wn/fn*0.29}
+ pd={2*floor((fn+1)/2)*(wn/fn+0.29)} ps={2*floor((fn+2)/2)*(wn/fn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1
xmp a onb b well sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={fp}
+ ad={floor((fp+1)/2)*wp/fp*0.29} as={floor((fp+2)/2)*wp/fp*0.29}
+ pd={2*floor((fp+1)/2)*(wp/fp+0.29)} ps={2*floor((fp+2)/2)*(wp/fp+0.29)}
+ nrd={0.29/wp} nrs={0.29/wp} sa=0 sb=0 sd=0 mult=1
.ends pk_tg

* ---------------------------------------------------------------- unit capacitor
* 22.2 um square MIM, 1.00 pF. Cs is two units, so the gain of two rests on
* the unit ratio alone.

.subckt pk_cunit top bottom
xc top bottom sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
.ends pk_cunit

* ---------------------------------------------------------------- gain-of-two stage
* well is the switches' body bias, 0.9 V from the bench.

.subckt pk_load well vss vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb

* Input switches are sized for the sampled sine rather than for settling.
* Their resistance in series with the 1 kohm source delays the sample by an
* amount that depends on the level, which makes a third harmonic (about
* -78 dBc at ss, -40 C, 1.7 V).
xsip vinp bp p1 p1b well pk_tg wn=80 fn=16 wp=160 fp=32
xsin vinn bn p1 p1b well pk_tg wn=80 fn=16 wp=160 fp=32

* sampling capacitors, Cs = 2 pF a side
xcsp1 inp bp pk_cunit
xcsp2 inp bp pk_cunit
xcsn1 inn bn pk_cunit
xcsn2 inn bn pk_cunit

* bottom plates shorted in the amplify phase
xsh bp bn p2 p2b well pk_tg wn=20 fn=4 wp=40 fp=8

* feedback capacitors, Cf = 1 pF, outp to inn and outn to inp
xcfp inn outp pk_cunit
xcfn inp outn pk_cunit

* Reset switches across Cf open on p1e. They sit in the unity-gain reset
* loop with Cs behind them, so they are sized for 150 ohm or less at
* mid-rail (ss, -40 C, 1.7 V), a pole near 500 MHz.
xrp inn outp p1e p1eb well pk_tg wn=80 fn=16 wp=160 fp=32
xrn inp outn p1e p1eb well pk_tg wn=80 fn=16 wp=160 fp=32

* next-stage load, 1 pF a side
xclp outp vss pk_cunit
xcln outn vss pk_cunit

.ends pk_load
