=============
Sizing tables
=============

The sizing tables give the drive, transconductance efficiency and speed of
the 1.8 V devices of the sky130A kit (``sky130_fd_pr__nfet_01v8`` and
``sky130_fd_pr__pfet_01v8``), and the delay of simple inverters built from
them. They are used to size the ring, detection and counter cells of the
channel before those cells are simulated on their own benches.

1. Corners
==========

The tables are produced at three of the four channel corners. ss_cold is left
out because it is neither the slowest nor the fastest delay corner. The
corners are listed below.

=========  =======  ==========  ===========
Corner     Models   Supply (V)  Temperature
=========  =======  ==========  ===========
tt         tt       1.80        27 C
ss_hot     ss       1.62        85 C
ff_cold    ff       1.98        -20 C
=========  =======  ==========  ===========

2. Device tables
================

2.1 Method
----------

The deck ``benches/tables/mos_sweep.sp`` holds one nfet and one pfet of
W = 1 um for each gate length (0.15, 0.25 and 0.5 um), with the body tied
to the source and the drain held 0.9 V away from the source. The gate voltage
is swept from 0 to 1.8 V in 10 mV steps (VGS for the nfet, VSG for the pfet),
which is independent of the corner supply. The deck derives three figures
from the BSIM4 operating point of each device.

=========  =================  ====================================
Figure     Unit               Definition
=========  =================  ====================================
gm/ID      1/V                gm over drain current
ID/W       uA/um              drain current of the 1 um device
ft         GHz                gm / (2 pi Cgg)
=========  =================  ====================================

Because Cgg excludes the junction and wire loads, ft is an upper bound on
the speed of a stage, useful for comparing lengths and corners rather than
for predicting delays.

2.2 Results at tt
-----------------

The main figures at tt are given below. The last three columns are read at
gm/ID = 10 /V, interpolated along the strong-inversion side of the sweep.

======  ======  ============  ========  ==========  ============  ===========
Device  L (um)  ID/W at 1.8   ft max    VGS at 10   ID/W at 10    ft at 10
                V (uA/um)     (GHz)     (V)         (uA/um)       (GHz)
======  ======  ============  ========  ==========  ============  ===========
nfet    0.15    426           93.5      0.857       22.4          47.9
nfet    0.25    313           41.5      0.849       14.1          16.6
nfet    0.50    205           13.3      0.811       8.0           4.7
pfet    0.15    143           29.3      0.771       4.2           7.2
pfet    0.25    85            14.3      0.975       3.4           4.1
pfet    0.50    44            4.7       1.072       2.0           1.2
======  ======  ============  ========  ==========  ============  ===========

The pfet loses far more drive than the nfet when its length grows from 0.15
to 0.25 um, because its threshold rises steeply with length in these models.
A pfet at 0.25 um needs about 1.7 times the width of a 0.15 um pfet for the
same current.

2.3 Corner spread
-----------------

The drive at full gate voltage over the three corners is given below for the
0.15 um devices.

======  =======================  =======================  =======================
Device  tt ID/W (uA/um)          ss_hot ID/W (uA/um)      ff_cold ID/W (uA/um)
======  =======================  =======================  =======================
nfet    426                      340                      519
pfet    143                      132                      137
======  =======================  =======================  =======================

Note that the pfet drive at a fixed VSG of 1.8 V barely moves with the
corner. The delay spread of the inverters in section 3 comes mostly from the
nfet and from the corner supply.

3. Inverter delay
=================

3.1 Method
----------

The deck ``benches/tables/inv_delay.sp`` builds one chain for each inverter
size and fan-out. A 30 ps source edge passes through two inverters of the
same size before it reaches the measured inverter, so the input slope is
that of a real stage. The inverter ahead of the measured one carries the same
fan-out, and the measured inverter drives one or four copies of itself. The
nets carry 0.5 fF wire estimates, raised to 1 fF on the input and output of
the fan-out 4 stage. Rise and fall delays are taken between the half-supply
crossings of input and output. Every size is simulated at L = 0.15 um and
L = 0.25 um.

3.2 Results
-----------

The fan-out 4 delays of all sizes are given below, in picoseconds, as rise
then fall.

==========  ==========  ======  ==============  ==============  ==============
Wn (um)     Wp (um)     L (um)  tt              ss_hot          ff_cold
==========  ==========  ======  ==============  ==============  ==============
0.42        0.42        0.15    102.5 / 81.0    146.8 / 133.7   76.3 / 50.4
0.42        0.84        0.15    84.2 / 82.2     120.0 / 128.7   65.8 / 56.0
0.42        1.26        0.15    83.5 / 87.5     120.4 / 135.1   65.4 / 61.7
0.84        1.68        0.15    77.0 / 73.3     104.9 / 105.8   62.4 / 53.0
0.42        0.42        0.25    239.4 / 136.5   316.5 / 212.7   188.2 / 89.6
0.42        0.84        0.25    212.1 / 130.7   289.1 / 200.0   157.3 / 88.0
0.42        1.26        0.25    207.1 / 132.2   284.4 / 197.2   154.6 / 91.7
0.84        1.68        0.25    197.1 / 136.0   263.9 / 196.9   150.5 / 96.4
==========  ==========  ======  ==============  ==============  ==============

The fan-out 1 delays at tt are given below in the same form.

==========  ==========  ==============  ==============
Wn (um)     Wp (um)     L = 0.15 um     L = 0.25 um
==========  ==========  ==============  ==============
0.42        0.42        42.2 / 30.3     91.1 / 48.5
0.42        0.84        32.0 / 31.7     74.6 / 49.2
0.42        1.26        30.1 / 34.6     69.0 / 51.7
0.84        1.68        28.4 / 27.4     67.7 / 49.6
==========  ==========  ==============  ==============

At L = 0.15 um a Wp/Wn ratio of 2 balances rise and fall at tt. At
L = 0.25 um the rise stays 1.3 to 1.6 times slower than the fall even at a
ratio of 3, so long-channel stages whose rising edge matters need their pfet
sized from the device table rather than by the usual ratio. Over all sizes
and fan-outs the ss_hot delays are 1.3 to 1.7 times the tt delays, and the
ff_cold delays 0.6 to 0.8 times.

4. Running the tables
=====================

The target ``make tables`` runs ``model/tables.py``, which replaces the
``CORNER``, ``CELSIUS`` and ``SUPPLY`` words of each deck, runs ngspice with
at most two processes at a time and writes the files below. A full run
takes about one minute.

===============================  ==============================================
File                             Contents
===============================  ==============================================
build/tables/mos_CORNER.csv      full sweep, one row for each device, length
                                 and gate voltage
build/tables/inverter_delay.csv  rise and fall delay for each corner, size,
                                 length and fan-out
build/tables/run/CORNER/         prepared decks and ngspice logs
===============================  ==============================================

The script also prints the compact tables, with the device figures read at
gm/ID = 5, 10, 15 and 20 /V. A dash marks a gm/ID value that the device does
not reach on the strong-inversion side of the sweep. The numbers in this
document come from ngspice 45 with the sky130A models on this machine.
