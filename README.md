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

RESULTS_TABLE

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
