Crossings run
=============

The sign-off corners pair slow transistors with high resistors and capacitors and fast with low,
at the supply that each corner names. The crossings run takes each block's shortest bench once at
the four corners that pairing skips. It is not part of CI.

=================  =======  ======  ======  =========
corner             process  vin     temp    R and C
=================  =======  ======  ======  =========
ss_cold_lowrc      ss       1.75 V  -40 C   low
ss_hot_lowrc       ss       1.75 V  125 C   low
ff_cold_highrc     ff       1.95 V  -40 C   high
ff_hot_lowvin      ff       1.75 V  125 C   low
=================  =======  ======  ======  =========

The run below is one ``make crossings`` (``JOBS=1``), which runs ``crossings/run`` once for each
corner, four at a time, on the tree of commit 5f039c0, the first with the replica DC removal and
the qualified pg merged. Each figure is from the schematic with the drawn core extracted, at
10 mA unless a load is given, and the limits are those of the rows that the two configurations
hold. The gate driver is run at both ends of its current range, 0.1 mA and 20 mA, and the dropout
bench takes it to its largest current. The mismatch rows name the sign-off corners, so no
mismatch sample runs here.

Results
-------

========================================  =========  =========  ==========  ==========  ==========
figure                                    limit      ss_cold    ss_hot      ff_cold     ff_hot
                                                     lowrc      lowrc       highrc      lowvin
========================================  =========  =========  ==========  ==========  ==========
start-up error, en high, 0.1 mA (%)       1          0.05       0.07        0.04        0.12
quiescent current, no load (uA)           200        174.9      148.1       165.8       150.7
Cc node ripple, 1 MHz (% of vin)          1          2.53       3.65        1.76        3.04
sense drain ripple, 1 MHz (% of vin)      1          0.32       0.84        0.32        1.06
replica Vsd ripple, 1 MHz (% of vin)      1          0.64       0.45        0.56        0.48
servo phase margin, 10 mA (deg)           50         67.9       82.9        84.9        49.5
replica servo margin, 0.1 mA (deg)        50         48.2       47.7        70.8        69.3
PSRR at 1 MHz (dB)                        24         42.2       45.9        33.3        38.5
PSRR at 10 kHz (dB)                       45         70.0       66.5        70.2        65.8
lowest PSRR, 100 Hz to 100 MHz (dB)       0          -2.8       -0.7        -3.3        -0.7
phase margin, 0.1 mA (deg)                50         57.7       64.1        51.6        60.7
phase margin, 20 mA (deg)                 50         59.8       57.7        60.7        54.5
driver-input margin, 0.1 mA (deg)         50         42.9       35.2        46.4        43.2
driver-input margin, 20 mA (deg)          50         65.1       75.2        29.4        60.6
dropout at 20 mA (mV)                     200        175.5      181.6       stopped     163.1
sense ratio error, 1 MHz (%)              3          0.12       0.12        0.03        0.18
replica ratio error (%)                   3          0.00       0.01        0.01        0.01
injector gain error, 1 MHz (%)            3          0.55       0.73        0.71        0.63
driver mirror error, 0.1 mA (%)           3          0.07       0.02        0.57        0.05
driver mirror error, 20 mA (%)            3          0.06       0.07        0.33        0.44
========================================  =========  =========  ==========  ==========  ==========

The dropout bench at ff_cold_highrc was stopped after 12 minutes, with four of its eleven
operating points done, each through the pseudo-transient; the dropout row holds ss_hot alone.
The replica servo's margin at 0.1 mA is the lowest of its two loads, and the sense servo's row is
at 10 mA. The pg comparator bench ran at every crossing and read a rising trip of 7.0 to 10.0 mV.
No row judges that bench alone.

Misses
------

The Cc node ripple, the rejection floor and the driver-input margin miss here as they do at the
sign-off corners, where their rows are open. The crossings' own misses are these:

- The replica servo read 48.2 degrees at ss_cold_lowrc and 47.7 degrees at ss_hot_lowrc, at
  0.1 mA. Its cascode gate capacitor to vin went from 6 to 9 um square, and the servo bench then
  read 58.8 and 57.7 degrees there (``signoff sim crossings/moire_rail_crossings.toml servo
  --corner ss_cold_lowrc``, and the same at ss_hot_lowrc, on the tree of commit e3624f7). Mended.
- At ff_hot_lowvin the sense drain ripple is 1.06 % (1.14 % before the replica), the corner where
  the drain servo has the least gain at 1 MHz (32.3 dB), and the servo's own margin at 10 mA is
  49.5 degrees, since its capacitor went from 7 to 6 um square for the ripple at ss_hot. Listed in
  ``signoff/pending``, not mended.
- At ff_cold_highrc the 1 MHz rejection is 33.3 dB, above the 24 dB row and under the 34 dB
  stretch row, which holds tt alone and is printed here only because the configuration includes
  every row.

Reruns
------

Three cases of the run above were run again alone, each with ``signoff sim`` of its crossings
configuration at one corner, for example
``signoff sim crossings/moire_rail_crossings.toml sense_drain --corner ss_cold_lowrc``.

At ss_cold_lowrc the sense_drain bench's 4.19 % came from a false operating point of the bench.
Newton, gmin and source stepping failed there, and the pseudo-transient that followed cannot move
the bench's 1 F integrator in its 5 ms. It left the integrator at 6.7 V, past its 1.8 V clamp, so
the pass gate sat at -51 mV and vload carried 39.6 mA instead of 10 mA. With 1 Mohm in place of
1 Gohm across the integrator, gmin stepping settles it (9.999 mA in vload), and the bench reads
0.33 % with 657 uA in the sense device and 323 uA of injector bias (commit d36d668). At the five
sign-off corners it reads 0.31 to 0.98 %, as before.

At ff_cold_highrc the dropout bench's dc sweep fell back to the pseudo-transient at every point,
about 45 s each, and 251 points could not finish. The bench now bisects the supply between
1.45 and 1.95 V in ten operating points after one at 1.95 V. At ff_cold_highrc it reads 145.0 mV
in 3.5 minutes, with two of its eleven points from the pseudo-transient (commit 34b8849). At
ss_hot it reads 175.2 mV in 1.5 minutes, against 175 mV from the 251-point sweep in the sign-off
run of commit c45bad5.

At ff_hot_lowvin the injector bench read 3.19 % in the run above. With the coupling window's
input pair cut to a quarter of its gate area (see the design failure notes) it reads 2.61 %
(commit 0d7ac9a, extracted). The sense_drain bench with its settled integrator still reads 1.14 %
there (commit d36d668).

