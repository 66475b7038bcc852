moire-rail datasheet
====================

moire-rail is a 1.5 V, 20 mA low-dropout regulator hard macro in SKY130 with 1.8 V devices. It
supplies an ADC and a PLL that run in bursts from a switching pre-regulator. A folded-cascode
error amplifier drives an NMOS common-source stage into the diode PMOS of the pass mirror, so the
driver current follows the load. Feedforward ripple cancellation carries the supply rejection at
1 MHz: a sense device, one sixteenth of the pass array, carries the pass array's supply-ripple
current over 16, and an injector subtracts 16 times that current at the output. A power-good
window comparator flags the output within 5 %, and a test sequencer measures the wake-up time in
clocks.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Range
     - Function
   * - vin
     - supply
     - 1.75 to 1.95 V
     - input from the pre-regulator
   * - vss
     - ground
     - 0 V
     -
   * - vout
     - output
     - 1.5 V, 0.1 to 20 mA
     - regulated output, 100 pF MIM capacitor inside the macro
   * - vref
     - input
     - 0.75 V
     - reference, characterised with a 10 kohm source and 1 pF at the pin
   * - ibias
     - input
     - 10 uA into the pin
     - bias, characterised with 1 Mohm and 0.2 pF at the pin
   * - en
     - input
     - vdig logic
     - high enables
   * - pg
     - output
     - vin logic
     - high while vout is inside 1.425 to 1.575 V

The sequencer runs on vdig (1.6 to 1.95 V) from a 50 MHz clock.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - 50 MHz clock
   * - rst_n
     - input
     - asynchronous reset, active low; every output is 0 in reset, and the release takes effect
       on the second clock after rst_n rises
   * - tm
     - input
     - test mode, asynchronous; rising starts a run, falling drops en
   * - pg
     - input
     - power-good from the macro, asynchronous
   * - en
     - output
     - macro enable
   * - timeout
     - output
     - the count reached 255 with pg still low
   * - scan_out
     - output
     - start bit 1, then the count MSB first, one bit a clock

Operating range
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Range
   * - supply vin
     - 1.75 to 1.95 V
   * - temperature
     - -40 to 125 C
   * - load
     - 0.1 to 20 mA
   * - output capacitor
     - 100 pF cap_mim_m3_1, inside the macro
   * - dropout at 20 mA
     - 200 mV at most (slow corner, 125 C)

Modes
-----

With en low the enable circuit holds the pass gate and the filtered gate at vin and the amplifier
output and the bias mirrors at ground. pg is low, and each power-good comparator's output is held
out of window by en_b. The macro then draws leakage only.

A rising en starts the wake-up. The ripple filter's resistor is bypassed, the amplifier's tail is
boosted, the cascode bias vb is precharged and the replica's drain reference r is held on vout,
until the first pg that lasts about 0.3 us. The bypass and the hold of r last about 1 us longer
while the amplifier leaves its boost. pg rises only once both comparators have read vout inside
the window for about 0.3 to 0.7 us, so it rises once per wake-up at every load. Wake-up from en to
vout within 1 % takes at most 3 us at 10 mA.

In regulation the loop holds vout at twice vref. The cancellation removes the pass array's
output-conductance current from about 10 kHz up. A replica of the sense device, with its drain on
r, carries the sense current's dc, which the dc sink takes away from the injector, so the injector
keeps a fixed share of the sense current at every load, line and temperature. pg is high while vout is inside the window. It
falls when vout falls through about 1.430 V or rises through about 1.577 V, and returns about 1 % of
vout inside each edge (pg_window bench). A later drop of pg does not restart the wake-up state, so
the 10 pF filter node is never dumped onto the pass gate.

On a load step the gate window joins gf to g, or raises it from vin, while they differ by more
than 30 to 50 mV, and the replica follows the sense device through gf, so the dc sink follows the
new load at once. A line step down that lowers the sense current faster than r follows, and so
cuts Md off, re-seats r on vout until Md conducts again. pg stays high through the 0.1 to 20 mA
steps with 1 us edges.

When en is dropped and raised again the macro runs a new wake-up. pg is never high while vout is
outside 1.425 to 1.575 V (en_restart bench, en low for 1 us and for 20 us).

With en high the macro has one operating point. The wake-up state, held at any level, leaves vout
inside the window, so pg ends it. When vin is ramped with en already high, the wake-up state can
end while vin is still rising. The replica's reference r is then carried up with vin through its
capacitor and is left above vout when the ramp ends. At the slow corner and 125 C the rejection at
1 MHz stays below the specification's 24 dB after the ramp, although pg is high, until r settles on
vout over tens of microseconds. Where the rejection is needed as soon as pg rises, en should be
raised once vin is in range, because the wake-up state then holds r on vout. No bench of the project
measures the rejection after a ramp with en high.

In test mode the sequencer raises en on the third clock after tm rises, counts clocks until pg rises, and
shifts the count out on scan_out. It flags a timeout at 255 counts. The count equals the
power-good delay within one clock.

Performance
-----------

Each figure gives its source and the run that made it. The corners are tt (1.85 V, 27 C), ss at
1.75 V at -40 and 125 C (ss_cold, ss_hot) and ff at 1.95 V at -40 and 125 C (ff_cold, ff_hot),
with resistors and capacitors at their matching extremes. Run R is ``signoff run
signoff/moire_rail.toml`` of commit 105e9f4, as ``.ci/run`` ran it on a clean clone with an empty
HOME. The sense slice, the injector and the gate driver are simulated from their extracted layouts
and every other cell from its schematic (extracted core). The model bench and the sequencer's two
command benches ran in the same run. The typical figure comes first, then the worst with its
corner. Where a row is judged at several loads or samples, the typical figure is the worst of them
at tt. The wake-up rows are read with a 150 ohm load, 0.05 ohm in series with vin, and the
reference and bias sources given under Ports.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical, worst
     - Source and run
     - Status
   * - output error after pg, whole circuit woken by the sequencer
     - at most 5 %
     - 1.86 %, 2.08 % (ss_hot)
     - extracted core, run R
     - met
   * - count against the power-good delay
     - at most 1 clock
     - 0.24, 0.47 (ff_hot)
     - extracted core, run R
     - met
   * - wake-up, en to vout within 1 %, 10 mA
     - at most 3 us
     - 1.47 us, 1.94 us (ss_hot)
     - extracted core, run R
     - met
   * - PSRR at 1 MHz, 10 mA, before trim
     - at least 24 dB
     - 37.1 dB, 36.6 dB (ff_cold)
     - extracted core, run R
     - met
   * - PSRR at 1 MHz, 20 mismatch samples at each corner
     - at least 24 dB
     - 36.5 dB, 36.1 dB (ff_cold, sample 17)
     - extracted core, run R
     - met
   * - PSRR at 10 kHz, 10 mA
     - at least 45 dB
     - 73.4 dB, 66.5 dB (ss_cold)
     - extracted core, run R
     - met
   * - undershoot, 0.1 to 20 mA in 1 us
     - at most 150 mV
     - 46 mV, 73 mV (ss_hot)
     - extracted core, run R
     - met
   * - phase margin at 0.1, 1 and 20 mA
     - at least 50 deg
     - 60.0 deg, 52.7 deg (ff_cold, 0.1 mA)
     - extracted core, run R
     - met
   * - dropout at 20 mA, ss_hot
     - at most 200 mV
     - 181.5 mV
     - extracted core, run R
     - met
   * - quiescent current, no load, tt
     - at most 200 uA
     - 156 uA
     - extracted core, run R
     - met
   * - start-up, vin ramped with en high, error 10 us later
     - at most 1 %
     - 0.04 %, 0.13 % (ff_hot)
     - extracted core, run R
     - met
   * - PSRR at 1 MHz, typical (stretch)
     - at least 34 dB
     - 37.1 dB
     - extracted core, run R
     - met
   * - output noise, 10 Hz to 100 kHz (stretch)
     - at most 80 uV
     - 87.6 uV, 102 uV (ff_hot)
     - extracted core, run R, an estimate from .noise
     - missed
   * - model PSRR at 1 MHz against the transistors
     - at most 3 dB
     - 0.23 dB, 1.07 dB (ss_hot)
     - model against the extracted core, run R
     - met
   * - sequencer bench failures
     - 0
     - 0
     - RTL in Icarus, run R
     - met
   * - outputs unknown after reset
     - 0
     - 0
     - RTL in Icarus, run R
     - met
   * - setup slack, slow and fast, 5 % derate
     - at least 0 ns
     - 13.92 ns (slow)
     - routed sequencer, run R
     - met
   * - hold slack, slow and fast, 5 % derate
     - at least 0 ns
     - 0.193 ns (fast)
     - routed sequencer, run R
     - met
   * - routing and antenna violations
     - 0
     - 0
     - routed sequencer, run R
     - met

The project adds rows of its own from the design review. All come from run R, extracted core.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Typical, worst
     - Status
   * - burst PSRR, 3 to 8 us after en, four ripple phases
     - at least 24 dB
     - 37.2 dB, 36.6 dB (ff_cold)
     - met
   * - PSRR after a 0.1 to 10 mA step with pg high
     - at least 24 dB
     - 40.0 dB, 31.7 dB (ss_hot)
     - met
   * - PSRR 3 to 8 us and 50 to 55 us after a 20 to 10 mA release with a 1 us edge, four ripple
       phases
     - at least 24 dB
     - 34.1 dB, 29.3 dB (ss_hot)
     - met
   * - PSRR in the same windows after a 100 us ramp from 20 to 10 mA, four ripple phases
     - at least 24 dB
     - 33.9 dB, 29.0 dB (ss_hot)
     - met
   * - PSRR 3 to 8 us and 50 to 55 us after a 50 mV line step down
     - at least 24 dB
     - 37.1 dB, 37.1 dB (ff_cold)
     - met
   * - PSRR in the same windows after the 50 mV line step up
     - at least 24 dB
     - 36.7 dB, 36.4 dB (ff_cold)
     - met
   * - PSRR 3 to 8 us after en with a 0.1 to 20 mA step 0.8 us after en
     - at least 24 dB
     - 38.7 dB, 27.4 dB (ss_hot)
     - met
   * - overshoot, 20 to 0.1 mA in 1 us
     - at most 150 mV
     - 55 mV, 81 mV (ss_hot)
     - met
   * - load-step edges during which pg falls
     - none
     - 0
     - met
   * - pg rising edges on wake-up at 0.1, 10 and 20 mA
     - exactly 1
     - 1, 1
     - met
   * - time pg is high with vout outside the window on wake-up at 0.1, 10 and 20 mA
     - 0 ns
     - 0 ns, 0 ns
     - met
   * - time pg is high with vout outside the window, en low for 1 us and 20 us, then high
     - 0 ns
     - 0 ns, 0 ns
     - met
   * - time both comparators read the window before vout reaches it, after en rises again
     - 0 ns
     - 0 ns, 0 ns
     - met
   * - second wake-up after en low for 1 us and 20 us
     - at most 3 us
     - 1.37 us, 1.89 us (ss_hot, 20 us)
     - met
   * - lower pg edge, falling, against 1.425 V, in % of vout
     - -1.5 to 1.5 %
     - 0.33 %, 0.35 % (ff_hot)
     - met
   * - upper pg edge, rising, against 1.575 V, in % of vout
     - -1.5 to 1.5 %
     - 0.14 %, 0.16 % (ff_cold)
     - met
   * - hysteresis of the lower pg edge
     - 0.5 to 2 %
     - 1.06 %, 0.93 % (ff_cold)
     - met
   * - hysteresis of the upper pg edge
     - 0.5 to 2 %
     - 1.17 %, 1.02 % (ff_cold)
     - met
   * - lower pg edge, 20 mismatch samples at each corner
     - -1.5 to 1.5 %
     - 0.73 %, 0.76 % (ss_hot, sample 9)
     - met
   * - upper pg edge, 20 mismatch samples at each corner
     - -1.5 to 1.5 %
     - 0.66 %, 0.68 % (ss_cold, sample 8)
     - met
   * - hysteresis of the lower pg edge, 20 samples at each corner
     - 0.5 to 2 %
     - 1.03 %, 0.89 % (ff_cold, sample 14)
     - met
   * - hysteresis of the upper pg edge, 20 samples at each corner
     - 0.5 to 2 %
     - 1.11 %, 0.96 % (ff_cold, sample 20)
     - met
   * - phase margin at the driver input
     - at least 50 deg
     - 34.4 deg (1 mA), 22.4 deg (ff_cold, 20 mA)
     - open
   * - lowest PSRR, 100 Hz to 100 MHz, at 0.1, 10 and 20 mA
     - at least 0 dB
     - -2.5 dB (20 mA), -4.9 dB (ff_cold, 20 mA)
     - open
   * - ripple at the Cc node at 1 MHz
     - at most 1 %
     - 2.25 %, 3.64 % (ss_hot)
     - open
   * - sense drain ripple at 1 MHz
     - at most 1 %
     - 0.31 %, 0.93 % (ss_hot)
     - met
   * - sense drain servo phase margin, 10 mA
     - at least 50 deg
     - 71.3 deg, 60.2 deg (ss_hot)
     - met
   * - replica Vsd ripple at 1 MHz
     - at most 1 %
     - 0.48 %, 0.62 % (ss_cold)
     - met
   * - replica servo phase margin, 0.1 and 10 mA
     - at least 50 deg
     - 62.9 deg, 62.9 deg (tt, 0.1 mA)
     - met
   * - Cc path phase at 10 MHz
     - at least 90 deg
     - 139 deg, 134 deg (ss_hot)
     - met
   * - filter offset, gf against g, 0.1 and 10 mA
     - at most 1 mV
     - 0.21 mV (0.1 mA), 0.21 mV (ss_hot, 0.1 mA)
     - met
   * - model PSRR at 1 MHz, 10 mA
     - at least 24 dB
     - 37.3 dB, 36.6 dB (ff_cold)
     - met (model, run R)

Every open row is listed in ``signoff/pending`` with its reason and attempts. The four mismatch
rows of the pg edges were read from the ``.ci/run`` of commit d482f6e, whose circuit and benches are
those of commit 105e9f4 and which gives every other figure of the two tables as listed.

Wake-up peak, off state and pg delay
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from ``signoff sim`` at each corner of commit c30d73e (the power-good
change on the cancellation of commit 0a3f84f, drawn core extracted), with the wake_loads,
off_leakage and pg_fall benches. No row judges the peak, the leakage or the delay. The peak is the
highest vout after en, with resistor loads. The leakage is with en low into 15 kohm. The delay is
from vout falling through 1.425 V, at 135 mV/us, to pg falling to half of vin.

=========  ==============  ==============  ==============  ==============  ============  ============
corner     peak, 0.1 mA    peak, 10 mA     peak, 20 mA     vout, en low    leakage       pg delay
=========  ==============  ==============  ==============  ==============  ============  ============
tt         1.600 V         1.563 V         1.553 V         1.40 mV         93.6 nA       127.8 ns
ss_cold    1.593 V         1.573 V         1.548 V         0.0025 mV       0.17 nA       111.1 ns
ss_hot     1.585 V         1.538 V         1.529 V         24.4 mV         1.62 uA       206.4 ns
ff_cold    1.616 V         1.585 V         1.579 V         0.31 mV         20.6 nA       26.5 ns
ff_hot     1.666 V         1.560 V         1.554 V         544.5 mV        36.3 uA       156.3 ns
=========  ==============  ==============  ==============  ==============  ============  ============

pg stays low through the wake-up overshoot at every load, because it rises only once both
comparators have read the window for 0.3 to 0.7 us. With the replica DC removal merged, the
wake_loads bench at ff_hot read a peak of 1.694 V at 0.1 mA, one pg edge and no time outside the
window (``signoff sim`` at ff_hot of the merge commit, extracted).

At the nominal corners pg falls about 5 mV inside the lower edge and about 2 mV outside the upper
edge. Over mismatch the upper edge trips up to 10 mV above 1.575 V, so in such a sample pg can
stay high with vout just above the window.

Behavioural model
-----------------

The model (``model/``) predicts the supply rejection from a loop block and the output capacitor,
both simulated at the corner that signoff sets. The loop block holds the amplifier, the driver,
the pass array, the ripple filter, the sense slice, the injector, the divider with the power-good
comparators on its taps, and the estimated wire loads of the top cell. Its output is held at ac
through 1 F, and so is the injector's output, apart from it. With vin driven, the current into the
held output is the line admittance Y_line, and with vout driven it is the output admittance Y_out
with the loop closed. The sense current and the injector's current are read at both excitations.
The rejection then follows from the Norton sum at vout::

    v_out / v_in = (Y_line - 16 H_inj y_s,line) / (Y_out + Y_cap + 16 H_inj y_s,out)

where y_s is the sense current per volt and H_inj the injector's current over 16 times the sense
current. The loop gain is the feedback's share of the output admittance, T = (Y_out - Y_open) /
(Y_open + Y_cap), with Y_open read with the divider's tap cut from the amplifier. The cancellation
ratio is the injected current over the pass array's output-conductance current, 16 H_inj y_s /
g_ds, which is 1 when the injector removes exactly that current. Ten mismatch samples of the loop
block (seeds 1 to 10) give the spread of the ratio and of the output error before trim. The noise
is the loop block's short-circuit noise current at vout and at the injector's output, added as
powers, over the closed-loop admittance at vout, integrated from 10 Hz to 100 kHz.

The power-good comparators are part of the loop block because they move the loop's own rejection.
Their inputs carry vin ripple onto the divider taps and the reference, about 0.9 % of vin on the fb
tap at 1 MHz and tt with the loop broken there, and the loop's gain from fb is large at 1 MHz. In
scratch runs at tt with the injector's output moved off vout, the macro read 35.0 dB at 1 MHz with
the comparators and 31.4 dB without them.

The model's figures at each corner come from run B, ``make yield`` at commit 7c2dbba, which runs the
model bench at each corner. The noise bench's figures for comparison come from run A, ``signoff
run signoff/moire_rail.toml`` of commit c45bad5.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - PSRR at 1 MHz, model
     - 37.19 dB
     - 38.27 dB
     - 44.15 dB
     - 36.53 dB
     - 37.99 dB
   * - PSRR at 1 MHz, transistors (same run)
     - 37.07 dB
     - 38.14 dB
     - 43.60 dB
     - 36.47 dB
     - 37.82 dB
   * - difference (row model_psrr, at most 3 dB)
     - 0.12 dB
     - 0.12 dB
     - 0.55 dB
     - 0.06 dB
     - 0.18 dB
   * - PSRR at 1 MHz, loop alone
     - 34.7 dB
     - 30.3 dB
     - 19.0 dB
     - 38.6 dB
     - 32.7 dB
   * - PSRR at 10 kHz, model
     - 70.4 dB
     - 63.4 dB
     - 63.0 dB
     - 70.5 dB
     - 70.2 dB
   * - loop gain at 10 kHz
     - 47.6 dB
     - 47.0 dB
     - 43.7 dB
     - 50.2 dB
     - 47.6 dB
   * - loop gain at 1 MHz
     - 6.9 dB
     - 6.4 dB
     - 2.9 dB
     - 9.6 dB
     - 7.0 dB
   * - pass array gm and gds at 10 mA
     - 64.2, 11.5 mS
     - 65.8, 16.3 mS
     - 43.7, 23.6 mS
     - 76.0, 15.1 mS
     - 54.0, 11.1 mS
   * - output capacitor
     - 100.0 pF
     - 112.2 pF
     - 112.2 pF
     - 88.4 pF
     - 88.4 pF
   * - cancellation ratio at 1 MHz, and its phase
     - 99.3 %, -0.4 deg
     - 95.8 %, -0.2 deg
     - 94.3 %, -0.8 deg
     - 99.5 %, -0.6 deg
     - 98.4 %, -1.1 deg
   * - cancellation ratio, sigma of ten samples
     - 2.8 %
     - 3.8 %
     - 2.9 %
     - 3.2 %
     - 2.2 %
   * - injector gain error at 1 MHz
     - 1.4 %
     - 1.1 %
     - 1.2 %
     - 1.7 %
     - 3.1 %
   * - filter corner, gf against g
     - 0.99 kHz
     - 0.91 kHz
     - 0.85 kHz
     - 1.32 kHz
     - 0.81 kHz
   * - coupling corner of the injector
     - 7.4 kHz
     - 6.6 kHz
     - 6.3 kHz
     - 8.5 kHz
     - 8.1 kHz
   * - PSRR at 1 MHz, lowest of ten samples
     - 36.5 dB
     - 37.2 dB
     - 41.7 dB
     - 35.8 dB
     - 37.1 dB
   * - output error before trim, mean and sigma
     - 0.02 %, 0.63 %
     - 0.03 %, 0.60 %
     - 0.02 %, 0.65 %
     - 0.01 %, 0.62 %
     - 0.02 %, 0.66 %
   * - output noise, 10 Hz to 100 kHz, model
     - 92.0 uV
     - 75.5 uV
     - 104.7 uV
     - 85.3 uV
     - 108.3 uV
   * - output noise, noise bench (run A)
     - 87.6 uV
     - 72.2 uV
     - 100.4 uV
     - 80.4 uV
     - 102.4 uV

With the planted fault that returns the gate filter's capacitor to vss, the model reads 13.0 to
17.5 dB at 1 MHz over the corners and the macro's own run in the same bench 13.0 to 17.4 dB, so the
model follows a fault in the ripple filter (``signoff sim`` of the model bench at each corner on a
copy of commit 4b5b8e7 with the patch applied). The model's noise reads 4 to 6 % above the noise
bench at every corner. The long mismatch yield of
the cancellation, 10,000 draws a corner on the model, is in the yield record (``doc/yield.rst``).

The loop alone (the cancellation removed from the sum) gives 19.0 to 38.6 dB at 1 MHz. At ff_cold
it gives more than the whole circuit, because the pass array is in saturation there and the loop
already opposes part of the conductance current that the injector removes.

Area
----

``signoff run signoff/moire_rail_core.toml`` of commit 105e9f4 (in the ``.ci/run`` of run R) reports
the area of each drawn cell from its layout.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
   * - sense_slice
     - 441 um2
   * - injector
     - 8704 um2
   * - gate_driver
     - 212 um2

The whole macro is not drawn. Its area is estimated at about 0.13 mm2 from the sizes of its large
parts, with devices on the kit's minimum pitch and 25 % added for wiring and guard rings.

.. list-table::
   :header-rows: 1

   * - Part
     - Basis
     - Estimate
   * - output capacitor, 100 pF
     - 55 cap_mim_m3_1 units of 30 by 30 um on a 32 um pitch
     - 56,300 um2
   * - replica drain reference
     - two res_high_po_0p35 of 2688 um at a 1 um pitch, and 6.25 pF of MIM in five units of 25 by
       25 um
     - 8,500 um2
   * - gate filter
     - four res_high_po_0p35 of 3500 um at a 1 um pitch, and 10 pF of MIM in eight units of 25 by
       25 um
     - 19,800 um2
   * - injector, sense slice and gate driver
     - drawn, from the table above
     - 9,400 um2
   * - amplifier capacitors
     - Cc (40 by 40 um) and three smaller MIM units
     - 5,000 um2
   * - pass array
     - fifteen slices of W 48 um, taken at the share of the sense slice's drawn area that one
       slice of its three devices fills, with a guard ring
     - 1,400 um2
   * - other blocks
     - bias, amplifier, comparators, enable, divider and bleeder transistors
     - 5,000 um2
   * - total with 25 % for wiring
     -
     - 132,000 um2

Plots
-----

The plots are drawn by ``plots/plot.py`` (``make plots``) from the benches' own run folders. The
supply rejection, load step and wake-up runs are ``signoff sim`` runs of commit 7c2dbba at the
corners named, with the drawn core extracted, and the model's curves come from run B of the same
commit.

.. image:: plots/psrr.png

.. image:: plots/load_step.png

These runs are of the circuit with the coupling filter. About 1.3 us after the 0.1 to 20 mA ramp
ends their vout shows a kick of 11 to 15 mV, where the coupling filter's tracking window pulled z
and f together; that window was removed with the replica DC removal, and the plots were not
redrawn.

.. image:: plots/wake.png

The drawn cells, from ``make layout-plots``:

.. image:: layout/sense_slice.png

.. image:: layout/injector.png

.. image:: layout/gate_driver.png
