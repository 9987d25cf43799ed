Design review findings
======================

The plan was reviewed before design work, and a second set of cases (P1 and P2) was read
against it later.  Each finding below held for the plan.  S1 was found in simulation, and its
fix, a change to the row read, was reviewed in the same way.  K1 to K3 came from the review of
the start-up kick that fixed P1.  V1 to V6 came from a review of the landed column by
simulation, and X1 to X3 from the review of the drawn-core plan.  G1 to G4 came from a review of
the signed-off column by simulation, H1 to H5 from a review of the plan beyond the
specification, and J1 from a simulation of the first read after a long power-down.  The table gives the failing case, its
severity, the fix (or the reason for none) and the bench or test that covers it.  Bench names are
those of ``signoff/column.toml``, and every bench runs at all five corners unless the row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - R1
     - Power-down with the reference applied at ff_hot: the IREF pin has no path and charges
       until a junction conducts, so the current reads 1000 nA or an artefact.
     - Fails the power-down current
     - A pfet_g5v0d10v5 switch ties IREF to VDDA in power-down.  Every bench feeds IREF from a
       kit PMOS mirror on a supply equal to VDDA, which stops for want of headroom.  Every
       current figure sums VDDA, VDDD and the IREF pin.
     - ``pd`` at tt, ss_hot and ff_hot (85 C, 3.6 V), which also prints the pin voltage
       ``v_iref_v``
   * - R2
     - Wake-up at ss_cold with bias gates clamped to the rails: the chain recharges in series
       from 1 uA and takes 540 ns or more.
     - Fails wake-up
     - Every branch is cut in series in power-down.  Since P1 and K1 each mirror and bias gate
       rests on a fixed rail and a kick capacitor carries it to its operating point at wake,
       which no longer depends on the reference charging the chain.
     - ``wake`` (second read, after 100 us of power-down), ``startup`` (gates from 0 V)
   * - R3
     - Wake with a stale floating diffusion near 0 V: the follower is off, the sink drags the
       column to ground and recovery takes about 800 ns.
     - Fails wake-up in a whole-column read
     - RST (RST_T in test mode) is asserted from the first wake cycle.
     - ``wake``, whose second read starts with FD pulled low by a saturating first read;
       ``read`` and ``testgain`` in both modes
   * - R4
     - SHR falling and TX rising on one clock edge race through separate shifters; RST_T
       falling with SHS moves FDt while S is joined.
     - Margin on the read rows, offset and test gain
     - TX rises one cycle after SHR falls and RST_T falls one cycle after SHS falls.  A read is
       19 cycles.
     - ``read`` and ``testgain`` with the sequencer in the loop
   * - R5
     - d_cosim draws no supply current, so the sequencer is in neither current figure.
     - Figures would hide a current
     - One sequencer serves every column, so the per-column rows count VDDA, the reference and
       the shifters on VDDD.  The sequencer's own figures come from its flow bench.
     - ``power`` and ``pd`` (VDDD included); the flow bench is not built yet (pending)
   * - R6
     - The boost bandwidth window between M2's f_T and the X pole was empty.
     - Boost stability and budget
     - The lower bound is the column node's transition frequency: f_col < f_t <= f_x / 3
       ("Composite transistors", section 2.5.3).
     - ``boost_loop`` at 0.4 and 1.5 V of column, ``settle``
   * - R7
     - At ss_hot a fixed 0.3 V VREF leaves M2 in triode at a 0.4 V column.
     - Fails current flatness
     - VREF tracks M1's saturation voltage with about 50 mV of margin.
     - ``sink_sweep``, which also prints VREF and the lowest X
   * - L1
     - VDDD 1.62 V with VDDA 3.6 V needs about six times the PMOS strength in the shifter's
       NMOS.
     - Shifter may not flip
     - The shifters are sized at that crossing.
     - Crossing run of the shifter outside CI (recorded in the datasheet)
   * - L2
     - With VDDA up before VDDD both latch nodes can rest high and a complementary pair could be
       low together.
     - Switch pairs both off
     - Each complement is made on VDDA by an inverter after one shifter output.
     - ``startup`` in both supply orders
   * - L3
     - After a bright read the clamp must absorb C1 x dCOL inside the clamp phase.
     - Lag on the next read
     - VCL is driven with 80 kOhm or less.
     - ``read`` (dark, bright, dark) prints ``lag_mv``
   * - L4
     - The shifters' mean share is about 1 uA, not 0.5 uA.
     - Budget
     - Budget corrected.
     - ``power``
   * - L5
     - CI time fits only if the model takes its levels from block decks.
     - CI time
     - The model is not built yet; its bench will use block decks.
     - Pending (model)
   * - P1
     - A power-down of any length at 85 C: about 1 pA on 0.2 pF moves a held gate 5 mV per ms,
       so after some tens of milliseconds the held gates sit near their rails, and the next read
       recharges the chain from the 1 uA reference.  A wake bench that sleeps for microseconds,
       and a start-up figure taken at SHS, both miss it, while SHR has already sampled the
       reset level with the wrong column current.
     - Fails wake-up after a long idle
     - Local inverters on EN step kick lines, and MIM capacitors from them carry each held gate
       from a fixed rail to near its operating point when EN rises.  In power-down small
       switches hold each kicked gate on that rail (K1), so the chain wakes in the same way
       after any length of power-down.  The case is the project's own row ``wakeup_leaked``
       (limit 500 ns, as wake-up).
     - ``wake_leaked`` at every corner, whose bench starts one column with its held gates set on
       their rails and one from the DC operating point with every control low; ``wake`` and ``pd``
   * - P2
     - The offset taken as OUT minus each sample's own VCL cancels the clamp driver's mismatch,
       so a driver sigma above about 1.7 mV takes the column-to-column spread of OUT past 3 mV
       unseen.
     - Offset row reads low
     - ``offset`` takes OUT of a dark read against one fixed clamp level (the nominal VCL at
       tt) for every sample, so the driver's mismatch is in the sigma, and the budget counts it.
     - ``offset``, 30 mismatch samples at tt
   * - S1
     - Found in simulation after the plan: with the clamp starting at the reset phase, a dark read
       after a saturating read and 100 us of power-down finds A 0.46 V above VCL and S 1.4 V
       below.  Joining them dips the column by 0.2 V at 600 ns and moves the sink current by
       4 %, so wake-up reads 613 to 643 ns.
     - Fails wake-up
     - SHR and SHS are asserted from the first wake cycle, so that the charge meets the column
       while it is set up.  The read keeps its 19 cycles, test mode and one-cycle gaps.  The
       change was reviewed in its turn, by simulation at the five corners and two crossings,
       and no fault was shown.  That review noted a reset level 7 to 41 mV lower at the fast
       corners, because C1 loads the column while the soft reset settles, which fails no row.
     - ``wake`` (113 to 197 ns), ``read``, ``testgain`` and ``seq_tb``
   * - K1
     - The first kick assumed that VBP rests near VDDA, but over a long power-down at 85 C it
       leaks down to VSS (0.03 V after 1 s at ff_hot).  The kick then drove VBP to -0.65 V, the
       PMOS sources ran hard, and the read after 1 s of power-down drew 21.4 uA at ff_hot.  VB
       was kicked 0.6 to 0.76 V below VSS at every power-down.
     - Erodes the active current
     - Switches, gated by a NOR of EN and the kick line, hold every kicked gate on the rail its
       kick starts from in power-down.  VB's kick moved onto the buffer's own tail gate.  The
       read after 1 s of power-down now draws 14.4 uA at tt.
     - ``wake_leaked``, ``wake``, ``power``, ``pd``; the long power-down runs were made
       outside CI
   * - K2
     - At power-down entry the gates fall while the branch switches are already open, so the
       stacks' middle nodes go 0.4 to 0.56 V below VSS, and the PMOS stacks' middle nodes about
       0.63 V above VDDA, for a moment.
     - Small junction forward bias, no row moves
     - Kept.  The forward bias lasts a few nanoseconds at each entry and no row or the
       power-down current moves with it.  Cutting the branches after the gates fall needs a
       delayed cut signal in every branch, which was not built.
     - ``pd`` (power-down current)
   * - K3
     - The kick capacitors tie the bias gates to VDDA or VSS through their inverters while the
       column reads, so VDDA ripple reaches the column current about 20 times more than before
       (a relative change of 0.75, 1.99 and 3.58 per volt at 1, 3.2 and 10 MHz at tt).  About 6 mV of ripple at
       3 MHz moves the current by 1 %.
     - Erodes the 1 % current accuracy in an array
     - The kick lines drive from 2 pF reservoirs that charge in power-down and float in a read,
       so each kicked gate's plate rests on that gate's own reference.  IBN's response to VDDA
       at 1 MHz fell from 0.046 to 0.0048 V/V in an AC run at tt.
     - ``psrr`` (VDDA at 100 kHz and 1 MHz), ``wake``, ``wake_leaked``
   * - V1
     - ngspice's default gmin (1e-12 S) across the transfer and reset junctions drained FD by
       0.55 mV/us at ss_cold, so the column moved 2.1 to 5.1 mV between 1 and 6 us after TX fell.
       The FD leakage of 1.4 mV/us at ff_hot once given here was mostly this artefact.
     - Every figure on a floating node carried a simulator current
     - gmin of 1e-15 S in every configuration.  FD then leaks about 0.036 mV/us at the column at
       ff_hot.  Where an operating point left a node undefined, the bench starts from a defined
       state (V5, and the photodiode's hard reset).
     - ``settle`` and ``read`` at every corner
   * - V2
     - ``settle`` took its final value 290 ns after the instant it judged, so a slow tail read
       about 40 % low.
     - The binding settling row could not see what it bounds
     - ``settle`` runs a sequencer built with a 30-cycle settle phase and takes the final value
       5 us after TX falls.
     - ``settle`` at every corner, on the extracted core
   * - V3
     - OUT follows VDDA: 10 mV at 1.37 MHz moves a dark read by 4.3 to 6.4 mV.
     - No row covered supply rejection
     - Open.  The project's rows ``supply_rejection`` and ``supply_rejection_10k`` (aim
       0.03 V/V) stand in ``signoff/pending`` with their figures.  The kick capacitors no longer
       couple VDDA (K3), but VCL is still VDDA less a gate-source voltage.  Three attempts at a
       clamp level that follows VDDA's average were simulated and dropped (see the design
       failures), and the pixel's own follower sets a floor near 0.06 V/V at 100 kHz.
     - ``psrr`` and ``psrr_lf``, every corner
   * - V4
     - The model bench's eight levels covered the upper part of the swing only.
     - The agreement row covered part of the swing
     - The eight levels run from the array pixel's dark level (its soft reset's settled level,
       the highest a dark pixel reaches) to the gate that puts the column at 0.4 V, and the model
       takes the clamp-and-sample stage as a table of output change against column step.  The
       lowest level puts the buffer's input near 0.83 V at tt, where it is still linear to 1 mV.
     - ``model`` at every corner
   * - V5
     - The dark reference of ``read`` was the first read after time zero, whose clamp level sits
       up to 84 mV off at ss_cold.  The same held for ``offset``, whose samples began from
       different operating points.
     - Swing, lag and offset rested on a read that no array makes
     - ``read``, ``offset`` and ``testgain`` begin with one read that is not measured, and
       ``power`` takes its current over the second read.
     - ``read`` and ``testgain`` at every corner, ``offset`` over 30 samples at tt
   * - V6
     - The offset sigma of the 30 fixed seeds read low (2.08 mV, against 2.54 mV over 100 samples).
     - Margin
     - The offset is taken after an unmeasured read, and ``make offset100`` runs 100 samples at
       tt outside CI, recorded in the datasheet.
     - ``offset`` (30 samples, CI), ``make offset100``
   * - X1
     - Benches that probed the sink's devices by schematic name fail on the extraction.
     - The landing that draws the core would fail
     - The column current is read on the zero-volt source ``vcols`` between COL and the sink's
       own column port COLS, and no ``.ic`` names a net inside the core.
     - ``wake``, ``wake_leaked``, ``startup``, ``power``, ``sink_sweep`` on the extracted core
   * - X2
     - The hold-capacitor fault patched the schematic only, so the extracted read kept its gain.
     - The faults check would fail
     - The patch changes ``cells/cds.sp`` and the hold plate in ``layout/cds.py`` together, and
       the fault rebuilds the layout.
     - The ``hold_capacitor_size`` fault of ``signoff/column.toml``
   * - X3
     - MIM terminals in the schematic put the bottom plate on the wrong node for LVS.
     - LVS failure or gain loss
     - Each MIM is written top plate first (``xc1 a COL``, ``xc2 S VSS``, VG first on the VG
       capacitors), and the drawn cells lost their wire and plate estimates.  No bench simulates
       the core from its schematic, so no bench-side estimate was needed.
     - LVS of ``signoff/core.toml``, ``read`` on the extracted core
   * - G1
     - OUT follows VDDA by 0.78 to 0.88 V/V from 10 kHz to 1 MHz, because VCL is VDDA less a
       gate-source voltage, and the three recorded attempts averaged VDDA rather than leaving it.
     - 10 mV of supply noise is 30 times the read noise
     - The pixel's drains moved to VDDPIX.  VCL is still VDDA less a gate-source voltage: a level
       fed by the reference current through devices ahead of M0 fails the offset row, because
       every gate-source voltage follows the reference's magnitude, and two levels built on
       threshold differences inside a loop missed 0.003 V/V at 1 MHz and the offset row (design
       failures, "Clamp level referred to VSS").  Unmet after three recorded attempts, in
       ``signoff/pending``.
     - ``clamp_rejection`` (AC on the bias), ``psrr`` and ``psrr_lf`` per supply, all unmet and
       pending
   * - G2
     - The noise bench's proxy sink was a 1:1 mirror from an ideal source, so the column's
       share read 1.6 times low.
     - The stretch row held, but its figure was not the column's
     - ``noise`` simulates the read path as it is, with the sink's 1:5 mirror, the fixture's
       reference, the boost amplifier, the buffer and VCL sampled at clamp release.  Eleven
       fully-on switches whose kit noise turns negative at some corner are replaced by their
       on-resistance, each named in the deck.  The total is 300 to 352 uV.
     - ``noise`` at every corner (schematic, an estimate)
   * - G3
     - A read of a tenth of the bright charge moved the column by 0 mV at tt, because the bench
       photodiode rested above FD's reset level and kept about 1 fC.
     - No low-light response on the bench, and no row saw it
     - The bench photodiode is a 0.8 fF node that a replica of TX empties to a level 0.13 V or
       more above TX's barrier, and ``q_bright`` is 4.12 fC for a 0.7 V column step at tt.  A
       tenth of the bright charge now moves the column in proportion, and the charge kept back
       is 1,080 to 1,340 electrons.  ``photo_linearity`` is met at four corners and missed at
       ff_cold (1.015 %, limit 1 %), where FD's own conversion bends, and is pending.
     - ``photo`` at every corner, row ``photo_linearity``
   * - G4
     - ``wake_leaked`` takes 378 ns at ss_cold against 500 ns, and 477 ns at one corner beyond
       the five.
     - Margin on ``wakeup`` and ``wakeup_leaked`` once the bias is drawn
     - Open: the wake-up budget is redone with extracted capacitances when the bias is drawn.
       This landing's figures are in the README.
     - ``wake``, ``wake_leaked`` at every corner
   * - H1
     - A plain junction reset to the transfer gate's barrier either keeps charge back or spills
       dark charge that varies with the barrier's mismatch (about 6 mV at OUT for one sigma).
     - ``offset``, ``supply_rejection``, ``photo_linearity``
     - The empty level sits 0.127 to 0.202 V above the barrier over 30 samples at tt and 0.14 to
       0.22 V at the five corners, and PD only fell during every dark read's transfer, so no dark
       charge spills.  The junction is 0.23 fF, the node 0.8 fF with the gates' junctions, and
       the charge kept back is 4 to 5 % of the bright charge, not 1 %, because the margin must
       cover the transfer gate's mismatch (sigma 19 mV).
     - ``photo`` at every corner, ``offset`` over 30 samples
   * - H2
     - A level referred to VSS and fed from VBP moves 0.03 to 0.05 V/V with VDDA, and a stack of
       gate-source voltages spreads 0.4 to 0.5 V over the corners against a window of 0.45 V.
     - ``clamp_rejection``, ``offset``, ``read_corners``
     - The buffer's mirror load was widened first (top of its range up 0.14 V at VDDA 3.0 V),
       and the window is tabled in ``doc/clamp_level.rst`` (2.27 to 2.78 V).  The reference-fed
       level of the plan is not landed (see G1).
     - ``buf_range``, ``model`` and ``pixel_paths`` at every corner; ``clamp_rejection`` pending
   * - H3
     - With the drains on VDDPIX, SEL's gate, high on VDDA through the read, moved the column
       0.067 V/V at ff_hot (0.082 V/V in this project's AC run).
     - ``supply_rejection`` stays unmet after a clean clamp level
     - The select devices of both pixels are nfet_05v0_nvt (w=10 l=0.9).  Widening the 5 V
       device to w=80 left 0.025 V/V through its gate capacitance.  The path is 0.0059 V/V or
       less at every corner.
     - ``pixel_paths`` at every corner (drain, SEL-gate and TX-gate paths apart), row
       ``select_gate_path``
   * - H4
     - No row checked the clamp level of the first read after a long power-down.
     - Every OUT figure stood for back-to-back reads only
     - Row ``clamp_level_wake`` in ``wake_leaked``, which holds a second read.  It is met since
       the fix of J1.
     - ``wake_leaked`` at every corner
   * - H5
     - A filter on IBN that halves its noise would add about 180 ns to wake-up.
     - ``wakeup``
     - No remedy that costs wake-up time.  The estimate of the real read path is 300 to 352 uV
       against a noise budget of about 320 uV, with the buffer at 149 to 180 uV (120 uV budgeted)
       and VCL at 52 to 70 uV (50 uV budgeted).  Holding IBN from clamp to sample would take the total to 237 to
       280 uV (``noise`` prints it as ``vn_held_uv``).
     - ``noise`` at every corner
   * - J1
     - From the DC power-down state, gl rested near VDDA; the first read clamped 64 to 79 mV high.
     - Fails the first read's offset
     - A rest switch holds gl at VSS.
     - ``offset_first_read``, ``wake_leaked`` from two states, ``startup``
