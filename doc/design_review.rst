Design review
=============

The plan was reviewed before design work, by reading and hand calculation only. Each finding below
names the case that fails, the change made to the plan, and the run that covers it. Rows 13 to 15
came from a second reading of the plan, rows 16 to 21 from a review of the schematic at five
corners, rows 23 and 24 from building the behavioural model and the sequencer's flow, and rows 25 to
30 from a review of the window detectors and of the macro's mode changes, and rows 31 to 41 from a
review of the cancellation's state machinery and a second reading of its new DC removal. Rows whose cover is marked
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
     - First mended by joining f down to z while the gate window's up output acted. The replica DC
       removal (row 39) replaced the coupling filter and the join, and the dc sink now follows the
       sense current through the replica's gate, which is gf.
     - ``release_psrr`` and ``release_ramp_psrr`` rows (release_burst bench, 1 us edge and 100 us
       ramp, 3 to 8 us and 50 to 55 us after the release).
   * - 26
     - At 20 mA the ripple of z may reach the coupling window's trip, so that the window fires on
       the ripple itself and moves f.
     - serious as read
     - Not reproduced at the nominal corners, where the margin was 20 to 95 mV. Over 20 mismatch
       samples at ss_hot three samples tripped under the ripple peak (-17.2 mV at worst). The
       coupling filter and its window were removed with the replica DC removal (row 39), so no
       window is left to fire.
     - Row 39.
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
     - ``burst_psrr`` row (burst bench, four ripple phases), met at every corner since row 39.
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
   * - 31
     - A 50 mV line step down in 1 us at 10 mA with 20 mVpp at 1 MHz turned the cancellation off.
       gf followed vin through its capacitor, so the sense current fell about 12 % with its Vsd,
       under the gate window, and nothing pulled f down. ss_hot read 41.9 dB before the step and
       19.5 dB 4 to 9 us after it.
     - serious
     - The replica DC removal of row 39. The replica's drain reference r follows vin through its
       capacitor, and when the step cuts Md off the detector re-seats r on vout.
     - ``line_step_down_psrr`` and ``line_step_up_psrr`` rows (line_step bench, 3 to 8 us and 50
       to 55 us after each step).
   * - 32
     - Each join of f to z ended at a random phase of the ripple and froze up to about 14 uA of
       ripple into the dc sink. A release at ss_hot with the ripple delayed 0, 0.25, 0.5 and
       0.75 us read 30.7 to 37.5 dB, a 7 dB spread that one phase does not show.
     - serious as read
     - The joins were removed with row 39. The event rows read the worst of four phases.
     - ``burst_psrr``, ``release_psrr`` and ``release_ramp_psrr`` rows, each at four ripple delays.
   * - 33
     - A brown-out (en high, vin to 0.5 V for 20 us) was read as never re-arming the wake state.
     - serious as read
     - Not reproduced: at 10 mA, 150 ohm, 20 mVpp, the rejection was 29.9 dB at ss_hot from 4 us
       after vin returned, with pg correct. None needed.
     - The run in the design failure notes.
   * - 34
     - An en low for 0.5 to 1 us with Vout still inside the window could end the wake state on a
       stale pg.
     - moderate as read
     - Not reproduced: at 5 mA Vout leaves the window within the off time, and a case needs under
       about 15 uA of load for 0.5 us. None needed.
     - The run in the design failure notes.
   * - 35
     - A 0.1 to 20 mA step from 0.8 to 1.8 us after en lost the cancellation: ss_hot read
       18.1 dB 3 to 8 us after en and 25.7 dB 20 to 25 us after.
     - serious
     - Row 39. The replica carries the new dc through gf and the sink follows it at once.
     - ``wake_step_psrr`` row (wake_step bench).
   * - 36
     - pg rose twice on a light-load wake-up and was high with Vout outside the window: at
       0.1 mA at ff_hot Vout peaked at 1.667 V and pg was high for 355 ns above 1.575 V.
     - serious
     - pg is qualified: it rises only once both comparators have read the window for about 0.3
       to 0.7 us, and falls through one gate as before. A 25 kohm resistor from vin to g returns
       the pass gate faster at light load, so Vout no longer rings through the window. The first
       overshoot at ff_hot and 0.1 mA is not bounded (1.666 V), and pg stays low through it.
     - ``pg_once`` and ``pg_wake_window`` rows (wake_loads bench, 15 kohm, 150 ohm and 75 ohm);
       the comparator reset fault moved to the ``window_restart`` row, since pg now waits for the
       window.
   * - 37
     - The DC part of the sense current was removed by a sink on the coupling filter's node f
       (20 Mohm, 33 pF), while Md kept 1/33 of the sense current, so every event that lowered the
       sense current faster than f could follow cut Md off for tens of microseconds. Rows 25, 27,
       31 and 35 share this cause.
     - serious
     - The replica DC removal of row 39.
     - Every event row above, and ``psrr_1mhz_mismatch``.
   * - 38
     - A standing bias in Md large enough to ride a 50 mV line step (14 to 18 % of the sense
       current) is load that the pass array carries, and takes dropout to about 235 mV.
     - serious
     - Events are ridden by re-seating r, not by headroom. Md keeps 1/17 of the sense current
       plus the follower's 1 uA, enough for the ripple peak and the replica's mismatch. Dropout
       is 181.5 mV at ss_hot (175 mV before), and the quiescent current 156 uA at tt (110 uA
       before), from the follower's bias mirrored sixteen times into Mi, the second servo and the
       25 kohm of the power-good change (.ci/run of commit 78462bd).
     - ``dropout`` and ``quiescent`` rows.
   * - 39
     - (The fix of rows 31, 35 and 37.) A replica of the sense device, half its width and
       interdigitated with it, sits on gf and vin, and a copy of the sense drain servo holds its
       drain on r, which follows Vout through 5 Mohm below about 5 kHz and vin through 6 pF above
       it. Its current is mirrored into the dc sink at sn by 17 units against the sink's 32,
       cascoded like the sink, so the sink takes 32/34 of the sense current's dc at every load,
       line and temperature and almost none of its ripple.
     - design
     - r is held on vout while the wake state is set, through 100 kohm for its 1 us hold, and
       whenever a copy of Md on z shows Md under about 0.5 uA, so that a clip ends within the
       event.
     - ``replica_vsd_ripple``, ``replica_servo_phase_margin``, ``replica_ratio`` rows and every
       event row; the planted fault ``replica_cap_to_ground``.
   * - 40
     - A plain copy of the sense servo, with its compensation capacitor on vss, leaves about 3 %
       of the ripple on the replica's drain, against a 1 % allowance.
     - serious
     - The copy's compensation capacitor and a second capacitor on its cascode gate return to
       vin, so the replica's drain follows vin without the servo's gain.
     - ``replica_vsd_ripple`` row (sense_drain bench) and ``replica_servo_phase_margin`` at 0.1 and
       10 mA (servo bench).
   * - 41
     - With en low r sits near 0 V, and after en it would follow Vout with a time constant of
       about 30 us, so the replica would carry more than its share and Md would stay off for
       tens of microseconds.
     - serious
     - r's resistor is bypassed through the wake state and its hold, by a switch with no Vds when
       off, since r rests at Vout.
     - ``burst_psrr`` row; the burst bench prints r against Vout in its window
       (``reference_offset_mv``).
   * - 42
     - vin ramped with en high ends the wake state early, leaving r above Vout, so at ss_hot
       1 MHz rejection is under 24 dB for tens of microseconds after pg.
     - minor
     - Documented. Raise en once vin is in range.
     - None.
