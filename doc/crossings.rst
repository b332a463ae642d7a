Crossing corners
================

kurbiq is signed off at four locked corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives
wcs), ss_hot (ss, 1.08 V, 85 C, wcs) and ff_hot (ff, 1.32 V, 85 C, bcs). The specification's ranges of
supply and temperature, and the independent corners of the transistors and the passives, allow other
combinations. Seven of them are run once outside CI, with the shortest testbench of each block and the
trim bench ``tune``, before the corners count as closed.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd and cap_cmim
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - bcs
   * - ff_high_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs
   * - ss_bcs_cold
     - ss
     - 1.08 V
     - -20 C
     - bcs
   * - ss_bcs_hot
     - ss
     - 1.08 V
     - 85 C
     - bcs
   * - ff_wcs_hot
     - ff
     - 1.08 V
     - 85 C
     - wcs
   * - tt_low
     - tt
     - 1.08 V
     - 27 C
     - typical
   * - tt_high
     - tt
     - 1.32 V
     - 27 C
     - typical

ss transistors with bcs passives are run cold, where the cutoff is highest and the headroom least, and
hot, where the control span is least. ff transistors with wcs passives are run hot, where the cutoff is
lowest (see Temperature of the mixed corners).

Running the crossings
---------------------

``make crossings`` runs ``benches/crossings.py``, which runs at most two simulations at once, each in
its own folder ``build/crossings/CORNER/BENCH``, and merges its results into
``build/crossings/runs.csv`` (status, run time and log of each run) and ``build/crossings/figures.csv``
(every figure printed as ``name = number``). A run fails on a non-zero exit, on an ngspice error line
(a failed measure included) and on a figure printed without a finite number.

.. list-table::
   :header-rows: 1

   * - Variable
     - Default
     - Meaning
   * - ``BENCHES``
     - ``ota fbamp rbank capbank bias tune``
     - a block name stands for its shortest testbench; a testbench name under ``benches/blocks`` and
       ``all`` (every one of them) are accepted too
   * - ``CORNERS``
     - the seven crossings
     - any corner of ``benches/crossings.toml`` or ``signoff/kurbiq.limits.toml``

``make crossings BENCHES=tune`` reruns the trim bench alone.

Each call first copies ``spice/*.sp`` to ``build/crossings/spice/STAMP`` and writes the date, the
commit and ``git diff --stat`` to ``build/crossings/state.log`` and the whole diff beside the copy.
Every run of that call reads the copy, so that edits made to the schematics while the runs go on
cannot mix two versions of a cell.

The trim bench runs through ``signoff sim benches/crossings.toml tune --corner NAME``, with
``-D schematics=`` pointing at the copy. The configuration ``benches/crossings.toml`` lies outside
``signoff/``, so CI never runs it, and ``signoff validate`` accepts it there. Its paths are taken from
the project's root. It is of kind ``models``, and ``signoff sim`` needs only its corners, the
``tune`` bench and the cells that the bench lists (the five analog leaf cells as schematics, in
``[library]``). Like the main configuration it also holds the ``[models]`` reason and names the trim
bench as the library's bench, and it carries the specification's rows 1 and 2 (cutoff error, Q error
and tuning span) with the locked limits, so that every run judges the trim figures.

A block testbench is a copy of the deck in ``benches/blocks`` in which the lines ``.lib
cornerMOSlv.lib``, ``.lib cornerRES.lib``, ``.lib cornerCAP.lib``, ``.temp`` and ``.param vdd`` take
the corner's values (a ``_mismatch`` section keeps its suffix) and the schematic includes point at the
copy. A deck that does not hold each of these lines exactly once, or lacks ``set num_threads=1``, is
refused.

Runs on the extracted design
----------------------------

Every analog block (``ota``, ``fbamp``, ``rbank``, ``capbank`` and ``bias``) is simulated in these runs as
its extracted layout (capacitance only, fingers joined by ``make merged``), in the block testbenches and
in the trim bench alike, and the decoder's kit cells as their schematics.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Started (2026-12-23)
     - Commit and uncommitted changes
   * - E
     - ``make crossings`` (the shortest deck of each block and ``tune``)
     - 13:07 UTC
     - 26a7842; ``doc/design_review.rst`` and ``doc/failures.rst`` only
   * - F
     - ``make crossings BENCHES=all`` (every block deck)
     - 13:16 UTC
     - 26a7842; as run E, and ``benches/crossings.py`` running ``ota_loop`` as the OTA's shortest deck
   * - G
     - ``python3 benches/crossings.py --benches fbamp_tb fbamp_mismatch rbank_tb --corners tt ss_cold
       ss_hot ff_hot``
     - 13:22 UTC
     - a702eb1, no uncommitted changes

Every crossing trims to 1.00 MHz and meets rows 1 and 2 and the coarse-step and coverage rows (run E).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ``vctl`` (V)
     - Cutoff error (%)
     - Q error (%)
     - Least span (%)
     - Input CM error (%)
     - Cover above (%)
     - Cover below (%)
     - Largest step (%)
     - Run time (s)
   * - ff_low_hot
     - 13
     - 0.168
     - 0.015
     - 0.50
     - 26.0
     - 0.54
     - 61.0
     - 25.5
     - 4.41
     - 127
   * - ff_high_cold
     - 15
     - 0.173
     - 0.000
     - 1.32
     - 29.5
     - 0.78
     - 71.3
     - 24.3
     - 4.39
     - 132
   * - ss_bcs_cold
     - 12
     - 0.170
     - 0.009
     - 0.08
     - 26.9
     - 1.18
     - 65.7
     - 24.2
     - 4.39
     - 118
   * - ss_bcs_hot
     - 11
     - 0.167
     - 0.003
     - 0.10
     - 23.3
     - 0.73
     - 55.7
     - 25.4
     - 4.42
     - 114
   * - ff_wcs_hot
     - 1
     - 0.176
     - 0.001
     - 0.12
     - 27.7
     - 0.58
     - 11.2
     - 49.7
     - 4.29
     - 123
   * - tt_low
     - 6
     - 0.176
     - 0.007
     - 0.18
     - 27.8
     - 0.84
     - 35.6
     - 38.7
     - 4.32
     - 115
   * - tt_high
     - 6
     - 0.174
     - 0.006
     - 1.04
     - 27.6
     - 0.83
     - 35.1
     - 38.7
     - 4.30
     - 126
   * - Limit
     -
     - 0.10 to 0.50
     - 2
     - 5
     - 20
     - 2
     - 5
     - 5
     - 8
     -

The difference of the two virtual-ground common modes stays within 2.6 mV (ss_bcs_cold) and the output
common mode within 0.396 to 0.408 V. ff_high_cold again needs the top coarse code, ff_wcs_hot leaves the
least room above the target (11.2%), and the least span (23.3%) is at ss_bcs_hot, as on the schematic.
Each search took about two minutes, against six to seventeen in the schematic runs below.

The block decks of run F give the figures below, with the OTA's loop testbench as its shortest deck.

.. list-table::
   :header-rows: 1

   * - Corner
     - OTA2 loop DM, CM margin (deg)
     - fbamp margin (deg)
     - fbamp closed loop (MHz)
     - fbamp offset sigma (mV)
     - rbank least span (%)
     - rbank HD3 worst (dBc)
     - capbank largest step (%)
     - capbank vg leakage (nA)
     - bias buffers least margin (deg)
     - bias start-up (us)
   * - ff_low_hot
     - 67.9, 70.9
     - 59.6
     - 13.37
     - 1.09
     - 24.7
     - -80.4
     - 4.47
     - 0.046
     - 75.3
     - 1.45
   * - ff_high_cold
     - 63.7, 79.3
     - 65.0
     - 14.82
     - 1.10
     - 28.2
     - -92.3
     - 4.47
     - 0.021
     - 72.8
     - 1.24
   * - ss_bcs_cold
     - 64.7, 75.3
     - 65.8
     - 15.10
     - 1.13
     - 23.1
     - -66.7
     - 4.47
     - 0.012
     - 71.6
     - 1.55
   * - ss_bcs_hot
     - 67.8, 69.6
     - 63.7
     - 12.64
     - 1.11
     - 20.5
     - -71.3
     - 4.47
     - 0.021
     - 72.4
     - 1.70
   * - ff_wcs_hot
     - 70.8, 82.3
     - 71.4
     - 10.10
     - 1.09
     - 27.4
     - -82.3
     - 4.42
     - 0.046
     - 81.3
     - 1.49
   * - tt_low
     - 67.6, 80.2
     - 71.4
     - 11.65
     - 1.11
     - 26.3
     - -74.3
     - 4.44
     - 0.019
     - 74.4
     - 1.54
   * - tt_high
     - 66.5, 82.1
     - 71.8
     - 11.57
     - 1.11
     - 26.3
     - -91.3
     - 4.44
     - 0.019
     - 75.4
     - 1.38

90 of the 105 runs of run F completed. ``ota_tb`` and ``bias_tb`` fail at every crossing with 'no such
device or model name', because they read currents and gm of named schematic devices, which the
extracted netlists number anew; their figures stay those of the schematic runs below. ``rbank_tb``
fails at ff_wcs_hot, and in run G at ss_cold and ss_hot, as on the schematic (see Tuned resistor bank).

``fbamp_tb`` loads the amplifier with a fixed 250 fF and reads 59.6 degrees at ff_low_hot and 60.0
degrees at ff_hot. The row's own bench, ``fbamp_block`` on an extracted bank side, gives 63.8 degrees at
ff_hot with a 1.08 V supply (``signoff sim signoff/fbamp.toml fbamp_block --corner ff_hot --at
vdd=1.08``) and 64.5 degrees at ff_hot. The closed-loop bandwidth is 9.36 MHz at ss_hot in run G
(11.2 MHz at ss_cold, 11.6 at tt, 13.3 at ff_hot), below the 10 MHz block budget there, which stays in
``signoff/pending``. The offset sigma over the ten seeds of ``fbamp_mismatch`` is 1.09 to 1.13 mV at every
corner and crossing, against 0.67 mV on the schematic. Over 60 seeds at tt_low the deck gives 0.84 mV
on Magic's netlist, 0.91 mV with the fingers joined and 0.66 mV on the schematic, so the ten seeds read
high; the 1 mV budget stays in ``signoff/pending``.

Runs on the schematic
---------------------

Every figure below is from the schematic (junction areas and estimated wire loads, no extraction). The
runs were made on 2026-12-22 while the drawn ``rbank`` and ``fbamp`` were being brought into the
schematics, so their state is part of the record.

.. list-table::
   :header-rows: 1

   * - Run
     - Command
     - Started
     - Commit and uncommitted changes
   * - A
     - ``python3 benches/crossings.py --benches all tune``
     - 16:25 UTC
     - 2313f41; ``spice/fbamp.sp`` (17 lines: resistors written in stripes, wire loads removed),
       ``spice/rbank.sp`` (161 lines: resistors in equal segments as drawn), ``kurbiq/ngspice.py`` (a
       singular-matrix warning that gmin stepping recovers no longer stops a search), and
       ``benches/tune.py`` and ``kurbiq/trim.py`` as edited at the time (they add the input
       common-mode and coarse-cover figures)
   * - B
     - ``python3 benches/crossings.py --benches all --corners ff_low_hot ff_high_cold ss_bcs_cold
       ff_wcs_hot tt_low tt_high tt ss_cold ss_hot ff_hot``
     - 17:04 UTC
     - 2e914f6 (``fbamp`` drawn, its schematic without wire loads); ``spice/rbank.sp`` (160 lines, as
       in run A but for comments)
   * - C
     - ``signoff sim benches/crossings.toml tune --corner ss_bcs_cold --at temp=85`` and ``--corner
       ff_wcs_hot --at temp=-20``, schematics of run B
     - 17:23 UTC
     - as run B
   * - D
     - ``python3 benches/crossings.py --benches all tune --corners ss_bcs_hot``
     - 17:31 UTC
     - 2e914f6, schematics equal to those of run B (``spice/rbank.sp`` committed since as 70f9589)

The trim bench figures come from runs A and D and the block testbench figures from runs B and D. Run B
also ran the decks at the four locked corners for comparison. Run C tried the opposite temperature of
each mixed corner, and ss_bcs_hot was added to the configuration after it. ``make crossings
BENCHES="all tune"`` repeats runs A and D.

Trim bench
----------

Every crossing trims to 1.00 MHz and meets rows 1 and 2. The last columns are the cutoff error when
the input common mode moves to 0.395 or 0.405 V after the trim at 0.40 V (worse end), and how far the
fastest setting (code 0, ``vctl`` 0.10 V) lies above 1.00 MHz and the slowest (code 15, 0.50 V) below
it.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - ``vctl`` (V)
     - Cutoff error (%)
     - Q error (%)
     - Least span (%)
     - Input CM error (%)
     - Cover above (%)
     - Cover below (%)
     - Run time (s)
   * - ff_low_hot
     - 14
     - 0.158
     - 0.002
     - 0.11
     - 26.0
     - 0.51
     - 64.6
     - 24.6
     - 380
   * - ff_high_cold
     - 15
     - 0.180
     - 0.003
     - 0.68
     - 29.5
     - 0.85
     - 75.3
     - 23.3
     - 433
   * - ss_bcs_cold
     - 13
     - 0.165
     - 0.019
     - 0.52
     - 26.8
     - 1.11
     - 69.5
     - 23.3
     - 440
   * - ss_bcs_hot
     - 11
     - 0.178
     - 0.004
     - 0.50
     - 23.3
     - 0.78
     - 59.2
     - 24.5
     - 397
   * - ff_wcs_hot
     - 2
     - 0.160
     - 0.002
     - 0.58
     - 27.7
     - 0.50
     - 13.3
     - 49.2
     - 1036
   * - tt_low
     - 7
     - 0.168
     - 0.001
     - 0.46
     - 27.7
     - 0.77
     - 38.3
     - 38.0
     - 408
   * - tt_high
     - 7
     - 0.165
     - 0.001
     - 0.33
     - 27.5
     - 0.76
     - 37.8
     - 38.0
     - 434
   * - Limit
     -
     - 0.10 to 0.50
     - 2
     - 5
     - 20
     -
     -
     -
     -

The difference of the two virtual-ground common modes stays within 2.6 mV (ss_bcs_cold) and the output
common mode within 0.396 to 0.408 V. ff_high_cold needs the top coarse code, and ff_wcs_hot leaves
the least room above the target (13.3%). The least span, 23.3% at code 2, is at ss_bcs_hot. It meets
the 20% of row 2 but not the 25% that the plan budgets at the worst corner. The ff_wcs_hot search took
17 minutes because its operating points needed repeated gmin stepping after singular-matrix warnings,
all of which recovered.

A first attempt at ff_low_hot (16:21 UTC, before run A, with the ngspice reader of commit 2313f41)
stopped at the first AC analysis on a singular-matrix warning at ``xdut.xbias.vb_z``, the same stop as
at ff_hot. The reader in run A lets gmin stepping recover from that warning, and the search completed.

Temperature of the mixed corners
--------------------------------

With bcs passives, ff_low_hot (85 C) trims at code 14 and ff_high_cold (-20 C) at code 15, with the
mid-control cutoff at code 7 at 1.206 and 1.272 MHz. The supply moves the cutoff little (tt_low and
tt_high both trim at code 7, 1.029 and 1.024 MHz at code 6), so the step is the temperature's: the
cutoff is highest cold, and ss_bcs_cold (1.177 MHz at code 7) is the right side for ss with bcs
passives. With wcs passives the cutoff falls as the temperature rises (rppd at 170 ppm/K), and
ff_wcs_hot (0.833 MHz at code 7, code 2) is the lowest of all the runs.

Run C checked the opposite temperatures. ff with wcs passives at -20 C trims at code 3 (0.882 MHz at
code 7) with 20.6% of room above the target and a least span of 31.0%, so ff_wcs_hot stays the harder
side. ss with bcs passives at 85 C trims at code 11 (1.140 MHz at code 7), but its least span is
23.3% against 26.8% cold, the least of every run. It hurts more on row 2, so it was added as
ss_bcs_hot and run in full (run D, whose trim figures equal run C's). The bank alone shows the same
loss of span hot (see Tuned resistor bank).

Block testbenches
-----------------

The shortest testbench of each block was chosen from one run of every deck at tt, two at a time
(commit 2313f41 with the changes of run A). Ties at the 0.1 s resolution were broken by one serial run
of the tied decks.

.. list-table::
   :header-rows: 1

   * - Block
     - Decks, run time at tt (s)
     - Serial run (s)
     - Chosen
   * - ``ota``
     - ota_tb 0.5, ota_loop 1.6, ota_wake 2.0, ota_hd3 10.3
     -
     - ota_tb
   * - ``fbamp``
     - fbamp_mismatch 3.4, fbamp_tb 3.9
     - 4.41, 5.33
     - fbamp_mismatch
   * - ``rbank``
     - rbank_tb 5.9, rbank_hd3 36.2
     -
     - rbank_tb
   * - ``capbank``
     - capbank_leak 0.3, capbank_ron 0.3, capbank_tb 0.3
     - 0.25, 0.27, 0.35
     - capbank_leak
   * - ``bias``
     - bias_pm 0.9, bias_tb 0.9, bias_mismatch 3.0, bias_startup 7.4
     - 0.86, 0.88
     - bias_pm

Runs B and D ran every deck, since all fifteen take about 80 s a corner. 162 of the 165 runs
completed. The three that failed are ``rbank_tb`` at ff_wcs_hot, ss_cold and ss_hot (see Tuned
resistor bank). The tables give the chosen deck's figures first and then the other decks' figures that
carry a block budget.

OTA
~~~

``ota_tb`` biases the OTA from an ideal 20 uA and loads it with 2 pF and 10 kOhm a side. Its
open-loop phase margin (27.8 degrees at tt) is not a stability figure. The loop figures with the real
feedback network come from ``ota_loop``.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (uA)
     - Noise at 100 kHz (nV/rtHz)
     - Flicker corner (kHz)
     - Output CM (V)
     - Loop unity gain, OTA2 and OTA1 (MHz)
     - DM phase margin, OTA2 (deg)
     - CM phase margin, OTA2 (deg)
   * - tt
     - 387
     - 6.30
     - 126
     - 0.402
     - 55.1, 50.4
     - 67.3
     - 85.5
   * - ss_cold
     - 372
     - 5.58
     - 141
     - 0.407
     - 72.5, 68.6
     - 58.3
     - 93.6
   * - ss_hot
     - 380
     - 7.38
     - 112
     - 0.402
     - 45.5, 41.9
     - 70.8
     - 84.8
   * - ff_hot
     - 396
     - 7.24
     - 126
     - 0.397
     - 41.1, 37.1
     - 68.3
     - 75.9
   * - ff_low_hot
     - 387
     - 7.28
     - 112
     - 0.398
     - 39.6, 35.7
     - 68.2
     - 74.8
   * - ff_high_cold
     - 397
     - 5.41
     - 141
     - 0.402
     - 64.6, 58.6
     - 64.2
     - 84.0
   * - ss_bcs_cold
     - 372
     - 5.62
     - 141
     - 0.407
     - 60.9, 55.2
     - 64.9
     - 80.1
   * - ss_bcs_hot
     - 380
     - 7.42
     - 126
     - 0.402
     - 39.7, 35.8
     - 68.0
     - 73.7
   * - ff_wcs_hot
     - 386
     - 7.21
     - 112
     - 0.398
     - 45.0, 41.3
     - 71.2
     - 85.7
   * - tt_low
     - 380
     - 6.33
     - 126
     - 0.403
     - 53.5, 48.8
     - 67.9
     - 84.3
   * - tt_high
     - 393
     - 6.28
     - 126
     - 0.402
     - 56.4, 51.7
     - 66.9
     - 86.2
   * - Budget
     - 400
     - 5
     - 50
     - 0.40
     - 50 (35 at ss_hot)
     - 60
     - 60

The OTA meets its supply and phase-margin budgets at every crossing. It misses its noise budget at every
corner, as at tt (worst 7.42 nV/rtHz at ss_bcs_hot and 7.38 at ss_hot), and its flicker corner lies
between 112 and 141 kHz. In the filter loop the unity-gain frequency falls below the 50 MHz of the
typical budget at every hot corner (39.6 to 45.5 MHz for OTA2) and for OTA1 at tt_low (48.8 MHz). The
lowest is 35.7 MHz for OTA1 at ff_low_hot, just above the 35 MHz allowed at ss_hot. The trim bench's Q
error at ff_low_hot is 0.11%, so the lead still tracks there. The differential margin of 58.3 degrees at
ss_cold is a locked corner's, and the crossings keep at least 64.2 degrees.

Feedback amplifier
~~~~~~~~~~~~~~~~~~

``fbamp_mismatch`` draws ten fixed seeds of the kit's mismatch sections at the corner, and
``fbamp_tb`` gives the loop, the closed-loop bandwidth and the swing with a 10 kOhm bank side as load.
The ``fbamp`` schematic of every run carries no wire loads, since the drawn cell's extraction carries
them.

.. list-table::
   :header-rows: 1

   * - Corner
     - Offset mean, sigma (mV)
     - Supply (uA)
     - Closed-loop bandwidth (MHz)
     - Phase margin (deg)
     - Gate low, vdd less gate high (mV)
   * - tt
     - 0.36, 0.67
     - 28.3
     - 10.2
     - 71.8
     - 8, 5
   * - ss_cold
     - 0.17, 0.71
     - 26.5
     - 8.98
     - 80.3
     - 5, 3
   * - ss_hot
     - 0.17, 0.68
     - 26.8
     - 7.93
     - 76.3
     - 12, 6
   * - ff_hot
     - 0.61, 0.66
     - 29.1
     - 12.1
     - 61.1
     - 14, 9
   * - ff_low_hot
     - 0.40, 0.66
     - 28.4
     - 12.0
     - 61.2
     - 17, 8
   * - ff_high_cold
     - 0.51, 0.67
     - 29.1
     - 13.5
     - 65.0
     - 7, 5
   * - ss_bcs_cold
     - 0.18, 0.71
     - 26.8
     - 12.3
     - 68.5
     - 9, 6
   * - ss_bcs_hot
     - 0.18, 0.68
     - 27.2
     - 11.1
     - 64.6
     - 19, 9
   * - ff_wcs_hot
     - 0.39, 0.66
     - 28.0
     - 8.72
     - 72.5
     - 10, 5
   * - tt_low
     - 0.25, 0.68
     - 27.5
     - 9.89
     - 72.8
     - 9, 5
   * - tt_high
     - 0.47, 0.67
     - 28.7
     - 10.3
     - 71.6
     - 7, 5
   * - Budget
     - sigma 1
     - 30
     - 10
     - 60
     - 100, 100

The closed-loop bandwidth misses its 10 MHz budget at ff_wcs_hot (8.72 MHz) and tt_low (9.89 MHz), as
it does at the locked ss_cold (8.98 MHz) and ss_hot (7.93 MHz) corners. It follows the wcs
capacitors and the low supply. Every other figure meets its budget at every corner.

Tuned resistor bank
~~~~~~~~~~~~~~~~~~~

``rbank_tb`` sweeps ``vctl`` from 0.10 to 0.50 V at each ``rsel`` code with both fbamps driving the
gates, and finds the control voltage at which the bank reaches its nominal value. The table gives the
10 kOhm branch (``rsel`` 2) and the least span of the four branches.

.. list-table::
   :header-rows: 1

   * - Corner
     - R at ``vctl`` 0.10 V (kOhm)
     - R at 0.50 V (kOhm)
     - ``vctl`` at 10 kOhm (V)
     - Least span (%)
     - Run
   * - tt
     - 9.13
     - 12.51
     - 0.169
     - 26.3
     - completed
   * - ss_cold
     - 9.92
     - 13.67
     - 0.106
     - 26.5
     - failed
   * - ss_hot
     - 10.46
     - 13.87
     - none
     - 23.8
     - failed
   * - ff_hot
     - 8.50
     - 11.39
     - 0.235
     - 24.8
     - completed
   * - ff_low_hot
     - 8.50
     - 11.39
     - 0.235
     - 24.7
     - completed
   * - ff_high_cold
     - 7.98
     - 11.23
     - 0.227
     - 28.2
     - completed
   * - ss_bcs_cold
     - 8.49
     - 11.24
     - 0.177
     - 23.1
     - completed
   * - ss_bcs_hot
     - 8.94
     - 11.40
     - 0.182
     - 20.5
     - completed
   * - ff_wcs_hot
     - 10.00
     - 13.86
     - none
     - 27.4
     - failed
   * - tt_low
     - 9.14
     - 12.52
     - 0.169
     - 26.3
     - completed
   * - tt_high
     - 9.13
     - 12.51
     - 0.169
     - 26.3
     - completed

At ff_wcs_hot the bank stops working as its testbench expects: with wcs rppd the lowest resistance,
at ``vctl`` 0.10 V, is already 39.9, 20.2, 10.0 and 4.99 kOhm for the four branches, so no control
voltage in range gives the nominal value and the deck's measure of the tuned point fails. The same
happens at the locked ss_hot corner (every branch) and ss_cold (the 40 and 20 kOhm branches). In the
filter the coarse code takes up this offset, and the trim bench reaches 1.00 MHz at ff_wcs_hot.

The plan budgets the continuous span at 35% at tt and 25% at the worst corner. The bank alone spans
26.3% at tt, and less than 25% at ss_bcs_hot (20.5%, 40 kOhm branch), ss_bcs_cold (23.1%) and
ff_low_hot (24.7%), as at the locked ss_hot (23.8%) and ff_hot (24.8%) corners. The filter's least
span over the 16 codes is 23.3% at ss_bcs_hot and 26.0% to 29.5% at the other crossings.

Capacitor bank
~~~~~~~~~~~~~~

``capbank_leak`` holds every switch off and reads the leakage into the virtual ground. It is at most
0.035 nA (ff_low_hot, ff_wcs_hot and ff_hot). ``capbank_tb`` gives the largest code step as 4.17% at
every corner (budget 4.2%) and 7.84 to 15.56 pF over the codes and corners. The spread of the section
time constant over the 16 codes, which the phase lead relies on, rises from 0.20% at tt to 1.37% at
ss_bcs_cold, where ``capbank_ron`` puts 5.4% of the 8 Cu section's series resistance in its switch
(1.7% at tt).

Bias
~~~~

``bias_pm`` reads the loops of the ``vctl`` buffer (at 0.10, 0.30 and 0.50 V) and the ``vcm``
buffer. The least phase margin at a crossing is 72.8 degrees (ss_bcs_cold, ``vctl`` buffer at
0.50 V). Its DC loop gain falls to 24.8 dB at ff_wcs_hot at 0.50 V (39.4 dB at tt). ``bias_tb`` draws
43.0 to 56.0 uA at the crossings (budget 80 uA), and the ``vctl`` buffer's error is largest at
ff_wcs_hot, 4.43 mV (1.65 mV at tt).

Open items
----------

The following are not met at a crossing and are recorded here, not mended:

- ``rbank_tb`` fails at ff_wcs_hot (and at the locked ss_cold and ss_hot), because the nominal
  resistance lies below the bank's range with wcs rppd.
- The ``fbamp`` closed-loop bandwidth is 8.72 MHz at ff_wcs_hot and 9.89 MHz at tt_low against 10 MHz.
- The OTA's noise at 100 kHz (up to 7.42 nV/rtHz, ss_bcs_hot) and flicker corner (up to 141 kHz)
  miss their budgets at every corner.
- The OTA's unity-gain frequency in the filter loop is 39.6 to 45.0 MHz (OTA2) and 35.7 to 41.3 MHz
  (OTA1) at the hot crossings, and 48.8 MHz (OTA1) at tt_low, against 50 MHz typical.
- The filter's least span is 23.3% at ss_bcs_hot, and the bank's own span 20.5% there, 23.1% at
  ss_bcs_cold and 24.7% at ff_low_hot, against the plan's 25% at the worst corner. Row 2 (20%) is met.
