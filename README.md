# wrasse-tdc

wrasse-tdc is a two-range time-to-digital converter for the SkyWater SKY130
process (sky130A, 1.8 V devices). It is one per-column timestamp channel of
a fluorescence-lifetime and time-of-flight image sensor. A 32-stage
pulse-shrinking ring resolves about 7 ps, and its completion detection uses
a built-in offset pulse. In mode F (`range` low) the ring alone converts
lifetime bins up to 1.5 ns. In mode W (`range` high) a 15-stage gated ring
oscillator counts coarse periods up to 200 ns and the ring converts the
residue. A SystemVerilog sequencer runs the calibration of the coarse period
and assembles the code.

```
              +--------------+  lead  +------------------+  inj    +--------------------+ lap_a, lap_b
 start ------>| pulse former |------->| offset injector, |-------->| PS ring: entry     |---------------+
 stop  ------>| arm, mode,   |  trail | replica of 16    |         | stage 0 and stages |               |
 range        | cal_zero     |------->| stages + m       |         | 1 to 31, tap loads |               |
              +--------------+        +------------------+         +---------+----------+               |
               |run  |stop_c  ^resid_end                      tap, inner [31:0] v                         v
               v     v        |                                  +---------------------+ sample,  +---------------+
              +---------+  +-----------+                         | completion          | done,    | tdc_sequencer |--> code
              | coarse  |->| hand-over |                         | 32 SAFFs clocked on |--------->| counters,     |--> raw codes
              | ring 15 |->| DFF1 DFF2 |                         | trailing edges,     | clear,   | calibration,  |--> valid, ready
              | stages  |  +-----------+                         | OR tree, clear      | busy     | watchdog      |--> overrange
              | TSPC x2 |---------------------- cnt0, cnt1 --------------------------------------->|               |
              +---------+                                                                       +---------------+
```

## Results

The table below gives the figures of the first cut, all from schematics
(transistor netlists with estimated wire loads; no layout is drawn yet).
Each comes from the CI sign-off run of the commit that added this table,
bench and corner as named. A dash marks a figure that this run did not
produce.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Fine LSB, second lap (ps) | 5 to 14 | 6.88 | 16.5 | 47.4 (*) | 5.79 | ring |
| Fine LSB, first lap (ps) | | 12.6 | 16.1 | 18.5 | 8.47 | ring |
| Stage delay (ps) | | 149 | 215 | 216 | 108 | ring |
| Stage delay over LSB | | 21.7 | 13.0 | 4.5 (*) | 18.7 | ring |
| Gap of the widest pulse (stages) | at least 1 | 6.26 | 9.14 | 10.1 | 2.61 | ring |
| Mode W over mode F slope | 0.95 to 1.05 | 1.031 | 1.012 | 1.0515 | - | function |
| Mode F conversion of 1.5 ns (ns) | at most 40 | 26.5 | 27.5 | 24.5 | 30.2 | function |
| Mode W code error, four inputs (LSB) | 2 at tt, 4 | 1.14 | 0.58 | 1.67 | 0.31 | code_w |
| Core power, 4 MS/s mode W, sequencer excluded (mW) | total at most 2 | 0.53 | | | | power |

(*) At ss_cold the pulse of the ring bench falls below sixteen stages within
the second lap, so that lap no longer shrinks uniformly and the figure is not
an LSB. At ff_cold the function bench logged its last mode F result after
the range change, so no slope was formed in this run (doc/notes/channel.rst,
entry 9).

Rows not met, parts not built yet (model, sequencer bench and flow, layout,
datasheet) and three planted faults are listed in `signoff/pending`, which
CI prints. The coarse ring runs at 0.88 ns (tt), 1.24 ns (ss) and 0.66 ns
(ff_cold) per period, from the block benches in `doc/notes/detect.rst`.

## Use

The project needs the sign-off command `signoff`, which is installed on the
design machines, together with ngspice, Icarus Verilog and the sky130A PDK
under `$PDK_ROOT`. Only a sign-off run whose last line reads `SIGNOFF PASS`
is signed off. Until every row is met, the run ends in `SIGNOFF OPEN` and
prints the open items of `signoff/pending`.

One conversion sequence at typical (reset, calibration, three mode F inputs,
a range change and two mode W inputs), with its codes printed. It is one
whole-channel transient of 750 ns and takes about half an hour of one core:

```
make demo
```

The tests and the whole sign-off, as CI runs them:

```
make check
```

The fault cases of the design review (missing stops, reset and range change
during a conversion, unknown power-up state) are one longer run at typical,
kept outside CI:

```
make review-cases
```

## Repository

| Folder | Contents |
|---|---|
| spice/ | one analog block a file |
| benches/ | ngspice decks and the scripts that read them |
| rtl/, tb/ | sequencer and its co-simulation wrapper and smoke test |
| model/ | sizing tables (`make tables`) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the project's scripts; planted faults in tests/faults/ |
| doc/ | design review, design notes and failure notes |
