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

The run below is one ``make crossings``, which runs ``crossings/run`` once for each corner, four
at a time. It started from the tree of commit 6cebc90. Commit b9805c5, which drops the estimated
wire loads of the injector's nets, landed about 1.5 minutes into the run, so every case but the
first few at each corner includes it. Each figure is from the schematic with the drawn core extracted, at 10 mA unless a load is
given, and the limits are those of the rows that the two configurations hold. The gate driver is
run at both ends of its current range, 0.1 mA and 20 mA, and the dropout bench takes it to its
largest current.

Results
-------

========================================  =========  =========  ==========  ==========  ==========
figure                                    limit      ss_cold    ss_hot      ff_cold     ff_hot
                                                     lowrc      lowrc       highrc      lowvin
========================================  =========  =========  ==========  ==========  ==========
start-up error, en high, 0.1 mA (%)       1          0.13       0.29        0.27        0.40
quiescent current, no load (uA)           200        106.6      106.1       111.2       113.4
Cc node ripple, 1 MHz (% of vin)          1          2.56       3.67        1.78        3.04
sense drain ripple, 1 MHz (% of vin)      1          4.19       0.88        0.35        1.14
servo phase margin (deg)                  50         67.1       71.7        73.5        74.5
PSRR at 1 MHz (dB)                        24         42.0       46.3        33.3        39.8
PSRR at 10 kHz (dB)                       45         67.5       62.5        67.5        62.2
lowest PSRR, 100 Hz to 100 MHz (dB)       0          -2.8       -0.9        -3.2        -0.8
phase margin, 0.1 mA (deg)                50         56.0       59.7        50.1        56.8
phase margin, 20 mA (deg)                 50         60.4       60.1        60.7        57.6
driver-input margin, 0.1 mA (deg)         50         57.0       51.5        63.7        55.9
driver-input margin, 20 mA (deg)          50         87.8       82.5        30.7        78.0
dropout at 20 mA (mV)                     200        169        175         stopped     157
sense ratio error, 1 MHz (%)              3          1.28       1.03        0.45        1.25
injector gain error, 1 MHz (%)            3          1.69       2.24        0.97        3.19
driver mirror error, 0.1 mA (%)           3          0.07       0.02        0.57        0.05    
driver mirror error, 20 mA (%)            3          0.06       0.07        0.33        0.44
========================================  =========  =========  ==========  ==========  ==========

The pg comparator bench ran at every crossing and read a rising trip (``trip_rise_mv``) of 7.1 to
10.0 mV and delays of 144 to 189 ns. No row judges that bench alone.

Misses
------

The Cc node ripple, the rejection floor and the driver-input margin at 20 mA miss here as they do
at the sign-off corners, where their rows are open. The other misses are the crossings' own and
are not mended yet. Each is also listed in ``signoff/pending``.

- At ff_hot_lowvin the sense drain ripple is 1.14 %, the corner where the drain servo has the
  least gain at 1 MHz (30.9 dB).
- At ff_cold_highrc the 1 MHz rejection is 33.3 dB, and its mismatch sample 13 reads 8.1 dB, the
  same false operating point of the wake latch that the sign-off run shows at ff_cold.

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

