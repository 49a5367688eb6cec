* ----------------------------------------------------------------------------
* pk_clocks.spice   bench clocks, signal and reference sources
* ----------------------------------------------------------------------------

* ---------------------------------------------------------------- one phase
* A phase starts at from and makes cycles - 1 pulses to to, one a period.
* Its next move to to is its last, and it stays there. Two PULSE sources in
* series do this so that every edge stays a breakpoint.

.subckt pk_phase out vss from=0 to=1 first=0 width=46.9n period=100n
+ edge=0.3n cycles=1000
vtrain train vss PULSE({from} {to} {first} {edge} {edge} {width} {period} {cycles-1})
vlast  out1  train PULSE(0 {to-from} {first+(cycles-1)*period} {edge} {edge} 1 2 1)
rout   out1  out 100
.ends pk_phase

* ---------------------------------------------------------------- phases
* p1 and p1e are high at time zero, so the operating point is the reset
* phase. The output is sampled at every multiple of the period, 1 ns before
* p2 starts to fall, where an early phase of a following stage would sample.
* cycles = N holds the Nth amplify phase for the rest of the run.
*
*   period    100 ns
*   edges     0.3 ns
*   gap       2.5 ns between one phase's edge and the next
*   p1e       falls 1 ns ahead of p1
*   sample    k x 100 ns

.subckt pk_clocks p1 p1b p2 p2b p1e p1eb vss cycles=1000
.param period = 100n
.param edge   = 0.3n
.param gap    = 2.5n
.param early  = 1n
.param lead   = 1n
.param high   = {period/2-gap-2*edge}
.param fall1  = {period/2+lead}
.param rise2  = {fall1+edge+gap}

xp1   p1   vss pk_phase from={vdd} to=0     first={fall1}
+ width={period-high-2*edge} cycles={cycles}
xp1b  p1b  vss pk_phase from=0     to={vdd} first={fall1}
+ width={period-high-2*edge} cycles={cycles}
xp1e  p1e  vss pk_phase from={vdd} to=0     first={fall1-early}
+ width={period-high-2*edge+early} cycles={cycles}
xp1eb p1eb vss pk_phase from=0     to={vdd} first={fall1-early}
+ width={period-high-2*edge+early} cycles={cycles}
xp2   p2   vss pk_phase from=0     to={vdd} first={rise2}
+ width={high} cycles={cycles}
xp2b  p2b  vss pk_phase from={vdd} to=0     first={rise2}
+ width={high} cycles={cycles}
.ends pk_clocks

* ---------------------------------------------------------------- held phases
* DC levels for the .ac benches. phase = 1 holds the sample phase (p1 and
* p1e closed), phase = 2 the amplify phase (p2 closed).

.subckt pk_hold p1 p1b p2 p2b p1e p1eb vss phase=1
.param sample = {2-phase}
vp1   h1   vss {vdd*sample}
vp1b  h1b  vss {vdd*(1-sample)}
vp1e  h1e  vss {vdd*sample}
vp1eb h1eb vss {vdd*(1-sample)}
vp2   h2   vss {vdd*(1-sample)}
vp2b  h2b  vss {vdd*sample}
rp1   h1   p1   100
rp1b  h1b  p1b  100
rp1e  h1e  p1e  100
rp1eb h1eb p1eb 100
rp2   h2   p2   100
rp2b  h2b  p2b  100
.ends pk_hold

* ---------------------------------------------------------------- signal
* Differential sine around center, through 1 kohm a side.

.subckt pk_sine vinp vinn vss center=0.9 amplitude=0.2 frequency=234.375k
vp sp vss SIN({center} {amplitude} {frequency})
vn sn vss SIN({center} {-amplitude} {frequency})
rp sp vinp 1k
rn sn vinn 1k
.ends pk_sine

* ---------------------------------------------------------------- dc input
* Differential level around center, through 1 kohm a side.

.subckt pk_level vinp vinn vss center=0.9 difference=0
vp sp vss {center+difference/2}
vn sn vss {center-difference/2}
rp sp vinp 1k
rn sn vinn 1k
.ends pk_level

* ---------------------------------------------------------------- reference

.subckt pk_ref ref vss
vref sref vss {vref}
rref sref ref 1k
.ends pk_ref

* ---------------------------------------------------------------- static pins
* en from enable (high by default), ten low, trim code from code, itest
* forced to 0.9 V as on the tester.

.subckt pk_pins en ten trim0 trim1 trim2 trim3 trim4 itest vss code=18 enable=1
ven    en    vss {vdd*enable}
vten   ten   vss 0
vtrim0 trim0 vss {vdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1 vss {vdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2 vss {vdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3 vss {vdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4 vss {vdd*(floor(code/16)-2*floor(code/32))}
vitest itest vss 0.9
.ends pk_pins
