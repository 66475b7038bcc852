Design failures
===============

Each note gives what failed, its cause and the fix. Figures are from the schematic at the typical
corner unless a corner is named.

Floating bias node
------------------
The first prototype of the core put Vout at Vin. The ibias pin had lost its diode when the bias
cell was split, so the pin floated to hundreds of volts and every mirror was off. The diode was
restored in the bias cell, which now holds the 10 uA reference diode and all the copies.

Loop gain plateau from the nulling resistor
-------------------------------------------
With a 19 kohm nulling resistor the loop gain flattened near +2 dB above 3 MHz and crossed unity
only at 56 to 275 MHz. Above the zero of Rz and Cc the compensation current is Vout over Rz, so the
loop gain levels at half of gm1 times Rz. Rz was cut to 2 kohm, which leaves the plateau near
-16 dB and gives a 2.5 MHz crossover.

Oscillation at 20 mA that the feedback break did not show
---------------------------------------------------------
The loop broken at the feedback input read 90 degrees at every load, yet Vout oscillated by 0.4 V
peak to peak at 20 mA in the load-step transient. The inner loop through Cc, the output mirror of
the error amplifier, node a, the driver and the pass array crossed unity at a few hundred MHz,
beyond the poles of the long-channel mirror. The mirror was shortened from 2 um to 0.5 um, the
cascodes to 0.15 um, and 1 pF of MIM was added at node a. The stability bench now also breaks the
loop at the driver input. That margin is still under 50 degrees at 1 mA and at the fast corners,
and the row stays open.

Too much capacitance at the amplifier output
--------------------------------------------
10 pF at node a stopped the oscillation at 20 mA but made the loop oscillate at 0.1 mA, because the
split second pole fell below the crossover at light load. 1 pF was kept.

Loop break that loaded a high-impedance node
--------------------------------------------
A 1 kH break inductor at node a gave 29 dB of loop gain at DC and 81 dB at 10 kHz. The inductor's
impedance was comparable to the amplifier's output resistance below a few kHz. The break at node a
uses 1e12 H, and the feedback break 1e9 H.

Wake-up overshoot
-----------------
With the tail tripled while pg is low, Vout rose at about 6 V/us, overshot to 1.62 V, and reached
4.87 % above 1.5 V after pg rose, next to the 5 % function limit. The boost was cut to double the
tail and folding currents, which brings the worst error after pg to 4.2 % with wake-up still at
0.65 us.

Leakage into the filter node
----------------------------
At ff and 125 C the sense gate gf sat 89 mV above the pass gate g at 0.1 mA. The enable cell's
pull-up from vin to gf leaked about 7 nA into the 13 Mohm filter resistor. The pull-up was removed,
and the filter bypass is now on whenever the macro is not both enabled and in the window, so gf
follows g to vin while the macro is off. gf then sits within 0.2 mV of g at that corner.

The filter_leakage bench takes the offset from the operating point with the window detectors in
place. At 0.1 and 10 mA gf sits within 0.12 mV of g at every corner (largest at ss_hot and 10 mA),
and f within 0.06 mV of z (schematic). For scale, the offset sweep under 'Cancellation lost after a load step' moves the psrr bench's 1 MHz
figure at ss_hot and 10 mA by 0.3 to 0.4 dB a millivolt.

Unsettled operating points
--------------------------
At the hot corners at light load ngspice's Newton, gmin and source stepping failed, and its 10 us
pseudo-transient left the 130 us gate filter and the 660 us coupling filter far from their DC
values. One mismatch sample read 29.9 dB at 1 MHz from such a point. The pseudo-transient is now
5 ms long (optran in the simulator's start-up lines), long enough for both filters.

Loop break that opened the loop
-------------------------------
The L and C loop breaks kept the loop open during the pseudo-transient operating point, since a
1e9 H inductor carries no current in 5 ms, and one stability run read no loop gain at all. Both
breaks were replaced by double injection (a 0 V source and a current source at each break), which
keeps the loop closed at DC. At typical it reads about 2 degrees less than the L and C break, as
it includes the loading of the amplifier input.

Slow start of the ripple cancellation
-------------------------------------
At ss_hot the burst rejection 3 to 8 us after en was 20.7 dB against 45 dB for the same ripple in
steady state. During wake-up the sense drain, the cascode below it and the split node sat at vin,
and the injector gate z rose at about 0.13 V/us. The cascode bias vb carries 10 pF fed by about
2 uA, and z is joined to the 33 pF coupling capacitor by its bypass and fed by 3 uA, so the sense
branch took several microseconds to come up, and pg released the filter before it had.

Two changes were tried and not kept. Releasing the bypass about 2 us after pg, through an RC
delay, alone gave 19.8 dB. Eight times the bias current into vb and z while trk is high brought
the sense branch up within 1 us and gave 28.4 dB at ss_hot (32.6 dB together with the delay), but
with the switched sources in place ngspice's Newton, gmin and source stepping failed at every
corner, and the 5 ms pseudo-transient that then ran did not finish in 15 minutes. Both a gated
and a steered form of the sources failed the same way. A third try, four times the permanent bias
of vb with no switch, left the row at 17.6 dB, so z and its 33 pF set the start. The burst row
stays open.

With the window detectors in place (see below) the row reads 16.9 dB at ss_hot. They act only
after pg rises, and vb then still needs about 7 us to come up, so the sense branch stays collapsed
for most of the window. In scratch copies at ss_hot, four times the permanent bias of vb gave 23.3
dB, the same with R5 bypassed while trk is high, and eight times the bias 18.1 dB. A figure that
falls as the bias rises is no fix, so none of these was kept. Joining f to z in both directions
gave 17.4 dB, and 22.4 dB with the fourfold bias.

Oscillation at the fast cold corner
-----------------------------------
With 1 pF at the error amplifier output, double injection at the driver input read 1.4 degrees at
ff, -40 C and 20 mA, and the load-step bench showed a steady 70 mV peak-to-peak oscillation there
while the undershoot row still read as met. Three values of that capacitor were run at the corners
and loads that bound the trade:

========  =====================  ===========================  ==================
C at a    worst margin at the    worst margin, feedback loop  worst undershoot
          driver input, 20 mA    at 0.1 mA                    
========  =====================  ===========================  ==================
1 pF      1.4 deg, oscillates    50.5 deg                     123 mV
1.5 pF    7.5 deg, no ringing    45.9 deg                     160 mV
2 pF      14.6 deg, no ringing   41.1 deg                     207 mV
========  =====================  ===========================  ==================

Ringing was read on the 20 mA and 0.1 mA plateaus of the load-step bench at all five corners for
1.5 pF, and at every corner but ss_hot for 2 pF. 1.5 pF was kept, since a circuit that oscillates at a corner of its range is worse than two rows
missed by up to 8 %. The undershoot and phase-margin rows stayed open with the driver-input row
until the driver change described under the inner loop note below.

Driver mirror against the schematic pass slices
-----------------------------------------------
The first driver bench (driver, every corner, 0.1 and 20 mA, extracted) compared the pass array's current with 48 times the drawn diode's, with
all sixteen slices as schematic instances and the pass drains held at the diode's voltage. The
extracted driver missed 3 % at 20 mA at tt (3.84 %), ss_cold (3.05 %), ff_cold (4.64 %) and
ff_hot (3.57 %), and at 0.1 mA at ss_cold (3.45 %), where the schematic driver read 0.03 to 0.72 %.
The second attempt used the slice drawn in the sense slice as the sixteenth and read 3.59 % at
tt and 20 mA. The cause is the device form, not the drawing: the extracted diode is four
single-finger devices, while each schematic slice is one instance with nf = 12, and the kit's
model runs a multi-finger instance a few percent stronger than the same fingers apart (at a
source-gate voltage of 0.9 V, 153 uA for one nf = 4 instance against 146 uA for four single
fingers). The bench now compares the drawn diode with the drawn pass slice (ratio 3), which reads
0.02 to 0.57 % at every corner at 0.1 and 20 mA (extracted), and still prints the ratio to the
whole array. The macro will see the same few percent between its drawn driver and its schematic
pass slices until the slices are drawn.

The same difference enters the macro's cancellation ratio. The fifteen schematic pass slices run
about 4.6 % stronger than the drawn sixteenth inside the sense slice, and the drawn sense device
matches that drawn slice, so in the macro the sense device carries about 1/16.7 of the pass array's
ripple current instead of 1/16. The macro's ratio is then about 4 % low from the models alone, an
error that no cell row sees, since each cell row compares drawn with drawn. It goes away only when
the whole pass array is drawn.

The same bench also prints the ratio with the output at 1.5 V. There the pass devices run at a
lower drain voltage than the diode, and at L = 0.15 um the drain-induced barrier lowering leaves
the diode carrying 17 to 66 % more than 1/48 of the pass current over the corners (41 % at tt,
driver bench, extracted).

Substrate rings shared between rows
-----------------------------------
The first injector drawing overlapped the guard rings of the transistor rows so that each pair
shared one ring. The two generated rings place their contacts on different pitches, and the drc
check of the injector found 148 contact pairs closer than 0.17 um. The rows now stand 0.8 um apart and their rings are
joined by local interconnect.

Lead capacitor larger than the generator allows
-----------------------------------------------
The kit's MIM generator limits a cap_mim_m3_1 to 30 um on a side, while the injector's lead
capacitor is 38 um square. The injector script raises the generator's own size limits for that
device, and the result passes the kit's DRC and matches in LVS.

Low-frequency rejection over mismatch
-------------------------------------
The psrr bench at 10 mA read 68.3 dB at 10 kHz at ss_cold and 61.3 dB at ss_hot without mismatch,
but its 20 mismatch samples spread from 47.4 to 74.1 dB at ss_cold and from 47.8 to 73.9 dB at
ss_hot (schematic, sigma near 8 dB), so a 3-sigma sample would miss 45 dB. The cause was found by
rerunning the worst samples with the mismatch of one cell, and then of one device pair, set to
zero in a scratch copy. With the ripple cancellation cells (sense_slice, ffrc and injector) free
of mismatch the worst ss_cold sample still read 47.4 dB, and with every cell free of mismatch but
the error amplifier it read the same. With the error amplifier alone free of mismatch it read 68.2
dB, and with only its NMOS output mirror (the 1 um by 0.5 um pair M16 and M17) keeping its
mismatch it read 56.7 dB (52.9 dB for the second worst sample). The mirror's offset leaves part of
the supply current that the folding sources inject into both branches uncancelled at node a, so it
acts as an input-referred supply coupling of about -53 dB. The sense device, the servo and the
injector's dc split move the 10 kHz figure by less than 0.1 dB.

The fix belongs to the error amplifier (a mirror of larger area, or folding sources that carry
less of the supply) and is not made here. The psrr_10khz row runs without mismatch, so it is met
at every corner, but its mismatch spread stands as a risk.

The 10 kHz rejection over mismatch was run again after the mirror degeneration (psrr bench, 20
samples, 10 mA, schematic with the drawn core extracted, commit 9fc0d30). It reads 53.2 to 72.6 dB
at ss_cold (sigma 5.5 dB) and 55.6 to 72.4 dB at ss_hot (sigma 4.4 dB), against 47.4 to 74.1 dB
and 47.8 to 73.9 dB before.

Cancellation lost after a load step
-----------------------------------
After a 0.1 to 10 mA step that kept pg high, the step_burst bench read 20.3 dB at ss_hot (schematic,
33.3 to 42.2 dB at the other corners). The pass gate g fell from 1.29 V to 0.80 V within the 1 us
edge, while gf stayed within 20 mV of its old value for the 10 us of the run, since the gate filter
has a time constant near 140 us. The sense device was nearly off, so the rejection was the loop's
own.

Holding gf a fixed offset from g in a scratch copy of the psrr bench at ss_hot and 10 mA showed how
close gf must come before the cancellation counts. Without an offset it read 43.9 dB, with gf 30 mV
above g 35.8 dB, 60 mV above 29.3 dB and 500 mV above 20.3 dB, and with gf 30, 60 and 100 mV below
g 31.4, 26.1 and 21.8 dB. Overdriving the sense device is worse than leaving it off.

A behavioural pull of gf onto g in a scratch copy of the step_burst bench made things worse (16.2 dB
at ss_hot). With gf tracking g, the sense current rose to about 640 uA, but the coupling filter
held the dc sink at its old current, so the extra current went into Md, z rose to vin and Mi took
several milliamperes from vout. Pulling f onto z as well gave 33.9 dB.

Two window detectors were therefore added to ffrc. Each is a PMOS pair whose heavier half is
compared against a fraction of its own tail, and a pull-up on trk_b disables each one during
wake-up, when the bypass is on instead.

====================  ===============  ==================  =========================
detector              trips when       window              action
====================  ===============  ==================  =========================
gate filter, down     gf above g       32 to 44 mV         gf joined to g (10 uA)
gate filter, up       gf below g       32 to 44 mV         gf pulled up from vin
coupling filter       z above f        90 to 116 mV        f joined to z
====================  ===============  ==================  =========================

The windows are the tracking_window bench's at the five corners, with g and gf at 0.8 V and z and
f at 0.45 V. Over 20 mismatch samples at ss_hot they spread from 34 to 55 mV (down), 31 to 62 mV
(up) and 85 to 139 mV (coupling). Nearer vin, at light load, the gate-filter pair runs out of
headroom and its window widens (up to 0.22 V at ss_cold with g at 1.1 V in a scratch sweep), so
the detector errs towards doing nothing.

gf is never pulled up through g, because current drawn from g at light load comes out 48 times
larger at vout. The coupling-filter window has 76 kohm of source degeneration so that it stays
above the 22 to 54 mV peak of 1 MHz ripple that z carries for a 20 mVpp supply ripple. Two earlier
forms were run in scratch copies of the load_step bench at ff_hot (schematic). With f joined to z
in both directions and gf tracked only downwards, the overshoot on the 20 to 0.1 mA step rose from
86 mV to 426 mV. With gf left below g after the release, the sense device carried more than a
sixteenth of the pass current, so the injector gave vout a negative output conductance, and z swung
across f. A one-sided coupling-filter window brought the overshoot to 141 mV with ringing, and the
up direction of the gate-filter window to 108 mV without it. After a release the injector now
stays off until the coupling filter settles.

The first detectors drew their 14 tail and reference units from pbias. Units 0.5 um wide and 2 um
long left a mismatch sigma of 18 to 30 mV on the windows at tt, with one of 20 samples at 10 mV.
Units 1 um wide and 4 um long, with mirrors 4 um by 4 um, brought the sigma to 5 to 11 mV, but
their gates on pbias lowered the psrr bench's 1 MHz figure at ss_hot from 40.9 to 33.8 dB, since
the bias line carries part of the supply ripple that reaches vout (see the next section). The
units now hang on a local diode pd fed by one small device on nbias, which restores 44.8 dB and
leaves the sigma at 6 to 13 mV.

Figures after the change (schematic, 10 mA unless named):

========================================  ========  ========  ========  ========  ========
figure                                    tt        ss_cold   ss_hot    ff_cold   ff_hot
========================================  ========  ========  ========  ========  ========
step_burst_psrr_db, before                37.4      33.3      20.3      42.2      33.7
step_burst_psrr_db, after                 39.5      41.7      32.9      37.8      40.2
burst_psrr_db, before                     33.5      25.7      17.7      39.3      32.3
burst_psrr_db, after                      28.4      26.8      16.9      30.6      37.1
psrr_1mhz_db, before                      37.3      37.3      43.9      36.8      38.5
psrr_1mhz_db, after                       37.4      37.4      44.8      36.9      38.7
psrr_1mhz_db, 20 samples, worst, after    36.8      36.0      39.8      36.4      37.9
psrr_10khz_db, after                      70.2      68.4      61.4      70.1      67.9
overshoot_mv (load_step), before          58.0      46.3      87.3      39.1      86.1
overshoot_mv (load_step), after           69.3      54.7      99.6      50.6      107.3
undershoot_mv (load_step), before         88.4      65.3      155.0     56.1      160.4
undershoot_mv (load_step), after          88.7      65.4      155.4     56.2      161.1
========================================  ========  ========  ========  ========  ========

The wake time is unchanged (0.70 us at tt, 0.84 us at ss_hot), and quiescent current at tt rose
from 102.3 to 107.5 uA. The phase margins at 0.1 mA moved by less than 0.4 degrees (tt and ff_hot,
both loop breaks), and the driver-input margin at ff_cold and 20 mA from 7.5 to 7.4 degrees. The
step_burst row is met at every corner. The burst row is still missed at ss_hot, where the sense
branch is not up when pg rises, so the detectors have nothing to track yet.

Spread of the 1 MHz rejection over corners
------------------------------------------
With the injector's drain moved from vout to vin in a scratch copy, the psrr bench at 10 mA read
37.0 dB at tt, 33.1 at ss_cold, 20.3 at ss_hot, 41.3 at ff_cold and 33.6 at ff_hot (schematic,
cells as they stood before the window detectors), against 37.3, 37.3, 43.9, 36.8 and 38.5 dB with
it. The cancellation seemed to carry the row at
ss_hot, add nothing at tt and overcorrect at ff_cold. Its own ratio does not spread that way. The
sense_drain bench, which holds vout and g and reads the injected current against the pass
ripple at 1 MHz, gives a ratio between 0.982 (ff_hot) and 1.017 (ss_cold) with under 1 degree of
phase at every corner.

The spread comes from supply ripple that reaches vout through the bias cell and the error
amplifier. In a scratch copy with bias, error_amp, enable and both pg comparators fed from a
supply without ripple, and ffrc and the injector given a pbias diode of their own on vin, the psrr
bench read the figures below.

=========  =======================  ======================  ===================
corner     injector to vout (dB)    injector to vin (dB)    macro as drawn (dB)
=========  =======================  ======================  ===================
tt         58.0                     31.7                    37.3
ss_cold    58.3                     29.4                    37.3
ss_hot     49.6                     20.0                    43.9
ff_cold    61.0                     33.4                    36.8
ff_hot     54.0                     30.1                    38.5
=========  =======================  ======================  ===================

The cancellation removes 26 to 30 dB of the pass ripple at every corner. The path through the
bias and amplifier cells adds a term whose phase against the pass ripple changes with the corner,
so it helps at ss_hot and hurts at ff_cold, and it matches the open compensation-node ripple of 1.6
to 3.5 % of vin. Moving only the bias, enable and comparator cells to the quiet supply gave 48.2 dB
at tt and 50.3 dB at ff_cold, so both the bias cell and the amplifier contribute. A 2 pF capacitor
from pbias (and from pcas) to vin changed the figures by less than 2 dB, and 5 pF from ncas to
vss lowered them by 1 to 11 dB, so neither bias node alone is the path. The fix lies in those
cells and is not made here.

Inner loop across the load range
--------------------------------
The loop through Cc (node a, driver, pass array, Cc into x, mirror, back to a) crosses unity at
a frequency that scales with the driver's transconductance, and that changes by 40 to 1 at
typical and by 100 to 1 at ff and 125 C between 0.1 and 20 mA. At light load the crossing must sit
well above the feedback loop's crossover, and at 20 mA it must sit below the output pole of the
pass array in triode (near 60 MHz). With 1/gm of the diode-side cascode (about 9 kohm) in series
with Rz, the path through Cc turns resistive near 5 MHz, so at 1 mA the inner loop crosses near
25 MHz with two integrators and little phase left. No fixed set of Ca, Cc and Rz meets all three
loads. Every figure in this note is from the schematic.

The fast-edge case (0.5 mA step with a 0.1 ns edge on 20 mA, 0.02 ns maximum step, ff_cold, scratch
deck) was run before and after the change below:

=======  ===========  =====================  ========  ==================
design   ring on a,   decay time constant    damping   vout peak to peak
         g and vout   (a, g)                           in 70 ns
=======  ===========  =====================  ========  ==================
before   107 MHz      32 ns, 25 ns           0.05      10.5 mV
after    106 MHz      12 ns, 9.1 ns          0.13      5.7 mV, no ring
=======  ===========  =====================  ========  ==================

Three routes were tried before the one kept:

1. 3.2 pF at node a in place of 1.5 pF raised the driver-input margin at ff_cold and 20 mA from
   7.5 to 32 degrees, but the feedback loop's margin at ff_hot and 0.1 mA fell to 31.8 degrees and
   the undershoot at ff_hot rose from 160 mV to 340 mV. The undershoot peaks 50 ns into the ramp,
   at about 1 mA, before the pass gate has moved, so it is set by how fast node a moves at light
   load.
2. A bleeder of 80 uA in place of 20 uA raised the feedback loop's margin at 0.1 mA by 5 to 8
   degrees, but the iq bench read 325 uA at tt. With more pass current the injector of the ripple
   cancellation settles into a state that sinks about 140 uA from vout for hundreds of
   microseconds after wake-up, so the quiescent row was lost.
3. Static stand-ins for a load-tracking tail current and a load-tracking Ca (set per load in
   scratch decks) gave 47 to 72 degrees at the driver input and 53 to 61 degrees on the
   feedback loop at seven corner and load points, but needed 3.2 pF at 1 and 20 mA, which brings
   back the undershoot of the first route. No circuit that switches Ca with load was built.

With the design below, Rz of about half and 1.6 times its value moved the worst driver-input
margin between 1 mA and 20 mA (36.8 and 17.1 degrees, then 30.0 and 25.4 degrees) and raised
neither, so Rz was left as it was.

The design kept halves the mirror ratio of the driver (N = 24, diode W 32 um) and doubles the
driver and its cascode (W 80 um), so that dropout holds. The gate pole at light load moves out by
two. The amplifier tail is about 4 uA fixed plus a replica of the driver current at 1/10, capped
near 3.9 uA, so it is 4.8 uA at 0.1 mA and about 7 uA from 1 mA on (tt). The feedback loop's
crossover then falls to 0.9 to 1.6 MHz at 0.1 mA, where the loop through Cc is slowest. A fixed
7.5 uA tail gave 50.4 degrees at ff_cold and 0.1 mA and cost 3 dB of burst rejection at ss_cold.
Results (stability and load_step benches, every corner, loads 0.1, 1 and 20 mA):

=======================================  =================  ==================
figure                                   before             after
=======================================  =================  ==================
phase margin, worst                      45.9 deg (ff_hot,  54.4 deg (ff_cold,
                                         0.1 mA)            0.1 mA)
margin at the driver input, worst        7.5 deg (ff_cold,  21.5 deg (ff_cold,
                                         20 mA)             20 mA)
driver-input points under 50 degrees     12 of 15           8 of 15
undershoot, worst                        160 mV (ff_hot)    135 mV (ss_hot)
overshoot, worst                         87 mV (ss_hot)     101 mV (ss_hot)
dropout, ss_hot                          175 mV             175 mV
=======================================  =================  ==================

The driver-input row stays open, with 21.5 degrees at ff_cold and 20 mA, 28.6 at ff_hot and
20 mA, 39.2 at tt and 20 mA and 33.2 to 42.2 at 1 mA. At 0.1 mA it reads 57.1 to 65.0. The lowest
supply rejection from 100 Hz to 100 MHz (psrr bench) is 12.0 to 18.7 dB at 0.1 mA and -0.6 to
-4.7 dB at 10 and 20 mA, worst at ff_cold and 20 mA. At tt and 20 mA it was -5.4 dB before and is
-2.6 dB now, reached between 70 and 85 MHz. Above 50 MHz the 100 pF output capacitor no longer
dominates the triode conductance of the pass array (about 28 mS at 20 mA), so the loop's
resonance only needs a few dB to take the rejection under 0 dB. That row stays open too.

The change also moves rows of the ripple cancellation. Burst rejection (burst bench, 10 mA) fell
from 25.7 to 23.0 dB at ss_cold, from 17.7 to 16.1 dB at ss_hot and from 33.5 to 30.5 dB at tt,
and is 35.6 dB at ff_cold and 30.4 dB at ff_hot. Rejection after a 0.1 to 10 mA step (step_burst bench) is 18.7 dB at
ss_hot, from 20.3 dB, and 29.6 to 37.9 dB elsewhere. The iq bench reads 102.4 uA at tt and
160.9 uA at ss_cold (see the wake state note).

Wake state for the filter bypass
--------------------------------
The filter bypass and the amplifier boost were driven by trk = not (en and pg), so a pg drop in a
load step would have joined the 10 pF filter node to the pass gate. trk is now a latch in the
enable cell. It is set while en is low and ended by the first pg that lasts 0.3 to 0.45 us, and a
later pg drop leaves it clear. A scratch deck that forces 0.5 mA into vout at tt drove vout to
2.14 V and pulled pg low, and trk stayed low. en low set trk again, and the next en woke the
macro as before.

A latch that ends at the first pg edge was tried first. The iq bench then read 272 uA at tt. The
wake overshoot (to 1.63 V at tt) raises pg for about 0.2 us near the peak, while the coupling
filter node of the injector is at 0.2 V against 0.4 V once settled, and a release at that moment
leaves the injector sinking about 140 uA. Waiting for a pg that stays high for a few hundred
nanoseconds brings iq back to 102.4 uA at tt. At ss_cold the same bench reads 160.8 uA, from the
same cause. Wake-up is 0.77 to 1.29 us at the five corners (wake bench, 10 mA).

The mirror degeneration of the noise note below limits the mirror to about 15 uA, under the
boosted folding current, and held vout at 1.556 V, above the hysteresis of the upper comparator,
for 5 us at ss_hot (wake 6.28 us). The degeneration is shorted while trk is high.

Load steps and pg
-----------------
The load_step bench now probes pg. pg did not fall during either edge at any corner (schematic).
The overshoot on the 20 to 0.1 mA edge still passes the upper threshold at the hot corners, by
33 mV at ss_hot and 24 mV at ff_hot, for about 60 ns, which the comparator does not follow. The
overshoot is set at the end of the ramp, where the pass gate has to return towards vin with the
small light-load driver current. The mirror degeneration of the next note adds about 10 mV to
it, since it limits how fast the mirror pulls node a down.

Output noise
------------
An earlier estimate blamed the ripple cancellation block for the rise in output noise. The noise
bench with per-device output (.noise, 10 Hz to 100 kHz, 10 mA, tt) puts the ripple cancellation
block and the sense slice together at 0.06 uV before and 0.08 uV after the changes here. The five
largest contributors were:

==========================================  ==========  ==========
device                                      before      after
==========================================  ==========  ==========
error amplifier mirror M17, flicker         175.9 uV    61.4 uV
error amplifier mirror M16, flicker         175.6 uV    61.7 uV
error amplifier folding source M7           17.7 uV     19.5 uV
error amplifier folding source M6           17.7 uV     19.3 uV
divider resistors R1 and R4, each           16.1 uV     16.1 uV
total                                       251.7 uV    96.7 uV
==========================================  ==========  ==========

The mirror (W 1 um, L 0.5 um) now has 20 kohm of source degeneration, bypassed by 2 pF above about
4 MHz, so the loop through Cc still sees the plain mirror. A mirror of four times the area
(W 2 um, L 1 um) with the same degeneration gave 73 uV with the fixed 7.5 uA tail then in use,
but its capacitance cut the driver-input margin at ff_cold and 20 mA to 1.6 degrees. The total is
76.6 uV at ss_cold to 113.5 uV at ff_hot, against the 80 uV stretch row. The degeneration is
shorted while the amplifier is boosted (see the wake state note).

Ripple at the compensation node
-------------------------------
The ripple at x (1 MHz, 10 mA) is 1.7 % of vin at ff_cold to 3.7 % at ss_hot (cc_node bench). It
comes from the cascode bias ncas. pbias lags vin by about 1 % at 1 MHz through its capacitance to
ground, the PMOS copy that feeds the ncas diode turns that into a ripple current, and the weak
ncas diode turns it into 3.1 % of vin at tt, which x follows through the cascode. Three changes
took x under 1 % and each cost supply rejection:

==================================================  ========  ===============  ==============
change (tt, schematic)                              x         PSRR at 1 MHz    wake-up
==================================================  ========  ===============  ==============
none                                                2.26 %    39.3 dB          1.0 us
100 pF from ncas to ground                          0.30 %    32.7 dB          not run
ncas to the mirror cascodes through 250 kohm, 2 pF  0.70 %    33.6 dB          6.2 us ss_cold
ncas to the mirror cascodes through 500 kohm, 2 pF  0.47 %    33.1 dB          4.3 us
==================================================  ========  ===============  ==============

Removing the ripple at x lowered the rejection at 1 MHz by about 6 dB, so at this corner it
partly cancels the ripple that reaches vout by other paths. None of the changes was kept, and the
row stays open.

Output offset at light load
---------------------------
With the load-tracking tail at 4.8 uA at 0.1 mA, the startup bench read vout at 1.5156 V at
ff_hot (1.04 %, against 1 %), and an operating point at the same corner and load gave 1.5149 V,
so the error was a steady offset, not a slow settling. The same bench read 0.48 % with the fixed
7.5 uA tail. The fixed part of the tail was widened from 1 to 1.25 um, which gives 0.11 to 0.65 %
at the five corners (startup bench, schematic), with the phase margin at 0.1 mA still 51.6 to
58.9 degrees (stability bench). A 1.5 um device gave 0.42 % but 49.3 degrees at ff_cold.

False operating points in the block benches
-------------------------------------------
With the drawn sense slice, the sense_drain bench at ff_cold and the servo bench at ff_hot gave no
figures. The bench's integrator, which sets the pass gate one vsg below vin so that vout sinks the
load, had settled at a vsg near 30 V, with g at -29 V and 6.5 mA in the sense device. The
schematic slice happened to converge to the right point. vsg is now clamped to 0.2 to 1.8 V in
the sense_drain, servo and sense benches, and the two runs read 0.31 % and 72.8 degrees.

The psrr bench has a false point of its own. One mismatch sample at ff_cold (sample 13) read
8.8 dB at 1 MHz and 9.8 dB at 10 kHz: gmin stepping had settled the wake latch at its metastable
midpoint, with trk at 0.77 V, pg low and vout at 1.42 V. A 30 us transient of the same sample
from en clears trk within 2 us and regulates at 1.505 V, and a pseudo-transient operating point
gives 36.8 dB. A nodeset on trk is lost in gmin stepping. Turning gmin and source stepping off
for every macro bench sends each operating point to the 5 ms pseudo-transient, which took 25 s in
that sample but more than 15 minutes in others, so it was not kept and the row stays open.

Cc fault that the feedback break does not see
---------------------------------------------
With Cc planted on the output side of the mirror, the stability bench read 83 to 110 degrees at
the feedback input (tt, ss_cold and ss_hot, schematic), while the macro oscillated in the load
step and its operating point at ff_cold did not finish in 10 minutes. The positive loop through
Cc closes inside the feedback break, so that break cannot see it. The cc_path bench now checks
the polarity of the Cc path alone (error amplifier and driver, 10 MHz): 134 to 147 degrees as
built and 41 to 59 degrees with the fault (tt, ss_hot and ff_cold, schematic). The margin at the
driver input, which breaks every loop, stays the phase_margin_inner row.

Injector gain and the coupling window
-------------------------------------
The injector bench (drawn core, extracted) read 2.46 % at ff_hot before the window detectors went
into ffrc and 3.25 % after, against 3 %. With the gate of the coupling window's input device
(pfet_01v8_lvt, W 8 um, L 1 um) moved off z it reads 2.47 %, so its gate capacitance on z is the
cause. Halving that device's width gave 2.96 %, which was not kept, because the window's spread
over mismatch was not run again at that size. The row stays open.

Model with the loop broken at the feedback input
------------------------------------------------
The first cut of the model broke the loop at fb with 1 Gohm and 1 F, and composed the line
admittance, the open-loop output admittance and the transconductance from fb into the rejection.
In scratch runs at tt, schematic with the drawn core extracted, it read 40.8 dB at 1 MHz against
37.1 dB for the macro's psrr bench, and 34.8 dB against 26.0 dB at 3 MHz.
The break cut two paths that the loop's large gain from fb makes count. The amplifier's input
loads the divider's tap, and the power-good comparators carry vin ripple onto the taps and the
reference. The loop block now keeps the feedback and the comparators in place and holds only vout
and the injector's output at ac. It then agrees with the macro within 0.6 dB at every corner
(model bench, ``make yield`` at 7c2dbba). The open-loop output admittance is still read, with the
tap cut, for the loop gain alone.

Sequencer reset released on any phase of the clock
--------------------------------------------------
rst_n went straight to the reset of every register. A release from a source that is not timed to
the clock can fall inside a register's recovery window, so some registers leave reset a clock
before the others, for example the tm synchroniser before en. A two-register synchroniser now
asserts the internal reset with rst_n and releases it on the second clock after rst_n rises. The
sequencer bench's reference model releases two clocks late too.

Second operating point of the wake latch
----------------------------------------
With en high and pg low, the wake latch in the enable cell is bistable, so its midpoint is a DC
solution whenever the macro at that midpoint holds Vout below the window. In the psrr bench at
ff_cold (mismatch sample 13, schematic with the drawn core extracted, commit ab2a5db) gmin stepping
found such a point, with trk at 0.77 V, trk_b at 0.85 V, Vout at 1.430 V and pg low. To find the
path, trk and trk_b were held by sources in a scratch copy of that run and set to pairs along the
latch's inverter and beyond it:

=========  ===========  ==========  ======
trk (V)    trk_b (V)    Vout (V)    pg
=========  ===========  ==========  ======
0          1.95         1.505       high
1.95       0            1.503       high
0.77       1.95         1.480       high
0          0.85         1.534       high
0.77       0.85         1.428       low
0.77       0            1.424       low
=========  ===========  ==========  ======

Only a half-on trk moved Vout out of the window. At 0.77 V the two degeneration shorts of the
error amplifier's mirror (M18 and M19, W 1 um, L 0.15 um) conduct in weak inversion, where their
threshold mismatch sets the ratio of their currents, and the mirror sources sat at 155 and 117 mV.
That imbalance is an input offset of 38 mV, and Vout follows it at twice that. The folding boost
switches (M9 and M11, W 2 um, L 0.15 um) do the same with a half-on trk_b. The enable cell's
off-state pulls are gated by en alone and take no part.

Both pairs of switches are now 8 um2 devices (shorts W 4 um, L 2 um; boost switches W 8 um, L
1 um). Along a path of 14 (trk, trk_b) pairs, forced in a transient from the settled point in the
same scratch copy, Vout went as low as 1.404 V before the change and stayed within 1.502 to
1.505 V after it, so the other uses of trk (tail boost, filter bypass, tracking windows) move it by
under 4 mV. With every other state of trk keeping Vout in the window, pg is high at DC,
the release delay charges and the latch is reset, so trk low is the only solution with en high.
Wake-up is 1.21 us at ss_hot (wake bench, schematic with the drawn core extracted, commit
c4cc9a1), against 1.20 us before.

The psrr bench over 20 mismatch samples at 10 mA now reads at least 36.1 dB at 1 MHz in all 100
samples, and sample 13 at ff_cold reads 36.5 dB at 1 MHz and 73.0 dB at 10 kHz (schematic with the
drawn core extracted, ff_cold at commit c4cc9a1, the other corners at c8eca51):

=========  ===================  ====================  ===========================
corner     1 MHz, 20 samples    10 kHz, 20 samples    runs through the fallback
=========  ===================  ====================  ===========================
tt         36.6 to 37.8 dB      61.5 to 78.2 dB       1 of 21
ss_cold    37.1 to 40.4 dB      53.2 to 72.6 dB       0 of 21
ss_hot     41.3 to 44.7 dB      55.6 to 72.5 dB       0 of 21
ff_cold    36.1 to 37.0 dB      62.4 to 78.4 dB       15 of 21
ff_hot     37.2 to 38.6 dB      60.9 to 85.7 dB       0 of 21
=========  ===================  ====================  ===========================

The last column counts the runs (nominal and 20 samples) whose operating point was found only by
the pseudo-transient after Newton, gmin and source stepping had failed. At ff_cold the change
raised that count. Before it, the nine ff_cold samples that finished in a partial run (1, 2, 3, 6,
8, 9, 11, 12 and 13) had all converged through gmin stepping, sample 13 to the false point. The
runs that fall back after the change all regulate, at 36.1 dB or more at 1 MHz.

The other macro benches were run once at tt and once at ff_cold after the change (schematic with
the drawn core extracted, commit c8eca51, dropout at tt only). Their figures at tt match those of
commit ab2a5db within 0.05 dB, 0.04 degrees and 0.02 mV, and those at ff_cold match the results
table. The runs whose operating point needed the pseudo-transient are:

==================  ==================  ==========================
bench               tt                  ff_cold
==================  ==================  ==========================
psrr                1 of 21             15 of 21
load_step           none                1 of 1
stability           none                3 of 3 (every point)
noise               none                1 of 1
step_burst          none                1 of 1
cc_node             none                1 of 1
filter_leakage      none                1 of 2 (10 mA)
dropout             1 of 1              not run
==================  ==================  ==========================

At tt the same benches on commit ab2a5db (dropout not run) needed it in no run either, so the
change neither lowered nor raised the count there. At ff_cold it comes from the wake latch itself.
In the psrr deck of ff_cold sample 1, gmin stepping failed and the pseudo-transient took 67 s, while
the same deck with trk held at 0 V by a source converged by source stepping in 9 s. As the
supply is stepped up with en high, the latch sits in its wake state until pg and the release
delay reset it, and that reset is a fold that neither stepping method crosses. A stronger
release-delay current (L 0.5 um in place of 4 um) did not help. No change that keeps the latch
was found to avoid the fold, so these benches still rely on the pseudo-transient. In the sample 1
deck it found the woken state (trk near 0 V, pg high, Vout 1.510 V).

Power-good after en rises again
-------------------------------
pg is the AND of en and the two comparator outputs. While en is low the comparators lose their
bias and keep the state they had, so when en rose again after 1 us or 20 us, pg went high for
33 to 36 ns with Vout still near 0 V, until the comparators had come up and judged it. Each
comparator's second stage is now pulled low by en_b from the enable cell, so its output reads out
of window while en is low and can only rise after en, once the comparator has seen Vout in the
window.

The en_restart bench wakes the macro at 10 mA, drops en at 2.5 us for 1 us or 20 us and raises
it again. It reads the time during which pg is high while Vout is outside 1.425 to 1.575 V, over
the whole run, and the second wake-up time (schematic with the drawn core extracted, commit
c8eca51):

=========  ==================  ===================  ===================  ====================
corner     pg outside, 1 us    pg outside, 20 us    second wake, 1 us    second wake, 20 us
=========  ==================  ===================  ===================  ====================
tt         0 ns                0 ns                 0.86 us              0.88 us
ss_cold    0 ns                0 ns                 0.90 us              0.92 us
ss_hot     0 ns                0 ns                 1.15 us              1.18 us
ff_cold    0 ns                0 ns                 0.68 us              0.69 us
ff_hot     0 ns                0 ns                 0.85 us              0.87 us
=========  ==================  ===================  ===================  ====================

With the reset's gate tied to vss (the planted fault) the bench reads 34.9 ns at tt in both cases.

Power-good window
-----------------
The pg_window bench ramps Vout at 1 mV/us from 1.40 to 1.60 V and back through the divider and
both comparators, with the reference behind 10 kohm, and reads the trip of each edge in % of
1.5 V (schematic, commit c8eca51):

======================================  =======================  ===========================
figure                                  nominal, five corners    20 samples at each corner
======================================  =======================  ===========================
lower edge, falling, against 1.425 V    0.32 to 0.35 %           0.12 to 0.76 % (ss_hot)
upper edge, rising, against 1.575 V     0.11 to 0.16 %           -0.19 to 0.68 % (ss_cold)
hysteresis of the lower edge            0.93 to 1.32 %           0.89 to 1.39 %
hysteresis of the upper edge            1.02 to 1.45 %           0.96 to 1.51 %
======================================  =======================  ===========================

The divider's taps alone would set the edges at 1.4286 and 1.5789 V. The upper edge trips at
1.577 V at the nominal corners and up to 1.585 V in the worst sample, so pg can stay high up to
10 mV above 1.575 V. A wake overshoot into that band with pg high would count in the en_restart
row, which runs without mismatch. None did at the five nominal corners.

Cancellation lost after a load release
--------------------------------------
The release_burst bench runs 20 mVpp at 1 MHz on vin through a 20 to 10 mA release, once with a
1 us edge and once as a 100 us ramp, each from an operating point at 20 mA, and reads the
rejection 3 to 8 us and 50 to 55 us after the load reaches 10 mA. On commit ab2a5db it read
19.4 dB in both windows after the edge at ss_hot, and 19.4 dB in the first window after the ramp
(drawn core extracted). The gate window's up pull raises gf within the edge, so the sense current
halves, while f still holds the dc sink at its 20 mA current. The sink then takes the whole sense
current, sn falls, the follower pulls z down onto sn, and Md and Mi stay off until f has
discharged through 20 Mohm. The coupling window only acts when z rises above f.

f is now joined down to z (M71) while up is high and for about 1 us after, timed by a 0.4 pF node
(hold) refilled by one unit of pd. By then gf is within the gate window of g, so the sense current
is set, and f leaves the join where Md carries its share. During the join the coupling filter is
bypassed and the cancellation is off, so the join must end well before the first window.

=========  ============================  ============================
corner     edge, early and late (dB)     ramp, early and late (dB)
=========  ============================  ============================
tt         34.9, 34.9 / 35.4, 37.7       36.3, 35.3 / 34.6, 35.3
ss_cold    30.8, 38.4 / 33.2, 34.3       32.7, 34.0 / 32.7, 34.6
ss_hot     19.4, 19.4 / 37.8, 39.8       19.4, 35.5 / 29.6, 32.1
ff_cold    38.7, 36.1 / 36.3, 35.9       38.7, 35.8 / 35.0, 36.0
ff_hot     32.8, 32.8 / 37.0, 37.6       32.8, 37.5 / 35.0, 39.5
=========  ============================  ============================

Each cell gives commit ab2a5db, then commit f27e368, which holds the changes of this note and the
next (release_burst bench, drawn core extracted).

Running the sense sinks as a diode (z on sn, see the next note) during every join was tried and
not kept. It let the overdriven sense device drive vout through the injector on the 20 to 0.1 mA
edge, and the load_step bench at ss_hot read 194.5 mV of overshoot with ringing, against 108.0 mV
with the join alone.

The bench takes 216 us of transient at a 20 ns maximum step. At 2 ns the step_burst bench at tt
read 39.14 dB, and 39.38 dB at 20 ns, in a quarter of the time. A release_burst run took 1 min
19 s at ss_hot on a lightly loaded machine (commit 5d6796a) and up to about 4 min with the machine fully loaded.

Burst rejection after wake-up
-----------------------------
The burst bench read 29.1 dB at tt, 27.7 at ss_cold, 15.3 at ss_hot, 29.1 at ff_cold and 38.8 at
ff_hot (commit ab2a5db, drawn core extracted). A scratch copy of the bench with the inner nodes
probed (5 ns step, tt and ss_hot) showed the cause. trk ends about 1.1 us after en, when vb is at
0.46 V (tt) and vbc, behind R5, at 0.27 V, so the sense sinks are still off and sn sits at vin.
z then rises on the follower's 3 uA, and the coupling window joins f to it, so f rises with z to
0.80 V at tt and 0.90 V at ss_hot, against 0.54 V at the dc point. When vbc comes up, 5 to 7 us
after en, the dc sink on that f takes more than the whole sense current, and z collapses onto sn
while f decays through 20 Mohm. Before the windows f stayed where the bypass had left it, so the
coupling window turned a slow start into a lost one (design review, finding 15).

Four changes in ffrc were made to bring the cancellation up within the wake state and keep it up.
The first three are kept. The fourth was removed again (see 'Keeper and the dropout edge' below):

1. While trk is high, vb is fed by 16 more units like M12 and held by 16 more units like M13, so
   it reaches its final value (0.87 V at ss_hot) within the wake state, and R5 is bypassed.
   Single wide devices in place of the units left vb at 0.76 V, because the narrow M12 and M13
   do not scale with width.
2. While trk is high and about 1 us after, z is joined to sn. Md and the dc sink then form one
   cascoded diode, so z follows the sense current in both directions instead of rising on 3 uA
   into 33 pF, and f follows z through the join of the previous note, which trk now also starts.
3. The gate filter bypass is held for the same 1 us past trk (M85, M86), while the amplifier
   leaves its boost and Vout settles.
4. An Md keeper, a third output of the coupling window's pair set at about 50 mV with z below f,
   sinks 0.5 uA from f while it trips, so each deep trough of z lowers f by a few millivolts.

Md carries 1/33 of the sense current, so 1 mV on f, 3 % of the dc sink in weak inversion, takes
all of its bias. Without the keeper the joins left f at 0.5397 V at ss_hot against 0.5387 V at
the dc point, and the 1 MHz ripple then cut Md off in every falling half period. The follower
pulls z down hard and raises it on 3 uA only, so z was pumped down onto sn and stayed there. With
the keeper, z is back within a few periods.

Steps of the fix that were run on the way (scratch copy of the burst bench, rejection 3 to 8 us
after en):

==================================================  ==========  ==========
design                                              tt (dB)     ss_hot (dB)
==================================================  ==========  ==========
ab2a5db                                             29.1        15.3
precharge of vb and z, single wide devices          35.0        19.5
precharge of vb from units                                      19.6
join and diode held 1 us past trk                               22.4
gate filter bypass held 1 us past trk (3806bad)     37.6        21.8
keeper, diode only through wake-up (8dec101)        37.6        61.7
==================================================  ==========  ==========

The last row is the burst bench itself. The 3 to 8 us window at ss_hot holds a step of Mi's dc
current when the keeper acts, whose own 1 MHz part happens to oppose the ripple, since the
rejection over single periods reads 43.7, 30.2, 43.5, 43.0 and 43.1 dB from 3.2 us on. Burst
rejection on commit f27e368 (burst bench, drawn core extracted) is 37.6 dB at tt, 40.0 at
ss_cold, 43.5 at ss_hot, 36.7 at ff_cold and 39.0 at ff_hot.

Everything added that acts while trk is high leaves the operating point where it is, because the
precharge scales with the bias it speeds up and the diode carries the same current as the
follower. In a scratch copy of the macro with trk and trk_b forced to 0, 25, 50, 75 and 100 % of
vin, the operating point put Vout between 1.4998 and 1.5093 V at tt, ss_hot and ff_cold, at 0.1
and 10 mA (commit f27e368). Of the benches run on commit f27e368 (burst and release_burst at
every corner, load_step at ss_hot and ff_hot, iq, wake and step_burst at tt or ss_hot) only
release_burst at ff_cold fell back to a transient operating point, as it did on commit ab2a5db.
On commit 8dec101 the load_step, step_burst, psrr and filter_leakage benches fell back at
ff_cold, as the psrr bench did there on ab2a5db, and release_burst once at ss_cold.

Other rows after the change (drawn core extracted, commit 8dec101 unless named):

===========================  ======  =======  ======  =======  ======
figure                       tt      ss_cold  ss_hot  ff_cold  ff_hot
===========================  ======  =======  ======  =======  ======
psrr_1mhz_db, ab2a5db        37.07   38.14    43.60   36.47    37.82
psrr_1mhz_db                 37.08   38.16    43.97   36.47    37.88
psrr_10khz_db, ab2a5db       70.41   63.38    63.03   70.51    70.25
psrr_10khz_db                70.40   63.38    63.05   70.51    70.27
step_burst_psrr_db           39.5    44.2     32.2    37.7     40.1
overshoot_mv (load_step)     75.9    68.0     108.0   57.2     108.0
undershoot_mv (load_step)    86.1    70.2     141.9   58.2     137.8
t_wake_us                    0.98    1.08     1.23    0.78     0.92
===========================  ======  =======  ======  =======  ======

On commit f27e368 the load_step bench reads 108.0 and 108.4 mV of overshoot and 142.0 and
137.8 mV of undershoot at ss_hot and ff_hot, step_burst 32.1 dB at ss_hot, and wake 0.98 and
1.23 us at tt and ss_hot. pg did not fall on either load-step edge at any corner. The 10 kHz
figures at tt and ff_cold are 0.002 and 0.003 dB under those of ab2a5db, within the solver's
tolerance. The iq bench reads 119.7 uA at tt (f27e368) against 108.3 uA on ab2a5db. In a scratch
copy of the iq bench with probes, the keeper acts once near the end of wake-up at no load and
leaves f about 4 mV low, and z still sits 55 to 67 mV above f from 4 to 30 us, so Md and Mi carry
several times their share while f recovers through 20 Mohm. That is the likely cause of the
rise, though Mi's current was not probed. A keeper of about 0.27 uA (L 15 um) read 115.6 uA, with 35.3 dB
of burst rejection at ss_hot, and was not kept. The lowest rejection from 100 Hz to 100 MHz at
10 mA (psrr bench) is 0.1 dB lower at every corner (-2.17 against -2.03 dB at tt). The
filter_leakage bench puts f 0.24 to 0.44 mV under z at ss_hot and ff_hot, against at most
0.05 mV on ab2a5db, which raises Md's bias by about 1 % of the sense current. Removing M71 or M92
alone from a scratch netlist halved it, and holding M92's source on z while the keeper rests
(commit f27e368) took it from 0.41 to 0.29 mV at ff_hot. gf stays within 0.18 mV of g.

Keeper and the dropout edge
---------------------------
With the three branches of this work merged, the dropout bench at ss_hot did not finish in
30 minutes (``signoff run`` of commit 113e37a). Its ninth operating point, near 1.666 V, fell back
to the pseudo-transient and never ended. A scratch transient at ss_hot, 20 mA, with vin stepped
from 1.95 V to 1.665 V and held there for 45 us showed why: the macro sat in a limit cycle, with z
swinging by 235 mV and vout by 8.6 mV about their means. The same deck without the Md keeper
(M92 on vss in a scratch netlist) settled with z within 2.3 mV and vout within 0.1 mV, and so did
the ffrc of commit ab2a5db. Removing the join of f down to z (M71) did not stop it. Near dropout
the gain from f to z is high, so the keeper's pull on f throws z past the coupling window, whose
join pulls f back up, and the two detectors take turns.

The keeper (M87 to M95) was removed. Without it (commit ec44e97, drawn core extracted, ``signoff
sim`` at the corners named) the dropout bench reads 175.2 mV at ss_hot in about a minute, the
transient at 1.665 V settles, the coupling_window_margin row reads 20.5 mV at ss_hot, and the iq
bench 109.9 uA at tt. The release rows hold without it: the release_burst bench reads 32.6 to 36.7
dB after the 1 us edge and 34.0 to 35.1 dB after the 100 us ramp over the five corners, worst at
ss_cold and tt. The burst bench reads 37.6, 39.9, 21.7, 36.7 and 35.3 dB (tt, ss_cold, ss_hot,
ff_cold, ff_hot), so the burst row is missed at ss_hot again, by 2.3 dB, with the three changes
kept. A keeper that acts only for a bounded time after the wake state, and not in regulation, was
not tried.

Injector gain, second and third attempts
----------------------------------------
The first attempt (half the width of the coupling window's input device) is described under
'Injector gain and the coupling window'. Every injector figure below is from the injector bench
at ff_hot with the drawn core extracted, and every window figure from the tracking_window bench
(schematic, z and f at 0.45 V).

The second attempt left the input device at W 8 um, L 1 um and fed its gate from z through a
res_high_po resistor with its body on vss (scratch edits of ffrc on commit ab2a5db). The kit's model puts half of the resistor's substrate
capacitance at each end, so the resistor loads z with capacitance of its own while it hides the
gate at 1 MHz:

==============================  ================
series resistor                 injector gain
==============================  ================
none                            3.25 %
400 um (about 0.45 Mohm)        3.25 %
1800 um (about 2 Mohm)          3.15 %
6000 um (about 6.7 Mohm)        2.62 %
==============================  ================

Only the 6000 um resistor meets the row, at about a quarter of the coupling filter's own
resistor length, and it would slow the window's answer to a load step by a few microseconds.
It was not kept. With the smaller pair below, an 1800 um resistor gave 2.71 % and lowered the
ripple peak that the window's gate sees at ss_hot and 20 mA only from 82 to 72 mV above f
(window_margin bench, first form, which read the peak above f from the operating point).

The third attempt, kept, cuts both halves of the pair to a quarter of their gate area. W 2 um,
L 1 um (a scratch edit on commit ab2a5db) gave 2.76 % but widened the window to 124 mV at tt and spread it over 99 to 172 mV in 20
mismatch samples at ss_hot (sigma 17.7 mV). W 4 um, L 0.5 um keeps the old W/L, so the pair's
weak-inversion slope and the window hardly move. Results at commit 0d7ac9a:

========================================  ========  ========  ========  ========  ========
figure                                    tt        ss_cold   ss_hot    ff_cold   ff_hot
========================================  ========  ========  ========  ========  ========
injector gain error (%), extracted        0.87      0.62      0.61      1.22      2.67
coupling window (mV), schematic           106.7     96.4      116.9     98.8      130.1
========================================  ========  ========  ========  ========  ========

Over 10 mismatch samples at tt the injector gain error is 0.23 to 2.68 %, against 3.18 % at
worst before. Over 20 mismatch samples at ss_hot the coupling window spreads from 84.4 to
151.5 mV (sigma 16.6 mV), against 85 to 139 mV with the old pair, so its lowest sample is
unchanged and the row's 70 mV holds. At tt, and 10 mA unless a load is given, the psrr bench
reads 36.98 dB at 1 MHz against 37.07 dB with the old pair (37.45 against 37.61 dB at 20 mA, and
36.54 to 37.72 dB over 20 mismatch samples against 36.63 to 37.82 dB), and the step_burst bench
reads 39.39 dB against 39.14 dB (schematic with the drawn core extracted, commit 0d7ac9a against
ab2a5db).

Coupling window against the ripple of z at 20 mA
------------------------------------------------
At 20 mA the pass array runs deeper in triode, so a 20 mVpp supply ripple puts a larger ripple
current through the sense device and onto the injector gate z, while f holds the mean of z. The
window_margin bench (ffrc, injector and sense slice as in the sense_drain bench, 15 pass slices,
vout held at 1.5 V, 20 mA) reads both figures in one deck, so that they come from the same
mismatch sample. A 9 us transient with 20 mVpp at 1 MHz on vin gives the peak of z above its own
mean over the last five periods (``ripple_peak_mv``), since f settles to that mean over the
coupling filter's 660 us. Eight operating points then bisect a test current that draws f below
z, and the bench reads z minus f where the window's output inverters cross (``window_trip_mv``).
The margin is the trip less the peak.

The runs were ``signoff sim signoff/moire_rail.toml window_margin --corner CORNER --samples 20``
at commit d36d668 (schematic ffrc, sense slice and injector extracted).

==========================  ==================  ==================  ====================
corner, 20 samples          ripple peak (mV)    trip (mV)           margin (mV)
==========================  ==================  ==================  ====================
tt                          30.0 to 32.3        69.1 to 134.2       38.1 to 102.7
ss_hot                      92.6 to 100.2       79.3 to 142.4       -17.2 to 45.3
==========================  ==================  ==================  ====================

At ss_hot three of the 20 samples have a trip under the ripple peak (samples 8, 19 and 1, at
-17.2, -1.5 and -0.2 mV) and one more is within 1 mV. The peak itself barely moves with mismatch
(sigma 2.0 mV), and the spread of the trip (sigma 17.2 mV) is that of the window. The same 20
samples with the old input pair (W 8 um, L 1 um, the ffrc of commit ab2a5db in the same bench) read a trip of 82.4 to 130.8 mV
(sigma 13.5 mV) and a margin of -13.3 to 34.6 mV, with four samples under 0. The smaller pair
raises the mean margin from 13.2 to 17.8 mV and lowers the worst sample by 3.9 mV.

Without mismatch the margin is 76.2 mV at tt, 45.1 mV at ss_cold, 20.4 mV at ss_hot, 77.5 mV at
ff_cold and 94.7 mV at ff_hot (ripple peaks 30.9, 52.5, 96.1, 22.2 and 28.6 mV), and the
coupling_window_margin row holds it above 0 at every corner.

The trip is a dc figure, and a window that is slow against 1 MHz could have ridden over a peak
that passes it for a fraction of each period. It does not. Scratch copies of the sample decks
(commit d36d668) were run for 20 us with a test current of 0.7 nA, which stands in for a settled
f. Over the last 5 us the mean of z sat 12 to 13 mV above f without mismatch and in sample 1,
and 13 mV below it in sample 8. Without mismatch (peak 100.5 mV above f, trip 116.5 mV) join,
the gate of the n side of the switch from f to z, stays under 2 mV. In sample 1 (peak 104.5 mV,
trip 98.7 mV) and sample 8 (peak 84.9 mV, trip 79.3 mV) it reaches 1.12 V and 1.11 V at each
ripple peak, so the switch that joins f to z closes briefly once a period. f moved by under
1.5 mV in the run, and how far f and the injector's bias walk over the coupling filter's 660 us
was not run. The concern of Design review, finding 14, therefore stands for part of the mismatch
spread at ss_hot and 20 mA. A mean trip near 150 mV at ss_hot would clear three sigma of the
present spread, as would a smaller spread of the window's tail and reference units. Neither was
tried.

Stacked vias on the replica drains
----------------------------------
The replica's drains in the sense slice rise through a via1 and a via2 at one point to the metal3
rail of rx, which runs between the vout and vin rails. The first draw gave each stack only the
metal2 of its two vias, and the cell failed both decks at each of the three replica pairs (3 of
m2.5 and 3 of via2.5 in KLayout, 24 each of met2.5 and via2.4a in Magic). That draw was not
committed. A metal2 pad of 0.4 by 0.32 um around each stack leaves 0.165 um to the rails on
either side, and the cell of commit a395a7e passes both decks and matches its schematic.

Injector gain with the replica mirror
-------------------------------------
With the dc sink on the replica mirror (18 Mr units) and vb at the macro's values of commit
0a3f84f, the injector row reads 3.84 % at tt, 2.66 % at ss_cold, 6.03 % at ss_hot, 1.94 % at
ff_cold and 5.16 % at ff_hot against 3 % (``signoff run signoff/moire_rail_core.toml`` of commit
e238e75, extracted). The schematic reads 3.93 % at tt, so the drawing is not the cause. Before
the replica the row read 0.88 % at tt and 2.84 % at worst (run of commit 8334297, extracted).

Md carries more than its share. The Mdc units run with their drains at xc, 0.24 V at tt, while
the Mr diodes sit at 0.55 V, so the sink takes 83 % of the sense current instead of 32/36 of it,
and Md carries 106 uA where 69 uA was meant. Through its one-unit cascode on vb (0.867 V at tt)
that current leaves xd at 0.17 V, where Md and Mi run in triode and their ratio at 1 MHz follows
drain voltages that the two cascodes do not hold equal. With vb raised to 0.95 V in a scratch
copy of the bench the schematic reads 0.72 % at tt, and 0.06 % at 1.05 V.

Scratch copies of commit e238e75 with the count of Mr units changed in the schematic and the
script (extracted, injector bench) give Md's dc current and the row's figure at each corner:

========================  ========  ========  ========  ========  ========
Mr units                  tt        ss_cold   ss_hot    ff_cold   ff_hot
========================  ========  ========  ========  ========  ========
18, Md current (uA)       105.7     119.7     95.5      116.3     92.9
18, gain error (%)        3.84      2.66      6.03      1.94      5.16
17, Md current (uA)       76.1      90.4      66.2      86.6      63.2
17, gain error (%)        1.09      0.67      1.89      0.66      1.59
16, Md current (uA)       42.2      57.0      32.2      53.0      28.9
16, gain error (%)        0.45      0.39      0.95      0.44      0.53
========================  ========  ========  ========  ========  ========

With 17 units the 10 mismatch samples at tt read 0.69 to 2.44 %. Every count from 16 to 20 passes
both DRC decks and LVS against a schematic with the same count. The count and vb belong to the
injector and ffrc schematics, which this change leaves as they are, so the row stays missed at
tt, ss_hot and ff_hot and is listed in ``signoff/pending``. 17 units put Md near its intended
share and meet the row at every corner. A higher vb was run only at tt.

The mirror was then cascoded like the dc sink (commit following 32f7421): the Mr units' drains
sit on rc, under 17 cascode units like the Mdc cascodes in the cascode bias cell, and the units'
gates on ro, the top of those cascodes. rc then sits on xc, so the ratio is 32/34 whatever the
current. The injector bench reads 0.46 % at tt and 0.53 % at ss_hot, and 0.16 to 2.26 % over the
10 samples at tt (``signoff sim signoff/moire_rail_core.toml injector``, extracted).

Cancellation with a replica DC removal
--------------------------------------
The coupling filter removed the sense current's dc through a sink on f (20 Mohm, 33 pF), while
Md kept 1/33 of the sense current. Any event that lowered the sense current faster than f could
follow cut Md off until f decayed (Design review, findings 33 and 37 of the project's table). A
line step down, a load step inside the wake state and the burst after en then read, on commit
0a3f84f with the drawn core extracted (``signoff sim`` of the new benches run in a scratch tree of
that commit):

===================================  ===========  ===========  ===========  ===========
figure (dB)                          tt, before   tt, after    ss_hot,      ss_hot,
                                                               before       after
===================================  ===========  ===========  ===========  ===========
line step down, worst window         37.6         37.0         19.5         39.1
line step up, worst window           36.5         36.7         40.4         41.1
wake step, 3 to 8 us after en        40.3         38.7         18.7         18.0
burst, worst of four phases          37.5         37.2         21.7         40.8
===================================  ===========  ===========  ===========  ===========

The after columns are the ``.ci/run`` of commit 78462bd (extracted), which also holds the qualified
pg. The wake step at ss_hot is not an event figure: it is set by the injector's headroom at 20 mA
(see 'Wake step at ss_hot' below).

The dc is now removed by a replica of the sense device, half its width and interdigitated with it
in the sense slice, on gf and vin. A copy of the sense drain servo holds the replica's drain on r,
a node that follows Vout through 5 Mohm below about 5 kHz and vin through 6.25 pF above it, so the
replica carries the sense current's dc at every load, line and temperature and almost none of its
1 MHz ripple. Its current goes into 17 units like Md, cascoded like the dc sink, whose gate drives
the 32 dc sink units. The sink then takes 32/34 of the sense current, and Md keeps the rest plus
the follower's 3 uA. r's resistor is bypassed while the wake state and its 1 us hold are set, and
whenever a quarter-size copy of Md shows it under about 2 uA, which re-seats r on Vout within the
event. The coupling filter, its window, the release join, the z-to-sn join and the holds of the
joins were removed, and the cancellation is now seven hand-edited leaves of 9 to 32 devices
(gate_filter, wake_hold, gate_window, sense_servo twice, cascode_bias, vb_precharge and dc_removal)
under the SPICE cell ffrc.

Three sizing steps were needed on the way, each run at the corners named (``signoff sim``):

1. The first cut had 18 diode units, not cascoded, for Md at 1/9 of the sense current. At 20 mA
   and ss_hot the operating point put Md at 164 uA, with z at 0.94 V against vb at 0.877 V, so Md
   and Mi ran in triode and the psrr bench read 17.1 dB at 1 MHz (schematic). The diode units
   also sat 0.3 V above the dc sink units' drains, which shifted the ratio by 6 %. Cascoding the
   units like the sink took the ratio error away, and 17 units (Md at 1/17) read 25.8 dB there.
   Over 20 mismatch samples at ss_hot and 20 mA the share of the sense current left to Md spread
   by about 1 % (sigma) around its mean (18-unit run), against a ripple peak of about 3 % at 20 mVpp.
2. The second servo loaded pbias, and the sense drain ripple at ss_hot read 1.01 % against 1 %
   (0.98 % on commit 0a3f84f). The servo capacitor went from 7 to 6 um square (0.91 %). That left
   the replica's servo at 50.5 degrees at 0.1 mA and ss_cold, so its cascode gate got a second
   capacitor of 6 um square to vin, for 57.3 degrees. The crossings run then read 47.7 degrees
   at ss_hot_lowrc and 0.1 mA, and the capacitor went to 9 um square: 57.7 degrees there, with
   the replica's Vsd ripple at ss_hot at 0.56 % of vin (``signoff sim`` of the crossings and the
   macro configurations, extracted). The sense servo reads 46.2 degrees at
   0.1 mA and ss_cold, where no row judges it, and 67.6 degrees or more at 10 mA.
3. A release of the bypass at a random phase of the ripple freezes r up to the ripple's amplitude
   off Vout, since r follows vin through its capacitor. The burst bench reads r 5.7 to 6.4 mV
   above Vout at ff_hot 3 to 8 us after en, decaying with the filter's 32 us. A current-starved
   pull-up with 2 pF on the switch gate, releasing r over about a microsecond, took that to under
   0.6 mV, but the switch was then still partly on in the window at ss_hot, where the burst read
   22.2 dB against 42.5 dB. It was not kept, and the burst rows, read at four phases, judge the
   fast release.

The cost of the change, against commit 0a3f84f (extracted, ``signoff sim``): dropout at ss_hot
181.5 mV against 175 mV, since Mi's standing current is sixteen times Md's larger share; the
quiescent current 178 uA against 110 uA at tt, mostly the follower's 3 uA mirrored sixteen times
into Mi at no load, and 12 uA for the second servo. The undershoot at ss_hot fell from 142 to
110 mV.

The servo bench's operating point had fallen back to the pseudo-transient with vsg on its clamp
and 38 mA in the slices, so its figures did not depend on the load. Its integrator now has
1 Mohm to ground, as the sense drain bench's has.

Md carries the follower's bias as well as its share, and Mi sixteen times both into vout, so the
follower's 3.3 uA put about 53 uA on the pass array at no load and the quiescent current at
178 uA at tt. The follower's source went from L 2 to L 6 (about 1.1 uA), and the cut-off detector
from a quarter of Md to a full copy, so that it still trips only once Md carries under about
0.5 uA. The quiescent current then read 156 uA at tt (with the power-good change below merged).
The loop's phase margin at 0.1 mA and ff_cold moved with it (stability bench, extracted, before
the power-good change): 49.8 degrees with the 3.3 uA follower, 46.0 degrees with 1.1 uA, and 52.2
degrees once the power-good change's 25 kohm from vin to g was merged. The same deck with every
cell from its schematic read 52.8 degrees with 1.1 uA, so the drawn sense slice and injector
cost about 7 degrees there; which of their parasitics does it was not found.

Wake step at ss_hot
-------------------
The wake_step row (0.1 to 20 mA, 0.8 us after en) read 27.9 dB at ss_hot on the first cut of the
replica (schematic), 15.2 dB once the power-good change was merged (extracted), and 18.2 dB with
the soft release of r below (extracted, ``signoff sim`` at ss_hot each time), against 24 dB. It is
met at the other corners (36.5 to 43.3 dB). A probe of the last run shows the cause: at 20 mA and
ss_hot z swings from 0.61 to 0.86 V with the 20 mVpp ripple, while xd sits near 0.3 V under vb at
0.877 V, so Md and Mi run in triode at the ripple peaks and the injector clips. The steady 1 MHz
rejection at 20 mA and ss_hot is 25.8 dB in the psrr bench, whose small signal does not clip.
Md needs its 1/17 share for the ripple peak and the replica's mismatch (about 3 % each at 20 mA),
so the headroom must come from the injector's cascode bias.

vb is now one gate-source voltage of M13 above vbs, the top of a 30 um res_high_po (R6) that
carries M13's current, and the second sense cascode M16 has its gate on vbs instead of vss, so
that sn keeps its headroom under the raised vb. The sixteen precharge diodes have sixteen such
resistors in parallel under them, so vb still settles within the wake state where it stays
after. The two nfet switches that join vb to vbd and vbc while trk is high have pfets beside
them, because with their gates on vin they conduct little once vb nears 1 V at the slow corners.
In the wake step at 20 mA and ss_hot, vb rises from 0.880 to 0.943 V (52 mV on R6, the rest from
M13's body effect) and xd from 0.21 to 0.27 V on average. z then swings from 0.60 to 0.76 V.

The figures below are from commit 938568b (before) and commit 6ba58d7 (after), each from
``signoff sim signoff/moire_rail.toml BENCH --corner CORNER`` with the schematic and the drawn
core extracted. The sense drain ripple at ss_cold before is from a scratch copy of the after run
with the cells of commit 938568b.

================================================  ==========  ==========
figure                                            before      after
================================================  ==========  ==========
wake step rejection, tt (dB)                      38.73       38.74
wake step rejection, ss_cold (dB)                 35.55       37.01
wake step rejection, ss_hot (dB)                  18.02       27.36
wake step rejection, ff_cold (dB)                 38.75       38.78
wake step rejection, ff_hot (dB)                  38.23       38.39
psrr_1mhz at 10 mA, ss_hot (dB)                   41.68       41.99
psrr_1mhz at 10 mA, ss_cold (dB)                  38.17       38.21
psrr_1mhz_mismatch, worst of 20, ss_hot (dB)      37.59       37.20
psrr_1mhz_mismatch, worst of 20, ss_cold (dB)     36.21       36.31
1 MHz rejection at 20 mA, ss_hot (dB)             24.08       29.16
1 MHz rejection at 20 mA, ss_cold (dB)            36.53       38.18
sense drain ripple, ff_hot (%)                    0.468       0.543
sense drain ripple, ss_cold (%)                   0.349       0.347
sense servo margin, ff_hot, 0.1 mA (deg)          51.6        51.6
sense servo margin, ff_hot, 10 mA (deg)           93.6        67.5
replica servo margin, ff_hot, worst (deg)         65.4        65.4
dropout, ss_hot (mV)                              181.5       181.5
undershoot, ss_hot (mV)                           73.5        73.4
overshoot, ss_hot (mV)                            81.0        81.0
wake-up, ss_cold (us)                             1.588       1.589
burst rejection, ss_hot, worst of four (dB)       41.60       42.46
================================================  ==========  ==========

Every row above is still met, and the wake_step row is met at all five corners. Some figures are
weaker, though. Besides the mismatch worst at ss_hot and the sense servo at 10 mA in the table, two
misses of the crossing ff_hot_lowvin grow. Its sense drain ripple goes from 1.06 to 1.23 %, and the
sense servo's margin at 10 mA from 49.4 to 47.3 degrees (``signoff sim
crossings/moire_rail_crossings.toml sense_drain --corner ff_hot_lowvin``, and the same for servo,
the before figures from scratch copies with the cells of commit 938568b). Once M16 leaves triode at
the fast hot corners, sn swings about twice as far at 1 MHz (69 against 145 % of vin at 10 mA and
ff_hot with a 0.17 V lift), and the short cascode passes more of that to so. The rejection at 20 mA
and ss_hot now has its minimum of -1.72 dB at 7.9 MHz, against -0.66 dB at 45 MHz before, since the
injector's larger gain over-cancels between 5 and 10 MHz, and at 20 mA and ss_cold the minimum goes
from -1.83 to -2.49 dB. The worst psrr_floor figure, at ff_cold and 20 mA, moves from -4.83 to -4.85
dB (the after figure from ``signoff sim ... psrr --corner ff_cold --at iload=0.02``, the before
figure from a scratch copy of it). The core injector bench then held vb at the macro's values of
commit 0a3f84f, 50 to 70 mV under the new vb, and the core sense bench held so at 0.8 V against
0.67 to 1.08 V in the macro. Both now take vb, so and ro from the macro's operating point at 10 mA
at each corner (filter_leakage bench, commit cd24743), and read 0.60 % injector gain error and
0.045 % sense ratio error at tt (``signoff sim signoff/moire_rail_core.toml`` of each bench).

Other settings were run with ``signoff sim`` or in scratch copies of the same decks, with ngspice
started as signoff starts it. Each scratch setting also had a 1.8 pF MIM capacitor from vbs to vss,
which moved no figure by more than 0.05 dB or 0.01 % and was left out of the commit.

==========================================  ============  ==================  ================
setting                                     wake step,    sense drain,        sense drain,
                                            ss_hot (dB)   ss_cold (%)         ff_hot_lowvin (%)
==========================================  ============  ==================  ================
0.15 V source in place of R6 and R7         30.6
R6 100 um (0.17 V)                          30.5          17.2 (false point)  1.31
R6 100 um, M16's gate on vss                              4.49 (false point)  1.81
R6 100 um, M16 0.3 um by 576 um             30.6                              1.02
R6 50 um                                                  6.78 (false point)  1.32
R6 30 um, commit 6ba58d7                    27.4          0.35                1.23
R6 20 um                                                  0.35                1.17
==========================================  ============  ==================  ================

With R6 at 50 um or more the sense_drain bench at ss_cold lands on the false operating point
described in the crossings document. Its integrator sits past the clamp, vload carries 39 mA instead
of 10 mA and both servos' cascode gates sit at the bottom of their range, so the row would miss
there. The 100 um run of the row itself read 30.5 dB with ``signoff sim`` and met the wake step row
at the other four corners. A longer M16 brought ff_hot_lowvin under its old figure, but it raised so
by about 0.1 V, and in the wake step at ss_cold that put the sense cascode M3 in triode with so at
1.35 V. 30 um keeps 3.4 dB over the row at ss_hot and stays clear of the false point.

The ``.ci/run`` of commit 105e9f4 read the open phase_margin_inner row at 20 mA at 40.0 degrees
(ss_cold) and 49.3 degrees (ss_hot), against 55.8 and 74.1 degrees in that of commit 78462bd, so
every point of that row is now under 50 degrees. The same run also started the macro benches'
operating points from a nodeset, and the two changes were not run apart.

Soft release of the replica reference
-------------------------------------
A hard release of r at the end of the hold leaves r wherever the ripple had it, since the switch
held r on vout while its capacitor's other plate moved with vin. In the wake_step bench at ss_hot
r then sat about 8 mV above vout from 3 us on (extracted, after the power-good change). The hard
switch now acts only while trk is high or Md is cut off, and through the rest of the hold r is
held through 100 kohm, about 0.6 us with its capacitor, so that it follows most of the ripple
when the hold ends. The same bench then read r 1.5 to 1.8 mV above vout from 3 to 8 us. In the
burst bench at ss_hot the mean offset over the window read 0.8 to 5.0 mV over the four phases,
against 3.6 to 8.2 mV with the hard release, and the rejection 41.8 to 42.3 dB against 40.8 to
42.6 dB. The commit that cut
the follower's bias names 52.8 degrees, a figure of a scratch run whose injector failed LVS and
was simulated from its schematic.

Power-good on a light-load wake-up
----------------------------------
On a wake-up into 15 kohm (0.1 mA) pg rose twice and was high while Vout was outside the window
(design review, finding 32). The wake_loads bench wakes the macro from en into 15 kohm, 150 ohm
and 75 ohm and reads the rising edges of pg after en, the time pg is high while Vout is outside
1.425 to 1.575 V, and the peak of Vout. On commit b7990e0, whose cells are those of commit
0a3f84f (``signoff sim signoff/moire_rail.toml wake_loads --corner CORNER --at
rload=15k,150,75``, schematic with the drawn core extracted):

=========  =============================  =============================  =============================
corner     15 kohm                        150 ohm                        75 ohm
=========  =============================  =============================  =============================
tt         1 edge, 37.6 ns, 1.609 V       1 edge, 0 ns, 1.563 V          1 edge, 0 ns, 1.553 V
ff_cold    1 edge, 19.3 ns, 1.618 V       1 edge, 0 ns, 1.584 V          1 edge, 0 ns, 1.580 V
ff_hot     2 edges, 351.8 ns, 1.671 V     1 edge, 0 ns, 1.559 V          1 edge, 0 ns, 1.554 V
=========  =============================  =============================  =============================

At ff_hot Vout rose from 0.53 to 1.55 V in 80 ns, peaked at 1.671 V and then rang about 1.5 V
with a period near 0.6 us, down to 1.422 V and up to 1.604 V. After each overshoot the driver
turns off, and the pass gate returns towards vin only through the diode of the pass mirror,
which at 0.1 mA runs in weak inversion, so g took about 0.4 us to rise by 0.1 V while the pass
array kept sourcing. The comparators need 140 to 240 ns to follow an edge, so they followed the
first overshoot only. pg, which followed them at once, rose at 0.52 us with Vout already above
the window, fell at 0.66 us, rose again at 1.00 us and stayed high through the dip and the second
peak, which neither comparator saw.

Two changes in the enable cell fix it. pg is now the NOR of the comparators' window (win_b) and
ready_b. ready rises once a 0.3 uA copy from pbias has charged 0.3 pF (qual) past an inverter
threshold, and win_b clears qual at once whenever either comparator leaves the window or en is
low, so pg rises only after both comparators have read the window for a while (0.34 to 0.67 us
over the corners at 150 ohm, read in scratch copies of the wake_loads decks of commit 6919d2f
with the comparator outputs saved), and still falls through one gate from the
comparators. A 25 kohm res_high_po from vin to g, beside
the diode, gives the pass gate a conductance that does not vanish at light load, and the ring
after the first overshoot now dies within about one period.

The qualifier alone, with 0.2 pF (commit e072271), read one edge but 138 ns outside at ff_hot and
15 kohm. pg rose at 1.33 us, and the end of the wake state 0.3 us later, where the amplifier's
boost is removed, kicked the still-ringing Vout to 1.584 V. With the resistor added (commit
54ef927) both rows were met at every corner, but at ff_hot and 15 kohm ready rose only 53 ns
after Vout was last outside the window, at a dip to 1.411 V that the comparators did not see.
The capacitor was raised to 12 x 12 um (commit 33ebea0). On commit 6919d2f, with the same cells
as commit c30d73e (same command, all five corners), every case reads one edge and 0 ns:

=========  ==================  ==================  ==================  ======================
corner     peak, 15 kohm       peak, 150 ohm       peak, 75 ohm        pg margin, 15 kohm
=========  ==================  ==================  ==================  ======================
tt         1.600 V             1.563 V             1.553 V             491 ns
ss_cold    1.593 V             1.573 V             1.548 V             517 ns
ss_hot     1.585 V             1.538 V             1.529 V             719 ns
ff_cold    1.616 V             1.585 V             1.579 V             354 ns
ff_hot     1.666 V             1.560 V             1.554 V             194 ns
=========  ==================  ==================  ==================  ======================

The margin (``pg_margin_ns``) is the time from the last sample of Vout outside the window to the
rise of pg. It is smallest at 15 kohm at every corner, and at 150 and 75 ohm it is 388 to 908 ns.
After pg rises, Vout stays within 1.450 to 1.547 V in every case (read from the same runs' tables).

The first peak is not bounded by these changes (1.666 V at ff_hot, 15 kohm). It is set at en,
where the saturated amplifier raises node a to 0.7 V within 40 ns, before the path through Cc
takes hold, and the pass gate falls to 1.3 V. pg stays low through it. Bounding it, for example
by a soft start of the amplifier's reference, was not tried.

The wake state still ends on a pg that lasts 0.3 us, so it now ends later, and with it the step
of about 24 mV at 10 mA that the removal of the boost gives Vout (ss_hot). The resistor draws
(vin - g)/25 kohm through the driver. The other rows that these cells touch, before (commit
b7990e0) and after (commit c30d73e), ``signoff sim`` of each bench at the corners named:

==============================================  ======================  ======================
figure                                          before                  after
==============================================  ======================  ======================
wake-up at 10 mA, tt, ss_cold, ss_hot           0.99, 1.11, 1.24 us     1.46, 1.58, 1.92 us
wake-up at 10 mA, ff_cold, ff_hot               0.79, 0.92 us           1.14, 1.40 us
quiescent current, tt                           109.9 uA                142.6 uA
undershoot and overshoot, tt                    86.1, 76.0 mV           47.5, 55.1 mV
undershoot and overshoot, ss_hot                142.0, 107.8 mV         77.4, 81.0 mV
phase margin, tt, 0.1, 1 and 20 mA              55.6, 61.1, 63.5 deg    60.4, 61.7, 63.5 deg
phase margin, ff_cold, 0.1, 1 and 20 mA         51.6, 56.4, 60.2 deg    55.4, 57.1, 60.2 deg
driver-input margin, tt, 0.1, 1 and 20 mA       55.5, 37.7, 40.5 deg    35.3, 34.5, 40.8 deg
driver-input margin, ff_cold, 0.1, 1 and 20 mA  62.8, 42.6, 22.2 deg    46.7, 39.4, 22.3 deg
pg delay on a falling Vout, tt, ss_hot, ff_hot  127.2, 206.8, 155.3 ns  127.8, 206.4, 156.3 ns
==============================================  ======================  ======================

The driver-input margin (the open phase_margin_inner row) keeps its worst figure, but at 0.1 mA
it now misses 50 degrees at tt and ff_cold, where it met it before. After the change it is under
50 degrees in 13 of the 15 corner and load cases (stability bench, commit c30d73e). A 50 kohm
resistor (scratch copy of commit 6919d2f) read 40.2 degrees at tt and 0.1 mA, and let pg stay
high for 12.2 ns outside the window at ff_hot and 15 kohm, so 25 kohm was kept. The pg delay
moves by at most 1 ns at every corner (pg_fall bench at a 1 ns step), which is the earlier
crossing of 1.425 V that the slightly larger dropout gives, so pg falls as fast as before. The
rows pg_restart, rewake, pg_in_step, count and function hold at every corner (commit c30d73e),
and the pg_window rows were not run again, since their bench holds only the divider and the
comparators, which did not change.

Because pg now waits for the window to hold, it no longer shows the stale comparators of
'Power-good after en rises again'. With the reset's gate tied to vss (the planted fault), the
en_restart bench reads 0 ns of pg outside the window at every corner. The bench therefore also
reads the comparators' own outputs, as the time during which both read inside the window from
the second rise of en until Vout first reaches 1.425 V (``window_stale_ns``, the window_restart
row). On commit 07f2d60 (``signoff sim signoff/moire_rail.toml en_restart --corner CORNER --at
off=1u,20u``) it reads 0 ns in all ten cases, and 32.3 to 38.2 ns with the fault in nine of them.
At ff_hot after 20 us it reads 0 ns with the fault as well, because leakage has cleared the
comparators' state by then.

Integrator of the block benches after the lift of vb
-----------------------------------------------------
The ``.ci/run`` of commit f540042 read the sense drain ripple at 3.11 % and the replica's Vsd
ripple at 1.23 % at tt, with 4029 uA in the sense device against about 685 uA. With vb lifted,
the sense_drain bench's operating point failed in Newton, gmin and source stepping at tt and fell
to the pseudo-transient, which cannot move the 1 F capacitor of the bench's vsg integrator, and
left vsg at 909 V (on its clamp) with 55 mA in the load. The servo bench had the same false point
at tt and at ff_cold and 0.1 mA, which read as margins (73.7 and 78.8 degrees) and passed. A
nodeset of vsg at 1 V mended tt and broke ff_cold. Both benches now find the first operating
point with the integrator's capacitor at 1 pF, which the pseudo-transient can move, and then pin
vsg at that value for the operating point of every ac analysis. The sense drain ripple then reads
0.29 to 0.93 % and the servo margins 60.2 to 78.3 degrees over the five corners (``signoff sim``
of each bench at each corner, commit f540042 with the change), with 679 to 697 uA in the sense
device at every corner.

Model loop block at ss_cold
---------------------------
The ``.ci/run`` of commit 78462bd read the model 49.9 dB off the transistors at ss_cold, with
-11.7 dB of rejection at 1 MHz, while the other corners read 0.07 to 0.23 dB. The loop block's
operating point failed in Newton, gmin and source stepping there and fell back to the
pseudo-transient, which cannot move the 1 F capacitors that hold vout and the injector's output at
ac, so the block settled at vout 1.12 V with its loop open (loop gain -1.4 dB at 10 kHz). The 1 MH
inductor from the injector's output to vout holds its current in the pseudo-transient too, and
with the capacitors made small the injector's output still sat at 0.25 mV. Two scratch attempts
were run at ss_cold and not kept: the holds' sources set to 1.5 V at dc (loop gain 24.2 dB at
10 kHz), and the holds made small for the first operating point alone, which left each ac
analysis to fall back again.

The block now finds its operating point once, in its own deck, with both capacitors at 1 pF and
the inductor at 1 nH, and the model bench writes every node voltage of it as a nodeset for the
ac runs and the mismatch samples. Newton then converges beside it in each analysis (1.4 s against
22 s for one operating point), vout sits at 1.5005 V, and the model reads 38.4 dB against the
transistors' 38.2 dB at ss_cold (``signoff sim`` of the model bench on commit 938568b, 87 s
against 926 s). A block whose injector output is more than 1 mV off vout, or whose fb is more
than 10 mV off vref, now fails the bench. The macro's own benches had the same slow start, and
their operating points ended a few uV off the dc solution (gf 0.11 mV off g in the filter_leakage
bench at tt and 10 mA, 0.024 mV at the dc solution, commit 938568b). A nodeset of vout at 1.5 V in each bench that
starts regulating, and no operating point that an ac analysis repeats, took the psrr bench at tt
from 25.8 s to 5.5 s an operating point, with psrr_1mhz 37.095 dB before and 37.108 dB after.
The stability, noise, load step, release, line step and step-burst figures at tt are within 0.02
of the ``.ci/run`` of commit 78462bd (``signoff sim`` of each bench on commit 938568b). With
the model and the system bench also shortened, the ``.ci/run`` of commit 105e9f4 took 25 min 4 s on
8 cores, against 58 min 42 s for that of commit 78462bd.

Gate filter fault and the replica
---------------------------------
With the gate filter's capacitor on vss the sense device's gate carries the supply ripple, and
the macro read 13.0 to 17.4 dB at 1 MHz before the replica. The replica sits on the same gf, so it
carries the same gate ripple, and the dc sink takes 32/34 of it back out of sn. The ``.ci/run`` of
commit 78462bd read 32.7 to 35.0 dB with the fault against 36.6 to 42.3 dB without it, so the
fault no longer makes psrr_1mhz miss. The model follows the transistors here, and reads 35.6 dB at
ss_hot and 33.4 dB at ss_cold with the fault (``signoff sim`` of the model bench on a patched copy
of commit 938568b). Both stay in as listed misses in ``signoff/pending``, and the model's planted
fault is now the replica's capacitor on vss (model 19.3 dB at ss_hot, transistors 19.1 dB). A row
that reads the gate ripple on gf directly has not been added.
