# Column readout IP

One column of a 4T-pixel CMOS image sensor on SKY130, from the pixel to a buffered,
correlated-double-sampled output.  The column bias comes from a regulated-cascode sink whose
folded, PMOS-input boost amplifier holds the sink device's drain at VREF, a reference that a
replica of that device makes and that tracks its saturation voltage.  The sink therefore
holds its current (5.3 uA at tt) within 1% down to a 0.4 V column line (the optimal-swing
regulated cascode of "Composite transistors", section 2.6.3).  Between row reads every branch
is cut, and a kick capacitor on each bias gate brings it back at wake.  A test pixel, reset from a tester voltage
(VTEST), is read through the same path in test mode.  Both pixels take their drains from a pixel
supply of their own, VDDPIX.  The core (sink, boost amplifier, CDS
capacitors and switches) and the output buffer are drawn, and every whole-column bench
simulates their extraction.

The analog blocks use the 5 V devices on VDDA (3.0 to 3.6 V), the pixels' drains VDDPIX (3.0 to
3.6 V), and the sequencer and the shifters' inputs run on VDDD (1.62 to 1.98 V), over 0 to 85 C.  The bench supplies a 5 MHz clock
and a 1 uA reference current, and the column line carries 2 pF.

## Block diagram

```
 VDDPIX ────┬────────────────┐        VDDA ─────────────────────────┐
            │                │                                      │
       pixel (4T)       tpixel (test)       cds                buf (5T OTA)
   PD─TX─FD─SF         VTEST─TG─FDt─SF   COL─┤C1├─A──SHS──S──┬──(+)
        RST │SEL              │SELT               │          C2    (−)──┬── OUT
            └────────┬────────┘                  SHR─VCL      │       └─┘
                     COL (2 pF)                               VSS
                     │
               M2 cascode ◄─ VG ─ boost (folded, PMOS input) ◄─ VREF
                     X ──────────────►
               M1 sink ◄─ IBN ─ M0 ◄─ bias (IREF in; VREF, VCL to VSS, biases; EN)

 sequencer (VDDD) ─► ls x 8 (cross-coupled, VDDD to VDDA) ─► en sel rst tx sel_t rst_t shr shs
```

## Results

The figures below come from a clean-clone run of `.ci/run` on this landing's design (it calls
`make test`, wall time 1755 s against a 30-minute aim), in which `signoff run` ends in SIGNOFF PASS
for `signoff/core.toml` and `signoff/buf.toml`, and in SIGNOFF OPEN for `signoff/column.toml`,
whose only failures are the rows of `signoff/pending`.  The worst corner is given;
`doc/datasheet.rst` has every corner.  Every whole-column bench simulates the extracted core
(sink, boost amplifier, CDS capacitors and switches) and the extracted buffer, with the pixel,
test pixel, bias and shifters from their schematics; signoff's row lines call these "on the
schematic", and its notes list the blocks that are not extracted.

| row | limit | figure | where | source | run (bench) |
|---|---|---|---|---|---|
| current flatness, 0.4 to 1.5 V | 1 % max | 0.0021 % | ss_hot | extracted core and buffer | `sink_sweep` |
| core current flatness, core alone | 1 % max | 0.0021 % | ss_hot | extracted core, bias schematic | `core_sweep` (`signoff/core.toml`) |
| settling, 1 us after TX falls | 0.5 mV max | 0.18 mV | ff_hot | extracted core and buffer | `settle` |
| wake-up after 100 us of power-down | 500 ns max | 316 ns | ss_cold | extracted core and buffer | `wake` |
| wake-up after a long power-down, worse of two start states (own row) | 500 ns max | 379 ns | ss_cold | extracted core and buffer | `wake_leaked` |
| active current, VDDA + VDDPIX + VDDD + IREF | 20 uA max | 13.5 uA | tt | extracted core and buffer | `power` |
| power-down current, 85 C, 3.6 V, every supply | 50 nA max | 8.2 nA | ff_hot | extracted core and buffer | `pd` |
| test-path gain against pixel path | 2 % max | 0.16 % | ss_hot | extracted core and buffer | `testgain` |
| offset at OUT, sigma of 30 samples | 3 mV max | 2.30 mV | tt | extracted core and buffer | `offset` |
| offset at OUT, first read after a long power-down, sigma of 30 samples (own row) | 3 mV max | 2.69 mV | tt | extracted core and buffer | `offset` |
| read swing for a 0.7 V column step | 0.5 V min | 0.556 V | tt | extracted core and buffer | `read` |
| read swing, same charge | 0.45 V min | 0.455 V | ss_hot | extracted core and buffer | `read` |
| boost loop phase margin, 0.4 and 1.5 V | 55 deg min | 64.7 deg | ff_cold, 1.5 V | extracted core and buffer | `boost_loop` |
| buffer phase margin, 1 pF | 60 deg min | 72.7 deg | ff_cold | extracted buffer | `buf_loop` |
| buffer phase margin, drawn (`buf.limits.toml`) | 60 deg min | 72.7 deg | ff_cold | extracted buffer | `buf_loop` (`signoff/buf.toml`) |
| column current of the first read after supply ramps | 1 % max | 6e-5 % | ff_hot | extracted core and buffer | `startup` |
| model against the transistors, dark to a 0.4 V column | 2 mV max | 0.29 mV | ff_cold | model, extracted core and buffer | `model` |
| read noise, estimate (stretch) | 500 uV max | 352 uV | ff_hot | schematic, .noise estimate of the real read path | `noise` |
| test-path gain, finer (stretch) | 0.5 % max | 0.16 % | ss_hot | extracted core and buffer | `testgain` |
| SEL's gate to the column, dark level (own row) | 0.01 V/V max | 0.0059 V/V | ff_hot | pixel and bias schematics, extracted core and buffer | `pixel_paths` |
| photo-response linearity, 5 to 100 % (own row, pending) | 1 % max | 1.023 %, unmet | ff_cold | extracted core and buffer | `photo` |
| VDDA to VCL, DC to 1 MHz (own row, pending) | 0.003 V/V max | 0.878 V/V, unmet | ff_cold | bias schematic, extracted core and buffer | `clamp_rejection` |
| clamp level of the first read after a long power-down, worse of two start states (own row) | 0.5 mV max | 0.20 mV | ss_hot | extracted core and buffer | `wake_leaked` |
| supply rejection, VDDA and VDDD, 100 kHz and 1 MHz (own row, pending) | 0.03 V/V max | 0.873 V/V, unmet | tt | extracted core and buffer | `psrr` |
| supply rejection, VDDA and VDDD, 10 kHz (own row, pending) | 0.03 V/V max | 0.887 V/V, unmet | ff_hot | extracted core and buffer | `psrr_lf` |
| supply rejection, VDDPIX, 100 kHz and 1 MHz (stretch) | 0.1 V/V max | 0.081 V/V | ff_cold | extracted core and buffer | `psrr` |
| supply rejection, VDDPIX, 10 kHz (stretch) | 0.1 V/V max | 0.0076 V/V | ff_hot | extracted core and buffer | `psrr_lf` |
| sequencer bench, failed checks | 0 | 0 | | RTL and model in Icarus | `seq_tb` |
| sequencer reset, unknown outputs | 0 | 0 | | RTL in Icarus | `seq_reset` |
| routed sequencer, violations | 0 | 0 | | routed netlist | `seq_flow` |
| sequencer slack, slow and fast, 5 % derate | 0 ns min | 1.46 and 0.12 ns | | routed netlist, OpenSTA | `seq_flow` |
| core DRC (KLayout and Magic) and LVS | zero errors, match | clean, match | | layout | `signoff run signoff/core.toml` |
| buffer DRC (KLayout and Magic) and LVS | zero errors, match | clean, match | | layout | `signoff run signoff/buf.toml` |

The supply rejection rows for VDDA and VDDD hold the figures for VDDA; VDDD's ripple moves OUT
by 0.0005 V/V or less at every frequency and corner.  The curves are in `doc/plots/psrr.png`.

### Photo-response in electrons

The photo-response follows EMVA Standard 1288: reads of 1 to 300 % of the bright charge
(`photo`, extracted core and buffer), a straight line with offset through the reads of 5 to 100 %,
and the read noise of the `noise` estimate (schematic) over the line's slope.

| corner | conversion gain (uV/e-) | linearity error (%) | charge kept (e-) | saturation (ke-) | read noise (uV) | read noise (e-) | dynamic range (dB) |
|---|---|---|---|---|---|---|---|
| tt | 22.2 | 0.46 | 1,185 | 60.1 | 318 | 14.3 | 72.5 |
| ss_cold | 18.3 | 0.41 | 1,084 | 54.3 | 299 | 16.3 | 70.4 |
| ss_hot | 18.1 | 0.66 | 1,084 | 60.2 | 340 | 18.8 | 70.1 |
| ff_cold | 27.4 | 1.02 | 1,339 | 60.2 | 310 | 11.3 | 74.5 |
| ff_hot | 26.8 | 0.50 | 1,186 | 65.3 | 352 | 13.1 | 73.9 |

The `noise` bench also prints the noise in electrons from its own small-signal conversion gain
(FD's capacitance of 3.2 to 4.8 fF read by an AC probe), which is 15 to 21 % above the measured
slope because FD shares charge with the transfer gate while it is open; the table takes the
measured slope, as the standard does.  The noise's largest shares are the sink with its mirror
and reference (211 to 241 uV) and the buffer (149 to 180 uV).  Holding IBN from clamp to sample,
which would freeze the reference's and M0's noise for the CDS to cancel, would take the total to
237 to 280 uV (`vn_held_uv`).

Outside CI, `make offset100` gives an offset sigma of 2.36 mV over 100 samples at tt on this
landing's design (extracted core and buffer; the samples lie 3.9 to 13.7 mV above the fixed clamp
level, around the dark read's own offset of about 9 mV that the model takes as `out_offset`), and
2.77 mV on the first read after a long power-down (4.4 to 17.6 mV).  `make crossings` held every
row at the four crossings of `doc/crossings.rst`, also on this landing's design.  It exits with an
error there, since signoff also holds the read to the typical corner's 0.5 V, which the slow
crossings miss (0.466 V at the lowest); the every-corner 0.45 V holds.

The sequencer serves every column of an array, so it is not in the column's current figures.
Its flow bench prints its own figures from OpenSTA's default switching activity at 5 MHz: 14 to
16 uA active, and 0.6 uA standby at the slow library's 100 C (0.8 nA at the fast one's -40 C).

In this landing the clamp driver's pull-down gate is held at VSS in power-down (finding J1), so
the first read after a long power-down or after power-up clamps where later reads clamp.  The
project's rows `offset_first_read` and `clamp_level_wake` judge the first read from the DC
operating point with every control low, the state that a power-down of unbounded length leaves,
and a planted fault that removes the new switch fails `clamp_level_wake`.  The read swing at
ss_hot is 0.455 V against 0.45 V.  The clamp level is still VDDA less a gate-source voltage:
three attempts at one referred to VSS are recorded (see the design failures), so the clamp
rejection and the supply rejection rows stand in `signoff/pending`, with the photo-response
linearity at ff_cold.

## Use

Two commands, each doing its own set-up on a fresh machine:

    make read     # a dark, a bright and a dark row read at tt, and its plot doc/plots/read_tt.png
    make test     # the drawn layouts, the measurement tests, signoff run on the core, the buffer and the column, the pending list

Both need the tools of the machine that the project is built on: ngspice 45 with its XSPICE
code models and `ivlng` (d_cosim with Icarus), Icarus Verilog 13, the sky130A kit under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys (its slang
front end reads the SystemVerilog), Python 3 with the packages of `requirements.txt`, and
`signoff`, the project's sign-off command, which the project needs and does not contain.  `signoff run` judges every row of the specification from the benches, and
only a run whose last line is SIGNOFF PASS is signed off.  SIGNOFF OPEN means that every failure
is on the pending list, `signoff/pending`, which `make test` prints.

`make layout` draws the core and the buffer into `build/gds/` (never committed), `make plots` remakes the
committed plots (the two layouts, a row read, the sink sweep and the supply rejection), `make datasheet` writes
`doc/datasheet.rst` from the last signoff runs, `make offset100` runs the offset row over 100
samples, `make crossings` runs the blocks' benches at the crossings beyond the five corners, and
`make sizing` prints each block's sizes from the gm/ID tables that `make gmid` generates from the
kit's models.

## Files

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block, and the top `column.sp` |
| `rtl/seq.sv` | the sequencer |
| `model/` | the real-number model of the column and the block decks that give its parameters |
| `benches/` | one ngspice deck a figure, the shared fixture, photodiode and sequencer includes, the logic benches, and `measure.py`, which takes the whole-column figures from the waveforms |
| `flow/` | the sequencer's run through the kit's stock OpenROAD flow |
| `sizing/` | gm/ID tables from the kit and the sizing scripts |
| `layout/` | the core's gdstk script `core.py`, one script each for the sink, the boost amplifier and the CDS, the buffer's `buf.py`, and `png.py`, which draws the committed layout plots |
| `signoff/` | the column's, the core's and the buffer's configurations, the copies of the locked limits, and the pending list |
| `doc/` | datasheet, clamp level window, design review findings, design failures, crossing runs, plots |
| `tests/` | tests of the measurement code, and the planted faults |

## Ports

| port | direction | function |
|---|---|---|
| VDDA, VDDD, VSS | supply | analog supply, sequencer-side supply, ground |
| VDDPIX | supply | pixel supply, the drains of both pixels' followers and resets |
| IREF | input | 1 uA reference current, tied to VDDA in power-down |
| VTEST | input | test pixel level |
| PD | inout | photodiode of the array pixel |
| COL | inout | column line |
| COLS | inout | the sink's end of the column line, joined to COL |
| OUT | output | buffered CDS output |
| VCL | output | clamp level |
| EN_I, SEL_I, RST_I, TX_I, SELT_I, RSTT_I, SHR_I, SHS_I | input | sequencer outputs at VDDD levels |

## Row read

A read takes 19 cycles of 200 ns.  Wake begins on the clock edge that samples start.

| phase | cycles | en | sel | rst | shr | shs | tx |
|---|---|---|---|---|---|---|---|
| power-down | | 0 | 0 | 0 | 0 | 0 | 0 |
| wake | 3 | 1 | 1 | 1 | 1 | 1 | 0 |
| reset | 2 | 1 | 1 | 1 | 1 | 1 | 0 |
| clamp | 4 | 1 | 1 | 0 | 1 | 1 | 0 |
| gap | 1 | 1 | 1 | 0 | 0 | 1 | 0 |
| transfer | 2 | 1 | 1 | 0 | 0 | 1 | 1 |
| settle | 5 | 1 | 1 | 0 | 0 | 1 | 0 |
| hold | 1 | 1 | 1 | 0 | 0 | 0 | 0 |
| valid | 1 | 1 | 1 | 0 | 0 | 0 | 0 |

SHR and SHS are asserted from the first wake cycle, so that the previous sample's charge meets
the column while the column is still being set up, not at the reset phase (see the design
failures).  TX rises one cycle after SHR falls, because the two edges come through separate
shifters.  In test mode, sampled with start, sel_t replaces sel, tx stays low, and rst_t is
asserted from the first wake cycle to the end of the hold cycle, one cycle after SHS falls.  A
start during a read is ignored, and rst_n returns every output to power-down at once.

## Power-down

In power-down every branch is cut in series, and small switches hold every mirror and bias
gate on a fixed rail.  Local inverters on EN step kick lines, and MIM capacitors from them
carry each gate from its rail to near its operating point when EN rises, where its diode or
loop finishes it.  The chain therefore wakes in the same way after any length of power-down,
without waiting for the reference to charge it.  The kick lines drive from 2 pF reservoirs that
charge from the rails in power-down and float in a read, so that in a read each kicked gate's
capacitor rests on that gate's own reference and does not couple VDDA into the bias currents.  A pfet_g5v0d10v5 switch ties IREF to VDDA, so the reference
source stops for want of headroom, and the shifters hold their state.

## Drawn blocks

The core holds the sink, the boost amplifier and the CDS capacitors and switches, so that the
loop's own nets (X, VG and the folding nodes) and the CDS top plate are drawn and extracted.
`layout/core.py` places the three blocks in a row and joins their pins on one metal-3 track a
net above them; each block is drawn by its own script from Magic's kit device generators.

| block | size (um) | matching and layout |
|---|---|---|
| sink | 18.2 x 45.1 | M0 and M1 as w=5 l=2 units in a 3 x 3 common-centroid array (M1 at the centre and corners, M0's series pairs on the edges), a ring of dummies and a p+ guard ring; the enable switches, clamp and cascode in a second ring above; the 9 fF compensation MIM over the top right dummies |
| boost | 51.0 x 27.6 | the input pair as four w=5 l=1 units in ABBA order with a dummy at each end, in its own n-well ring; tail, load and folding devices in rings of their own; the VG kick MIM beside the NMOS ring |
| cds | 45.5 x 32.8 | the 29.3 um coupling and 12.7 um hold MIMs, and the two transmission gates between them beside the column pin |
| core | 120.6 x 67.3 | the three blocks 3 um apart, with 20 tracks above them; 8110 um2 |

![core layout](doc/plots/core_layout.png)

`signoff/core.toml` judges the core alone: DRC in KLayout and Magic, LVS, and the current
flatness on its extraction (`core_sweep`).  The planted layout fault wires one M0 unit of the
sink as an M1 unit, which LVS refuses.

`layout/buf.py` draws the output buffer (59.38 x 54.05 um, 3210 um2).  Each input device is two
w=16 l=4 units in a row with the other's, in the order dummy A B B A dummy, and each mirror
device is two w=8 l=8 units in the same order above them in an n-well ring, with their gates on
one bar.  The tail and its diode share the pair's p+ ring; the switches, the rest clamp, the kick
inverter and its MIM sit in rings of their own below.  `signoff/buf.toml` judges DRC, LVS and the
buffer's phase margin with its load on the extraction (`buf_loop`).

![buffer layout](doc/plots/buf_layout.png)

In `signoff/column.toml` the core and the buffer have their layouts, so every whole-column bench
simulates their extraction, while the pixel, test pixel, bias and shifters stay on the
schematic.

## Notes

With VDDA up and VDDD still low, a shifter's latch node floats near 2 V and its output inverter
draws 9 to 33 uA from VDDA until VDDD arrives (shifter start-up runs at every corner, outside
CI).  The outputs stay complementary throughout.

The benches' photodiode stands for a pinned diode.  It is a 0.23 fF kit junction that a native
shutter empties, before and after each read, to a level that a replica of the transfer gate
sets 0.13 V or more above the gate's barrier at every corner and over 30 mismatch samples at tt,
so that no dark charge spills into FD.  The charge injected while TX is open then crosses except
for 1,080 to 1,340 electrons, which the node's 0.8 fF keeps back.  The bright read's charge
(4.12 fC, about 25,700 electrons) is set for a 0.7 V column step at tt on the extracted core and
kept at every corner.

In the compatibility mode that signoff runs ngspice in, the operating point of the decks with the
sequencer in the loop fails at some corners, and ngspice starts the transient from its fallback
instead.  In the CI run this was so for `read`, `settle`, `wake` and `photo` at ss_cold and
ff_cold, for `testgain`, `wake_leaked`, `psrr` and `psrr_lf` at tt, ss_cold and ff_cold, and for 2
of the 30 `offset` samples; signoff notes each bench.  `read`, `testgain`, `wake`, `psrr` and
`psrr_lf` begin with a read that is not measured, in which the fallback's nodes settle.  Where
they fall back, `settle`, both columns of `wake_leaked` (one of them with its held gates set on
their rails) and the first-read figure of those 2 `offset` samples start their first read from
the fallback's state instead of the power-down operating point.

With gmin at 1e-15 S, FD leaks about 0.036 mV/us at the column at ff_hot.  The settling figure
holds it, since its final value is taken 5 us after TX falls.

VCL is still VDDA less a gate-source voltage, so the clamp takes VDDA's ripple at its release,
and a dark read moves with VDDA by 0.6 to 0.9 V/V from 10 kHz to 1 MHz (`psrr`, `psrr_lf`).  The
pixel's drains are on VDDPIX, and its select devices are native, so SEL's gate (high on VDDA
through the read) moves the column by 0.006 V/V or less (`pixel_paths`).  Three attempts at a
clamp level referred to VSS are recorded in the design failures.  A level fed by the reference
current through devices ahead of M0 follows the reference's magnitude and fails the offset row.
A level built on threshold differences inside a loop reached 0.018 to 0.026 V/V at 1 MHz, and
with a larger output stage it clamped the first read after a long power-down within 0.1 mV, but
its PMOS pull-up injects VDDA in proportion to the output current, and it failed the offset and
wake-up rows.  The clamp's own load couples VDDA into VCL at 1 MHz as well, so a driver that meets
0.003 V/V must stay under about 20 kOhm there.  The supply rejection rows and the clamp rejection
row stand in `signoff/pending`.  VDDD's ripple moves OUT by less than 0.001 V/V.

The first read after a long power-down clamps within 0.2 mV of a later read at every corner
(`wake_leaked`), but its dark OUT still reads 0.4 to 4.0 mV above the second read's over the 30
samples at tt (`offset`, 1.0 mV at nominal tt): FD's soft reset from the 0.37 V at which it rests
in power-down at tt ends about 20 mV lower than after a dark read, and FD rises more while TX is open.
After the supplies ramp in either order, the first dark read's OUT lies 0.1 to 2.7 mV from the
second's (`startup`, every corner, worst at ss_hot); the start-up row judges the column current
only, and the datasheet tables the OUT figures.
