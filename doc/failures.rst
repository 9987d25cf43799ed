Design failures
===============

Each entry is a failure met while the column was designed, with its cause and its fix.  Figures
are from the benches named in each entry, on the schematic until the core was drawn and on its
extraction after.  An entry whose fix is not in yet says so,
and its row stands in ``signoff/pending``.

Boost loop phase margin of the first cut
    The first boost amplifier gave 41 to 53 degrees of phase margin (``boost_loop``, worst at
    ff_cold with a 1.5 V column).  Cause: each folded branch carries 0.25 uA, so its cascode's
    gm is near 4.8 uS, and w=8 cascodes loaded the folding nodes and put their poles close to the
    12 to 16 MHz crossover.  Fix: cascodes of w=2 and 34 fF of MIM capacitance on VG.  The margin
    became 59 to 69 degrees with the crossover at 6 to 11 MHz, above the column node's 4 to
    8 MHz, and is 66 to 72 degrees with the final cells.

Floating diffusion above VDDA after reset
    In the first whole-column read FD sat near 3.9 V, above VDDA, and the select device rather
    than the native follower set the column.  Cause: the soft reset can only pull FD up, while the
    follower's gate-to-source capacitance, most of FD's capacitance, lifted FD with the column
    as the column charged at wake.  Fix: a narrow follower (w=0.42, l=0.9), a wide select device
    (w=10), and a 2.65 fF MIM capacitor on FD.

Power drawn by the first read after power-on
    The first bench read drew 18.9 uA on average at tt, against 12.5 uA for a read that follows
    another.  Cause: at time zero the held gates sit at the operating point that the simulator
    finds for floating nodes, not at their held values, so the first read recharges them and the
    column from the rails.  Fix: ``power`` takes its figure over the second of two reads.  The
    case of gates that have really leaked away is ``wake_leaked``.

A second transient in one deck
    A test-gain deck that ran a pixel read, set VTEST from it and ran a second transient failed,
    because d_cosim does not restart the co-simulator after the first transient.  Fix: the tester
    in ``testgain`` samples FD during the pixel read and plays those levels back on VTEST in the
    same record, and ``startup`` runs its two supply orders as two columns that share one
    sequencer.

Offset of 17.9 mV
    The first ``offset`` run gave a sigma of 17.9 mV over 30 samples against the 3 mV limit.
    Cause: the clamp level carried the bias chain's current mismatch.  Three mirror stages of
    small devices in moderate and weak inversion lay between IREF and the clamp driver, and the
    driver's level moved about 135 mV for each e-fold of its current.  A per-device sensitivity
    run put 10.5 mV of the clamp level's 14 mV on one 2.5 um2 feed device.  The column current
    had a sigma of 11 %.  Fix: IREF goes straight into the sink's mirror input (four units, two by
    two), every bias is one mirror stage from it, and the clamp level is VDDA less the gate-source
    voltage of a class-AB follower pair.  The sigma became 2.84 mV, and is 2.08 mV with the
    final cells.

Clamp driver output resistance
    The first clamp driver sourced only its 0.75 uA bias, so its output resistance was 87 to
    112 kOhm while sourcing, against the 80 kOhm of the clamp budget.  Fix: the class-AB driver
    above, 32 to 42 kOhm in both directions.

Wake-up of 646 to 675 ns
    ``wake`` missed 500 ns at every corner.  First cause: after the saturating first read the
    boost drove VG to VDDA, and it stayed there through power-down, so at wake the cascode gate
    came down from the rail and the current overshot for about 200 ns.  Fix: a PMOS diode from
    VG to X limits VG to about 1.3 V above X, which brought the wake phase itself to about 200 ns
    (613 to 643 ns overall).  Second cause: the clamp started at the reset phase, when A sat
    0.46 V above VCL and S held the previous sample 1.4 V below it.  Joining them dipped the
    column by 0.2 V at 600 ns and moved the sink current by 4 %.  A VG capacitor four times
    larger did not help (610 ns at tt), because the current moves with the column's own step.
    Fix: SHR and SHS are asserted from the first wake cycle, so the charge meets the column while
    it is being set up.  ``wake`` then gave 113 to 197 ns, and gives 94 to 162 ns with the final
    cells.

Read swing at the slow corners after the bias change
    After the bias change ``read`` gave 0.445 and 0.439 V at ss_cold and ss_hot, under the
    0.45 V of ``read_corners``.  Cause: the sink current rose from 4.9 to 5.3 uA, and with it the
    follower's operating point, so the same signal charge stepped the column by 0.645 V at tt
    instead of 0.7 V.  Fix: the charge is set again for a 0.7 V column step at tt, as the row
    defines it, and again after each change of the bias (6.83 fC with the final cells).  The
    worst corner now gives 0.466 V.

False first operating point of the sink sweep
    With one trial set of sizes, the first DC point of ``sink_sweep`` converged to X at 2445 V and
    a column current of -1.5 mA, and the bench printed that.  Fix: the sweep starts at 0.3 V,
    outside the judged window, and the bench stops with an error if X leaves 0.05 to 0.5 V.

Wake-up from leaked gates
    With every held gate started at the rail that its junctions leak to, the first read's column
    current settled in 1.4 to 1.9 us (``wake_leaked``).  Cause: the bias chain recharged from the
    1 uA reference, as the plan foresaw for gates clamped to the rails.  Fix: local inverters on
    EN step a kick line up and a second one down, and MIM capacitors from them carry each held
    gate towards its operating point when EN rises (105 fF on IBN, 140 fF on VBP, 51 fF on the
    buffer's tail gate, 25 fF on VG and a few fF on the rest).  The kick charge adds about
    0.4 uA to the active current.

Kick landing that depends on the power-down's length
    With the first kick each gate kept its charge through power-down and rested near the rail
    it was expected to leak to.  A review run showed VBP leaking down to VSS instead (0.71 V
    after 100 ms and 0.03 V after 1 s at ff_hot), so the kick then drove it to -0.65 V.  The
    PMOS sources ran hard until the diode recovered, and the read after 1 s of power-down drew
    21.4 uA at ff_hot.  VB was kicked 0.6 to 0.76 V below VSS at every power-down.  Fix: a NOR of
    EN and the kick line gates small switches that hold each kicked gate on the rail its kick
    starts from, releasing before the kick at wake and holding after it at entry.  VB's kick was
    moved onto the buffer's own tail gate.  Every wake now lands from the same state, the read
    after 1 s of power-down draws 14.4 uA at tt and 15.9 uA at ff_hot, and ``wake_leaked``
    gives 60 to 291 ns (worst at ss_cold).

Boost block spacing errors
    The first boost layout failed DRC with 48 errors in KLayout and Magic: tap and licon spacing
    where its two n-well guard rings met, and a metal-3 track under the minimum area.  Cause:
    the second ring was placed 0.04 um from the first instead of sharing its side, and a net
    with one landing got a track 0.4 um long.  Fix: abutting rings share one tap side, and every
    track is at least 0.8 um long.

Hold-capacitor fault that broke LVS
    With the hold capacitor drawn at the coupling capacitor's size, as the planted fault does,
    LVS of the core failed on node A.  Cause: the taller hold plate lifted the switch rows, and
    A's metal-4 strap then ran above the coupling plate instead of onto it.  Fix: the coupling
    capacitor rises with the switch rows, so the fault's layout is as clean as the product's and
    its extraction carries the smaller gain.

Bright read step that depended on the operating point
    With the core extracted, the same signal charge stepped the column by 0.585 V at tt, against
    0.691 V with the core on the schematic (``read``).  Cause: the bench photodiode's only path
    to a supply was its shutter device in subthreshold, so its level at time zero was whatever
    the operating point reached, 2.87 V on one netlist and 2.58 V on the other by source
    stepping, and no read afterwards brought it back.  The charge first fills the junction down
    to the floating diffusion's level, so the step moved with it.  The same level varied between
    mismatch samples and dominated ``offset`` (sigma 2.7 to 5.6 mV over four trials).  Fix: the
    shutter's drain sits at a bench level 0.15 V below the transfer gate's barrier, and the
    signal charge is set again for a 0.7 V column step at tt on the final extracted core
    (7.26 fC).

Boost phase margin on the extracted core
    With the core extracted, the boost loop's phase margin fell from 66 to 72 degrees on the
    schematic to 55.2 to 61.8 degrees (``boost_loop``, worst at ff_cold with a 1.5 V column),
    against the 55 degree limit, and the wake-up from leaked gates at ss_cold rose from 291 to
    485 ns (``wake_leaked``, limit 500 ns).  Cause: 11 to 14 fF of wiring on each folding node
    and on the mirror node, from the routes between the boost's two tiers, against cascodes that
    carried 0.25 uA.  A 34 fF compensation capacitor on VG gave 60.1 degrees, but the leaked
    wake-up then took 603 ns at ss_cold because the kick landed VG lower, and larger kicks on
    VG, VBN and VCN left it at 541 to 565 ns.  Fix: the boost's current sinks went from w=2.5 to
    w=4 (0.5 to 0.8 uA), so the cascodes carry 0.55 uA and the folding and mirror poles rise
    with their gm.  The margin is 65.3 degrees at ff_cold, the leaked wake-up 342 ns at
    ss_cold, and the active current rises by about 0.6 uA.

A core layout that changed from build to build
    Two builds of the same script gave cores whose boost routing differed, so the extracted
    figures could move between a designer's run and CI.  Cause: the boost script ordered the
    nets that cross between its tiers by their mean position, and broke ties in the order of a
    Python set, which changes with each process's string hashing.  Fix: the net's name breaks the
    tie, and three builds now give the same geometry.

Wake-up that read the clamp release
    The first whole run on the extracted core gave a wake-up of 1802 ns at ff_hot and ff_cold
    (``wake`` and ``wake_leaked``, limit 500 ns), though the column current settled within
    200 ns.  Cause: SHRB's track ran beside node A's riser in the CDS layout, 0.67 fF against
    0.08 fF from SHR, so the clamp's release put about 2 fC on A, which stepped the column by
    0.8 mV and the sink current by 1.2 % for a few nanoseconds.  Fix: SHRB's track moved to the
    left of SHR, away from A; both now couple 0.08 fF, and the wake-up is 176 ns at ff_hot.

Offset margin on the extracted core
    Over 100 samples at tt the offset sigma was 2.66 mV (``make offset100``), 11 % under the
    3 mV limit.  Fix: the buffer's input pair went from w=16 to w=32 (l=4), which takes its
    own share from 1.45 to 1.03 mV.  The 30-sample sigma went from 2.73 to 2.42 mV, and the
    100-sample sigma to 2.36 mV.


Clamp level that follows VDDA
    A 10 mV sine on VDDA moves OUT on a dark read by 0.83 V/V at 100 kHz, 0.55 V/V at 1 MHz and
    0.88 V/V at 10 kHz at tt (``psrr`` and ``psrr_lf`` in the CI run of this landing), against the
    project's aim of 0.03 V/V.  Cause: VCL is VDDA less a
    gate-source voltage, so the clamp takes VDDA's ripple at its release almost 1:1.  Three
    attempts to make the clamp level follow VDDA's average rather than VDDA, by a small
    capacitor that shares charge with a 3 to 5 pF hold on the followers' gates once a read, were
    simulated and dropped.

    * Narrow followers of l=2 on the averaged node gave 0.004 V/V from VDDA to VCL below 100 kHz
      in an AC run, but the clamp level fell by 0.29 V, and the lowest model level at tt left
      the buffer's input range (2.3 mV against the model, limit 2 mV).
    * Followers of l=1 in p-wells isolated from the substrate and tied to their sources brought
      the level back and gave 0.027 V/V at 10 kHz and 0.09 V/V at 100 kHz at tt.  The offset
      sigma rose to 2.91 mV, and to 3.52 mV with larger followers, because the clamp level
      itself moved by 3.6 mV between samples.
    * In those runs the averaged node stood 0.23 V above VDDA: at wake the clamp level jumps from
      its power-down rest, and the followers' gate capacitance carries the step onto the hold.
      Any such charge a read, divided by the share of one read (1/450), sets the average's
      offset, so the clamp level depended on how long the column had been powered down.

    The clamp level therefore stays on VDDA, and the supply rejection rows stand in
    ``signoff/pending`` with their figures.  The column can't mend the rest alone: an array
    would take VCL from a reference referred to VSS, and even then the pixel's follower (its
    drain on VDDA) moves the column by 0.076 V/V (an AC run at tt with FD held at its dark level),
    which the CDS passes at 100 kHz and above.

Kick capacitors that couple VDDA into the bias gates
    With the kick lines held at VDDA and VSS through a read, VDDA's ripple reached IBN through
    its 105 fF kick capacitor (0.046 V/V at 1 MHz in an AC run at tt), and VBP tracked VDDA by
    only 0.84 at 1 MHz, so the column current moved with the ripple.  Fix: the kick lines drive
    from 2 pF reservoirs that charge from the rails in power-down and float in a read, so each
    kicked gate's plate then rests on that gate's own reference.  IBN's response fell to
    0.0048 V/V and VBP's tracking rose to 0.98 at 1 MHz.  The kick falls 7 % short of VDDA, and
    the IBN and VBP kick capacitors grew from 105 and 140 fF to 112 and 150 fF.

Operating point of the benches whose columns share a sequencer
    The first ``psrr`` runs read a dark OUT 0.5 V under its level with the averaged clamp level
    of the attempts above.  Cause: ngspice's operating point fails for these decks in the
    compatibility mode that signoff runs it in, as it does for ``read``, ``settle``, ``wake`` and
    ``testgain`` at ss_cold and ff_cold, and the transient start that it falls back on left the averaged
    node half charged.  A higher iteration limit did not help in that mode.  With the clamp
    level on VDDA the fallback leaves no slow node, and the benches that measure a later read
    start from a settled column, so no fix was made; signoff notes each bench whose operating
    point fell back.

Model over the whole swing
    With its eight levels taken from the array pixel's dark level down to a 0.4 V column, the
    model parted from the transistors by 6.5 mV at ff_hot and 3.7 mV at ss_cold (``model``,
    limit 2 mV).  The columns had settled to their DC levels, so the difference lay in the
    clamp-and-sample stage and the buffer: at ff_hot the output's change per volt of column fell
    from 0.7915 to 0.7874 over the 2 V swing, which one gain can't follow.  Fix: the model takes the clamp-and-sample stage with the buffer as a table of output change
    against column step, from a block deck that steps the column over a grid reaching past the
    lowest level, and no longer as one gain.

Select gate that moves the column with VDDA
    With the pixel's drains on VDDPIX, SEL's gate, high on VDDA through the read, still moved the
    column by 0.082 V/V at ff_hot at the dark level (``pixel_paths``, schematic pixel), where the
    select device's source sits near 2.4 V and its body effect leaves it about 0.2 V of overdrive,
    so it behaves half as a follower.  Widening it did not help: w=40 gave 0.026 V/V and w=80
    0.025 V/V, because its gate capacitance couples into the column at 1 MHz as much as its
    channel loses.  Fix: the select devices of both pixels are nfet_05v0_nvt (w=10 l=0.9), whose
    low threshold keeps them deep in triode.  The path is 0.0059 V/V or less at every corner.  The
    first choice, l=1, falls in a model bin that fails BSIM4's parameter check at ff (pdits
    negative); signoff's runs skip that check, so it showed only in a plain ngspice run.

Buffer via spacing after the mirror was widened
    Widening the buffer's mirror units from w=2 to w=8 moved their drain strips, and a mirror
    drain's stub landed 0.08 um from a pair stub of the same net (OUT) on the same metal-3 track
    (KLayout via2.2).  Moving it along the strip then stacked two vias of d1 and OUT on adjacent
    tracks.  Fix: each mirror drain's stub lands at the point of its strip farthest from every
    stub already placed, so the spacing no longer depends on the units' sizes.

Clamp level referred to VSS
    The plan takes VCL from the reference current itself, run through the level's devices in
    series ahead of M0, with a native follower as pull-up.  The first attempt was analysed and
    simulated on the bias alone (devices and Monte Carlo of IBN) and dropped before a cell was
    written.

    * The native follower sits in the substrate, so with its source near 2.4 V its gate-source
      voltage at 1 uA is 0.54 to 0.61 V at ss_cold, not the 0.15 V of a grounded source.  Its
      gate, the IREF pin, would need about 3.1 V with VDDA at 3.0 V, while the bench's reference
      mirror already falls to 0.966 uA at a 2.7 V pin.
    * Every gate-source voltage in the stack follows the reference current's magnitude.  Over 30
      samples at tt IBN has a sigma of 3.48 mV, of which M0 takes 1.3 mV and the bench's
      reference mirror the rest, and each further weak-inversion device adds about 2 mV in the
      same direction, so the level's share of the offset row would be 5 mV or more against its
      1 mV budget.

    A second attempt built the level on threshold differences, VCL = IBN - Vgs(native) +
    Vgs(NMOS step) + Vsg(PMOS), with the native steeper than M0 so that IBN's own movement cancels,
    and held it with a loop whose only device on VDDA is the pull-up.  It was simulated on the bias
    cell inside the column (schematic bias, extracted core and buffer) and dropped.

    * The level sat in the window at every corner (2.29 V at ff_hot to 2.71 V at ss_cold), and a
      5 % larger reference moved it by 0.3 mV against 3.3 mV at IBN.
    * VDDA still reached VCL by 0.018 to 0.026 V/V at 1 MHz (``clamp_rejection``).  The clamp's
      own load couples VDDA into VCL at 1 MHz (the CDS switches' wells and the controls driven
      from VDDA): with an ideal level behind a resistor, 20, 50 and 200 kOhm gave 0.0028, 0.0057
      and 0.0096 V/V from VDDA and the controls together, so the driver must stay under about
      20 kOhm at 1 MHz, 2 to 2.5 uA in weak inversion.
    * The mirror that pushed the NMOS step gave a VCL sigma of 4.6 mV over 30 samples at tt;
      larger devices brought it to 1.6 mV, but their gates on IBN slowed ``wake_leaked`` to
      3.2 us.
    * The loop crosses over near 50 kHz, so VCL was still 0.9 V low when SHR fell in ``read``,
      and the offset sigma was 12.5 mV.

    A third attempt kept that level and loop, raised the output sink to about 1.9 uA at tt, fed
    the NMOS step from a strong-inversion mirror of four units, and let the pusher's gate rest on
    VSS so that the loop's slow node charges in about 0.1 us at wake.  It was simulated in the
    same way and dropped.

    * The first read after a long power-down clamped within 0.1 mV of a later read at tt and
      ss_cold (``wake_leaked``, limit 0.5 mV), against 15 mV in the second attempt.
    * VDDA still reached VCL by 0.027 to 0.056 V/V at 1 MHz.  An AC run of each branch's current
      showed the PMOS pull-up injecting almost all of it (0.68 uA per volt at 1 MHz, every other
      branch under 0.03).  The pull-up carries the sink's own current, so a larger output stage
      raises the injection in proportion, and capacitors from its gate to VDDA, longer pull-ups
      and 2 to 4 pF on VCL did not help.  Ripple on the control lines alone gave 0.0058 V/V.
    * The loop's high-gain node was still climbing through every read, charged by 26 nA, so the
      pull-up stayed at its limit and VCL sat on the sink's curve, 41 to 57 mV above the level.
      The offset sigma was 7.1 mV over 30 samples at tt, and wake-up took 845 to 1014 ns.
    * The active current rose to 22.1 uA at tt against the specification's 20 uA.

    Three attempts are recorded, so the level stays VDDA less a gate-source voltage in this
    landing, and the rows that it fails stand in ``signoff/pending`` with their best figures.  The
    analysis of the three: a level from the reference current follows its magnitude, a level on
    threshold differences needs a pull-up from VDDA inside a loop, and a PMOS pull-up that
    carries the output current injects VDDA at 1 MHz in proportion to that current.  A pull-up
    whose current does not come from VDDA through a gate referred elsewhere (for example a
    cascoded pull-up, or a level shared by a row of columns from one driver) is where the next
    design must start.

Noise of switches that changes sign with the corner
    On the real read path, five fully-on nfet_g5v0d10v5 switches (xsi, xs0, xsnr, xsnn and xsnc)
    read positive thermal noise at tt and negative at ff_cold, so a survey at one corner left
    negative noise in the estimate.  Fix: ``noise`` replaces by its on-resistance every switch
    that reads negative at any of the five corners (eleven in all), and fails its run if a switch
    that stays a transistor reads negative noise.

Double-sampling weight applied at the analysis points
    Weighting the column's spectrum by 4 sin^2(pi f dt) at 40 points a decade aliases above
    1 MHz, where the weight swings faster than the grid.  Fix: the weight is averaged over each
    point's frequency bin; a run on a dense grid agreed within 0.02 %.

Bench photodiode that kept small charges
    The bench photodiode (about 7 fF, reset to VDDA less 0.6 V) rested above FD's reset level,
    so about 1 fC filled it before any charge crossed the transfer gate, and a tenth of the
    bright charge moved the column by 0 mV at tt.  Fix: a 0.23 fF junction emptied by a native
    shutter to a level that a replica of TX sets 0.13 V or more above TX's barrier, and a
    ``photo`` bench over 1 to 300 % of the bright charge.  The first version held that level on a
    10 pF reservoir, which sat up to 0.2 V low where the operating point failed (ss_cold and
    ff_cold), so the junction spilled up to 24 mV into FD; a buffer after the replica mends it.
    With single ascending reads the soft reset left FD 75 mV apart from read to read, so every
    charge is read twice and the second read is measured, as under steady light.

Photo-response linearity at ff_cold
    ``photo_linearity`` reads 1.015 % at ff_cold against 1 % (0.41 to 0.66 % at the other
    corners).  FD's own conversion is convex there (1.13 % at FD): TX's fall kicks FD by
    -151 mV at 30 % and -243 mV at 100 % of the bright charge, and FD keeps falling after TX
    falls, by 14 mV dark and 47 mV at 100 %, while the column slews.  Moving the injection window
    or the photodiode's margin did not help in pixel-only sweeps.  Not mended: the remedy is in
    the pixel (TX's overlap on FD or FD's capacitance), and the row stands in
    ``signoff/pending``.

Clamp driver gate that floated in power-down
    The first read after a long power-down or after power-up clamped off the level of later
    reads.  From the DC operating point with every control low, VCL at SHR's fall of the first
    read sat 64 mV (ss_cold) and 79 mV (ff_cold) above a later read's (``wake_leaked``), the
    first read's offset had a sigma of 4.23 mV over 30 samples at tt against 2.68 mV for the second
    (``offset``), and after the supplies ramped the first dark OUT read 93 to 122 mV above the
    second at tt, ss_cold and ff_cold (``startup``).  Cause: the pull-down gate gl had no rest
    clamp and floated in power-down, and its diode switch leaked it up towards the replica's drain,
    which rests within a threshold of VDDA; the operating point put gl at 2.90 V at ss_cold and
    3.48 V at ff_cold against about 0.6 and 1.3 V in a read.  At wake only the replica's 0.25 uA
    sink brought it down, which took longer than the 1.8 us to SHR's fall, so the pull-down stayed
    off and VCL rode high on its follower.  The benches had not shown the cause: ``offset``
    measured only the second read, ``wake_leaked`` set gl to VSS by ``.ic`` and its 64 mV at
    ss_cold was put down to the level itself, and ``startup`` read only the column current.  Fix: a minimum switch on the rest line holds gl at VSS in power-down, below
    its operating point, from where the replica's PMOS diode charges it up at wake.  The first
    read's clamp level is now within 0.06 mV of a later read's at tt and 0.20 mV at worst
    (ss_hot) from either start state, the first read's offset sigma is 2.69 mV and the second's
    2.30 mV over 30 samples at tt, and the first OUT after the supplies ramp is 0.1 to 2.7 mV from
    the second.  Wake-up stays at 316 ns (``wake``) and 379 ns (``wake_leaked``) at ss_cold, and the
    power-down current at 8.2 nA at ff_hot.  The first read still reads 0.4 to 4.0 mV above the
    second over those samples (1.0 mV at nominal tt): FD's soft reset from its 0.37 V rest level
    ends 20 mV lower than from a dark read, and FD then rises 1.4 mV more while TX is open.
