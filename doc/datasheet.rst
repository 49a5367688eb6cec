=======================
phase-keeper datasheet
=======================

1. Description
==============

phase-keeper is a fully differential two-stage Miller OTA for the
switched-capacitor sample-and-hold and gain stages of data converters on
SKY130. An NMOS-input first stage with PMOS current-source loads drives a
PMOS common-source second stage with cascoded NMOS sinks, Miller
capacitors and nulling resistors. A switched-capacitor detector holds the
output common mode at ref, and a constant-gm reference with a 5-bit trim
biases the macro through cascoded mirrors. A serial configuration register
(pk_ctrl) beside the analog macro holds the enable, the test-mirror switch
and the trim code. The analog macro uses nfet_01v8, pfet_01v8, cap_mim_m3_1
and res_high_po only. The OTA and detector core (pk_core) is drawn, and
every figure of section 6 that involves it comes from its extraction.

2. Operation
============

The detector places a 500 fF sensing capacitor from each output to ctrl.
On p1 a 250 fF switched capacitor is charged to ref less vbias, and on p2
it is placed across its sensing capacitor. In steady state ctrl therefore
sits at vbias plus the output common mode less ref. ctrl drives three
quarters of each second-stage sink and vbias the remaining quarter.

vbias comes from a replica of half of one second-stage leg: a PMOS
gated from the first stage's common-mode node o1cm over a cascode on ncas
and a sink. A five-transistor amplifier with a Miller capacitor across the
sink holds the replica's drain at ref. The replica's devices are exact
copies of the legs' units, single fingers like the extracted core's. ncas
comes from a self-biased cascode master, whose resistor drops about 0.4 V
at tt and tracks the sinks' saturation voltage over the corners. A PMOS diode across that resistor limits its drop to about one
threshold at the hot corners with passives low, where the reference
current runs 1.9 times high, so that pk_iref's output cascode keeps its
room. The main legs then balance with their outputs at ref when ctrl
equals vbias, and the detector only corrects mismatch.

The detector's switches on the outputs are transmission gates whose PMOS
halves (7/0.18 um) sit in n-wells of their own, tied to their outputs.
Their threshold then does not rise with the body effect near the top of
the swing, and the switched capacitor follows an output through 0.9 to
1.1 V within the amplify phase at ss, -40 C, 1.7 V, where the NMOS halves
are cut off.

While en is low every current is off, the reference start-up branch draws
nothing, PMOS pull-ups park outp and outn at vdd, ctrl and vbias are held
at vss, and the detector holds p1 closed and p2 open, so no charge is
pumped into ref. When en rises, the reference starts, and a clamp pulls the
first-stage outputs down while both outputs sit below about 0.5 V, so the
output common mode cannot latch low.

The reference is a beta multiplier with K = 4 and a 5-bit trim resistor. A
set trim bit shorts its binary segment, so code 0 gives the lowest current
and code 31 the highest. Code 18 is nominal, designed for 20 uA at tt,
27 C and 1.8 V. With ten high a 1:1 copy of the reference current is
sourced into itest, which the tester holds at 0.9 V.

3. Pins
=======

The pins of the analog macro (pk_top) and of the configuration register
(pk_ctrl) are listed in the following table.

=========== ======= ================ ========================================
pin         dir     level            function
=========== ======= ================ ========================================
vdd, vss    supply  1.7 to 1.9 V     one supply for all blocks
inp, inn    in      0.9 V CM         OTA inputs, the gain stage's summing
                                     nodes
outp, outn  out     0.9 V +/- 0.4 V  OTA outputs, 1.6 Vpp differential
ref         in      0.9 V            common mode to hold, capacitive load
                                     only
p1, p2      in      CMOS             10 MHz non-overlapping phases
en          in      CMOS             enable, low turns every current off
trim[4:0]   in      CMOS             reference trim code, 18 is nominal
ten         in      CMOS             connects the reference copy to itest
itest       out     forced 0.9 V     1:1 copy of the 20 uA reference
                                     current
sclk        in      CMOS             serial clock of pk_ctrl, up to 20 MHz
sen         in      CMOS             frame strobe, high while a frame shifts
sdi         in      CMOS             serial data, MSB first
sdo         out     CMOS             read-back of the register, MSB first
rst_n       in      CMOS             asynchronous reset, active low
=========== ======= ================ ========================================

outp rises with inp, so the feedback capacitors go from outp to inn and
from outn to inp. pk_ctrl drives en, ten and trim[4:0] of pk_top. Its
outputs are static while the macro runs, so every analog bench drives
those pins of pk_top directly.

4. Configuration register
=========================

pk_ctrl (rtl/pk_ctrl.sv) holds one 8-bit register, whose fields are listed
in the following table.

===== ========= ======= =====================================================
bit   field     reset   function
===== ========= ======= =====================================================
7     spare     0       read back only, drives nothing
6     ten       0       test mirror to itest
5     en        0       macro enable
4:0   trim      18      reference trim code
===== ========= ======= =====================================================

The reset value is therefore 0x12. A frame is shifted in on the rising
edges of sclk while sen is high, MSB first. The first rising edge of sclk
with sen low loads the frame into the register if exactly eight bits were
shifted, and refuses it otherwise, so a short or long frame and a strobe
with no data leave the register unchanged. A frame cut by rst_n leaves the
reset value. Between
frames the shift register holds a copy of the register, so sdo presents
its MSB and the next frame reads the old value out while the new one
shifts in. rst_n is asynchronous and loads the reset value into both the
register and the shift register.

The flow times sen, sdi and rst_n arriving 2 to 10 ns after a rising edge
of sclk and sdo sampled at the next rising edge, with a 50 ns sclk period.
The testbench changes sen and sdi on the falling edge of sclk and reads sdo
there, which the setup slack of section 6 covers.

pk_ctrl is placed and routed by the kit's stock OpenROAD flow on
sky130_fd_sc_hd (flow/pk_ctrl_flow.tcl) and timed at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) library corners with a
5 % derate. Its figures are in section 6.

5. Operating conditions
=======================

The conditions under which the figures of section 6 hold are listed in
the following table.

==================== =======================================================
item                 value
==================== =======================================================
supply               1.7 to 1.9 V
temperature          -40 to 125 C
clock                10 MHz, 2.5 ns non-overlap, 0.3 ns edges, 100 ohm
                     source
load                 gain-of-two stage, 2 pF sampling and 1 pF feedback a
                     side, 1 pF load a side
input                sine through 1 kohm a side
ref                  0.9 V behind 1 kohm
trim                 code 18 unless a table names another, a parameter
                     of every bench
sclk                 at most 20 MHz
==================== =======================================================

The five sign-off corners are listed in the following table. Passives are
the MIM capacitor and high-resistance poly models, moved together.

========= ========= ======= ============ ==========
corner    MOS       supply  temperature  passives
========= ========= ======= ============ ==========
tt        tt        1.8 V   27 C         typical
ss_hot    ss        1.7 V   125 C        high
ss_cold   ss        1.7 V   -40 C        high
ff_cold   ff        1.9 V   -40 C        low
fs_hot    fs        1.7 V   125 C        low
========= ========= ======= ============ ==========

6. Electrical characteristics
=============================

Unless a row says otherwise, the figures come from ``signoff run`` of
signoff/phase_keeper.toml on a clean clone of commit 7f2334b, over the
five corners of section 5, with ten fixed-seed mismatch samples where a
row asks for them. Every transistor figure is simulated on the extracted
pk_core (capacitance only) with pk_iref and pk_bias as schematics. The
typical figure is the one at tt, or the mean of the ten tt samples for a
row with samples, and the worst figure is the one nearest its limit over
the corners and samples. Figures are in the unit of their limit. The
source column says whether a figure comes from the extracted core, the
pk_iref schematic, the model, the logic testbenches or the flow. The rows
of the specification are listed in the following table.

================= ============= ======= ==================== ============ =========
parameter         limit         typical worst                worst at     source
================= ============= ======= ==================== ============ =========
THD, 1.6 Vpp      <= -60 dB     -102.2  -70.8                fs_hot       extracted
unity-gain freq.  >= 40 MHz     160.8   105.6                ss_cold      extracted
power             <= 2.8 mW     2.16    2.16                 tt           extracted
diff. PM, sample  >= 45 deg     69.0    64.9                 fs_hot       extracted
diff. PM, amplify >= 60 deg     86.2    84.7                 ff_cold      extracted
replica loop PM   >= 60 deg     83.1    82.2                 fs_hot       extracted
CM loop PM, p1    >= 45 deg     95.2    83.8                 fs_hot       extracted
CM loop PM, p2    >= 45 deg     110.8   100.3                ss_cold      extracted
held CM less ref  +/-15 mV      +2.48   +6.73 mV with no     fs_hot, 5;   extracted
                                        input; unmet with    ss_cold, 29
                                        the 0.4 V input,
                                        +16.1 mV at ss_cold
                                        (make cm-mismatch)
CM ringing        <= 5 %        0.0     0.32                 ff_cold      extracted
CM settling       <= 10 us      2.3     3.1                  ss_cold      extracted
trimmed current   +/-4 %        -0.38   -1.95                ff_cold, 10  schematic
reference start   <= 5 us       1.53    2.37                 ss_cold      schematic
model THD delta   +/-3 dB       +1.2    +1.2                 tt           model
logic failures    0             0       0                    RTL          logic
reset unknowns    0             0       0                    RTL          logic
setup slack, slow >= 0 ns       35.71   35.71                ss, 100 C    flow
hold slack, slow  >= 0 ns       1.31    1.31                 ss, 100 C    flow
setup slack, fast >= 0 ns       38.52   38.52                ff, -40 C    flow
hold slack, fast  >= 0 ns       0.32    0.32                 ff, -40 C    flow
route violations  0             0       0                    routed       flow
CM clock ripple   <= 2 mV       17.3    32.7                 ff_cold      extracted
input noise       <= 15 nV/rtHz 27.9    29.6                 fs_hot       extracted
================= ============= ======= ==================== ============ =========

The held CM row is unmet with the 0.4 V differential input at ss_cold
(section 11). The last two rows are stretch rows of the specification and
are unmet. The clock ripple is dominated by the switching of the test
load, and the input noise by the flicker noise of the input pair, whose
area the sample-phase margin bounds. Both stand in signoff/pending.

The open-loop gain and the noise of the same run are listed in the
following table. The DC gain is read at 100 Hz, beta is the amplify
phase's feedback factor at 1 MHz, and beta times the unity-gain frequency
is where the amplify-phase loop closes. The noise figures are densities
at 100 kHz referred to the OTA's input through the noise gain of the
amplify phase (3.12 at tt): the row's figure, the macro's own devices,
and the shares of the input pair, the stage-1 loads and stage 2, grouped
from the device contributions of .noise by the post-script
scripts/noise.tcl.

============================ ======= ======= ======= ======= ======= =========
figure                       tt      ss_hot  ss_cold ff_cold fs_hot  unit
============================ ======= ======= ======= ======= ======= =========
DC gain                      68.5    66.9    68.9    69.4    65.3    dB
beta                         0.321   0.321   0.321   0.320   0.318
beta x unity-gain freq.      51.5    42.6    33.9    63.9    91.9    MHz
noise, row                   27.9    29.3    27.0    27.8    29.6    nV/rtHz
noise, macro's own           27.9    29.2    27.0    27.8    29.6    nV/rtHz
noise, input pair            27.0    28.1    26.1    27.0    28.5    nV/rtHz
noise, stage-1 loads         7.0     8.0     6.7     6.6     7.7     nV/rtHz
noise, stage 2               0.8     0.8     0.7     0.8     0.9     nV/rtHz
============================ ======= ======= ======= ======= ======= =========

At the nine crossings of section 10 the DC gain is at least 64.3 dB
(openloop, schematic, the sizes of commit 90ba3a2), the unity-gain
frequency is lowest at sf, -40 C with 99.2 MHz (openloop, extracted,
commit 304fd31), and the amplify-phase loop closes at 31.1 MHz or more
(stability, extracted, commits 90ba3a2 and 304fd31). Before this
revision the DC gain was 45 to 57 dB and the noise 41.5 to 44.0 nV/rtHz.

The project's own rows, from the same run, check that a settled value is
the right one, that the common mode holds while the stage amplifies, with
a DC input and with ref moved, that the macro is off with en low, the trim
span, the room of the reference's output cascode and the model's slew
rate. They are listed in the following table.

=================== =========== ======= ======== ============ =========
parameter           limit       typical worst    worst at     source
=================== =========== ======= ======== ============ =========
output swing        >= 1.6 V    1.641   1.640    fs_hot       extracted
CM after ramp start +/-15 mV    +1.27   +1.94    ff_cold      extracted
CM after low start  +/-15 mV    +1.25   +1.93    ff_cold      extracted
CM with THD signal  +/-15 mV    +2.71   +9.19    ss_cold, 2   extracted
CM, 0.4 V input     +/-15 mV    +1.90   +5.90    ss_cold, 6   extracted
CM, ref 0.875 V     +/-15 mV    +2.37   +5.44    fs_hot       extracted
CM, ref 0.925 V     +/-15 mV    +2.29   +4.42    fs_hot       extracted
CM kick, p1         <= 5 %      0.73    0.82     ff_cold      extracted
CM kick, p2         <= 5 %      0.33    1.26     ff_cold      extracted
trim span, code 0   <= 0.65     0.597   0.608    ss_cold      schematic
trim span, code 31  >= 1.45     1.663   1.652    ss_cold      schematic
ibias cascode room  >= 150 mV   435.1   202.0    fs_hot       schematic
idle supply         <= 1 uA     0.0151  0.0151   tt           extracted
idle current of ref +/-0.1 uA   0.00002 -0.0032  fs_hot       extracted
model slew rate     >= 100 V/us 113.0   113.0    tt           extracted
=================== =========== ======= ======== ============ =========

The common mode with the THD signal is read at the 43 sampling instants of
one signal period after 2.5 us, and its figure is the instant furthest
from ref. The means and spreads of the held common mode are given in
section 11. The kick rows read each kick, landed 4 ns into its phase,
through the next phase change at three sampling instants and over three
clock periods. The idle supply reads 0.0017 to 0.0637 uA at the other
corners and 0.427 uA at fs_hot, where the stretch row holds it. The trim
figures are taken at 27 C and 1.8 V.

The THD spectrum at tt, the output common mode less ref at the 128
sampling instants of the same run, and the output over the amplify phase
of the largest sample, drawn by gnuplot from ``make plots`` on the design
of commit 066b5c8, are shown below.

.. image:: thd_spectrum.png
   :width: 80%

.. image:: thd_common_mode.png
   :width: 80%

.. image:: amplify_phase.png
   :width: 80%

The output common mode after a 50 mV step of ref and from enable, from the
same run, are shown below.

.. image:: cm_step.png
   :width: 80%

.. image:: cm_startup.png
   :width: 80%

7. Trim procedure
=================

The reference is trimmed once, at test, through itest. The tester sets ten
high and holds itest at 0.9 V, and the procedure (trim/trim.tcl) runs
the following steps.

1. Read itest at code 18 and convert it to the reference current with the
   design's ratio of ibias to itest at that code.
2. From the design's table of reference current against code
   (trim/trim_table.tcl, generated from the pk_iref schematic by
   ``make trim-table``), choose the code predicted nearest to 20 uA.
3. Apply it and read itest again.
4. Step once to the neighbouring code if the table predicts that it lands
   nearer to 20 uA, and read again.

The procedure stops with an error when 20 uA lies outside the range that
the table predicts from the first reading, and when a reading is not a
positive number. The trim bench runs the whole procedure through ngspice
on pk_iref and judges the reference current that feeds pk_bias, not its
itest copy. The span of the trim, taken at 27 C and 1.8 V, is listed in
section 6.

8. Real-number model
====================

8.1 Equations
-------------

model/pk_ota_model.sv models the OTA in its gain-of-two stage and
model/pk_top_model.sv the macro around it, with the reference current as a
function of the trim code. The differential output x of the OTA's first
pole follows the equation below, where e is the differential input of the
OTA, SR the slew rate and wu the unity-gain frequency in rad/s.

.. math::

   \frac{dx}{dt} = SR \tanh\left(\frac{\omega_u e}{SR}\right)
                 - \frac{\omega_u}{a_0}\,h(x)

x is clipped at v_low and v_high, and the output vout follows x through
the second pole f_pole2. The static error is written as a series.

.. math::

   h(x) = x + k_2 x^2 + k_3 x^3 + k_5 x^5 + k_7 x^7

The terms k2 to k7 carry the gain compression against output swing, so
that the static gain at x is a0 / h'(x). The fifth and seventh powers are
needed at the hot corners, where the output PMOS nears triode at the top
of the swing and the compression sharpens faster than a cube.

On p1 the OTA is reset in unity gain (e = -vout), and the sampling
capacitor follows the input v through the sampling network, whose delay
tau depends on the level.

.. math::

   \frac{dv_s}{dt} = \frac{v - v_s}{\tau(v)}, \qquad
   \tau(v) = \tau_{s0} + \tau_{s2} v^2 + \tau_{s4} v^4
            + \tau_{s6} v^6 + \tau_{s8} v^8

On p2 the sample v_s held at the fall of p1 is amplified,
e = beta (gain v_s - vout). The output
common mode is refreshed once a period, on the rise of p2, by the sampled
loop below, where d is cm_decay and g_cm is cm_gain. Between refreshes it
follows the refreshed value with cm_tau, a fixed 5 ns that only smooths the
step and is not fitted.

.. math::

   v_{cm}[n+1] = d\,v_{cm}[n] + (1 - d)\left(v_{ref,0}
                 + g_{cm}\,(v_{ref} - v_{ref,0})\right)

The common mode also keeps the kicks of past amplify steps. Each refresh
takes in the square of the last step's output, s[n+1] = d s[n] + (1 - d)
vout^2, and the common-mode shift cm_memory s moves the differential
input error, which becomes h(x)/a0 + cm_coupling cm_memory s x.

The noise of one output sample, v_noise, is added to the stage's target at
each sample as a Gaussian number with a fixed seed. It is zero in the THD
comparison, because the transistors' transient is noiseless too. The bias current over nominal
scales f_unity with its square root and the slew rate in proportion.

8.2 Fitting bench
-----------------

The model bench (scripts/model_bench.tcl, run by ``signoff`` at every
corner as the bench ``model``) simulates the extracted pk_core with pk_iref
and pk_bias in its own ngspice decks and fits the parameters listed in the
following table.

============== ====== =======================================================
parameter      unit   block run
============== ====== =======================================================
a0, k2, k3,    V/V    transfer of the gain-of-two stage from a sweep of 15
k5, k7                DC input levels up to 0.9 V at the output, on the
                      10 MHz bench clock, read at the sampling instants
f_unity        Hz     unity-gain frequency of the .ac open-loop gain, in the
                      amplify phase with the test load
f_pole2        Hz     least-squares fit of the open-loop phase at 2, 2.5 and
                      3 times f_unity
tau_s0 to      s      delay of the stored sample at 1 MHz in the sample
tau_s8                phase, 11 DC levels from 0 to 0.5 V, 1 kohm source
cm_kick,       V      output common mode at every amplify phase of the
cm_memory             transfer sweep
cm_coupling    1/V    input error against common mode, a 0.4 V level held
                      through a 50 mV step of ref
slew           V/us   output slope between 25 % and 65 % of the steps into
                      and out of a 0.9 V input level, which overdrives the
                      stage, mean of the two
v_high, v_low  V      outputs of the two largest sweep levels
beta           V/V    feedback factor of the amplify phase, from .ac
cm_gain        V/V    settled output common mode over a 50 mV step of ref
cm_decay       1      ratio of successive differences of the held common
                      mode after the step, one refresh a period
v_noise        V      one output sample, from .noise in the two held phases
                      (zero in the THD comparison)
============== ====== =======================================================

The noise of one output sample is an estimate, because ngspice has no
periodic noise analysis and its devices are silent in transient. It adds in
power the charge noise sampled on Cs, doubled by the stage, and the output
noise of the amplify phase. The dynamic range is the 1.6 Vpp sine's rms
over that estimate. The same bench then runs the model in Icarus on the
THD test signal of the thd bench and runs the thd deck on the transistors
at the same corner, and prints thd_delta_db, the model's THD less the
transistors'.

8.3 Parameters at each corner
-----------------------------

The parameters and figures that the model bench fitted at each corner
(``make model-corners`` at commit 066b5c8, recorded in
sweeps/model_corners.txt) are listed in the following table. The
compression is the fall of the fitted gain at 0.8 V of output against
small signals. The sampling delay change is the delay at 0.4 V of input
less that at 0 V. The dynamic range is the estimate of section 8.2.

================== ======== ======== ======== ======== ======== ==========
figure             tt       ss_hot   ss_cold  ff_cold  fs_hot   unit
================== ======== ======== ======== ======== ======== ==========
a0                 64.7     63.9     64.2     65.1     64.1     dB
compression        -1.3     43.8     1.5      3.2      83.6     %
f_unity            160.7    132.6    105.5    199.7    288.7    MHz
f_pole2            268.6    257.8    213.6    269.5    126.2    MHz
beta               0.321    0.321    0.321    0.320    0.318
slew               113.0    114.0    63.5     120.4    277.8    V/us
v_high             1.647    1.387    1.632    1.773    1.126    V
sampling delay     2.65     2.99     3.15     2.32     2.46     ns
delay change       -25      -40      -270     -11      -27      ps
cm_gain            1.007    1.006    0.975    1.010    1.004
cm_decay           0.649    0.651    0.667    0.649    0.646
cm_coupling        0.0004   0.0002   0.0005   0.0003   0.0116   1/V
input noise        27.9     29.3     27.1     27.8     29.6     nV/rtHz
sample noise       301      335      247      279      376      uV rms
dynamic range      65.5     64.6     67.2     66.1     63.5     dB
THD, model         -101.0   -83.7    -77.9    -103.0   -70.5    dB
THD, transistors   -102.3   -83.8    -77.5    -106.2   -70.8    dB
THD delta          +1.2     +0.1     -0.4     +3.2     +0.3     dB
================== ======== ======== ======== ======== ======== ==========

v_low mirrors v_high within 0.7 mV at every corner. The second pole is
fitted from the open-loop phase at 2 to 3 times f_unity. At fs_hot the
nulling zero's lead lies in the same range, so the fitted pole falls
below f_unity there and stands for the pair of them rather than for a
pole of the circuit. The specification judges the model's THD at tt
alone, where the delta is +1.2 dB against a limit of 3 dB. The delta is
within 0.4 dB at ss_hot, ss_cold and fs_hot, and +3.2 dB at ff_cold, where
both figures lie beyond -100 dB.

8.4 THD against swing and frequency
-----------------------------------

``make model-sweeps`` at commit 7c14a0f ran the model with the
parameters of tt. Its THD against the differential output swing, at the
THD test frequency of 234.375 kHz, is listed in the following table
(sweeps/model_thd_swing.txt).

================ ================ ==========
target (Vpp)     swing (Vpp)      THD (dB)
================ ================ ==========
0.20             0.1996           -143.97
0.40             0.3993           -131.82
0.60             0.5989           -123.96
0.80             0.7985           -117.91
1.00             0.9982           -112.92
1.20             1.1978           -108.68
1.40             1.3974           -105.00
1.60             1.5971           -101.72
1.80             1.7967           -98.62
================ ================ ==========

Against input frequency the model's THD rises through its sampling
network, whose delay depends on the input level. The transistor figures
come from the thd deck of the same run with the sine moved to the bin
named, at the thd bench's input of 0.2055 V a side (1.64 Vpp at the
output), against 1.59 to 1.60 Vpp for the model. The spot checks are
listed in the following table (sweeps/model_thd_frequency.txt).

===== ============== ============ =================
bin   frequency      model (dB)   transistors (dB)
===== ============== ============ =================
3     0.234 MHz      -101.72      -102.25
21    1.641 MHz      -84.81       -81.83
41    3.203 MHz      -79.07       -78.07
61    4.766 MHz      -75.74       -74.66
===== ============== ============ =================

9. Drawn core
=============

pk_core is drawn by layout/pk_core.tcl as one Magic cell of 117.5 by 251.5 um.
The two halves are mirrored about the centre line, so that every net of
one half meets the same neighbours and wiring as its partner. From the
bottom the cell holds the stage-2 sinks, the cascodes and detector NMOS,
the PMOS row with the interdigitated stage-1 loads, the input pair as
dummy, M1, M2, M2, M1, dummy in an isolated p-well tied to the tail, the
detector rows, the resistors and stage-1 capacitors, the Miller capacitors
as a common-centroid array of four units each, and the sensing and
switched capacitors between dummies. Every group sits in its own guard
ring, and every port is labelled on metal 3. The PMOS of each output-side
detector switch has an n-well and tap ring of its own on its output. A
vss track separates the tracks of the switched capacitors' ctrl-side
plates from the clock tracks, and the clock tracks are ordered so that
each plate couples as much to q1 and q2b together as to q1b and q2, which
leaves no net clock charge on ctrl over a cycle.

.. image:: pk_core_layout.png
   :width: 40%

The figures of the drawn core from ``signoff run`` of
signoff/pk_core.toml on the clean clone of commit 7f2334b are listed in
the following table.

====================== =====================================================
item                   value
====================== =====================================================
area                   29,544 um^2
DRC                    zero errors in Magic and in the kit's KLayout deck
LVS                    match with the schematic of pk_core and its three
                       leaves
wiring capacitance     2,566 fF in 527 capacitors of the extraction
                       (o1p 262 fF, o1n 263 fF, ctrl 228 fF, each
                       switched-capacitor plate on an output 102 to
                       105 fF)
clock charge on ctrl   +0.07 fF (bp) and -0.04 fF (bn) of net coupling
                       to q1b and q2 less q1 and q2b
====================== =====================================================

10. Corner crossings
====================

The loops and the THD of this revision at the nine crossings of the
corners, at code 18, are listed in the following table. The margins and
the amplify-phase crossover come from single ``signoff sim`` runs of
cmloop and stability on the extracted core (commits 90ba3a2, 304fd31 and
323c2ae, which share the OTA), the DC gain from openloop on the schematics
with the sizes of 90ba3a2, and the THD from ``make crossings
CROSSING_BENCHES=thd`` on the extracted core of commit 323c2ae
(sweeps/crossings_thd.txt). Every crossing runs at 1.7 V, except the ff,
-40 C crossing at 1.9 V.

============= ======== ====== ====== ======= ======== ======= =======
crossing      passives CM p1  CM p2  sample  amplify  DC gain THD
                       (deg)  (deg)  (deg)   (MHz)    (dB)    (dB)
============= ======== ====== ====== ======= ======== ======= =======
sf, -40 C     high     97.6   110.2  67.9    31.3     67.6    -82.7
sf, 125 C     low      92.8   111.0  65.6    67.1     65.1    -87.4
fs, -40 C     high     95.3   106.8  66.7    31.1     68.6    -79.6
fs, -40 C     low      83.0   92.9   61.7    57.9     68.9    -81.3
ff, 125 C     low      91.2   109.7  65.6    68.9     64.3    -64.7
ff, 125 C     high     102.3  117.8  73.4    35.2     64.9    -69.2
ff, -40 C     high     97.6   112.7  70.3    31.4     69.0    -88.9
ss, -40 C     low      82.9   91.8   61.4    59.3     68.9    -79.4
ss, 125 C     low      87.5   106.9  64.4    68.3     66.1    -87.0
============= ======== ====== ====== ======= ======== ======= =======

The amplify column is the crossover of the amplify-phase loop, which is
beta times the unity-gain frequency. The same record holds the lock
corners at the codes that the trim bench picks there: -102.2 dB at tt
(code 18), -84.8 dB at ss_hot and -77.6 dB at ss_cold (code 24),
-107.9 dB at ff_cold (code 9) and -71.4 dB at fs_hot (code 7). The THD at the hot crossings with
passives low is set by the test load's reset switches, whose PMOS bodies
at 0.9 V are forward-biased by the output peaks (phase-keeper design
review, section 9, R10-5).

The rest of this section is the record of the design before this
revision. ``make crossings`` ran cmloop, openloop, stability, cmhold, cmsignal,
startup, trim and refstart once at each of nine crossings of the corners
at code 18, and at the five sign-off corners at the codes that the trim
bench picks there, on the extracted core of commit ad1e305. That commit
precedes the 2 % narrower replica sink units of section 2, which move
every held common-mode figure by about -2.5 to -3.5 mV and leave the
other figures as they are. Every line printed is in sweeps/crossings.txt.
The figures are listed in the following table. Every crossing runs at
1.7 V, except the ff, -40 C crossing at 1.9 V. The margins are the lower
of the two phases, the ref column is the larger error of ref 25 mV
either side of 0.9 V, and the start-up column is the slower of the two
start-up cases.

.. list-table::
   :header-rows: 1

   * - corner
     - passives
     - code
     - CM margin (deg)
     - UGF (MHz)
     - diff. margin (deg)
     - held (mV)
     - 0.4 V input (mV)
     - with signal (mV)
     - ref +/-25 mV (mV)
     - start-up (us)
     - ibias room (mV)
     - reference start (us)
   * - sf, -40 C
     - high
     - 18
     - 88.1
     - 94.8
     - 75.0
     - 1.4
     - 1.7
     - 2.5
     - 1.3
     - 3.0
     - 606
     - 2.49
   * - sf, 125 C
     - low
     - 18
     - 80.6
     - 263.9
     - 81.9
     - 4.5
     - 3.0
     - 4.7
     - 4.6
     - 1.7
     - 220
     - 1.10
   * - fs, -40 C
     - high
     - 18
     - 83.1
     - 99.5
     - 76.5
     - 1.9
     - 2.5
     - 2.6
     - 2.0
     - 2.8
     - 515
     - 2.28
   * - fs, -40 C
     - low
     - 18
     - 63.7
     - 192.6
     - 74.5
     - 2.3
     - -0.6
     - 3.0
     - 2.4
     - 2.2
     - 418
     - 1.53
   * - ff, 125 C
     - low
     - 18
     - 85.3
     - 277.2
     - 85.3
     - 5.0
     - 4.1
     - 5.1
     - 5.0
     - 1.7
     - 283
     - 1.07
   * - ff, 125 C
     - high
     - 18
     - 98.5
     - 122.4
     - 88.5
     - 3.8
     - 3.2
     - 3.9
     - 3.9
     - 2.0
     - 420
     - 1.55
   * - ff, -40 C
     - high
     - 18
     - 93.4
     - 104.5
     - 86.6
     - 2.2
     - 1.2
     - 2.2
     - 2.3
     - 2.8
     - 759
     - 2.29
   * - ss, -40 C
     - low
     - 18
     - 63.1
     - 199.8
     - 73.5
     - 2.4
     - -0.6
     - 4.3
     - 2.8
     - 2.4
     - 454
     - 1.59
   * - ss, 125 C
     - low
     - 18
     - 62.9
     - 276.1
     - 79.8
     - 4.6
     - 2.8
     - 5.0
     - 4.7
     - 1.8
     - 154
     - 1.09
   * - tt
     - typical
     - 18
     - 83.6
     - 162.6
     - 82.8
     - 3.2
     - 2.5
     - 3.7
     - 3.2
     - 2.1
     - 474
     - 1.53
   * - ss_hot
     - high
     - 24
     - 90.0
     - 182.4
     - 87.7
     - 3.9
     - 2.4
     - 4.2
     - 4.0
     - 1.9
     - 215
     - 1.34
   * - ss_cold
     - high
     - 24
     - 83.4
     - 127.3
     - 79.8
     - 1.7
     - 2.6
     - 3.6
     - 2.2
     - 2.8
     - 484
     - 2.04
   * - ff_cold
     - low
     - 9
     - 79.2
     - 153.9
     - 80.0
     - 3.6
     - 2.9
     - 3.6
     - 3.6
     - 2.4
     - 775
     - 1.87
   * - fs_hot
     - low
     - 7
     - 67.1
     - 187.3
     - 78.1
     - 4.0
     - 2.9
     - 4.5
     - 4.3
     - 1.9
     - 349
     - 1.29

No row missed at any crossing or trimmed code except the stretch row for
clock ripple. The lowest common-mode margin, 62.9 degrees, is at ss,
125 C with passives low, and the same crossing has the least room in the
reference's output cascode, 154 mV against the 150 mV of its row at the
lock corners. The trim bench picks codes 7 to 9 with passives low and 24
to 26 with passives high, at 27 C and 1.8 V.

11. Mismatch
============

The held common mode over the ten fixed-seed mismatch samples of the run
of section 6, on the extracted core, is listed in the following table as
mean and sigma in mV against ref.

========= ================ ================ ================
corner    no input         0.4 V input      THD signal
========= ================ ================ ================
tt        +2.48, 1.65      +1.90, 1.48      +2.71, 1.73
ss_hot    +2.77, 1.78      +2.51, 1.38      +3.46, 1.38
ss_cold   +1.16, 1.70      +2.77, 1.84      +4.89, 2.16
ff_cold   +2.79, 1.65      +1.53, 1.56      +2.54, 1.84
fs_hot    +5.01, 1.49      +3.95, 1.49      +5.42, 1.50
========= ================ ================ ================

Every sample holds within 6.8 mV with no input and within 9.2 mV with the
THD signal, whose figure is the sampling instant furthest from ref. The
spread is about half of commit 2259444's (sigma 3.3 to 3.7 mV), because
the replica PMOS and the stage-2 PMOS, which set most of it, have 2.7
times their former gate area (phase-keeper failure notes, note 49). The
means sit 1.2 to 5.0 mV above ref. With the replica at the legs' width
the drawn core's wiring and the test load's ripple lift the common mode
at the sampling instants, most at fs_hot (note 55).

``make cm-mismatch`` on commit 48947f7 ran cmhold with 100 samples at tt
and 40 at ss_cold. Its results (sweeps/cm_mismatch.txt) are listed in the
following table, in mV against ref.

========= =============== ======== ======== ======== ======== ===========
corner    input           samples  mean     sigma    worst    worst at
========= =============== ======== ======== ======== ======== ===========
tt        none            100      +2.08    2.23     +6.55    sample 13
tt        0.4 V           100      +1.50    1.97     +5.84    sample 13
ss_cold   none            40       +1.34    2.08     +5.40    sample 13
ss_cold   0.4 V           40       +3.39    3.67     +16.10   sample 29
========= =============== ======== ======== ======== ======== ===========

The sigma at tt is 2.23 mV against 2.95 mV on commit d0ef1fb. At ss_cold
with the 0.4 V input, samples 26 and 29 sit at +14.8 and +16.1 mV while
the other 38 lie within -2.1 to +7.9 mV, so sample 29 is beyond the 15 mV
of the specification's held common-mode row, which CI's row
cm_held_diff_input runs on ten samples. It is a steady state, not a
start-up (phase-keeper failure notes, note 57), and it stands in
signoff/pending.
