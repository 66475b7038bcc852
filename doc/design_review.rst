Design review
=============

The plan was reviewed before design work, by reading and hand calculation only. Each finding below
names the case that fails, the change made to the plan, and the run that covers it. Rows 13 to 15
came from a second reading of the plan, rows 16 to 21 from a review of the schematic at five
corners, rows 23 and 24 from building the behavioural model and the sequencer's flow, and rows 25 to
30 from a review of the window detectors and of the macro's mode changes. Rows whose cover is marked
pending wait for a part that is not built yet, and every such row is also listed in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - A class-A injector biased from ibias for 20 mVpp at 10 mA draws about 200 uA at no load,
       which takes the quiescent current to about 300 uA against the 200 uA limit.
     - serious
     - The injector bias is a fixed fraction of the sense current, so it scales with load.
     - ``quiescent`` row (iq bench); ``burst_psrr`` row with 20 mVpp ripple.
   * - 2
     - At the slow corners and 10 mA the pass device in triode gives about 2.5 dB of its own, and
       40 to 43 dB of loop gain leaves the 10 kHz rejection 1 to 4 dB short of 45 dB.
     - serious
     - Loop gain of at least 46 dB at 10 kHz with the injector connected; coupling corner at most
       10 kHz and filter corner at most a fifth of it.
     - ``psrr_10khz`` row; the stability bench prints ``loop_gain_10khz_db`` at every corner.
   * - 3
     - At the slow corners the loop gives about 5 dB at 1 MHz, so 24 dB needs a cancellation
       residual under 11 %; the first budget summed to 17 %.
     - serious
     - Residual budgeted as a linear sum, at most 9 % slow and 4 % typical: ratio 3 %, mismatch
       3 %, sense drain within 2 mV, coupling corner 10 kHz, servo and injector phase 1 degree.
     - ``psrr_1mhz`` and ``psrr_1mhz_mismatch`` rows. The model bench splits the rejection into
       the loop's own share and the cancellation ratio at every corner (see the datasheet).
   * - 4
     - Cc returned to a PMOS folding node, which follows vin, makes Vout follow vin above the
       loop bandwidth, 3 to 9 dB short at 1 MHz before any cancellation.
     - serious
     - Cc and Rz go into the source of the NMOS cascode on the diode side of the output mirror,
       a node referred to ground.
     - ``cc_node_ripple`` row (cc_node bench); ``psrr_1mhz`` row.
   * - 5
     - A plain common-gate cascode lets the sense drain move by i/gm, 9 to 32 % of the sense
       current in triode, which caps the rejection at 15 to 26 dB.
     - serious
     - The sense drain is held by a regulated cascode with at least 20 dB of gain at 1 MHz, in a
       well of its own, and its stability is shown.
     - ``sense_drain_ripple`` and ``servo_phase_margin`` rows (sense_drain and servo benches).
   * - 6
     - The filter node is precharged to vin with a time constant of tens of microseconds, so the
       sense device is still off 3 us after en and a burst gets no cancellation.
     - serious
     - While pg is low the filter resistor is bypassed and the injector is held at its bias; both
       are released when pg rises.
     - ``burst_psrr`` row (burst bench).
   * - 7
     - After a completed run pg is high; a one-clock tm low drops en, the synchroniser still holds
       1, the new run stops at 0 and the latency subtraction wraps to 254.
     - serious
     - The pg synchroniser is held in reset while en is low, the count stops only on a pg seen low
       after en rose, and the subtraction saturates at zero.
     - Icarus short test of tm low for one and two clocks; ``count`` row (system bench);
       ``logic_bench`` row (sequencer bench, with tm low for one and two clocks between runs).
   * - 8
     - With the planted Cc fault the return ratio flips sign and a wrapped phase reads a large
       margin.
     - minor
     - Phase is unwrapped from DC, and a loop whose DC phase is near 180 degrees reads a negative
       margin.
     - ``phase_margin`` row; ``tests/test_loop.py``. With Cc planted on the output side the
       feedback-input break still reads 83 to 110 degrees, because the positive loop closes
       inside that break, so the planted fault is aimed at the ``cc_path`` row, which catches it
       at every corner.
   * - 9
     - The load-step rule was stated as a 30 ns lag, which on 100 pF allows far more than 150 mV.
     - minor
     - Stated as closed-loop output impedance of at most 7.5 ohm near 160 kHz.
     - ``undershoot`` row; the stability bench prints ``zout_160khz_ohm``.
   * - 10
     - The wake-up split ignored slewing of Cc, about 1 V/us at slow and cold.
     - minor
     - Ramp budgeted at the tail current over Cc; the tail is boosted while pg is low.
     - ``wake_up`` row at every corner.
   * - 11
     - "At least 5 uA of driver current" contradicted N = 50 at no load.
     - minor
     - N = 50 kept; driver current stated at each load and in dropout.
     - ``phase_margin`` at 0.1 mA; ``dropout`` row.
   * - 12
     - A class-A injector clips in one direction only, so it cannot bound the disturbance of a
       rising sense current.
     - minor
     - Claim removed; the loop absorbs the disturbance.
     - ``wake_up``, ``undershoot`` and ``function`` rows.
   * - 13
     - Vin 1.95 V, load falling from 20 to 0.1 mA in 1 us: pg falls on the overshoot, the bypass
       joins the 10 pF filter capacitor to the pass gate and turns the array back on.
     - serious
     - The filter bypass and the amplifier boost are driven by a wake latch in the enable cell,
       set while en is low and ended by the first pg that lasts 0.3 to 0.45 us, so a later pg drop
       cannot reach the filter. The falling edge still passes the upper threshold at the hot
       corners for about 60 ns, which the comparator does not follow.
     - ``overshoot`` and ``pg_in_step`` rows (load_step bench, which probes pg on both edges).
   * - 14
     - The loop broken at the feedback input cannot see the inner loop through Cc, which can
       oscillate at light and medium load.
     - serious
     - The stability bench also probes the loop at the driver input by double injection. The
       driver now runs at N = 24 with twice the transconductance and the amplifier tail follows the
       driver current, which meets the feedback loop's margin at every corner and load, but the
       margin at the driver input is still 22 to 79 degrees.
     - ``phase_margin`` and ``phase_margin_inner`` rows (stability bench); the second is open,
       listed in ``signoff/pending``.
   * - 15
     - A load step that keeps pg high leaves the filter node behind the gate for three to four
       time constants, about 300 us at the slow corner, with no cancellation meanwhile.
     - serious
     - Window detectors in the ripple cancellation block join gf to g, or pull gf up from vin,
       while the two differ by more than 32 to 44 mV, and join f to z past 90 to 116 mV.
     - ``step_burst_psrr`` row (step_burst bench); ``coupling_window`` row (tracking_window
       bench).
   * - 16
     - A 0.5 mA load step with a 0.1 ns edge at 20 mA, ff_cold, rang at about 105 MHz on vout, a
       and g with a damping near 0.05, and at tt and 20 mA the same resonance gave -5.4 dB of
       rejection near 70 MHz. The 1 us edges of the load-step bench cannot show it.
     - serious
     - The driver runs at N = 24 with twice the transconductance, and the amplifier tail follows
       the driver current. The ringing case now damps at 0.13 with no ring on vout, but the
       margin at the driver input is still under 50 degrees at 1 and 20 mA, and the rejection
       floor is still below 0 dB near 90 MHz at 10 and 20 mA.
     - ``psrr_floor`` and ``phase_margin_inner`` rows; open, listed in ``signoff/pending``.
   * - 17
     - The cancellation's share of the 1 MHz rejection moves with the corner: with the injector's
       drain on vin it carries the row at ss_hot (20.3 dB without it) and over-corrects at
       ff_cold by 4.6 dB.
     - minor
     - The cancellation ratio itself stays within 0.982 to 1.017 at every corner. The spread comes
       from supply ripple that reaches vout through the bias cell and the error amplifier, the
       same path as the compensation-node ripple, which is still open.
     - ``sense_drain_ripple``; ``sense_ratio`` and ``injector_gain`` rows of the drawn core;
       ``cc_node_ripple`` (open).
   * - 18
     - Of 252 uVrms of output noise at tt, 249 came from the flicker noise of the error
       amplifier's output mirror (1 by 0.5 um), not from the cancellation block.
     - minor
     - The mirror sources are degenerated by about 20 kohm, bypassed above a few MHz and shorted
       while the amplifier is boosted. The top five contributors are in the design failure notes.
     - ``noise`` stretch row (noise bench, ``.noise`` estimate).
   * - 19
     - The function row reads the worst output error after pg, inside the power-good window, so it
       does not bound the settled accuracy.
     - minor
     - No change. The settled accuracy is held by the start-up row and by the model's output error.
     - ``function`` and ``startup`` rows; the model bench prints the output error before trim, its
       mean and its sigma over ten samples, at every corner.
   * - 20
     - Two leaf sheets were typed out by a script, and the injector's ratio units were netlisted
       with mult, so every unit shared one mismatch draw.
     - minor
     - Every sheet is hand-written, and the injector is a leaf of its own whose units are vector
       instances, one mismatch draw each.
     - ``lvs`` of the injector in ``signoff/moire_rail_core.toml``; ``injector_gain_mismatch`` row.
   * - 21
     - Over 20 mismatch samples the 10 kHz rejection spread from 47.4 to 74 dB at the slow
       corners, so a 3-sigma sample would miss 45 dB.
     - serious
     - Traced to the error amplifier's output mirror: with only that pair mismatched the worst
       samples read 52.9 and 56.7 dB, and with the amplifier's mismatch removed 68.2 dB. The
       source degeneration of finding 18 also lowers the mirror's offset: 20 samples now read
       53.2 to 72.6 dB at ss_cold (sigma 5.5 dB) and 55.6 to 72.4 dB at ss_hot (sigma 4.4 dB).
     - ``psrr_10khz`` row, which has no mismatch run; the sampled runs are in the design failure
       notes.
   * - 22
     - The window detectors added to the ripple cancellation block, which let gf follow g and f
       follow z after a load step, change the architecture.
     - minor
     - The detectors were read by one reviewer against the requirements and the design as built,
       and each finding was run on transistors. Rows 25 to 27 hold the findings.
     - ``step_burst_psrr``, ``coupling_window`` and ``coupling_window_margin`` rows.
   * - 23
     - The power-good comparators' inputs carry vin ripple onto the divider taps and the reference,
       about 0.9 % of vin on the fb tap at 1 MHz and tt with the loop broken there. The loop's gain
       from fb is large at 1 MHz, so the comparators move the loop's own rejection. In scratch
       runs at tt with the injector's output moved off vout, the macro read 35.0 dB at 1 MHz with
       the comparators and 31.4 dB without them.
     - minor
     - No change, since every rejection row is met with the comparators in place. The model's loop
       block carries the comparators on the divider taps so that it sees the same ripple.
     - ``psrr_1mhz`` row; ``model_psrr`` row, which holds the model within 3 dB at every corner.
   * - 24
     - rst_n reached every register's reset directly. A release that is not timed to the clock can
       fall inside the recovery window, so that the tm synchroniser leaves reset a clock before en.
     - minor
     - A two-register reset synchroniser asserts the internal reset with rst_n and releases it on
       the second clock after rst_n rises.
     - ``logic_bench`` row (the sequencer bench releases rst_n at random phases, a quarter of them
       within 50 ps of a clock edge); ``logic_setup`` and ``logic_hold`` rows, which time the
       synchroniser's recovery and removal.
   * - 25
     - A load release turned the cancellation off until the coupling filter settled. At ss_hot,
       20 to 10 mA with a 1 us edge and 20 mVpp at 1 MHz on vin, the rejection fell to 19.4 dB
       from 1 to at least 64 us after the edge, because the dc sink kept its 20 mA current while
       the sense current halved, and Md and Mi cut off.
     - serious
     - f is joined down to z while the gate window's up output acts and for about 1 us after, so
       the dc sink follows the falling sense current and Md stays on.
     - ``release_psrr`` and ``release_ramp_psrr`` rows (release_burst bench, 1 us edge and 100 us
       ramp, 3 to 8 us and 50 to 55 us after the release).
   * - 26
     - At 20 mA the ripple of z may reach the coupling window's trip, so that the window fires on
       the ripple itself and moves f.
     - serious as read
     - Not reproduced at the nominal corners, where the margin is 20 to 95 mV. Over 20 mismatch
       samples at ss_hot three samples trip under the ripple peak (-17.2 mV at worst), and in
       those the join closes briefly once a period. No fix yet.
     - ``coupling_window_margin`` row (window_margin bench, 20 mA); the mismatch spread is in the
       design failure notes and listed in ``signoff/pending``.
   * - 27
     - Burst rejection fell by 5 to 9 dB at tt and ff_cold when the window detectors went in, and
       stayed at 15.3 dB at ss_hot. The wake state ended while vb and vbc were still low, so the
       sense sinks were off, z rose on 3 uA and the coupling window dragged f up with it.
     - minor
     - While the wake state is set, vb is precharged by 16 more units and its filter resistor is
       bypassed, and z is joined to sn so that Md and the dc sink form one diode. The joins and
       the gate filter bypass are held about 1 us past the wake state. The row rose from 15.3 to
       21.7 dB at ss_hot and is met at the other corners. A keeper that brought ss_hot to 43.5 dB
       held the macro in a limit cycle at the dropout edge and was removed.
     - ``burst_psrr`` row (burst bench), open at ss_hot and listed in ``signoff/pending``.
   * - 28
     - en low for 1 or 20 us after a wake-up, then high: pg rose for 33 to 36 ns with Vout near
       0 V, because the comparators kept their last state while en was low.
     - serious
     - Each comparator's second stage is pulled low by en_b, so its output reads out of window
       while en is low and rises only once the comparator has judged Vout after en rises.
     - ``pg_restart`` and ``rewake`` rows (en_restart bench, en low for 1 and 20 us); the planted
       fault ``pg_reset_left_out``.
   * - 29
     - With en high the macro had a second operating point. In the psrr bench at ff_cold (sample
       13) gmin stepping left the wake latch at its midpoint, with Vout at 1.43 V and pg low, and
       read 7.5 dB at 1 MHz. A half-on wake state turned on the error amplifier's degeneration
       shorts and boost switches unequally, an input offset of 38 mV.
     - serious
     - The shorts and boost switches are 8 um2 devices, so that a half-on wake state keeps the
       mirror balanced. With the wake state forced to any level Vout stays inside the window, so
       pg ends the wake state at DC and only the woken state remains.
     - ``psrr_1mhz_mismatch`` row, 100 samples.
   * - 30
     - No row judged the power-good thresholds, so the 5 % window and its hysteresis were not
       checked at any corner or over mismatch.
     - minor
     - Rows on the trip points and hysteresis of both edges.
     - ``pg_low_trip``, ``pg_high_trip``, ``pg_low_hysteresis`` and ``pg_high_hysteresis`` rows
       and their mismatch rows (pg_window bench, 20 samples at each corner).
