# wrasse-tdc

wrasse-tdc is a two-range time-to-digital converter for the SkyWater SKY130
process (sky130A, 1.8 V devices). It is one per-column timestamp channel of
a fluorescence-lifetime and time-of-flight image sensor. A 32-stage
pulse-shrinking ring resolves about 9 ps, and its completion detection uses
a built-in offset pulse. In mode F (`range` low) the ring alone converts
lifetime bins up to 1.5 ns. In mode W (`range` high) a 15-stage gated ring
oscillator counts coarse periods up to 200 ns and the ring converts the
residue. A SystemVerilog sequencer runs the calibration of the coarse period
and assembles the code.

```
              +--------------+  lead  +------------------+  inj    +--------------------+ lap_a, lap_b
 start ------>| pulse former |------->| offset injector, |-------->| PS ring: entry     |---------------+
 stop  ------>| arm, mode,   |  trail | replica of 16    |         | stage 0 and stages |               |
 range        | cal_zero     |------->| stages + m       |         | 1 to 31, node      |               |
              +--------------+        +------------------+         | inverters          |               |
               |     |        ^                                    +---------+----------+               |
               |run  |stop_c  |resid_end                    tapb, innerb [31:0] v                         v
               v     v        |                                  +---------------------+ sample,  +---------------+
              +---------+  +-----------+                         | completion          | done,    | tdc_sequencer |--> code
              | coarse  |->| hand-over |                         | 32 SAFFs clocked on |--------->| counters,     |--> raw codes
              | ring 15 |->| DFF1 DFF2 |                         | trailing edges,     | clear,   | calibration,  |--> valid, ready
              | stages  |  +-----------+                         | OR tree, clear      | busy     | watchdog      |--> overrange
              | TSPC x2 |---------------------- cnt0, cnt1 --------------------------------------->|               |
              +---------+                                                                       +---------------+
```

## Results

The table below gives the figures of this revision. The ring, channel and
full-ring rows come from the sign-off run of a local `.ci/run` of commit
5d177c9 (clean clone, empty HOME, CI=true), which gave the same ring and
channel figures as one of 7442034, and the core's power from `make power`
on the working tree of 70fbcfe. All of them simulate
schematics (transistor netlists with estimated wire loads). The last column
is the drawn ring's extraction at tt (`signoff sim signoff/ps_ring.toml ring
--corner tt` on the layout branch's commit 816efc3, doc/notes/layout.rst).
A dash marks a figure that its run did not produce.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | tt, extracted ring | Bench |
|---|---|---|---|---|---|---|---|
| Fine LSB, fitted over conversions (ps) | 5 to 14 | 8.93 | 12.19 | 11.78 | 6.39 | 12.92 | ring |
| Shrink per stage, laps 1 to 3, spread (%) | at most 5 | 0.79 | 0.45 | 0.48 | 1.01 | 1.8 | ring |
| Worst conversion from the fitted line (LSB) | at most 2 | 1.00 | 0.79 | 0.53 | 1.43 | 12.3 | ring |
| Leading-edge stage delay (ps) | | 168.6 | 245.6 | 206.6 | 121.8 | 211.1 | ring |
| Stage delay over LSB | | 18.9 | 20.1 | 17.5 | 19.1 | 16.3 | ring |
| Gap of the widest pulse (stages) | at least 1.5 | 7.60 | 10.4 | 9.36 | 4.23 | 10.38 | ring |
| Code of a zero input | at least 3 | 7 | 8 | 12 | 5 | 0 | ring |
| Mode W over mode F slope | 0.95 to 1.05 | 1.0079 | 1.0167 | 1.0106 | 1.0042 | | function |
| Mode F conversion of 1.5 ns (ns) | at most 40 | 33.8 | 39.2 | 34.2 | 31.4 | | function |
| Mode W code error, four inputs (LSB) | 2 at tt, 4 | 0.43 | 0.131 | 0.698 | 0.167 | | code_w |
| Sum of the 32 taps after one abort of a full ring (V) | at most 0.2 | 0.0012 | 0.0014 | 0.0002 | 0.0018 | | full_ring |
| Conversion of 0.5 ns after that abort (ns) | at most 40 | 14.57 | 17.89 | 16.26 | 12.99 | | full_ring |
| Core power, 4 MS/s mode W, sequencer excluded (mW) | total at most 2 | 0.562 | | | | | power (make power) |

The drawn ring's own configuration signs off its extraction at the four
corners. The table below gives the ring bench on it in the sign-off run of
a local `.ci/run` of commit 5d177c9, which gave the same figures as those
of d2e1858 and 7442034.

| Figure, extracted ring | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Fine LSB (ps) | 5 to 14 | 12.92 | 18.44 | 19.19 | 8.83 |
| Leading-edge stage delay (ps) | | 211.1 | 308.2 | 264.7 | 152.1 |
| Stage delay over LSB | | 16.3 | 16.7 | 13.8 | 17.2 |
| Gap of the widest pulse (stages) | at least 1.5 | 10.38 | 12.61 | 12.02 | 7.64 |
| Code of a zero input | at least 3 | 0 | 0 | 0 | 0 |

The extracted ring misses the line and zero-code rows because the
injector's replica stages carry none of the ring's drawn wiring, so inputs
under about 150 ps detect at once. Its LSB is 45 % above the schematic's,
because a tap carries about 3.5 fF of wiring against the schematic's
0.5 fF estimate. The channel still simulates the schematic ring until the
ring is re-sized for its drawn wiring.

Over seeds 1 to 20 the per-stage shrink has a sigma of 29 to 40 % of the
LSB on the mean, against a budget of 20 %, and a zero input codes 3 at
worst (`make mismatch`, doc/notes/mismatch.rst). At the crossings of supply,
temperature and skewed process the bare stage keeps its LSB inside 5 to
14 ps, but its stage delay over LSB reaches 24.7 (doc/notes/ring.rst,
section 2.1).

Rows not met, parts not built yet (model, sequencer bench and flow,
datasheet) and two planted faults are listed in `signoff/pending`, which
CI prints. The coarse ring runs at 0.88 ns (tt), 1.24 ns (ss) and 0.66 ns
(ff_cold) per period, from the block benches in `doc/notes/detect.rst`.
The bare ring stage is tabulated at the four corners by `make stage-table`
(doc/notes/ring.rst, section 2).

## Use

The project needs the sign-off command `signoff`, which is installed on the
design machines, together with ngspice, Icarus Verilog and the sky130A PDK
under `$PDK_ROOT`. Only a sign-off run whose last line reads `SIGNOFF PASS`
is signed off. Until every row is met, the run ends in `SIGNOFF OPEN` and
prints the open items of `signoff/pending`. There are two configurations:
`signoff/wrasse_tdc.toml` for the whole channel and `signoff/ps_ring.toml`
for the drawn PS ring alone, with its DRC, LVS and fine LSB on the
extraction. `make check` signs off both, side by side, and each
prints its own last line.

One short conversion sequence at typical (reset and calibration, a 1 ns
mode F input, a range change with its calibration and a 2 ns mode W input),
with its codes printed. It is one whole-channel transient of 440 ns, six
conversions in all. On commit 9677635, alone on the machine, it printed the
codes 119 (mode F) and 710 (mode W) and an analysis time of 523 s of one
core:

```
make demo
```

The tests and the whole sign-off, as CI runs them:

```
make check
```

The fault cases of the design review (missing stops, reset and range change
during a conversion, a start about 2 ns after the re-arm of the last, unknown
power-up state) are one longer run at typical, kept outside CI:

```
make review-cases
```

The core's power at typical (one 100 ns mode W conversion and the idle rest
of its 250 ns slot) runs outside CI until the routed sequencer's power report
exists, because the power row needs both. It prints the core's figure and
then fails, because the row's total cannot be formed yet:

```
make power
```

The mismatch benches (stage shrinks, replica offset, zero code and the flip
point of DFF1) run seeds 1 to 20 at the four corners on two cores, also
outside CI (doc/notes/mismatch.rst):

```
make mismatch
```

## Repository

| Folder | Contents |
|---|---|
| spice/ | one analog block a file |
| benches/ | ngspice decks, the channel testbench top with the co-simulated sequencer (channel.spice), and the scripts that read them |
| rtl/, tb/ | sequencer and its co-simulation wrapper and smoke test |
| layout/ | gdstk script of the drawn PS ring (`make layout`) and its picture |
| model/ | sizing tables (`make tables`, `make stage-table`, `make stage-crossings`) |
| signoff/ | sign-off configurations of the channel and the ring, locked limits and the pending list |
| tests/ | tests of the project's scripts; planted faults in tests/faults/ |
| doc/ | design review, design notes and failure notes |
