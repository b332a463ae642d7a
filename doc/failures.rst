Design failures
===============

Each entry gives what failed, its cause and the fix that is in the design now. Figures come from the
block testbenches in ``benches/blocks`` on the schematic unless stated otherwise.

OTA
---

Wide fingers gave nonsense currents
   A pMOS drawn with more than 10 um a finger (w=400u ng=8) conducted 0.7 uA instead of about 150 uA in
   the kit's model. Every device now keeps W/ng at or below 10 um.

Noise budget out of reach at 0.40 mA
   pMOS flicker noise in this kit is high (about 59 nV/rtHz at 1 kHz for 150 um^2 at 100 uA), so the
   first pair of 0.5 nV/rtHz class missed badly. The pair was doubled to 1600u/0.45u and the fixed loads
   lengthened, which gives 6.3 nV/rtHz at 100 kHz at tt. The block budget of 5 nV/rtHz is still missed;
   the filter's own noise figure is what the specification judges.

False notch in the loop gain
   Two bench copies shared one 1 kOhm feed to ``vcm``, so the common-mode injection leaked into the
   differential copy. Each copy now has its own feed, and the loop gain uses Tian's formula, because
   Middlebrook's is wrong for a bilateral break.

Series switch at the bias pin starved the OTA
   The ``ib`` pin sits at 0.56 V at ss_cold, so a series pMOS switch there had no gate drive and the
   supply fell to 140 uA. The switch was removed; the diode sits on the pin with a pull-up for sleep.

Output common-mode error and margin
   The common-mode loop gain was too low (15 mV error at ff_hot), and with CMFB loads at L = 3 um its
   phase margin was 59 degrees. A wider CM pair, 40% of the load under CMFB and L = 1.5 um give 7.4 mV
   worst case and 85 degrees.

Differential phase margin at ss_cold
   52.6 degrees with the first compensation. Less nulling-resistor boost and Cc raised to 5.8 pF give
   58.3 degrees, at about 6 MHz of unity-gain frequency at tt.

Off-grid rows in the drawn OTA
   The first DRC run of the drawn OTA had 5 nm off-grid errors on every layer. The bent lengths of the
   rhigh bias and sense resistors and the wake-pulse resistor (14.717, 10.769 and 13.546 um a stripe)
   were off the 5 nm grid, and every row stacked under them inherited the offset. The lengths are now on
   the grid (14.715, 10.77 and 13.545 um, model lengths within 0.02%), and each row's extent is rounded
   to 0.01 um before the rows are stacked.

Common-mode margin on the extracted OTA
   At ff_hot the common-mode loop margin fell from 62.5 degrees (schematic with estimated wire loads)
   to 57.0 degrees on the first extracted OTA, because ``cms`` carried 34 fF and ``nc`` 42 fF against 5
   and 10 fF estimated. Both ran from the sense row at the bottom of the cell to the common-mode pair at
   the top. The pair now sits under the input pair, which gives 27 and 36 fF and 58.0 degrees
   (``ota_loop`` at ff_hot on a configuration with the extracted OTA).

Unequal wiring on the first-stage outputs
   ``x1`` carries about 76 fF more to ``vss`` than ``x2`` (348 against 291 fF in all), because in each
   channel of the input pair the dummies' ``vss`` track runs beside ``x1`` only. Declaring ``tail`` a
   quiet net moved the excess to ``x2`` and doubled the coupling to ``tail``, so it was left. Against the
   5.8 pF Miller capacitor the imbalance is about 1%.

Tuned bank and feedback amplifier
---------------------------------

Branch switch at minimum length
   At ss_cold with 0.11 V of gate drive, Msw at L = 0.13 um had about five times the on-resistance per
   width of L = 0.35 um (short-channel threshold rise). Msw is now L = 0.35 um at W/L 457 on the
   10 kOhm branch.

Loop gain read from the closed loop
   v(minus)/(v(sense) - v(minus)) showed 66 to 100 degrees while the true margin was 27 degrees. The
   loop is now broken for real (current injection across a gate stopper, and Tian's method at the output
   stage in ``fbamp_loop``).

Transistors at the edge of saturation
   The folding sinks, the top mirror and the pMOS cascode had 32 to 58 mV of margin, which slowed the
   internal nodes. They were resized to 65 to 80 mV of margin.

Right-half-plane zero
   Plain Miller compensation left a zero near 30 MHz because the output nMOS is weak (23 uS).
   Cascode compensation with 41 kOhm in series gains about 20 degrees.

Sense node followed the inverting input
   The 83 kOhm tap source and the pair's 212 fF let the sense node follow the inverting input, so the
   drive lagged 33 degrees at 10 MHz. The pair was cut from 40 to 24 um^2 (0.67 mV sigma offset).

Closed-loop sag
   A lead capacitor across RfB alone sagged the closed-loop response to 3.9 MHz. A capacitive divider
   across RfA and RfB (338 and 152 fF) restores a flat response to 10 MHz.

Thin margin from a slow output nMOS
   The feedback amplifier's loop margin was 57.9 degrees alone on its extracted netlist and 58.9 degrees
   in the filter, both at ff_hot with ``vctl`` high, where the gate sits at 0.22 V, the output nMOS is
   in triode and the pMOS cascode has 86 mV against 163 mV of saturation voltage. The output nMOS at
   2u/8u put a 16 um^2 gate on ``drvn``. At 0.5u/2u, the same W/L and so the same ``drvn``, it gains 4
   to 8 degrees at ff_hot on the schematic. That left room to cut Cc from 121 to 100 um^2 a side for
   the closed-loop bandwidth and to raise the zero resistors from 41 to 52 kOhm. A larger Cc or zero
   resistor alone dropped the closed-loop bandwidth below 10 MHz, and at 81 kOhm the loop gain at
   ss_cold came back above unity near 30 MHz. A wider output nMOS (0.75u/2u, or twice the W/L at
   L = 4 um) gave 68 to 71 degrees at ff_hot but peaked the closed loop by 1.2 to 3 dB near 70 MHz.
   The margin is now 64.5 degrees alone and 62.9 degrees in the filter, both at ff_hot
   (``signoff run signoff/fbamp.toml``, ``signoff sim signoff/kurbiq.toml fbamp_loop`` at the four
   corners), with the bank's HD3 at ss_cold still -68.0 dBc and the span at ss_hot 25.3%.

Switch fingers slowed every filter run
   Magic's extraction writes every finger as a transistor of its own, and the bank's branch switches
   were drawn in 5 um fingers, so each extracted bank held 250 PSP transistors against 16 instances in
   its schematic. With four banks in the filter their evaluation was about a third of the cost of every
   Newton iteration, and the CI time estimated from single benches passed its 30-minute aim. The switches are now drawn in 10 um fingers, the
   widest that this project allows (see "Wide fingers gave nonsense currents"), with the same W and L.
   The extracted bank holds 130 transistors, an operating point of the filter at tt costs 12.2 instead of
   17.7 ms an iteration, and the bank's HD3 at ss_cold went from -65.2 to -68.0 dBc
   (``signoff run signoff/rbank.toml``).

Via spacing in the wider switch row
   Packed from the left edge, the first switch pair's source tap and the first resistor drop put their
   Via2 cuts 0.19 um apart on one track (V2.b), and the rhigh row's end dummy put its tie cut 0.25 um from
   the first array's dummy cut (V1.b). The switch pairs are now spread with half a gap at each end, and
   the rhigh row keeps 1 um clear at both ends. The wiring checker in ``layout/rbank.py`` could not see
   either, because both pairs of cuts shared a net.

Capacitor bank and bias
-----------------------

Narrow switch fingers
   4 um fingers gave 170 Ohm on the 8 Cu switch at ss_cold, 1.7 times a single wide finger, because of
   the narrow-width threshold shift. 6 um fingers give 101 Ohm.

Mirrors near threshold
   nMOS mirrors gained 8.6% between a diode at 0.39 V and an output at 0.72 V, even at L = 4 um. Strong
   inversion at W/L 0.25 brings the error to +1.7% at tt.

Bias-leg switch
   At minimum length it dropped 0.32 V at ss_cold and starved the chip's mirror (8 uA). At 8u/0.5u the
   pin sits at 0.61 V. One wide device leaked 0.13 uA from the pin at ff_hot in sleep, so two are
   stacked (36 nA).

Buffer phase margin
   Moving the buffers to L = 2 um cut the ``vcm`` buffer's margin to 59 degrees at ff_hot. Larger nulling
   resistors give at least 76 degrees at the four corners.

Bent resistors read short in the model
   The kit's model counts a bend of a 1 um rppd as about 1.27 um of length, while LVS compares the
   2.18 um of the bend's centre line. Drawing the constant-gm resistor with the straight length's centre
   line would have left 53.2 instead of 56 um in the model, 5% less resistance and gm R with it. The
   bent lengths of the bias block's resistors are set from the model's own formula, which keeps 56, 77,
   38 and 368 um.

Long pull-up against the latch-up tie rule
   The middle of the start-up pull-up's 40 um channel lies about 21.7 um from the ties at the ends of its
   row, and the rule counts only ties in the same well. An extra well tie sits above its middle.

Pin outside its metal
   The first ``vss`` pin of the drawn capacitor bank was 0.3 um tall on a ptap strip whose Metal1 is
   0.26 um tall, and DRC reported two Pin.e errors. The pin is now 0.2 um square.

Coupling between the section top nets
   The first extraction of the drawn bank had 81 fF between ``top0`` and ``top8``, whose Metal4 tracks
   ran 0.3 um apart through six gaps of the array and sat side by side in the channel below it. The
   slots were reordered with ``top4`` between the two and the channel tracks spaced 1.2 um apart,
   which brings every coupling between top nets to 26 fF or less.

Area of the first floorplan
   An array of 5 rows and 8 columns left a band of 208 x 53 um under it nearly empty around the lead
   resistors. With 8 rows and 5 columns, in the same centroid scheme, the cell shrank from 36,307 to
   32,737 um^2.

Filter
------

Trim landing in weak inversion
   With G = 3 the tuning transistors are off above ``vctl`` of about 0.25 V at tt, so the first trim
   search, which chose the coarse code at ``vctl`` = 0.30 V, landed at 0.27 V with Mt barely conducting.
   The search now starts from 0.17 V, the point where Ron = Rp at about 0.1 V of overdrive.

Loop margins refused in the filter
   The first loop bench broke each amplifier at its output-stage drains, which also opens its Miller
   loop, and refused any loop whose gain starts near 180 degrees. The two-integrator loop of the filter
   holds the low-frequency phase there, so no margin was read. Each OTA is now broken at its output pins
   and each fbamp behind its Miller branches, and the margin is read at the last unity crossing against
   -180 degrees (``ota_loop``, ``fbamp_loop``). The output-stage return ratio is still printed beside it.

Common-mode loop missed at the pins
   Broken at the pins with the common-mode sense on the amplifier side, the common-mode return ratio of
   OTA1 is 0.015 at every frequency at tt, because the common-mode feedback closes inside the amplifier.
   The common-mode figure is taken at a break inside the output, with Cc on the amplifier side and the
   sense resistors on the load side. The differential figure at that break equals the one at the pins
   (74.8 degrees for OTA1 at tt in both), as it must, since the sense carries no differential signal.

Transient stops on clock edges
   ``wake`` at tt and ``main`` at ss_cold stopped with 'timestep too small' on a clock edge, naming the
   bench node ``bref``. The named node moved to ``ibias_m`` when the reference feed was replaced, linear
   resistors in place of every rppd and rhigh stopped at the same instant, and neither a 1 TOhm shunt on
   every node, trapezoidal integration, a smaller maximum step, a looser reltol (which let the
   sequencer count wrongly) nor the KLU solver held at every corner. Every stop fell 0.3 to 0.35 of the
   way through a source edge (at 3.5 ns of a 10 ns edge as at 0.3 ns of a 1 ns one), where an ideal
   source drove a kit buffer's input through its threshold. The buffers are now fed through 1 kOhm,
   which runs both benches at tt, ss_cold and ss_hot. The sequencer's tie-high cell, whose inner node is
   held only by leakage, was removed as well: its first synchroniser stage samples ``clear_n``, which is
   the same while the clear is released. Both benches still stop on a clock edge at ff_hot. Where both
   versions ran, the figures did not move (``wake`` at ss_cold 3.3316 and 3.3315 us, active current
   1.0558 mA at tt in both, ``main`` gain -0.0159 dB at tt in both).

Model off by 2.7% at ss_cold
   The model's first cut put the bank it characterises at the bias block's ``vcm`` (0.400 V at every
   corner) and agreed with the transistors within 1.6% at tt but only within 2.72% at ss_cold, where
   the cutoff is steepest against ``vctl``. In the filter the OTAs' common-mode loops hold their outputs
   at 0.409 V at ss_cold, and the fbamp's gain of 3 on the sense tap turns those 9 mV into about 18 mV
   of extra Mt gate drive. The ``drive`` block deck now holds both ends of the bank at the output
   common mode that the ``ota`` block deck reads, and the model takes its Mt source there; the
   disagreement at ss_cold fell to 0.42% (``signoff sim signoff/kurbiq.toml model --corner ss_cold``,
   schematic).

Searches slowed by resets
   Every setting that the command benches tried was an ``alterparam`` and a ``reset``, and each reset
   parsed the deck and expanded the kit's subcircuits again (6.7 s at tt), as long as the operating
   point after it (6 s, 766 iterations of gmin stepping). ``hd3`` took 29 minutes a corner and CI 46
   minutes. The searches and the loop probes now alter their sources in place (``fixture.move``,
   ``loops.drive_probe``), and ``hd3`` measures one period after one period of settling at the drive set
   at the trimmed point. At tt (``signoff sim signoff/kurbiq.toml tune ota_loop fbamp_loop hd3 --corner
   tt``, schematic) every figure of ``tune``, ``ota_loop`` and ``fbamp_loop`` is unchanged, HD3 moved
   by 0.1 dB at most and the output amplitudes stayed within 0.13% of 600 mVpp; ``tune`` took 7.5
   instead of 12.3 minutes and ``hd3`` 7 instead of 29.5. The bank's own HD3 bench (``bank``) was cut
   to one period after one of settling as well; its worst figure at ss_cold stayed at -65.184 dBc.

Transient stops at ff_hot
   With the buffers fed through 1 kOhm, ``wake`` and ``main`` still stopped at ff_hot 0.3 ns into a 1 ns
   source edge (4.35 and 0.85 us), and the sequencer with its buffers alone stopped the same way. After
   steps of 0.1 and 0.2 ns from the edge's corner, ngspice took a step of about 0.4 ns across the clock
   buffer's threshold, and that step's Newton iterate went to NaN. ngspice starts every shorter retry
   from the last iterate and runs at least 100 iterations a time point whatever ``itl4`` says, so every
   retry failed. The node it names is only the first NaN node in its list (``bref``). gmin, rshunt,
   itl4, abstol, trtol, chgtol, bypass and KLU left the stop where it was. The clock, reset and wake
   sources now switch in 0.1 ns, as a logic driver does, and both benches run at the four corners. A
   looser charge tolerance (1 pC), 200 fF on the buffer inputs, and a 10 or 20 ns maximum step each
   brought the stop back on a later edge. KLU runs these decks a quarter faster and moves no printed
   figure by more than 0.04%. The records were cut from 20 to 13.5 us: ``main`` reads its tones over
   half a period of 100 kHz after ready, and ``wake`` reads the final value 12 us after wake, which
   moves the settling time at ss_cold from 3.33 to 3.32 us. Each run now takes 6 to 7 minutes a corner.

Sine clock stopped the transients
   Each 0.1 ns clock edge is two breakpoints, after each of which ngspice restarts from a step of a few
   picoseconds, so more than half of the time points of ``main`` and ``wake`` lie on clock edges. A
   4 MHz sine into the clock buffer, which has no breakpoints, stopped both benches at tt and ff_hot with
   'timestep too small' within the first 7 us, on the buffer's slow crossing of its threshold, and a
   smooth clock of 0.1 ns edges (a behavioural source, the hyperbolic tangent of a high-gain sine) stopped
   ``wake`` at tt after 2.3 us the same way. The pulse clock with 0.1 ns edges stays.

Noise spectrum read from the wrong plot
   The ``noise`` bench and the model's ``ota`` block deck selected the spectrum by the name ``noise1``.
   ngspice numbers its plots across every analysis of a session, so after the trim's ac runs there was
   no ``noise1`` and the bench stopped at every corner, and the model's second OTA was fitted to the
   first OTA's spectrum. Both now take the plot before the integrated one (``setplot previous``).

Extracted bank crawled
   With the extracted ``rbank`` in the filter, one operating point and ac sweep took about ten minutes
   and the ``noise`` bench 1675 s at tt. Magic's netlist holds each of the bank's 108 resistor bodies as
   a node of its own, coupled by capacitance and tied to ground only through 1e15 Ohm. ``rshunt=1e12``
   in the filter's simulator options ties every node through 1e12 Ohm instead, and ``noise`` on the
   extracted bank took 150 s with the same 41.5081 uV. Two whole runs of every filter
   bench on the schematic at every corner, one with the option and KLU and one without it on Sparse
   (``signoff sim signoff/kurbiq.toml ... --schematic`` on the benches of this design, with ``hd3``
   still settling a whole period), moved no row by more than 0.1% or 0.1 dB, except in five places.
   Three are figures near zero whose absolute change is below 0.0002 percentage points (cutoff error at
   ff_hot 7.26e-5 against 7.27e-5%, Q error at tt 0.0125 against 0.0127%, Q of mismatch sample 6
   0.0035 against 0.0037%), and the OTA common-mode start-up at ss_cold moved by 3 ns (1.4293 against
   1.4263 us), less than one time step. HD3 at ff_hot moved by 0.19 dB at -89.8 dBc and, with the input
   common mode moved, by 0.38 dB at -93.9 dBc, where the transient's own error is of that order; the
   worst corner (ss_cold, -67.0 dBc) moved by 0.03 dB. The model's agreement at ss_cold was 0.41% with
   the option and 23.2% without it, because without it its OTA block deck found no operating point:
   every stepping method failed, and the pseudo-transient that ngspice falls back on ended at output
   common modes of 0.295 V instead of 0.409 V. The run without the option had to use Sparse, because
   KLU can hold a nodeset only on a node that already has a diagonal entry.

Fingers of the extracted cells
   Magic writes every finger of a drawn transistor as a device of its own, so the drawn OTA alone held
   446 transistors against 45 instances in its schematic, and each costs one PSP evaluation every Newton
   iteration. ``kurbiq/fingers.py`` joins the fingers that share their four nets, model, width and length
   into one instance with ``m`` and the mean junction areas and perimeters, and every simulation of a
   drawn cell runs that netlist (``make merged``, and the cells' ``extracted`` keys). Junctions are linear
   in area and perimeter, so the result is exact: the ``ac`` deck at tt on the three drawn cells of the
   time, without mismatch, gave the same response within 5e-6 dB and the same cutoff to six digits, with
   3.5 instead of 7.6 ms a Newton iteration. The first version joined fingers into one device of the
   summed width with ``ng`` fingers, which moved the cutoff by 0.04% and Q by 0.06%, because PSP103 then
   puts about 1 fF less on the drain of a 10 um finger than on a separate one. Copies joined by ``m``
   share one mismatch draw in the kit's model, which scales its sigma by the total area as the
   schematic's single instance does, but a finger's width error is drawn once for all of them.

Operating points found only by gmin stepping
   Every operating point of the filter took 766 to 1015 Newton iterations of dynamic gmin stepping (6 to
   7 s at tt on the schematic, 17 s with the three drawn blocks extracted and the bank's switches in
   5 um fingers), and direct Newton ended in NaN. The kit's PSP103 and r3_cmc models are OSDI code
   without voltage limiting, so from a zero start Newton overshoots on every high-gain loop. Block by
   block, the bias block converges directly only
   with both of its buffers removed, the OTA only with its common-mode node held, and the fbamp on a bank
   not at all. The warnings of voltages beyond ``vmax`` in rhigh are a symptom, since iterates passed
   1e10 V. No node of the circuit floats except the inner nodes of switched-off capacitor sections and
   of the decoder's gate stacks, so nothing in the circuit was changed. ngspice sets the circuit up again
   from a zero solution for every analysis that the front end starts, so a search paid this cost for
   each of its 60 ac runs. Each command bench now solves its first operating point from zero and loads
   its deck again with that point as ``.nodeset`` lines (``Session.start``), and every later analysis
   converges in about 30 iterations. Three traps were met on the way. A nodeset on every node sent the
   first analysis after a code change back to gmin stepping, because the inner nodes of a section just
   switched off were held far from their new value, so the banks' inner nodes and the code nets are left
   free. ngspice clears every other entry of each held node's matrix row at every held iteration by a
   search of the row, which cost about 1 s an iteration for 1579 held nodes on the extracted filter, so
   only the 400 nodes of the amplifiers, the bias block and the top level are held, and the decks use
   KLU, which searches faster (3.4 instead of 10.9 s an ac run at tt). KLU can hold a nodeset only on a
   node that already has a diagonal entry, which ``rshunt`` gives every node, and ``.noise`` needs
   Sparse, so the ``noise`` and ``model`` benches switch back before it.

Code changes at ss_cold ended in a pseudo-transient
   On the extracted filter at ss_cold the first search step from code 7 to code 1, started from the
   nodesets, failed direct Newton, both gmin steppings and source stepping, and ngspice took the end of
   a 4,400-iteration pseudo-transient as the operating point (2.5 minutes, and in the model's OTA block
   deck without ``rshunt`` the wrong point). The nodes that did not converge are the top plates of the
   sections just switched off, held only by leakage and ``rshunt`` at -20 C, whose Newton steps stayed
   near 6 uV against the default ``vntol`` of 1 uV. Holding them at their old values or allowing 400
   iterations did not help. The search decks now set ``vntol`` to 10 uV, and the same step converged in
   35 iterations, with the output common mode 79 uV from the pseudo-transient's. As a safety net, a
   started session runs an analysis that still ends in the pseudo-transient again on the circuit without
   its start, from zero, with the state that the bench had set, and fails if that too needs it. The first
   operating point of every session is solved on Sparse, because KLU's gmin stepping needed the
   pseudo-transient for the OTA loop bench at ss_cold where Sparse did not.

Searches ran out of ngspice's data space in CI
   In the first whole CI run on the three extracted blocks, ``tune`` at tt and ss_hot stopped with
   'ngspice ended during: ac' after ngspice warned that its data neared its limit (4.7 of 4.9 GB). Every
   ac run kept a plot of every node of the extracted filter, and 60 of them beside seven other
   simulations used up the machine's memory. A session now destroys the earlier plots before each
   analysis, since the benches read every result into Python first, and each ngspice stayed under
   200 MB in the next CI run.

Macro
-----

Estimated wire loads in the macro's LVS schematic
   The first LVS of the drawn macro stopped before comparing, because the schematic held ideal
   elements: the ``cparasitic`` wire loads of ``biquad`` (10) and of the sequencer's netlist (43). They
   estimate wiring that the filter's configuration does not draw. The macro's LVS schematic now takes
   both cells from copies without them (``build/schematic/``, made by ``make``), and the filter's
   configuration keeps them.

Clock tree raised the sleep current
   The routed sequencer, simulated for the first time with the flow's cells, drew 2.74 uA in sleep at
   ff_hot in the ``wake`` bench against 2.03 uA for the synthesised netlist, because the flow built its
   clock tree of three ``sg13g2_buf_4`` and the clock keeps running in sleep. The tree is now limited to
   ``sg13g2_buf_1`` and ``sg13g2_buf_2`` (``CTS_BUF_LIST``), which gave 2.55 uA with the same slack
   (+21.7 ns setup, +0.063 ns hold).

Operating point of the extracted macro at ss_cold
   The main deck on the flat extracted macro found no operating point at ss_cold in the ``.ci/run`` of
   commit 5868b5a: dynamic and true gmin stepping, source stepping and the transient operating point all
   failed under klu, and again under Sparse in a trial with the same netlist. At tt and ff_hot it
   converges, and the filter's own ``main`` bench, with the same extracted blocks under the schematic
   top level, converges at every corner. The macro's bench now runs its own deck,
   ``benches/macro_main.sp``, with the main deck's stimulus and record but ``tran ... uic``: the macro
   starts from zero with the supplies on and ``rst_n`` and ``wake`` low, and the sequencer wakes it as in
   the main deck. ``signoff sim`` of that bench gave -0.012 dB at ss_cold and -0.016 dB at tt, ready at
   8.35 us at both, in about 410 s each. An earlier trial of the same start outside CI had taken about 23
   minutes at ss_cold; what made it slower was not looked into.

Layout runs side by side deleted each other's PCell module
   The ``.ci/run`` of commit 97a7e38 on the landing machine ended with ``make signoff`` failing after
   1097 s, with the ``ota`` and ``rbank`` configurations passing; the part of its output that was kept
   does not show which configuration failed. The configurations run side by side, and each fault rebuilds
   a drawn cell with ``layout/core.py`` or ``layout/macro.py``. The kit's PCell library writes each
   module it preprocesses to one fixed name in the temp folder (``via_stack_code_pre.py``) and deletes
   it after loading it, so two layout runs at once can delete the other's copy. Three copies of the
   repository building ``rbank`` at once failed in two runs of the third of three trials with
   ``FileNotFoundError`` in the library's loader. ``layout/kit.py`` now points the temp folder at a
   folder of the run's own before it loads the library; with it, four trials of three builds at once
   all passed, and the GDS compared identical to the one built before. The output that was kept does
   not show that this race is what failed in that run; ``make signoff`` now prints the last line of
   each configuration's run after the logs, so that a shortened record names the one that failed.
