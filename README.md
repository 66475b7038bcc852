# moire-rail

moire-rail is a 1.5 V, 20 mA low-dropout regulator hard macro for SKY130 (1.8 V devices), for the
ADC and PLL supply of a sensor-interface chip fed in bursts from a switching pre-regulator. It runs
from 1.75 to 1.95 V over -40 to 125 C, with loads from 0.1 to 20 mA on a 100 pF MIM output
capacitor. Feedforward ripple cancellation carries its supply rejection at 1 MHz, where the loop
alone gives little: a sense device, one sixteenth of the pass array, carries the pass device's
supply-ripple current, and an injector subtracts sixteen times that current at the output. The
target is 24 dB of rejection at 1 MHz at every corner after extraction, and wake-up under 3 us.

## Block diagram

```
 vin ──┬──────────────┬──────────────────────┬────────────────┐
       │ diode PMOS   │ pass array, 16 slices │ sense slice    │
       └─g────────────┴─g───────┐             │ gate gf        │
   gate_driver  ▲ (NMOS CS,     │ vout        │ drain held     │
   cascoded)    │ I_pass / 24)  │             │ at vout        │
 vref ─► error_amp ─a───────────┘             ▼                │
 fb ───►  (Cc, Rz from vout)        ffrc: RC filter g → gf (C to vin), replica
 divider (vout → uv, fb, ov)        dc removal, injector x16 ──► vout
 pg_comparator x2 (uv, ov vs vref) ─► enable ─► pg, trk (filter bypass, boost)
 sequencer (clk, tm, pg) ─► en, timeout, scan_out
```

| cell | kind | contents |
|---|---|---|
| bias | xschem | 10 uA reference diode, PMOS reference, cascode biases |
| error_amp | xschem | folded cascode, nfet_01v8_lvt pair, Cc and Rz into the diode-side cascode source, boost while pg is low |
| gate_driver | xschem, drawn | cascoded NMOS common-source stage into the diode PMOS of the pass mirror |
| pass_slice | xschem | one sixteenth of the pass array, pfet_01v8 W/L 320 |
| sense_slice | xschem, drawn | sense PMOS and its half-width replica interdigitated with one pass slice, each drain cascode in its own well |
| gate_filter | xschem | gate filter from g to gf, 13 Mohm and 10 pF to vin, and its bypass |
| wake_hold | xschem | settle, the wake state held about 1 us longer |
| gate_window | xschem | window that pulls gf onto g when they part by 30 to 50 mV |
| sense_servo | xschem | regulated-cascode servo of a sense drain, used for the sense device and for the replica |
| cascode_bias | xschem | vb and vbc, lifted by a resistor under their diode for the injector's headroom, the second sense cascode with its gate on that lift, and the cascodes of the replica mirror |
| vb_precharge | xschem | units that bring vb up within the wake state |
| dc_removal | xschem | the replica's drain reference r (5 Mohm to Vout, 6 pF to vin), Md's cut-off detector and r's re-seat switch |
| ffrc | SPICE | the cancellation around the drawn cells, instancing the seven leaves above |
| injector_input | xschem | Md and its cascode, the current follower, the flipped follower and the lead network, 6 devices |
| injector_sink | xschem | one half of the dc sink, 16 Mdc units and their half-width cascodes, 32 devices |
| injector_output | xschem | the output mirror, 16 Mi units and 12 cascode units, 28 devices |
| injector_replica | xschem | the replica mirror, 17 Mr units, 17 devices |
| injector | xschem, drawn | the four leaves above, the dc sink twice, drawn as one common-centroid row of the Md, Mi, Mdc and Mr units with their cascodes, the follower and its lead network |
| pg_comparator | xschem | comparator with one-sided hysteresis, its output held low while en is low, two instances |
| enable | xschem | en buffer on vin, off-state pull-ups and pull-downs, pg gate, tracking signal |
| divider | xschem | res_high_po string, 300 kohm, taps at 0.525, 0.5 and 0.475 of Vout |
| bleeder | xschem | 20 uA sink on vout |
| moire_rail | SPICE | top cell, 100 pF output capacitor, estimated wire loads |
| sequencer | SystemVerilog | test sequencer, run in ngspice through d_cosim and Icarus |

## Ports

| port | direction | range |
|---|---|---|
| vin | supply | 1.75 to 1.95 V |
| vss | ground | 0 V |
| vout | output | 1.5 V, 0.1 to 20 mA |
| vref | input | 0.75 V |
| ibias | input | 10 uA into the pin |
| en | input | high enables, vdig logic |
| pg | output | high while Vout is inside 1.425 to 1.575 V, vin logic |

## Modes

| mode | what the macro does | pg |
|---|---|---|
| en low | pass gate and filtered gate held at vin, amplifier output and bias mirrors at ground, leakage only | low, and each comparator's output is held out of window |
| wake-up, from en rising to the first settled pg | filter bypassed, amplifier boosted, cascode bias precharged, replica reference r held on Vout | rises once Vout is inside the window and each comparator has judged it |
| regulation | loop holds Vout at twice vref, the cancellation removes the pass array's supply ripple | high while Vout is inside the window |
| load step, 0.1 to 20 mA and back in 1 us | the gate window carries gf to g, and the replica carries the dc of the sense current to the new load | stays high |
| line step, 50 mV in 1 us | the replica follows a rise at once, and a fall that cuts Md off re-seats r on Vout | stays high |
| en dropped and raised again | as en low, then a new wake-up | never high while Vout is outside the window |

pg falls when Vout falls through about 1.430 V or rises through about 1.577 V, and returns about
1 % of Vout inside each edge. A later drop of pg does not restart the wake-up state, so the filter
node is never dumped onto the pass gate during regulation. With en high the macro has one
operating point: the wake state, held at any level, leaves Vout inside the window, so pg ends it.
When vin is ramped with en already high, the wake state can end while vin is still rising, and the
replica's reference r, carried up with vin through its capacitor, is left above Vout when the ramp
ends. At the slow corner and 125 C the rejection at 1 MHz is then below the specification's 24 dB
after the ramp, although pg is high, until r settles on Vout over tens of microseconds. Raise en
once vin is in range where the rejection is needed as soon as pg rises, since the wake state then
holds r on Vout. No bench of the project measures the rejection after a ramp with en high.

## Results

The figures below come from one `signoff run signoff/moire_rail.toml` of commit 105e9f4, run by
`.ci/run` on a clean clone with an empty HOME and nothing beside it, at the five corners of the
specification: tt (1.85 V, 27 C), ss at 1.75 V at -40 and 125 C, ff at 1.95 V at -40 and 125 C.
The sense slice, the injector and the gate driver are simulated from their extracted layouts and
every other cell from its schematic. That run ended SIGNOFF OPEN, with the three loop rows and the
two gate filter faults below listed in `signoff/pending`, and `.ci/run` passed in 25 min 4 s on 8
cores. Each cell gives the typical figure, then the worst over corners with its corner. Where a row
is judged at several loads or samples, the typical figure is the worst of them at tt.

| row | limit | typical, worst | status |
|---|---|---|---|
| function (tt and every corner): output error after pg | at most 5 % | 1.86 %, 2.08 % (ss_hot) | met |
| count against the power-good delay | at most 1 clock | 0.24, 0.47 (ff_hot) | met |
| wake-up, en to Vout within 1 %, 10 mA | at most 3 us | 1.47 us, 1.94 us (ss_hot) | met |
| PSRR at 1 MHz, 10 mA | at least 24 dB | 37.1 dB, 36.6 dB (ff_cold) | met |
| PSRR at 1 MHz, 20 mismatch samples at each corner | at least 24 dB | 36.5 dB, 36.1 dB (ff_cold, sample 17) | met |
| PSRR at 10 kHz, 10 mA | at least 45 dB | 73.4 dB, 66.5 dB (ss_cold) | met |
| undershoot, 0.1 to 20 mA in 1 us | at most 150 mV | 46 mV, 73 mV (ss_hot) | met |
| phase margin at 0.1, 1 and 20 mA | at least 50 deg | 60.0 deg, 52.7 deg (ff_cold, 0.1 mA) | met |
| dropout at 20 mA, ss_hot only | at most 200 mV | 181.5 mV | met |
| quiescent current, no load, tt only | at most 200 uA | 156 uA | met |
| start-up, Vin ramp with en high, error 10 us later | at most 1 % | 0.04 %, 0.13 % (ff_hot) | met |
| model PSRR against the transistors | at most 3 dB | 0.23 dB, 1.07 dB (ss_hot) | met |
| sequencer bench failures, outputs unknown after reset | 0 | 0, 0 (RTL) | met |
| sequencer setup and hold slack, slow and fast, 5 % derate | at least 0 ns | 13.92 ns, 0.193 ns (routed) | met |
| sequencer routing and antenna violations | 0 | 0 (routed) | met |
| stretch: PSRR at 1 MHz, typical, extracted | at least 34 dB | 37.1 dB | met |
| stretch: output noise, 10 Hz to 100 kHz, .noise estimate | at most 80 uV | 87.6 uV, 102 uV (ff_hot) | missed |
| burst PSRR, 3 to 8 us after en, four ripple phases | at least 24 dB | 37.2 dB, 36.6 dB (ff_cold) | met |
| PSRR after a 0.1 to 10 mA step with pg high | at least 24 dB | 40.0 dB, 31.7 dB (ss_hot) | met |
| PSRR after a 20 to 10 mA release, 1 us edge, 3 to 8 and 50 to 55 us after, four phases | at least 24 dB | 34.1 dB, 29.3 dB (ss_hot) | met |
| PSRR after a 100 us ramp from 20 to 10 mA, the same windows, four phases | at least 24 dB | 33.9 dB, 29.0 dB (ss_hot) | met |
| PSRR after a 50 mV line step down, 3 to 8 and 50 to 55 us after | at least 24 dB | 37.1 dB, 37.1 dB (ff_cold) | met |
| PSRR after the 50 mV line step up, the same windows | at least 24 dB | 36.7 dB, 36.4 dB (ff_cold) | met |
| PSRR 3 to 8 us after en with a 0.1 to 20 mA step 0.8 us after en | at least 24 dB | 38.7 dB, 27.4 dB (ss_hot) | met |
| overshoot, 20 to 0.1 mA in 1 us | at most 150 mV | 55 mV, 81 mV (ss_hot) | met |
| load-step edges during which pg falls | none | 0 | met |
| pg rising edges on wake-up at 0.1, 10 and 20 mA | exactly 1 | 1, 1 | met |
| time pg is high with Vout outside the window on wake-up at 0.1, 10 and 20 mA | 0 ns | 0 ns, 0 ns | met |
| time pg is high with Vout outside the window, en low for 1 and 20 us, then high | 0 ns | 0 ns, 0 ns | met |
| time both comparators read the window before Vout reaches it, after en rises again | 0 ns | 0 ns, 0 ns | met |
| second wake-up after en low for 1 and 20 us | at most 3 us | 1.37 us, 1.89 us (ss_hot, 20 us) | met |
| lower pg edge, falling, against 1.425 V | within 1.5 % of Vout | 0.33 %, 0.35 % (ff_hot) | met |
| upper pg edge, rising, against 1.575 V | within 1.5 % of Vout | 0.14 %, 0.16 % (ff_cold) | met |
| hysteresis of the lower and upper pg edges | 0.5 to 2 % of Vout | 1.06 % and 1.17 %, 0.93 % and 1.02 % (ff_cold) | met |
| pg edges, 20 mismatch samples at each corner | within 1.5 % of Vout | 0.73 % (lower), 0.76 % (lower, ss_hot) | met |
| pg hysteresis, 20 mismatch samples at each corner | 0.5 to 2 % of Vout | 1.03 %, 0.89 % (lower, ff_cold) | met |
| phase margin at the driver input | at least 50 deg | 34.4 deg (1 mA), 22.4 deg (ff_cold, 20 mA) | open |
| lowest PSRR, 100 Hz to 100 MHz, 0.1, 10 and 20 mA | at least 0 dB | -2.5 dB (20 mA), -4.9 dB (ff_cold, 20 mA) | open |
| ripple at the Cc node, 1 MHz | at most 1 % | 2.25 %, 3.64 % (ss_hot) | open |
| sense drain ripple, 1 MHz | at most 1 % | 0.31 %, 0.93 % (ss_hot) | met |
| sense drain servo phase margin, 10 mA | at least 50 deg | 71.3 deg, 60.2 deg (ss_hot) | met |
| replica Vsd ripple, 1 MHz | at most 1 % | 0.48 %, 0.62 % (ss_cold) | met |
| replica servo phase margin, 0.1 and 10 mA | at least 50 deg | 62.9 deg, 62.9 deg (tt, 0.1 mA) | met |
| Cc path phase at 10 MHz | at least 90 deg | 139 deg, 134 deg (ss_hot) | met |
| filter offset, gf against g, 0.1 and 10 mA | at most 1 mV | 0.21 mV (0.1 mA), 0.21 mV (ss_hot, 0.1 mA) | met |
| model PSRR at 1 MHz, 10 mA | at least 24 dB | 37.3 dB, 36.6 dB (ff_cold) | met |

The rows above the stretch rows are the specification's, and the rest are the project's own, from
the design review. The typical figures of the two mismatch rows of the pg edges were read from the
`.ci/run` of commit d482f6e, whose circuit and benches are those of commit 105e9f4 and which gives
every other figure of the table as listed. The noise is set by the error amplifier's output mirror;
the ripple cancellation adds nothing that the noise bench resolves (87.6 uV at tt and 102.2 uV at
ff_hot before and after the replica). The planted faults of the replica's capacitor are caught by
the 1 MHz row (19.1 dB at ss_hot) and by the model's (19.3 dB), and the gate filter's capacitor on
vss is no longer caught by either (listed in `signoff/pending`, see the design failure notes).

### Drawn core

`signoff run signoff/moire_rail_core.toml`, in the same `.ci/run` of commit 105e9f4, judges each
drawn cell alone, on its extracted layout, at the same five corners, and ends SIGNOFF PASS. Every
cell passes the kit's KLayout DRC and Magic's full rules with no error, and matches its schematic
in LVS (the injector's 115 devices against its four leaves). The core benches hold the cascode
gates and drains at the macro's voltages at 10 mA, corner by corner.

| cell | area | row | limit | typical | worst |
|---|---|---|---|---|---|
| sense_slice | 441 um2 | sense current against its pass slice at 1 MHz | at most 3 % | 0.04 % | 0.14 % (ss_cold) |
| sense_slice | | the same, 10 mismatch samples at tt | at most 6 % | 2.33 % | |
| sense_slice | | replica dc current against half the sense current | at most 3 % | 0.004 % | 0.010 % (ff_cold) |
| sense_slice | | the same, 10 mismatch samples at tt | at most 6 % | 4.52 % | |
| injector | 8704 um2 | current into vout against 16 times its input at 1 MHz | at most 3 % | 0.60 % | 0.70 % (ss_cold) |
| injector | | the same, 10 mismatch samples at tt | at most 6 % | 2.35 % | |
| gate_driver | 212 um2 | drawn pass slice against 1.5 times the diode, 0.1 and 20 mA | at most 3 % | 0.10 % | 0.57 % (ff_cold, 0.1 mA) |

| sense_slice | injector | gate_driver |
|---|---|---|
| ![sense_slice](doc/layout/sense_slice.png) | ![injector](doc/layout/injector.png) | ![gate_driver](doc/layout/gate_driver.png) |

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine and needed by this
project. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN
has every failing item listed in `signoff/pending`, with its reason. The corners, the rows of the
specification and their limits are in `signoff/moire_rail.limits.toml`, a copy of the locked file.
The project's own rows and the benches are in `signoff/moire_rail.toml`, which simulates the drawn
cells from their extracted layouts. `signoff/moire_rail_core.toml` judges the drawn core alone
(DRC, LVS, extraction and one row for each cell), with its corners in the locked
`signoff/moire_rail_core.limits.toml`.

### Planted faults

Each fault is a patch applied to a copy of the project, and `signoff run` requires the named row to
fail with it in place.

| fault | patch | caught by |
|---|---|---|
| gate filter capacitor returned to vss | `tests/faults/filter_cap_to_ground.patch` | `psrr_1mhz`, and the model's `model_psrr_1mhz` |
| Cc into the cascode source on the output side | `tests/faults/cc_output_side.patch` | `cc_path` |
| a sense finger's gate drawn on g | `tests/faults/sense_gate_on_g.patch` | LVS of sense_slice |
| synchroniser latency not subtracted | `tests/faults/latency_not_subtracted.patch` | `logic_bench` and `count` |
| power-good comparators' reset gate tied to vss | `tests/faults/pg_reset_left_out.patch` | `window_restart` |
| replica's drain reference capacitor returned to vss | `tests/faults/replica_cap_to_ground.patch` | `psrr_1mhz` |

The Cc fault is aimed at `cc_path` and not at `phase_margin`. With Cc on the output side the loop
broken at the feedback input still reads 83 to 110 degrees (stability bench, tt, ss_cold and ss_hot,
schematic), because the positive loop through Cc closes inside that break and no break at the
feedback input can see it. The `cc_path` row reads the polarity of the Cc path at 10 MHz on the
error amplifier and driver alone.

## Use

The tools are ngspice, xschem, Magic, Netgen, KLayout, Icarus Verilog, the OpenROAD flow scripts
(under `$FLOW_HOME`) and signoff with the sky130A kit under `$PDK_ROOT`, and Python 3 with the
packages in `requirements.txt`.

The main job wakes the whole macro with the sequencer at the typical corner and prints the output
error, the count against the power-good delay, the wake-up time and the rejection at 1 MHz. It
exits 0 once every figure has been measured, whether or not its row is met, and fails only when a
run leaves a figure missing. Its single runs at one corner are not a sign-off:

    python3 -m pip install -r requirements.txt && make demo

The tests, as CI runs them (it installs what it uses, then runs `make test`, which draws the
layouts, runs `signoff run` on both configurations and then the project's own tests):

    bash .ci/run

The crossings run, outside CI, runs each block's shortest bench once at the corners that the
sign-off skips (`make crossings`); its results are in `doc/crossings.rst`.

Other targets:

| target | runs |
|---|---|
| `make yield` | the model bench at each corner, then 10,000 seeded draws of the cancellation ratio on the model; results in `doc/yield.rst` |
| `make plots` | the datasheet's plots from a sign-off run folder (`PLOT_RUNS`, `PLOT_COMMIT`) into `doc/plots` |
| `make sequencer-bench` | the sequencer's self-checking bench and its reset test in Icarus |
| `make flow` | the sequencer through the stock OpenROAD flow for sky130hd, timed at its slow and fast corners |

## Repository

| folder | contents |
|---|---|
| xschem | leaf cells, one a file, and the injector's sheet of leaf symbols, all hand-written; the Makefile netlists them into build/netlist |
| layout | one Magic Tcl script for each drawn cell; `make layout` writes build/layout, `make layout-plots` the pictures in doc/layout |
| spice | the top cell |
| rtl | the sequencer and its d_cosim wrapper |
| benches | ngspice decks, one a bench; benches/blocks holds block benches, benches/core the drawn core's, benches/sequencer the sequencer's Icarus benches |
| measure | figures computed from bench waveforms, with tests in tests |
| model | the behavioural model: its block decks, the model bench and the cancellation yield |
| flow | the sequencer's OpenROAD configuration, constraints and run script |
| demo | the main job, `make demo` |
| plots | the script behind the datasheet's plots |
| signoff | the two configurations (the macro, and the drawn core alone), the locked limits and the pending list |
| crossings | corners that the sign-off skips, and the script behind `make crossings` |
| doc | datasheet, design review table, design failure notes, the crossings run, the yield run, the plots and the layout pictures |
