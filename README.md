# kurbiq

kurbiq is a hard macro on IHP SG13G2 for the receive path of a wearable health-monitor chip. It is a
fully differential second-order Tow-Thomas low-pass filter, the channel filter ahead of the ADC, set to
a 1 MHz Butterworth response with 0 dB passband gain from a 1.2 V supply. Its resistors are
active-feedback MOSFET-RC banks, tuned together from one control voltage, and a binary capacitor bank
sets the coarse frequency. The macro sleeps most of the time and wakes to a settled output under a
small sequencer.

```
 inp/inn --[Rin]--+--[C1 || RQ]--+ v1 --[R2]--+--[C2]--+-- outp/outn
                  |   OTA1       |            |  OTA2  |
                  +----[R3, crossed]-------------------+

 each R: rbank (four switched rppd branches a side, Mt at the virtual-ground end, Rp across it,
         linearising taps) driven by one fbamp a side from vctl
 bias:   ibias mirrors, constant-gm current for the OTAs, vcm from the input common mode, vctl buffer
 wakeseq: wake -> bias_en -> amp_en (1 us) -> ready (8 us)
```

| Block | File | Contents |
|---|---|---|
| `ota` | `spice/ota.sp` | two-stage Miller OTA, pMOS input, push-pull output, resistive CM sensing |
| `fbamp` | `spice/fbamp.sp` | folded-cascode feedback amplifier with push-pull output, G = 3 |
| `rbank` | `spice/rbank.sp` | differential tuned resistor, 40, 20, 10, 5 kOhm |
| `capbank` | `spice/capbank.sp` | 24 + binary 1 to 8 Cu of cap_cmim with the phase-lead resistors |
| `bias` | `spice/bias.sp` | bias distribution, constant-gm core, buffers, power-down clamps |
| `wakeseq` | `rtl/wakeseq.sv`, `spice/wakeseq.sp` | sequencer and its routed gate netlist (generated) |
| `biquad`, `kurbiq` | `spice/biquad.sp`, `spice/kurbiq.sp` | the filter and the macro |
| `kurbiq` layout | `layout/macro.py`, `layout/lef.py`, `rtl/kurbiq_blackbox.sv` | the macro's GDS and LEF, and its blackbox for the chip's netlist |

## Results

Worst figure over the corners (tt, ss_cold, ss_hot, ff_hot) from `.ci/run` with an empty HOME on a
clean clone of commit 63334e6, which ran `signoff run` on the seven configurations side by side (all
seven SIGNOFF PASS; 1182 s on 8 cores, of which the filter's rows took 1037 s, its faults 41 s and the
macro's rows 811 s).
Every filter bench runs the five drawn analog blocks (`ota`, `fbamp`, `rbank`, `capbank`, `bias`) as
their extracted layouts with the fingers joined, and the sequencer's routed gates and the decoder's kit
gates as schematic with junction areas and estimated wire loads. The drawn blocks' rows come from their
own configurations, and the macro's rows from `signoff/macro.toml` on the extracted macro. CI's own run
is the one that counts; its table is in `build/signoff/NAME/spec/table.md`, and the datasheet
(`doc/datasheet.rst`) gives every corner.

| Row | Limit | Worst | Corner | Bench |
|---|---|---|---|---|
| cutoff error after trim | 2% | 0.015% | ff_hot | `tune` |
| Q error | 5% | 1.04% | ff_hot | `tune` |
| least control span over 16 codes | 20% | 25.3% | ss_hot | `tune` |
| largest coarse step at the trimmed vctl | 8% | 4.40% | ff_hot | `tune` |
| input-referred noise, 10 kHz to 1 MHz | 70 uV (stretch 50) | 48.9 uV | ss_hot | `noise` |
| HD3, 200 kHz, 600 mVpp | -55 dBc | -69.6 dBc | ss_cold | `hd3` |
| wake-up to 1% | 10 us | 2.97 us | ss_cold | `wake` |
| power-down current | 5 uA | 2.55 uA | ff_hot | `wake` |
| active current | 2.0 mA | 1.052 mA | tt | `wake` |
| gain at 100 kHz after wake-up | +/-0.3 dB at tt, +/-0.5 dB | -0.016 dB at tt, -0.027 dB | ff_hot | `main` |
| rejection at 5 MHz | 20 dB | 24.8 dB | ff_hot | `main` |
| OTA differential phase margin | 55 deg | 61.6 deg | ff_hot | `ota_loop` |
| OTA common-mode phase margin | 55 deg | 58.2 deg | ff_hot | `ota_loop` |
| fbamp phase margin in the filter | 55 deg | 63.0 deg | ff_hot | `fbamp_loop` |
| bias start-up | 2 us | 1.75 us | ss_hot | `startup` |
| OTA common-mode start-up | 3 us | 1.57 us | ss_hot | `startup` |
| Q over ten mismatch samples | 5% | 1.63% | tt | `ac` |
| output offset, 3 sigma of ten samples | quoted | 3.2 mV | tt | `ac` |
| model against transistors, cutoff over vctl | 3% | 0.48% | ss_cold | `model` |
| sequencer bench | 0 failures | 0 failures, 0 unknown outputs | | `seq_tb` |
| sequencer setup slack, slow corner, 5% derate | 0 ns | +21.7 ns | | `seq_flow` |
| sequencer hold slack, fast corner, 5% derate | 0 ns | +0.063 ns | | `seq_flow` |
| sequencer detailed-routing violations | 0 | 0 | | `seq_flow` |
| cutoff error, input CM 0.395 and 0.405 V | 2% | 1.10% | ss_cold | `tune` |
| HD3, input CM 0.395 and 0.405 V | -55 dBc | -69.8 dBc | ss_cold | `hd3` |
| coarse range above 1.00 MHz (code 0, 0.10 V) | 5% | 7.8% | ss_hot | `tune` |
| coarse range below 1.00 MHz (code 15, 0.50 V) | 5% | 25.5% | ff_hot | `tune` |
| bank HD3, extracted `rbank` with its fbamps | -55 dBc | -68.0 dBc | ss_cold | `bank` |
| fbamp alone, extracted, on an extracted 10 kOhm bank side | 55 deg | 64.5 deg | ff_hot | `fbamp_block` |
| capacitance step of the extracted `capbank` | 8% | 4.47% | ff_hot | `capbank_block` |
| OTA alone, extracted, in the trimmed filter | 55 deg | 61.4 deg | ff_hot | `ota_block` |
| bias block alone, extracted, start-up from a ramp and from sleep | 2 us | 1.76 us | ss_hot | `bias_block` |
| gain at 100 kHz after wake-up, extracted macro | +/-0.3 dB at tt | -0.016 dB | tt | `macro_main` |
| gain at 100 kHz after wake-up, extracted macro | +/-0.5 dB | -0.027 dB | ff_hot | `macro_main` |

On the extracted macro, `macro_main` gives -0.016 dB at tt, -0.012 dB at ss_cold and -0.027 dB at
ff_hot, within 0.001 dB of the filter's own `main` bench at each of the three corners (rejection 27.97, 31.23 and
24.81 dB; `ready` rises at 8.35 us into the record, 7.85 us after `wake`). Its deck starts from zero with
`uic`, because the flat extracted macro's operating point does not converge at ss_cold
(`doc/failures.rst`). The macro's rows took 811 s, its three corners side by side.

Trimmed once at tt, 27 C and 1.2 V, the same setting moves the cutoff by +1.66% at -20 C and -2.47%
at 85 C at the same supply and on the same models (`tune` at tt in the same run); the datasheet quotes
it. The supply range and the slow and fast corners move it further; that bench does not measure them.
Every command bench prints the Newton iterations of its first operating point as `op_iterations` (785
to 1003 for the filter in that run); the later analyses start from that point.

The sequencer's rows come from `flow/run.sh`, which places and routes the synthesised gate netlist
(`build/wakeseq/wakeseq.v`) through the kit's stock OpenROAD flow. The flow adds five port buffers, a
clock tree of three buffers with one dummy load and one fanout buffer on the clear net, and the routed
netlist with those cells is the `wakeseq` cell that every filter bench simulates and the macro draws
(`spice/wakeseq.sp`, written by `kurbiq/netlist.py`). The clock tree is built of `sg13g2_buf_1` and
`sg13g2_buf_2` only, because the clock keeps running in sleep. The model's rows and records come from the Python model, the rest from transistors.
Rows still open, with their reasons, are listed in `signoff/pending`.

## Drawn cells

Every analog leaf cell is drawn from the kit's PCells by a short klayout.db script under `layout/`
(`layout/core.py CELL`, run with `$PYTHON_EXE`, or `make layout`) into `build/layout/`. Each is signed
off alone as a block of kind `analog` (`signoff/CELL.toml`): zero DRC errors, an LVS match and a
capacitance-only extraction, on which one row of that block is simulated. The pictures are written by
`layout/picture.py`.

| Cell | Size | Area | Row on the extracted cell | Picture |
|---|---|---|---|---|
| `rbank` | 173.43 x 91.26 um | 15,826 um^2 | bank HD3 with its two fbamps (`bank`) | `doc/rbank_layout.png` |
| `fbamp` | 53.2 x 121.39 um | 6,458 um^2 | loop margin on a 10 kOhm bank side (`fbamp_block`) | `doc/fbamp_layout.png` |
| `capbank` | 143.93 x 227.45 um | 32,737 um^2 | capacitance steps (`capbank_block`) | `doc/capbank_layout.png` |
| `ota` | 134.0 x 305.36 um | 40,918 um^2 | differential loop margin in the trimmed filter (`ota_block`) | `doc/ota_layout.png` |
| `bias` | 85.26 x 153.63 um | 13,098 um^2 | start-up from a supply ramp and from sleep (`bias_block`) | `doc/bias_layout.png` |

In `rbank` the p and n halves of every branch sit side by side in one orientation, the rppd of a
branch are equal segments with a dummy at each end, and the linearising rhigh units of both halves
alternate. In `fbamp` the input pair, its folding sinks and the top mirror are each in common centroid.
In `capbank` the 39 units form one array of 8 rows and 5 columns (one spare unit is shorted to `out`)
inside a ring of 30 dummy units on `vss`. Every binary section has its centroid at the array's centre
except the single unit, which sits half a pitch below it. The lead resistors lie in one group under the
array with a dummy stripe at each end, and the section switches below them. In the extracted bank `out`
carries 247 fF of wiring (130 fF of it to the substrate) and `vg` 24 fF.

In `ota` the two input devices are 160 fingers of 10 um each, in units of four fingers placed A B B A
over B A A B in four rows, with a dummy at each row end and the whole pair in one well inside a ring of
substrate ties. The fixed and common-mode loads are each in common centroid, the Miller capacitors and
zero resistors of the two sides are mirror images about the cell's axis, the sense resistors and
capacitors sit side by side in one orientation, and both output stages are drawn in one orientation.
Its extracted first-stage outputs carry 348 fF (`x1`) and 291 fF (`x2`), its outputs 83 and 82 fF.
In `bias` the reference diode, the eight fbamp outputs, the two OTA outputs and the constant-gm mirror
are 2u/8u units of one array of four rows of five, with dummies at the row ends, every device centred
on the array. The OTA currents come from the constant-gm core's diode, so the array holds two diodes.
The constant-gm pMOS, the input pairs of the `vcm` and `vctl` buffers and their load mirrors are each
in common centroid, and the input common-mode sense resistors sit side by side between dummy stripes.

Magic writes every finger as a transistor of its own (446 in the OTA against 45 instances in its
schematic). `make merged` extracts each drawn cell (`signoff extract layout/extract.toml CELL`, which
also matches it to its schematic) and joins the fingers that share their nets, model and size into one
instance with `m` and the mean junction areas (`kurbiq/fingers.py`), keeping every wiring capacitance.
Every configuration simulates that netlist through the cells' `extracted` keys, and signoff matches it
to the schematic again. In the `ac` deck at tt without mismatch, on the three drawn cells of the
time, the filter's response on it equalled that on Magic's netlist within 5e-6 dB, at less than half
the cost a Newton iteration (`doc/failures.rst`, fingers of the extracted cells).

### The macro

![kurbiq layout](doc/kurbiq_layout.png)

`layout/macro.py` (`make build/layout/kurbiq.gds`) assembles the macro from the five drawn leaf cells
(four `rbank`, eight `fbamp`, six `capbank`, two `ota`, one `bias`), the four kit gates of the band
decoder and the sequencer's routed GDS from the stock flow. It is 1486.0 x 734.0 um (1.091 mm^2). The
leaf cells and the sequencer take 0.42 mm^2, and an empty strip of 1150 x 150 um along the lower
edge, under the bus that carries `vctlb` and `vcm`, is kept for the tuning loop's replica bank and its
two fbamps, its capacitor bank, its integrator OTA and its three small cells. The same script writes
the LEF (`build/layout/kurbiq.lef`, by `layout/lef.py`). `rtl/kurbiq_blackbox.sv` holds the macro's
ports, supplies included, for the chip's Verilog netlist; pytest reads it with Yosys.

The signal flows from the west edge to the east edge in the order of the filter: Rin, RQ, C1 and OTA1,
then R3, R2, the two C2 columns and OTA2. The filter's axis is horizontal at y = 455 um, with the p
side above it and the n side mirrored below. The banks are turned a quarter turn so that their branches
cross the axis, each with its p fbamp above and its n fbamp below. Each capacitor bank sits against
the axis beside the OTA inputs it serves, and each OTA is placed with its input pair on the axis. R3's
crossing is made where the two outputs land on R3's a ends, 24 um from the axis. The bias block, the
sequencer and the decoder row sit at the west end, away from the virtual grounds. A TopMetal1 and
TopMetal2 ring (vdd outside, vss inside) runs round the macro, with TopMetal1 straps over each column
of cells and via stacks down to every cell's supply ports. Each net is an entry of a table of straight
segments on a named layer and track.

The virtual grounds run on Metal5 at 8 um either side of the axis, the first integrator's outputs at
16 um and the filter's outputs at 24 um. `make wiring` (`kurbiq/wiring.py`) sums the capacitance on
each of these nets in the extracted macro and subtracts that of the leaf ports on it, which leaves what
the top level adds:

| Net | In the extracted macro | Added by the top level |
|---|---|---|
| `vg1m`, `vg1p` | 580.6, 502.7 fF | 44.2, 41.9 fF |
| `vg2m`, `vg2p` | 438.7, 391.5 fF | 28.3, 28.4 fF |
| `o1p`, `o1n` | 649.5, 643.8 fF | 55.6, 57.5 fF |
| `outp`, `outn` | 774.1, 767.6 fF | 69.4, 60.2 fF |

The difference between the halves of each virtual ground lies in the leaf cells, whose extracted
netlists the filter's configuration simulates too: each bank's `bp` carries 74.9 fF against 60.7 fF on
`bn`, and the OTA's `inn` 288.1 fF against 255.0 fF on `inp`. The top level adds equal loads to the
two halves within 2.3 fF.
The filter's configuration, which simulates the top level as a schematic, carries estimated wire loads
of 40 fF on each virtual ground and 60 fF on each output, close to these figures.

Pins (`$PYTHON_EXE layout/lef.py --table build/layout/kurbiq.lef`; each pin is 1 um deep from its edge, `vdd` 2 um):

| Pin | Direction | Edge | Layer | x (um) | y (um) |
|---|---|---|---|---:|---:|
| `inp` | input | west | Metal5 | 0.5 | 454.5 |
| `inn` | input | west | Metal5 | 0.5 | 455.5 |
| `ibias` | input | west | Metal5 | 0.5 | 456.505 |
| `vctl` | input | west | Metal5 | 0.5 | 518.54 |
| `rc0` | input | west | Metal3 | 0.5 | 353.5 |
| `rc1` | input | west | Metal3 | 0.5 | 352.5 |
| `rst_n` | input | west | Metal3 | 0.5 | 605.58 |
| `wake` | input | west | Metal3 | 0.5 | 607.26 |
| `clk` | input | west | Metal3 | 0.5 | 608.1 |
| `outp` | output | east | Metal5 | 1485.5 | 479.0 |
| `outn` | output | east | Metal5 | 1485.5 | 431.0 |
| `cc0` | input | north | Metal4 | 435.6 | 733.5 |
| `cc1` | input | north | Metal4 | 437.6 | 733.5 |
| `cc2` | input | north | Metal4 | 439.6 | 733.5 |
| `cc3` | input | north | Metal4 | 441.6 | 733.5 |
| `ready` | output | north | Metal4 | 168.0 | 733.5 |
| `vdd` | supply | north | TopMetal2 | 255.0 | 733.0 |
| `vss` | supply | north | TopMetal1 | 285.0 | 733.5 |

`signoff/macro.toml` signs the macro off as a block of kind `analog`: zero DRC errors, an LVS match of
the whole GDS against `spice/kurbiq.sp` with its blocks, the capacitance-only extraction, the LEF check
and the `macro_main` bench, the main deck's stimulus and record (`benches/tones.sp`) on the extracted
macro with the sequencer's routed cells. Its deck, `benches/macro_main.sp`, starts the transient with
`uic`, from zero with the supplies on and `rst_n` and `wake` low, because the flat extracted macro's
operating point does not converge at ss_cold; the sequencer then wakes the macro as in the main deck. The LVS schematic takes `biquad` and `wakeseq` without their estimated wire loads
(`build/schematic/`, written by `make`), because the drawn top level carries its own wiring. The planted
fault `tests/faults/macro_r3_crossing_straight.patch` draws R3 straight, so the loop closes with the
wrong sign, and LVS catches it. The kit's density and antenna rules are not run on the macro; metal
fill is left to the chip.

## Use

Two commands build and judge everything:

| Command | What it does |
|---|---|
| `make` | builds the sequencer's routed netlist, the drawn cells and the macro with their extracted netlists, and characterises the filter at tt with every bench in one `signoff sim` call, side by side, naming each bench as it ends |
| `make test` | what CI runs (`.ci/run` installs the packages first): the routed netlist, the drawn cells and the macro with their extracted netlists, pytest, then `signoff run` on every configuration in `signoff/` (`bias`, `capbank`, `fbamp`, `kurbiq`, `macro`, `ota`, `rbank`) side by side over its corners, then the open items |

The project needs `signoff`, the sign-off tool installed on the machine, besides ngspice, Yosys,
Icarus Verilog, OpenROAD with its flow scripts under `$FLOW_HOME`, and the IHP SG13G2 PDK under
`$PDK_ROOT`. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that
everything that failed is on the pending list.

Other targets:

| Target | What it does |
|---|---|
| `make merged` | each drawn cell extracted and matched by `signoff extract`, its fingers joined, into `build/merged/` |
| `make wiring` | the capacitance on the filter's signal nets in the extracted macro, and what its top level adds |
| `make seq_flow` | the sequencer through the kit's stock OpenROAD flow (`flow/run.sh`), outputs under `build/flow`; `make` runs the same flow to take the routed netlist and GDS into `build/wakeseq/` |
| `make datasheet` | `doc/datasheet_table.rst` and the datasheet's PNGs from a signoff run folder (`RUN=`, default `build/signoff/kurbiq`) |
| `make records` | `doc/records.rst`, the model's cutoff against `vctl` at every code and corner, from the models that a run saved |
| `make crossings` | each block's shortest testbench and the trim at the crossing corners (`doc/crossings.rst`) |
| `make mismatch` | the `ac` bench over 30 seeds at tt and ss_cold (`doc/mismatch.rst`) |

The datasheet is `doc/datasheet.rst`. The Python model (`kurbiq/model.py`) is built by the `model`
bench from block runs at each corner and compared with the transistors over `vctl`.

## Kit notes

- Magic's extraction gives every resistor body of a drawn block a node of its own, tied to ground only
  through 1e15 Ohm, and every transistor finger a device of its own. ngspice crawls on such nodes, so
  every configuration sets `rshunt=1e12`, which ties every node through 1e12 Ohm. The fingers would
  cost every Newton iteration one PSP evaluation each, so they are joined (`make merged`, above).
- The kit's PSP103 and r3_cmc models have no voltage limiting, so direct Newton from a zero start
  overshoots on the filter's high-gain loops, and only dynamic gmin stepping finds its operating point
  (about 900 iterations). ngspice starts every analysis from zero, so each command bench solves its
  first point once and starts every later analysis from it with `.nodeset` lines (`Session.start` in
  `kurbiq/ngspice.py`), holding only the amplifier, bias and top-level nodes. The top plates of
  switched-off capacitor sections are held only by leakage, and at -20 C their Newton steps stay above
  the default `vntol` of 1 uV, so the search decks set it to 10 uV. When every stepping
  method fails, ngspice takes the end of a pseudo-transient as the operating point, which can be a
  wrong one (the model's OTA block at ss_cold without `rshunt`); a started session then runs that
  analysis again from zero, and fails if it needs the pseudo-transient there too.
- With KLU a nodeset needs a node with a diagonal matrix entry, which `rshunt` gives every node.
  `.noise` does not run under KLU, so the noise runs switch back to Sparse first.

## Operation

Drive `inp` and `inn` at a 0.40 V common mode (+/- 5 mV) before `wake`; the common mode of the whole
filter follows it. Set `rc` = 2 for the 1 MHz band, then choose `cc` and `vctl` (0.10 to 0.50 V, the
cutoff falls as it rises) by trimming. The tuning transistors conduct only below about 0.25 V of
`vctl` at tt, and the trim at tt lands near 0.17 V.

| Pin | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.08 to 1.32 V |
| `inp`, `inn` | input | signal, common mode 0.40 V |
| `outp`, `outn` | output | to the ADC, 600 mVpp differential full scale |
| `vctl` | input | continuous tuning, 0.10 to 0.50 V, under 1 uA |
| `cc[3:0]` | input | coarse capacitor code |
| `rc[1:0]` | input | band: 0.25, 0.5, 1, 2 MHz |
| `ibias` | input | 10 uA into the pin |
| `clk` | input | 4 MHz sequencer clock |
| `rst_n` | input | asynchronous reset, active low. Hold low until `vdd` is within its range, or hold `wake` low until then. The sequencer has no power-on reset, so with both high during a slow supply ramp `ready` rises before the output has settled. |
| `wake` | input | power request, asynchronous |
| `ready` | output | output settled |
