# wrasse-tdc

wrasse-tdc is a two-range time-to-digital converter for the SkyWater SKY130
process (sky130A, 1.8 V devices). It is one per-column timestamp channel of
a fluorescence-lifetime and time-of-flight image sensor. A 32-stage
pulse-shrinking ring resolves about 9 ps, and its completion detection uses
a built-in offset pulse. In mode F (`range` low) the ring alone converts
lifetime bins up to 1.5 ns. In mode W (`range` high) a 15-stage gated ring
oscillator counts coarse periods up to 200 ns and the ring converts the
residue. A SystemVerilog sequencer runs the calibration of the coarse period
and assembles the code. K holds at the temperature and supply at which it
was taken (the coarse period spans 98.9 fine codes at ss_hot and 111.7 at
ss_cold), so the channel must be calibrated again, by a range change, after
either has moved. A stop is taken only by a conversion that has started, the
user's start and stop are held off through every calibration state, and the
watchdog lets a 200 ns conversion finish. `clk` must run at 200 MHz, because
the watchdog's limits are counted in its cycles.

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

The table below gives the figures of this revision. The channel rows come
from the sign-off run of a local `.ci/run` of commit a40a469 (clean clone,
empty HOME, CI=true, exit 0). Every bench simulated the drawn PS ring as
extracted (wiring capacitance included) and the other blocks as schematics
with estimated wire loads. That run shared the machine with the review
cases, so it was given four channel jobs and one ring job
(`CHANNEL_JOBS=4 RING_JOBS=1`) and took 131 minutes. The core's power was
last simulated on the second-cut ring (`make power` on the working tree of
70fbcfe) and has not been run again since the ring was re-sized.

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Fine LSB, fitted over conversions (ps) | 5 to 14 | 8.77 | 12.50 | 11.07 | 6.43 | ring |
| Shrink per stage, laps 1 to 3, spread (%) | at most 5 | 0.18 | 2.18 | 1.22 | 0.45 | ring |
| Worst conversion from the fitted line (LSB) | at most 2 | 0.78 | 0.00 | 0.99 | 1.06 | ring |
| Gap of the widest pulse (stages) | at least 1.5 | 6.41 | 9.37 | 8.09 | 2.95 | ring |
| Code of a zero input | at least 3 | 7 | 7 | 12 | 7 | ring |
| Mode W over mode F slope | 0.95 to 1.05 | 1.0069 | 1.0150 | 1.0030 | 1.0053 | function |
| Mode F conversion of 1.5 ns (ns) | at most 40 | 29.9 | 31.6 | 30.3 | 29.1 | function |
| Mode W code error, four inputs (LSB) | 2 at tt, 4 | 1.148 | 0.882 | 0.409 | 0.464 | code_w |
| Sum of the 32 taps after one abort of a full ring (V) | at most 0.2 | 0.0001 | 0.0004 | 0.00002 | 0.0001 | full_ring |
| Conversion of 0.5 ns after that abort (ns) | at most 40 | 12.97 | 14.59 | 14.19 | 12.07 | full_ring |
| Sequencer testbench, failed checks of 19156 | 0 | 0 | | | | logic |
| Sequencer outputs unknown after reset | 0 | 0 | | | | logic |
| Core power, 4 MS/s mode W, sequencer excluded (mW) | total at most 2 | 0.562 | | | | power (make power, second-cut ring) |
| Sequencer power, 4 MS/s mode W, estimate (mW) | 0.3 in the plan | 0.273 | | | | make seq-power, no clock tree |

The testbench runs every case at the block timing of each of the four
corners (sequencer note, entries 7 to 10). The planted faults (the leading
stack of the ring stage written narrower, a missing contact in the ring
layout, and the +1 dropped from K) were each caught in that run.

The drawn ring's own configuration (`signoff/ps_ring.toml`) signs off its
DRC, LVS, the planted contact fault and `fine_lsb` on its extraction at the
four corners, and that run ended in `SIGNOFF PASS`. Its ring bench is the
channel's, with the same figures. The ring is 123.8 um by 28.9 um
(doc/notes/layout.rst). The kit's KLayout deck does not hold psd.5a or
licon.15, so `make test` runs these two rules on the ring
(`make layout-rules`), and a planted fault of each must fail them.

Over seeds 1 to 20 at the four corners the per-stage shrink has a sigma of
12.2 to 13.5 % of the LSB on the mean and 15.9 % at worst, against a budget
of 20 %, and with lead and trail rising together at the injector, a zero
input codes at least 7 (`make mismatch`,
doc/notes/mismatch.rst). At ten crossings of supply, temperature and skewed
process the bare stage keeps its LSB inside 5 to 14 ps, and the channel
meets its rows at the two fs crossings at 85 C (doc/notes/ring.rst,
section 2). A mode W sweep of the stop over one coarse period after
calibration rises at every step, with every step within 1.7 LSB of the mean,
at tt and ss_hot on the second-cut ring (`make stop-sweep` on commit
293247d, doc/notes/handover.rst). On 8123f61 at tt it still rises at every
step (within 1.4 LSB of the mean), but the step at the coarse boundary
differs from K by 1.5 LSB, over the 1 LSB allowed (`signoff/pending`).

Rows not met, parts not built yet (model, sequencer flow, datasheet) and
one planted fault are listed in `signoff/pending`, which CI prints. The coarse ring runs at 0.88 ns (tt), 1.24 ns (ss) and 0.66 ns
(ff_cold) per period (doc/notes/handover.rst). The bare ring stage is
tabulated at the four corners by `make stage-table` (doc/notes/ring.rst,
section 2).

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

One short conversion sequence at typical: reset and the start-up
calibration in mode W, then one 17.4 ns input, printed as a user reads it
(mode, input, code, and the code's time at the LSB that calibration gives,
the coarse period over K). It is one whole-channel transient of 265 ns,
three conversions in all, on the schematic ring with the extracted wire
loads. On commit 0befe3c it printed K = 101 codes for a coarse period of
881.9 ps (8.73 ps a code) and code 2048 for the 17.4 ns input (coarse
count 21, fine code 98), 17324 ps at that LSB. It took 834 s of one core
with two to four other runs on the machine (1145 s with ten), over the
10 minutes it is meant to take (`signoff/pending`):

```
make demo
```

The tests and the whole sign-off, as CI runs them:

```
make check
```

The fault cases of the design review are three whole-channel runs, kept
outside CI because of their length: missing stops, a reset and a range
change during a conversion, a start about 2 ns after the re-arm of the
last and an unknown power-up state (`cases`); a 199.5 ns input followed by
a start 250 ns after it, and an early stop in mode W (`cases_slot`); user
edges through the first calibration, a stop with no start, a range change
during a mode W conversion and an early stop in mode F (`cases_stop`).
Each case is printed as met or missed (doc/notes/cases.rst):

```
make review-cases
```

The sequencer's power is estimated from its synthesised netlist at tt, with
switching from an Icarus run of 4 MS/s mode W conversions and without clock
tree or wiring (sequencer note, entries 9 and 10):

```
make seq-power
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

The hand-over benches (coarse period, stop margins and calibration
residues; DFF1's unresolved window) and the mode W sweep of the stop over
one coarse period after calibration, about 37 minutes of one core at each
corner, run outside CI too (doc/notes/handover.rst):

```
make handover
make aperture
make stop-sweep
```

The blocks other than the ring stage run at the four corners and twelve
crossings of supply, temperature, process and passives, and the bare ring
stage at ten (doc/notes/crossings.rst, doc/notes/ring.rst):

```
make block-crossings
make stage-crossings
```

## Repository

| Folder | Contents |
|---|---|
| spice/ | one analog block a file |
| benches/ | ngspice decks, the channel testbench top with the co-simulated sequencer (channel.spice), and the scripts that read them |
| rtl/, tb/ | sequencer, its co-simulation wrapper, smoke test, self-checking testbench with its core model, and reset test |
| flow/ | power estimate of the synthesised sequencer (`make seq-power`) |
| layout/ | gdstk script of the drawn PS ring (`make layout`), its picture, and the two kit rules that the kit's KLayout deck lacks |
| model/ | sizing tables (`make tables`, `make stage-table`, `make stage-crossings`) |
| signoff/ | sign-off configurations of the channel and the ring, locked limits and the pending list |
| tests/ | tests of the project's scripts; planted faults in tests/faults/ |
| doc/ | design review, design notes and failure notes |
