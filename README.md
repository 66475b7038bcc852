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
   cascoded)    │ I_pass / 48)  │             │ at vout        │
 vref ─► error_amp ─a───────────┘             ▼                │
 fb ───►  (Cc, Rz from vout)        ffrc: RC filter g → gf (C to vin),
 divider (vout → uv, fb, ov)        AC coupling, injector x16 ──► vout
 pg_comparator x2 (uv, ov vs vref) ─► enable ─► pg, trk (filter bypass, boost)
 sequencer (clk, tm, pg) ─► en, timeout, scan_out
```

| cell | kind | contents |
|---|---|---|
| bias | xschem | 10 uA reference diode, PMOS reference, cascode biases |
| error_amp | xschem | folded cascode, nfet_01v8_lvt pair, Cc and Rz into the diode-side cascode source, boost while pg is low |
| gate_driver | xschem, drawn | cascoded NMOS common-source stage into the diode PMOS of the pass mirror |
| pass_slice | xschem | one sixteenth of the pass array, pfet_01v8 W/L 320 |
| sense_slice | xschem, drawn | sense PMOS interdigitated with one pass slice, drain cascode in its own well |
| ffrc | xschem | gate filter, filter bypass, tracking windows, sense-drain servo, AC coupling |
| injector | xschem, drawn | Md, 16 Mi and 32 dc sink units in a common-centroid row, their cascodes, the follower and its lead network |
| pg_comparator | xschem | comparator with one-sided hysteresis, two instances |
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

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem, estimated wire loads,
no layout drawn yet), from one `signoff run signoff/moire_rail.toml` of 2026-12-24 on commit ea1d999, at the five corners of the specification: tt (1.85 V, 27 C), ss at 1.75 V at
-40 and 125 C, ff at 1.95 V at -40 and 125 C. The worst column names its corner. Where a row is
judged at several loads or samples, the typical column gives the worst of them. Rows marked open
are listed with their reasons in `signoff/pending`. No figure yet comes from the model or an
extracted layout.

| row | limit | typical | worst over corners | status |
|---|---|---|---|---|
| function (tt and every corner): output error after pg | at most 5 % | 3.91 % | 4.21 % (ff_cold) | met |
| count against the power-good delay | at most 1 clock | 0.34 | 0.93 (ff_hot) | met |
| wake-up, en to Vout within 1 %, 10 mA | at most 3 us | 0.70 us | 0.86 us (ss_hot) | met |
| PSRR at 1 MHz, 10 mA | at least 24 dB | 37.3 dB | 36.8 dB (ff_cold) | met |
| PSRR at 1 MHz, 20 mismatch samples | at least 24 dB | 36.7 dB | typical only | met |
| PSRR at 10 kHz, 10 mA | at least 45 dB | 70.1 dB | 61.3 dB (ss_hot) | met |
| undershoot, 0.1 to 20 mA in 1 us | at most 150 mV | 88 mV | 160 mV (ff_hot) | open |
| phase margin at 0.1, 1 and 20 mA | at least 50 deg | 49.5 deg (0.1 mA) | 45.9 deg (ff_hot, 0.1 mA) | open |
| dropout at 20 mA | at most 200 mV | | 175 mV (ss_hot only) | met |
| quiescent current, no load | at most 200 uA | 102 uA | typical only | met |
| start-up, Vin ramp with en high, error 10 us later | at most 1 % | 0.007 % | 0.019 % (ff_hot) | met |
| model PSRR against the transistors | at most 3 dB | | | open, no model |
| sequencer bench, reset test, setup, hold, routing | 0 failures, no negative slack | | | open, not built |
| stretch: PSRR at 1 MHz, typical, extracted | at least 34 dB | 37.3 dB (schematic) | | met on the schematic only |
| stretch: output noise, 10 Hz to 100 kHz, .noise estimate | at most 80 uV | 252 uV | 277 uV (ss_hot) | missed |
| burst PSRR, 3 to 8 us after en | at least 24 dB | 33.5 dB | 17.7 dB (ss_hot) | open |
| PSRR after a 0.1 to 10 mA step with pg high | at least 24 dB | 37.4 dB | 20.3 dB (ss_hot) | open |
| overshoot, 20 to 0.1 mA in 1 us | at most 150 mV | 58 mV | 87 mV (ss_hot) | met |
| phase margin at the driver input | at least 50 deg | 18.6 deg (1 mA) | 7.5 deg (ff_cold, 20 mA) | open |
| ripple at the Cc node, 1 MHz | at most 1 % | 2.1 % | 3.5 % (ss_hot) | open |
| sense drain ripple, 1 MHz | at most 1 % | 0.30 % | 0.92 % (ss_hot) | met |
| sense drain servo phase margin | at least 50 deg | 67.7 deg | 67.7 deg (tt) | met |

The rows above the stretch rows are the specification's. The last seven are the project's own,
from the design review. The compensation is a compromise: with 1 pF at the error amplifier output
every binding row was met, but the output oscillated by 70 mV peak to peak at ff, -40 C and
20 mA; 1.5 pF stops that oscillation and misses the undershoot row at the hot corners and the
phase-margin row at 0.1 mA, each by up to 8 %. With the cancellation block in, the noise estimate rose from the 88 uV
that a development run of the core alone gave at typical. Which device dominates it has not been
analysed yet.

## Sign-off

The project is judged by `signoff`, a sign-off command installed on the machine and needed by this
project. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN
has every failing item listed in `signoff/pending`, with its reason. The corners, the rows of the
specification and their limits are in `signoff/moire_rail.limits.toml`, a copy of the locked file.
The project's own rows and the benches are in `signoff/moire_rail.toml`.

## Use

The tools are ngspice, xschem, Icarus Verilog and signoff with the sky130A kit under `$PDK_ROOT`,
and Python 3 with the packages in `requirements.txt`.

The main job wakes the whole macro with the sequencer at the typical corner and prints the output
error, the count against the power-good delay, the wake-up time and the rejection at 1 MHz:

    python3 -m pip install -r requirements.txt && make demo

The tests, as CI runs them (it installs what it uses, then runs `make test`, which is
`signoff run signoff/moire_rail.toml` followed by the project's own tests):

    bash .ci/run

## Repository

| folder | contents |
|---|---|
| xschem | leaf cells, one a file, hand-written; the Makefile netlists them into build/netlist |
| layout | one Magic Tcl script for each drawn cell; `make layout` writes build/layout, `make layout-plots` the pictures in doc/layout |
| spice | the top cell |
| rtl | the sequencer and its d_cosim wrapper |
| benches | ngspice decks, one a bench; benches/blocks holds block benches |
| measure | figures computed from bench waveforms, with tests in tests |
| signoff | the two configurations (the macro, and the drawn core alone), the locked limits and the pending list |
| crossings | corners that the sign-off skips, and the script behind `make crossings` |
| doc | design review table and design failure notes |
