Design review
=============

The plan was reviewed once before design work, on the specification and the plan alone, by reading and
hand calculation. A second reading of the plan added case 9. Cases 10 to 14 come from a review of the
first landed circuit and of its CI run, cases 15 to 19 from a review of the corners, the drawn core,
the model and the flow, cases 20 to 24 from a review of the plan of the tuning loop, and case 25 from a
reading of the documents. The table keeps each fault with its failing case, its severity, the fix in
the design and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 28 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A phase lead of 1/(wt C) leaves Q 3.4% high at tt and up to 6.8% high at ss_hot, because the lossy
       integrator's noise gain is about 2.5 at w0 and RQ dilutes a lead in the C1 path to a third.
     - cutoff and Q row
     - Rz of about 1.8/(wt C) in series with every capacitor section, (Rz + Ron) C = 5.74 ns in every
       section at every code; OTA currents from a constant-gm stage on rppd.
     - ``tune`` q_err_pct (0.06% at tt); ``capbank_tb`` tau spread over the 16 codes. Forced codes 0 and
       15 at every corner are not run yet.
   * - 2
     - A ``vcm`` made from ``ibias`` through rppd pulls the two virtual grounds apart by 14 mV and
       detunes the R2 bank against the others.
     - cutoff and Q row
     - ``vcm`` is the input common mode, sensed by two 1 MOhm rhigh on ``inp`` and ``inn`` and buffered.
     - ``tune``, ``noise`` and ``hd3`` print vg_cm_diff_mv (0.7 mV at tt) and out_cm_v.
   * - 3
     - Clamping the ``ibias`` diode in sleep lets the chip's 10 uA flow to vss, and flops clocked at
       4 MHz add about 1 uA.
     - power-down row
     - A stacked series switch opens the ``ibias`` leg in sleep; fbamp clamps open the ``vctl`` path.
     - ``wake`` prints idd_pd_ua with ``ibias`` fed from a pMOS mirror on ``vdd`` (0.64 uA at tt) and the
       pin currents ibias_pd_ua and ictl_pd_ua.
   * - 4
     - A 100 ns low pulse on ``wake`` between clock edges is never sampled, so ``ready`` rises before the
       output settles; a stopped clock leaves ``bias_en`` high.
     - sequencer bench, power-down row
     - Any low on ``wake`` clears the sequencer asynchronously; only its rising edge is synchronised.
     - ``seq_tb``: low pulses of 20, 100, 240 and 300 ns at eight clock phases, awake and during wake-up,
       and the clock stopped (0 failures).
   * - 5
     - Eight RfA of 100 kOhm behind the bench's 10 kOhm hold a 0.10 V source at 0.244 V at ss_cold.
     - span row
     - One buffer in the bias block drives the eight RfA; the pin sees one gate.
     - ``tune`` prints vctl_pin_v beside vctl_v; ``wake`` prints ictl_on_ua.
   * - 6
     - Mt sized near W/L 40 is tuned in weak inversion, where the midpoint bootstrap cannot straighten it.
     - HD3 row
     - Ron = Rp at about 0.1 V of overdrive (W/L 4.5 on the 10 kOhm branch); the trim starts at
       ``vctl`` = 0.17 V so that it lands there.
     - ``hd3`` at both ends of ``vctl`` and at the trimmed setting (worst -83.8 dBc at tt).
   * - 7
     - The branch switch has about 0.1 V of gate drive at the positive peak at ss_cold, so Ron swings 6:1.
     - HD3 row
     - Msw at W/L 457 and L = 0.35 um on the 10 kOhm branch; its 1 pF is part of the OTA loads.
     - ``rbank_hd3`` at ss_cold (-68 dBc for the network); ``hd3`` at ss_cold in CI.
   * - 8
     - A feedback-amplifier offset of 2.5 mV sigma, times G, moves the gate by 10 mV and mismatches the
       banks by 2.5% a side.
     - Q mismatch row
     - fbamp input pair sized for 0.67 mV sigma.
     - ``fbamp_mismatch`` over ten seeds; ``ac`` q_err_pct over ten mismatch samples (worst 1.07% at tt).
   * - 9
     - The plan let the input common mode range over 0.35 to 0.45 V. With G - 1 = 2 the gate drive of Mt
       is 2(vcm - vctl), so a 10 mV shift moves R by 1.6% (``rbank_tb`` at tt), and at 0.35 V and ss_cold
       the span shrinks.
     - cutoff and span rows
     - The input common mode is specified as 0.40 V +/- 5 mV, held by the driving stage, with the trim
       made at the operating common mode.
     - ``tune`` fc_err_cm_pct and ``hd3`` hd3_cm_dbc, rows cutoff_error_input_cm and hd3_input_cm, at
       every corner; ``tune`` at the seven crossings (``doc/crossings.rst``).
   * - 10
     - No phase margin was read. The loop was broken at the output stage's drains, which also opens the
       Miller loop, and the two-integrator loop holds the low-frequency phase near 180 degrees, which
       the margin code refused as positive feedback.
     - stability rows
     - Each OTA is broken at its output pins (common mode at its outputs with the sense resistors on the
       load side), each fbamp behind its Miller branches, and the margin is read at the last unity
       crossing against -180 degrees, unwrapped from the top of the sweep. The output-stage figure is
       printed beside it.
     - ``tests/test_measure.py`` (two-pole loop, double integrator, a positive loop that reads
       negative); ``ota_loop`` and ``fbamp_loop`` at every corner; ``ota_loop`` ring_peaks after a
       20 mV step; ``fbamp_block`` on the drawn fbamp.
   * - 11
     - 'Warning: singular matrix' at ``xbias.vb_z`` at ff_hot voided the trim benches, although gmin
       stepping recovered. The node does not float: it is tied to ``vb_o`` by the 10 kOhm nulling
       resistor and carries only the Miller capacitor's current.
     - rows 1 to 4 at one corner
     - The session fails only on a stopped analysis, a missing vector or a value that is not finite.
     - ``tests/test_ngspice.py`` (a deck that warns and completes, a deck whose operating point stops,
       a missing vector); ``tune``, ``noise`` and ``hd3`` at ff_hot.
   * - 12
     - ``wake`` at tt and ``main`` at ss_cold stopped with 'timestep too small' on a clock edge.
     - active current and main rows
     - Every stop fell 0.3 to 0.35 of the way through a 1 ns source edge, where an ideal source drove a
       kit buffer's input through its threshold. The buffers are now driven through 1 kOhm, and the
       kit's tie-high cell, whose inner node is held only by leakage, is gone from the sequencer (the
       first synchroniser stage samples ``clear_n``). At ff_hot a step of about 0.4 ns across a clock
       buffer's threshold still sent the Newton iterate to NaN, and every retry began from it; the
       clock, reset and wake sources now switch in 0.1 ns, as a logic driver does. The only simulator
       option added is KLU, which moved no printed figure by more than 0.04% at tt and ff_hot.
     - ``wake`` and ``main`` at all four corners in CI; ``seq_tb``.
   * - 13
     - The trim landed at the ends of the coarse range at ss_hot and ff_hot.
     - cutoff row
     - ``tune`` prints how far code 0 at 0.10 V lies above 1.00 MHz and code 15 at 0.50 V below it, as
       rows of at least 5%.
     - rows coarse_cover_above and coarse_cover_below at every corner; ``tune`` at the seven crossings
       (at least 13% on each side, ``doc/crossings.rst``).
   * - 14
     - Mt's gate drive is 2 (vcm - vctl), so the input common mode moves the cutoff by about 0.8% for
       5 mV.
     - cutoff row
     - The tolerance of 0.40 V +/- 5 mV is kept and shown without a new trim.
     - rows cutoff_error_input_cm and hd3_input_cm at every corner; ``tune`` at the crossings.
   * - 15
     - Row 3 was read on the ``rbank`` schematic. The extracted bank holds each of its 108 resistor
       bodies as a node tied to ground only through 1e15 Ohm, and the noise bench on it took 1675 s at
       tt.
     - noise row not met as written
     - Every filter bench runs the five drawn analog blocks extracted, with ``rshunt=1e12`` in the
       simulator options.
     - every filter bench at every corner; one whole run of the schematic with and without the option
       (``doc/failures.rst``, extracted bank crawled)
   * - 16
     - Every filter operating point took 766 Newton iterations of gmin stepping, and on the extracted
       blocks CI would pass 40 minutes.
     - CI time
     - Each command bench solves its first operating point from zero and starts every later analysis
       from it (nodesets on the amplifier and bias nodes, KLU for all but ``.noise``). The parallel
       fingers of every extracted cell are joined into one instance each (``make merged``).
     - ``op_iterations`` printed by every command bench; ``.ci/run`` on a clean clone in 626 s on the
       five extracted blocks with their fingers joined (README)
   * - 17
     - A trim made at tt and 27 C moves the cutoff by about +1.9% at -20 C and -2.7% at 85 C.
     - none of the rows, which trim at every corner; a chip trimmed once at test
     - The datasheet quotes the drift. The on-chip tuning loop of later work removes it.
     - ``tune`` at tt prints the cutoff at -20 and 85 C without a new trim
   * - 18
     - The specification limits the coarse steps to 8%, and no bench measured them.
     - coarse-step requirement unread
     - Rows ``coarse_step`` (the filter's cutoff steps at the trimmed ``vctl``) and ``capbank_step``
       (the drawn bank's capacitance steps).
     - ``tune`` and ``capbank_block`` at every corner of their configurations
   * - 19
     - The feedback amplifier's margin is 58.3 degrees in the filter at ff_hot and 57.7 degrees alone
       on its extracted netlist, against 55.
     - margin
     - The output nMOS is 0.5u/2u instead of 2u/8u (the same W/L, a sixteenth of the gate on ``drvn``),
       the Miller capacitors are 100 instead of 121 um^2 and the zero resistors 52 instead of 41 kOhm.
       The margin is at least 60 degrees at every corner, in the filter and alone.
     - ``fbamp_loop`` at the four corners and ``fbamp_block`` at tt, ss_cold and ff_hot (the README's
       results table); the bank's HD3 (``bank``) and the span (``tune``) at the same time
   * - 20
     - The tuning loop of the plan locks 1/(2 pi sqrt(2) R C1), while the filter's cutoff lies 3.7 to
       4.3% below it because of the OTAs' finite bandwidth, so the loop would land near 0.96 MHz.
     - row 1 in ``auto`` mode
     - The divider's ratio carries the typical shift of each band (1.155 at 1 MHz); the corner spread
       is a line of the loop's accuracy budget.
     - not built yet (``signoff/pending``, auto_mode)
   * - 21
     - Each reference tap of the loop feeds about 5 uA, so a plain resistor string puts the reference
       ratio 3.3% off and leaves 20% of the switched capacitor's charge unsettled.
     - the loop's 1% and row 1 in ``auto`` mode
     - V_R and V_C each from its own buffer with a reservoir capacitor.
     - not built yet (``signoff/pending``, auto_mode)
   * - 22
     - The replica bank's mismatch against the filter's banks is 0.6 to 1.0% at 3 sigma with the
       fbamp's 1 mV sigma of offset, against a 0.5% line of the budget.
     - the loop's 1%
     - fbamp offset towards 0.5 mV sigma, the replica drawn beside the banks in one orientation.
     - not built yet (``signoff/pending``, auto_mode)
   * - 23
     - Calibrated at 85 C near the end of the DAC's range, the loop runs out of range on cooling, and
       stepping one LSB a decision after a wake leaves the cutoff 2.5% low at ``ready``.
     - row 1 in ``auto`` mode across temperature
     - The calibration leaves 4.7% of range at either end, the DAC holds at an end, and each wake
       starts a binary catch-up search of +/- 32 LSB.
     - not built yet (``signoff/pending``, auto_mode)
   * - 24
     - A calibration from reset on transistors takes 14 to 30 minutes of one core a corner, which CI
       cannot hold.
     - CI time
     - CI runs single chopped decisions at codes bisected from the model (``lock``), and the model
       records the calibration; the whole calibration is a make target at tt.
     - not built yet (``signoff/pending``, auto_mode)
   * - 25
     - Drift quoted without supply and corner; ``rst_n`` at power-up unstated, though the sequencer
       lacks a power-on reset.
     - datasheet
     - Datasheet and README state the drift's conditions, and that ``rst_n`` or ``wake`` stays low
       until ``vdd`` is in range.
     - documents alone
