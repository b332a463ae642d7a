kurbiq datasheet
================

kurbiq is a hard macro on IHP SG13G2 that filters the receive path of a wearable health-monitor chip
ahead of its ADC. It is a fully differential second-order Tow-Thomas low-pass filter with 0 dB passband
gain, set to a 1 MHz Butterworth response from one 1.2 V supply. Its four resistors are
active-feedback MOSFET-RC banks (``rbank``) whose tuning transistors are gate-driven by folded-cascode
feedback amplifiers (``fbamp``) from one control voltage, and binary cap_cmim banks (``capbank``) set
the coarse frequency. A small sequencer (``wakeseq``) powers the filter down in sleep and raises
``ready`` once the output has settled after a wake request.

Figures in this datasheet come from the |run| unless stated otherwise. That run simulates the
five drawn analog blocks (``ota``, ``fbamp``, ``rbank``, ``capbank`` and ``bias``) as their extracted layouts
(capacitance only, parallel fingers joined), and the sequencer's routed gates and the decoder's kit
gates as schematic with junction areas and estimated wire loads. The figures on the drawn macro are
marked as such.

Block diagram
-------------

.. code-block:: text

   inp/inn --[Rin]--+--[C1 || RQ]--+ o1 --[R2]--+--[C2]--+-- outp/outn
                    |              |            |        |
                    +-----OTA1-----+            +--OTA2--+
                    |                                    |
                    +------[R3, outputs crossed]---------+

   Rin, RQ, R2, R3   rbank, each side driven by one fbamp from vctl
   C1, C2            capbank (C2 is two cells a side), code cc[3:0]
   bias              ibias mirrors, constant-gm OTA bias, vcm from the input common mode
   wakeseq           wake -> bias_en -> amp_en -> ready, on clk

The passband gain is R3/Rin, the pole frequency is 1/(R sqrt(C1 C2)) and Q is sqrt(C1/C2), so Q is a
capacitor ratio that neither ``vctl`` nor the codes move. The inversion of the classic Tow-Thomas loop
is a crossing of the differential wires of R3, so there are two OTAs and no inverter.

Each bank side has four switched rppd branches, one of which ``rc`` selects. In the selected branch a
series rppd leads to a tuning nMOS (Mt) at the OTA virtual ground, shunted by a parallel rppd.
High-value taps feed the branch midpoint to the ``fbamp``, which drives the gate of Mt to follow that
midpoint at signal frequencies. This cancels the drain-source term of the triode resistance and keeps
the bank linear over the whole control span.

The drawn analog cells are shown below (``doc/core.png``).

.. figure:: core.png

   Drawn layout of ``rbank``, ``fbamp``, ``capbank``, ``ota`` and ``bias`` from ``layout/core.py``, pictures
   by ``layout/picture.py``.

Pins
----

The pins are listed in the port order of the ``kurbiq`` subcircuit (``spice/kurbiq.sp``).

.. list-table::
   :header-rows: 1
   :widths: 14 10 24 52

   * - Pin
     - Direction
     - Level
     - Function
   * - ``inp``, ``inn``
     - input
     - common mode |input_cm|
     - Differential signal input. Its common mode sets that of the whole filter, so it must be
       driven before ``wake`` is asserted.
   * - ``outp``, ``outn``
     - output
     - common mode equal to the input's
     - Differential output to the ADC, 600 mVpp differential full scale.
   * - ``vctl``
     - input
     - |vctl_low| to |vctl_high|
     - Continuous tuning of all four banks. The cutoff falls as ``vctl`` rises.
   * - ``cc0`` to ``cc3``
     - input
     - CMOS
     - Coarse capacitor code ``cc[3:0]``, binary, ``cc0`` is the least significant bit.
   * - ``rc0``, ``rc1``
     - input
     - CMOS
     - Bandwidth code ``rc[1:0]``, decoded to one bank branch.
   * - ``ibias``
     - input
     - 10 uA into the pin
     - Reference current from the chip.
   * - ``clk``
     - input
     - CMOS, 4 MHz
     - Sequencer clock. It may be stopped in sleep.
   * - ``rst_n``
     - input
     - CMOS
     - Asynchronous reset, active low. Hold low until ``vdd`` is within its range, or hold ``wake`` low
       until then. The sequencer has no power-on reset, so with both high during a slow supply ramp
       ``ready`` rises before the output has settled.
   * - ``wake``
     - input
     - CMOS, asynchronous
     - Power request, active high.
   * - ``ready``
     - output
     - CMOS
     - Asserted when the output has settled after wake-up.
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
     - One supply for the analog blocks and the sequencer.

Layout
------

.. figure:: kurbiq_layout.png

   The macro, 1486.0 x 734.0 um (1.091 mm^2), drawn by ``layout/macro.py``, picture by
   ``layout/picture.py``. Inputs on the west edge, outputs on the east edge, the bias block and the
   sequencer at the west end, and the strip along the south edge kept free for the tuning loop.

The macro is delivered as ``build/layout/kurbiq.gds`` with its LEF (``build/layout/kurbiq.lef``, class
BLOCK, origin at the lower-left corner) and a Verilog blackbox (``rtl/kurbiq_blackbox.sv``). Every
metal layer from Metal1 to TopMetal2 is obstructed over the macro except at the pins. The pins are
1 um deep from their edge (``vdd`` 2 um). Positions are pin centres from the lower-left corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 16 14 14

   * - Pin
     - Edge
     - Layer
     - Width (um)
     - x (um)
     - y (um)
   * - ``inp``, ``inn``
     - west
     - Metal5
     - 0.4
     - 0.5
     - 454.5, 455.5
   * - ``ibias``
     - west
     - Metal5
     - 0.4
     - 0.5
     - 456.505
   * - ``vctl``
     - west
     - Metal5
     - 0.4
     - 0.5
     - 518.54
   * - ``rc0``, ``rc1``
     - west
     - Metal3
     - 0.2
     - 0.5
     - 353.5, 352.5
   * - ``rst_n``, ``wake``, ``clk``
     - west
     - Metal3
     - 0.2
     - 0.5
     - 605.58, 607.26, 608.1
   * - ``outp``, ``outn``
     - east
     - Metal5
     - 0.4
     - 1485.5
     - 479.0, 431.0
   * - ``cc0`` to ``cc3``
     - north
     - Metal4
     - 0.4
     - 435.6, 437.6, 439.6, 441.6
     - 733.5
   * - ``ready``
     - north
     - Metal4
     - 0.4
     - 168.0
     - 733.5
   * - ``vdd``
     - north
     - TopMetal2
     - 10
     - 255.0
     - 733.0
   * - ``vss``
     - north
     - TopMetal1
     - 10
     - 285.0
     - 733.5

The main function on the extracted macro (``macro_main``, the main deck's stimulus and record on the
macro's flat extracted netlist with the sequencer's routed cells, started from zero with ``uic``, from
``signoff run signoff/macro.toml`` in the same ``.ci/run``):

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain at 100 kHz after wake-up (limit +/-0.3 dB at tt, +/-0.5 dB)
     - -0.016 dB
     - -0.012 dB
     - -0.027 dB
   * - Rejection at 5 MHz
     - 27.97 dB
     - 31.23 dB
     - 24.81 dB
   * - ``ready`` rises, from the start of the record (``wake`` at 0.5 us)
     - 8.35 us
     - 8.35 us
     - 8.35 us

The transient starts from zero, with the supplies on and ``rst_n`` and ``wake`` low, because the flat
extracted macro's operating point does not converge at ss_cold; the gain agrees with the filter's own
``main`` bench within 0.001 dB at each corner. The top level adds 42 to 44 fF to each first virtual
ground, 28 fF to each second one, 56 to 58 fF to each first-integrator output and 60 to 69 fF to each
output (``make wiring`` on the same run's extracted macro), against the 40 and 60 fF that the filter's
own configuration estimates.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Quantity
     - Range
     - Notes
   * - Supply ``vdd``
     - 1.08 to 1.32 V
     - 1.2 V nominal
   * - Temperature
     - -20 to 85 C
     -
   * - Input common mode
     - |input_cm| +/- |input_cm_tolerance|
     - set before ``wake``
   * - ``ibias``
     - 10 uA into the pin
     - fed in the testbenches from a pMOS mirror on ``vdd``, so it counts in the supply current
   * - ``clk``
     - 4 MHz
     - the wake-up timing counts its periods
   * - ``vctl``
     - |vctl_low| to |vctl_high|
     - driven in the testbenches through 10 kOhm
   * - Output load
     - 2 pF to ground on each output
     - the ADC input in the testbenches
   * - Signal source
     - 100 Ohm on each input
     - as in the testbenches

The specification is verified at four corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -20 C, passives
wcs), ss_hot (ss, 1.08 V, 85 C, passives wcs) and ff_hot (ff, 1.32 V, 85 C, passives bcs).

Settings
--------

.. list-table::
   :header-rows: 1
   :widths: 12 18 70

   * - Setting
     - Range
     - Effect
   * - ``rc``
     - 0 to 3
     - Selects the bank branch of 40, 20, 10 or 5 kOhm at mid control, a band of 0.25, 0.5, 1 or
       2 MHz. The specified setting is ``rc`` = 2.
   * - ``cc``
     - 0 to 15
     - Adds ``cc`` unit capacitors to the fixed |fixed_units| units of every capacitor section. The
       cutoff falls as the code rises.
   * - ``vctl``
     - |vctl_low| to |vctl_high|
     - Sets the gate drive of every Mt through the feedback amplifiers. The cutoff falls as
       ``vctl`` rises.

Trimming
~~~~~~~~

The filter is trimmed to |target| with ``rc`` = 2 by the search in ``kurbiq/trim.py``, which the
``tune``, ``noise`` and ``hd3`` benches run on transistors before they measure. The cutoff is the
-3 dB frequency against the gain at 10 kHz, and Q is the gain at the 90-degree phase point over the
gain at 10 kHz.

1. The cutoff of code |start_code| at ``vctl`` = |vctl_mid| gives a first guess of the code from the
   capacitor ratio. The search then moves to a neighbouring code while that brings the cutoff at
   |vctl_mid| nearer |target|, at most |code_moves| times.
2. The cutoffs at |vctl_low| and |vctl_high| must bracket |target|. If they do not, the code is moved
   by one toward the target, at most |code_moves| times, and the search fails if the target is still
   outside. At code 0 or 15 the nearer end of ``vctl`` is kept instead, and the cutoff error shows
   the miss.
3. ``vctl`` is found by regula falsi (Illinois variant) on the logarithm of the cutoff, at most
   |iterations| steps, and the search stops within |tolerance| of |target|.

.. include:: datasheet_table.rst
   :end-before: .. specification table

A trim made once holds only at its temperature, because rppd and the tuning transistors drift while
the codes and ``vctl`` stay. Trimmed at |drift_corner|, 27 C and 1.2 V to |drift_fc|, the same setting
gives |drift_fc_cold| at -20 C (|drift_cold|) and |drift_fc_hot| at 85 C (|drift_hot|) at the same
supply and on the same models, from the ``tune`` bench of the |run|. The supply range and the slow and
fast corners move it further; that bench does not measure them. A chip that trims once at test must
budget the drift over its whole range of supply, temperature and process against the 2% cutoff
tolerance, or trim again in use.

Wake-up and sleep
-----------------

With ``wake`` low the bias block opens the ``ibias`` leg and clamps every mirror, the OTA and
``fbamp`` outputs are disabled and every Mt is off. The OTA outputs are then high impedance and the
output is a resistive image of the input, of opposite sign because R3 is crossed. With the wake
testbench's dc differential input of |wake_input|, v(outp,outn) sits at |asleep_ss_cold| (|asleep_ratio_ss_cold|
times the input) at ss_cold and at |asleep_tt| (|asleep_ratio_tt| times) at tt. These values are the mean of the
``wake`` bench's waveform over the second half of the sleep interval before ``wake`` rises at
|wake_at|, in the |run| (|wake_source|). Being a resistive image, the output asleep is zero for a zero
differential input.

``wakeseq`` synchronises the rising edge of ``wake`` in two flip-flops and asserts ``bias_en``. It
asserts ``amp_en`` four clock periods (1 us) later and ``ready`` 32 clock periods (8 us) after
``wake``. Any low on ``wake``, however short, clears ``amp_en``, ``ready`` and the count without a
clock edge, and ``bias_en`` falls at once, so a new request restarts the whole sequence. ``rst_n`` low
forces all three low.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - From the wake bench
     - ss_cold
     - tt
   * - Output settled within 1%, after ``wake``
     - |settle_ss_cold|
     - |settle_tt|
   * - ``ready`` asserted, after ``wake``
     - |ready_ss_cold|
     - |ready_tt|
   * - Supply current awake and settled
     - |idd_on_ss_cold|
     - |idd_on_tt|

.. figure:: wake.png

   Wake-up with a dc differential input. The supply current is averaged over each clock period,
   because every clock edge draws a short spike.

Characteristics
---------------

The magnitude response, the noise density and HD3 are measured at the trimmed setting of each corner.
HD3 is taken at 200 kHz and 600 mVpp differential output at both ends of the control span and at the
trimmed ``vctl``. The noise is from ``.noise`` and is referred to the input.

.. figure:: response.png

   Magnitude response at the trimmed setting at tt, ss_cold and ff_hot.

.. figure:: noise.png

   Input-referred noise density at the trimmed setting, with the integral from 10 kHz to 1 MHz of
   each corner.

.. figure:: hd3.png

   HD3 against ``vctl`` at the low end, the trimmed setting and the high end of the control span.

The noise figures are from ``.noise`` on every analog block extracted, the bank included, as row 3 of
the specification asks.

Model
-----

``kurbiq/model.py`` is the filter's model. A tuned branch is Rs in series with Rp in parallel with Mt's
channel, whose conductance follows the EKV interpolation from weak to strong inversion. The fbamp
drives Mt's gate along a line in ``vctl`` that stops at its output swing. The four banks and the two
capacitor banks, each with its lead resistance, are solved as the half circuit of the Tow-Thomas
network around two OTAs of two-pole gain with their input capacitance at the virtual grounds. The
noise adds 4kT/R of each bank at its virtual ground and each OTA's input noise (white floor and
flicker corner), integrated from 10 kHz to 1 MHz.

The ``model`` bench builds the model at each corner from four block decks in ``benches/model/``, on
the same netlists and corner as the filter runs:

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Deck
     - Parameters taken
   * - ``branch``
     - one ``rbank`` at ``rc`` = 2 with its gates swept from a source: Rs, Rp and Mt's beta, threshold
       and slope factor, fitted over the whole gate range
   * - ``drive``
     - the same bank with its two ``fbamp`` and the ``bias`` block, swept over ``vctl`` with both ends
       at the OTAs' output common mode: the gate drive line, its rails and the corner's temperature
   * - ``capbank``
     - one capacitor bank at every code at 1 MHz: C and the series lead resistance
   * - ``ota``
     - both OTAs open loop with the filter's loads: output common mode, open-loop gain, input
       capacitance and input noise
 
The bench then runs the trim search of the transistor benches on the model, sweeps the whole filter
on transistors over ``vctl`` from 0.10 to 0.50 V at the code that this search chose, and prints the
worst cutoff disagreement as ``model_agreement`` (3% at most), with the model's and the transistors'
Q and noise at the trimmed setting beside it.

.. figure:: model.png

   Cutoff against ``vctl`` at tt for five codes from the model, and at the trimmed code from the
   model and from transistors.

``make records`` writes ``doc/records.rst`` from the models that a run saved: the cutoff against
``vctl`` at every code and corner, and Q and noise over the codes. These records come from the
model, not from transistors.

Specification
-------------

The table holds every row of ``signoff/kurbiq.toml`` at each corner. A blank cell is a corner at which
the row is not required.

.. include:: datasheet_table.rst
   :start-after: .. specification table

Generated files
---------------

``make datasheet`` runs ``doc/plots.py``, which reads a signoff run folder (``build/signoff/kurbiq`` by
default, another with ``--run``) and writes ``doc/datasheet_table.rst`` and the PNGs ``response.png``,
``noise.png``, ``hd3.png``, ``wake.png``, ``core.png`` and ``model.png`` under ``doc/``. The PNGs are committed with
their generator. ``kurbiq_layout.png`` is written by ``layout/picture.py`` from the macro's GDS. Each plot names its run and how the blocks were simulated in its title. A missing
or malformed input file stops the figure that needs it with a message naming the file, and the
command then exits non-zero. The model plot reads the model bench's ``sweep.txt`` and ``codes.txt``.
