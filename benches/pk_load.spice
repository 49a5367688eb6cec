* ----------------------------------------------------------------------------
* pk_load.spice   bench-only gain-of-two test load
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- switch
* Transmission gate, L = 0.15 um, junction areas from the finger count as
* the kit's xschem symbols compute them. The NMOS body is pwell, the PMOS
* body nwell (NMOS in an isolated p-well).

.subckt pk_tg a b on onb pwell nwell wn=10 fn=2 wp=20 fp=4
xmn a on  b pwell sky130_fd_pr__nfet_01v8 L=0.15 W={wn} nf={fn}
+ ad={floor((fn+1)/2)*wn/fn*0.29} as={floor((fn+2)/2)*wn/fn*0.29}
+ pd={2*floor((fn+1)/2)*(wn/fn+0.29)} ps={2*floor((fn+2)/2)*(wn/fn+0.29)}
+ nrd={0.29/wn} nrs={0.29/wn} sa=0 sb=0 sd=0 mult=1
xmp a onb b nwell sky130_fd_pr__pfet_01v8 L=0.15 W={wp} nf={fp}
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
* well is the switch body bias, 0.9 V from the bench, because with bodies
* at the rails both devices of a switch are off at mid-rail at ss, -40 C,
* 1.7 V. nwell is the body of the reset switches' PMOS devices, the only
* ones that touch the outputs. Benches that keep en high tie it to well,
* where the 0.5 V to 1.3 V output swing forward-biases a junction by 0.4 V
* at most (5 nA at tt, 2.2 uA at ss, 125 C). Benches with en low hold it at
* vdd from a source of its own, because the outputs parked at vdd would
* forward-bias it by 0.8 V (114 uA at tt).

.subckt pk_load well nwell vss vinp vinn inp inn outp outn p1 p1b p2 p2b p1e p1eb

* Input switches are sized for the sampled sine rather than for settling.
* Their resistance in series with the 1 kohm source delays the sample by an
* amount that depends on the level, which makes a third harmonic (about
* -78 dBc at ss, -40 C, 1.7 V).
xsip vinp bp p1 p1b well well pk_tg wn=80 fn=16 wp=160 fp=32
xsin vinn bn p1 p1b well well pk_tg wn=80 fn=16 wp=160 fp=32

* sampling capacitors, Cs = 2 pF a side
xcsp1 inp bp pk_cunit
xcsp2 inp bp pk_cunit
xcsn1 inn bn pk_cunit
xcsn2 inn bn pk_cunit

* bottom plates shorted in the amplify phase
xsh bp bn p2 p2b well well pk_tg wn=20 fn=4 wp=40 fp=8

* feedback capacitors, Cf = 1 pF, outp to inn and outn to inp
xcfp inn outp pk_cunit
xcfn inp outn pk_cunit

* Reset switches across Cf open on p1e. They sit in the unity-gain reset
* loop with Cs behind them, so they are sized for 150 ohm or less at
* mid-rail (ss, -40 C, 1.7 V), a pole near 500 MHz.
xrp inn outp p1e p1eb well nwell pk_tg wn=80 fn=16 wp=160 fp=32
xrn inp outn p1e p1eb well nwell pk_tg wn=80 fn=16 wp=160 fp=32

* next-stage load, 1 pF a side
xclp outp vss pk_cunit
xcln outn vss pk_cunit

.ends pk_load
