Mismatch
========

The filter's Q is set by the ratio of C1 to C2 and by four banks of the same value, and its output
offset comes from the OTAs, the banks and the feedback amplifiers. Both are read from the ``ac``
bench (``benches/ac.sp``, figures from ``python3 -m kurbiq.post ac``) over 30 fixed mismatch seeds at
tt and at ss_cold. The bench runs ``biquad`` at the nominal setting (``rc`` = 2, coarse code 7,
``vctl`` 0.17 V, input common mode 0.40 V) with no trim, so its cutoff shows the spread before any
retrim. CI runs the same bench over 10 seeds at tt for the Q mismatch row (at most 5%) and quotes
the offset as a stretch row.

Running
-------

``make mismatch`` runs ``benches/mismatch.py``, which calls, for each corner,

.. code-block:: text

   signoff sim signoff/kurbiq.toml ac --corner CORNER --samples 30 --out build/mismatch/CORNER -j 2

Sample k uses seed k at every corner, so a sample is the same draw of the kit's mismatch sections at
tt and at ss_cold. The script reads the offset from each sample's ``run.log`` and the cutoff and Q from
its ``post.log``, and fails if a sample is missing or a figure is absent, repeated or not a finite
number. It writes ``build/mismatch/samples.csv`` (every sample), ``build/mismatch/summary.csv`` and
``build/mismatch/state.log`` (date, commit and uncommitted changes). ``MISMATCH_CORNERS`` (default
``tt ss_cold``) and ``SAMPLES`` (default 30) set the run. Sigma is the sample standard deviation, and
the Q error is signed, 100 (Q / 0.7071 - 1).

Run on the extracted design
---------------------------

``make mismatch`` was run on 2026-12-23 at 13:05 UTC on commit 26a7842, whose working tree differed from
it only in ``doc/design_review.rst`` and ``doc/failures.rst``. Every analog block (``ota``, ``fbamp``,
``rbank``, ``capbank`` and ``bias``) is simulated as its extracted layout (capacitance only, fingers
joined by ``make merged``), and the decoder's kit cells as their schematics. Both corners completed all
30 samples. A joined transistor takes one mismatch draw for all of its fingers, where Magic's netlist
took one a finger, so the samples are other draws than those of earlier runs with the same seeds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - Limit
   * - Q error, worst (%)
     - -1.85 (sample 18)
     - +1.70 (sample 6)
     - 5 (each sample)
   * - Q error, mean and sigma (%)
     - -0.76, 0.56
     - -0.06, 0.86
     -
   * - Q, least and greatest
     - 0.6941, 0.7100
     - 0.6951, 0.7192
     -
   * - Cutoff before retrim, mean (MHz)
     - 0.9735
     - 0.7976
     -
   * - Cutoff sigma (MHz)
     - 0.0084 (0.86%)
     - 0.0108 (1.35%)
     -
   * - Cutoff, least and greatest (MHz)
     - 0.9541, 0.9891
     - 0.7729, 0.8178
     -
   * - Output offset, mean and sigma (mV)
     - +0.08, 0.84
     - +0.09, 0.72
     - quoted
   * - Output offset, worst (mV)
     - 1.77
     - 1.35
     - quoted
   * - Output offset, mean less and plus 3 sigma (mV)
     - -2.45, +2.61
     - -2.08, +2.27
     - quoted

The Q mismatch row holds at both corners with more than twice the margin. Against the run on the
schematic below, the mean Q error at tt moved from -0.19 to -0.76%, close to the 0.66% Q error that
``tune`` reads without mismatch on the extracted design at tt (``make characterise`` on the same
tree), and the cutoff sigma grew from 0.61 to 0.86% at tt. The difference of the two integrators' virtual-ground
common modes has a sigma of 2.79 mV (tt) and 2.83 mV (ss_cold) and reaches -6.6 and -8.4 mV in single
samples. The offset stays below 3 mV at 3 sigma at both corners.

Run on the schematic
--------------------

``make mismatch`` was run on 2026-12-22 at 17:12 UTC on commit 2e914f6, with uncommitted changes to
``spice/rbank.sp`` (resistors in equal segments as drawn, 160 lines), ``benches/tune.py``,
``kurbiq/trim.py``, ``benches/hd3.py``, ``benches/main.sp``, ``benches/wake.sp`` and
``signoff/kurbiq.toml`` (rows added). Of these the ``ac`` run reads only the bank's schematic and the
configuration, whose added rows do not concern the ``ac`` bench. The figures are from the schematic
(junction areas and estimated wire loads, no extraction). The ``fbamp`` schematic of that commit carries
no wire loads, since its drawn cell's extraction carries them. Both corners completed all 30 samples.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - Limit
   * - Q error, worst (%)
     - 1.49
     - 1.44
     - 5 (each sample)
   * - Q error, mean and sigma (%)
     - -0.19, 0.46
     - +0.45, 0.66
     -
   * - Q, least and greatest
     - 0.6966, 0.7102
     - 0.6975, 0.7173
     -
   * - Cutoff before retrim, mean (MHz)
     - 0.9882
     - 0.8075
     -
   * - Cutoff sigma (MHz)
     - 0.0060 (0.61%)
     - 0.0069 (0.86%)
     -
   * - Cutoff, least and greatest (MHz)
     - 0.9747, 0.9996
     - 0.7947, 0.8218
     -
   * - Output offset, mean and sigma (mV)
     - -0.16, 0.84
     - -0.11, 0.80
     - quoted
   * - Output offset, worst (mV)
     - 1.58
     - 1.56
     - quoted
   * - Output offset, mean less and plus 3 sigma (mV)
     - -2.67, +2.35
     - -2.53, +2.30
     - quoted

The Q mismatch row holds at both corners with more than three times margin. The worst sample is
sample 22 at tt and sample 3 at ss_cold. The cutoff spread from mismatch alone is below 1% sigma, small
against the corner shift (0.81 MHz at ss_cold before retrim), which the trim removes. The difference of
the two integrators' virtual-ground common modes, which the Q budget takes as zero, has a sigma of
2.55 mV at both corners and reaches -6.7 mV (tt) and -8.6 mV (ss_cold) in single samples. The offset
is quoted before any trim, as the specification asks.
