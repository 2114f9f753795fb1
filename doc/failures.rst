Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the design. Figures
are from ``signoff sim`` runs on the schematic, of the bench named (the ``wakeup`` bench where none is
named), at the corner named.

Macro and benches
-----------------

**PD and pd were one node.** SPICE names are case-blind, so a port PD and an internal net pd short
together. The power-down cell sat with pd at 0.43 V. Fix: the cell's input is PDIN, and the top
names its buffered nets ``pd_int`` and ``pdb_int``.

**The sequencer counted twice a clock edge.** In d_cosim an adc_bridge with a band between
``in_low`` and ``in_high`` hands Icarus an unknown level on each slow clock edge, and 0 to X reads as
a rising edge, so 5 counts lasted 2 cycles. Fix: one threshold (``in_low`` equal to ``in_high``).

**DC sweeps of the macro found states that a transient never reaches.** A temperature sweep from
-40 C gave VREF 11 mV low from -35 C on, and its size depended on the step, while a release from
power-down settled at 0.596 V at every temperature. The start-up's switches and the npn13G2
self-heating node leave the operating point poorly conditioned (gmin and source stepping both
fail). Fix: the ``tempco`` and ``supply`` benches wake the macro from power-down at each point and
average VREF at the end of the transient.

**A 1 ms supply ramp stopped with "timestep too small" in a Q2 unit.** The npn13G2's self-heating
node stalls near zero current, and the bipolars sit there for most of a slow ramp. Fix: the
schematic turns self-heating off (``selft=0``) on every emitter unit; at 60 nA a unit it is below
1 mK.
The ramp bench also steps at a thousandth of the ramp instead of 10 ns, which had made a 1 ms
ramp take over 20 minutes.

**The operating point in power-down failed at slow_cold** in the ``tempco`` and ``supply`` benches
(singular matrix on the start-up's pre-bias strings, then "timestep too small" in a Q1 unit). With
their enables off, both 32-unit rppd strings of the start-up floated, held only by subthreshold
leakage, which at ss and -40 C leaves their nodes undefined. Fix: PMOS switches tie the free end
of each string to VDD whenever it is disabled, so no node floats in power-down or after the start.

**Transients stopped with "timestep too small" at random places** once the amplifier had its own
rppd reference and release delay: at PD release in ``wakeup`` at typical and 125 C, at 2.9 us in
``tempco`` at fast_hot and 50 C, and at 0.5 ms on the 1 ms ramp at fast_hot and -40 C, in a Q1 unit
or on the internal ``dt`` node of an rppd unit, which has no connection while self-heating is off.
A smaller step or the trapezoidal method moved the stop elsewhere. Fix: every bench runs with an
``rshunt`` of 1e12 ohm on every node (set in the sign-off configuration), which ties those
internal nodes down. It adds about 1 pA a node, a few nanoamps in all against the 0.5 uA
power-down limit.

**One mismatch sample of the 10 us ramp stopped at slow_cold** with "timestep too small" in a Q1
unit at 13.5 us, with no abrupt change on any node. A step of 0.02 us, the trapezoidal method or a
1e12 ohm shunt each let it through. Fix: the ramp bench limits the step to a five-hundredth of the
ramp, at most 0.2 us.

**With the start-up's bleed the 1 ms ramp stopped at typical, -40 C** ("timestep too small" in a Q2
unit at 0.740 ms, the full sign-off run). Below VDD's range the core runs up past its operating
point, collapses and restarts every few microseconds (the start-up's cycling, under Start-up and
power-down below), and the bleed moved that trajectory onto a point the npn13G2 model cannot step
past. ``itl4=100`` stopped at the same instant and a 0.1 us step limit at 0.661 ms. Fix: the ramp
bench tightens the truncation tolerance from 7 to 1; ``signoff sim signoff/safestartref.toml ramp``
then ran all 16 corner runs (0.5935 to 0.6000 V) and the 10 slow_cold mismatch samples (0.5937 to
0.6098 V) through, extracted bandgap. The cycling itself, the cause, remains.

**The extracted core stalled in the 1 ms ramp at slow_cold** ("timestep too small" in a Q1 unit at
0.881 ms, design review R17). Magic's netlist carries no instance parameter, so every extracted
npn13G2 unit, the 52 dummies included, came back with the kit's self-heating on. Fix: ``make
extraction`` writes a copy of each extracted netlist with ``selft=0`` on every npn13G2 line
(``layout/selft.py``), and both configurations take it as the project's own extraction. The ramp
then settles at 0.5993 V (see the comparison of schematic and extracted).

Core and error amplifier
------------------------

**The plan's first-stage gain of 600 is out of reach with plain sg13_lv NMOS.** Their intrinsic gain
is 30 to 60 at any length from 1 to 50 um, and the first stage reaches 83 to 101. Supply rejection
still measures 57.8 dB at typical, because both stages refer to VDD. Not fixed; a cascoded pair
would be needed for 600.

**The bias path fed pgate back positively.** ``ibias`` follows pgate, and through the sink mirror it
pushed current straight back onto pgate, giving a loop-gain peak at 3 to 5 MHz and a negative phase
margin. An unfiltered cascode bias (``vcas``) does the same through Cc (phase margin -136 degrees).
Fix, at the time: the sink and ``vcas`` took their bias through a long-channel RC filter (MNRF,
MNCF). The filter was removed later, when the amplifier got its own bias reference (below).

**The current-buffer pole pair was underdamped** (damping near 0.13, peak above 0 dB at slow_hot
and fast_hot). Fix: C1 of 0.94 pF from VDD to o1, a narrow input pair so gm1 stays well below the
common-gate device's gm, and Cc of 4.5 pF. These sizes were replaced later (below).

**The temperature coefficient first came out at 58 ppm/C.** Fix: R2 from 102 to 98 units and R3
from 57 to 56 units.

**The amplifier latched the core off after a start.** It is biased only by the core. After the
start-up pulled pgate down the core overshot to twice its current, MP5 then drove pgate to VDD,
the core current and with it the amplifier's bias went to zero, and o1 was left low with nothing to
pull it up. A 5 uA start-up pull could not beat MP5, and a 60 uA pull gave a relaxation oscillation.
Holding o1 at VDD while the start-up acts did not cure it, because o1, x1 and the node y behind Cc
then start far from their operating points and take microseconds to slew back with a 0.6 uA
branch current: the core overshoots at every hand-over.
Fix: while ``core_ok`` is low the start-up drives pgate from a pre-bias diode of the mirror's own
current density (``pgate`` reaches its operating point about 2 us after release), the amplifier's
o1 and x1 are tied to pgate (the same current density, so their operating level), y is tied to its
twin z1 so that Cc holds its operating charge, and the bias filter (since removed) is bypassed.
``core_ok`` rises about 1.2 us after the comparator sees the core running.

**The start-up's replica lagged the core by about 0.45 us.** The 3.2 Mohm string of narrow rppd
has a distributed RC, so with a current pull the comparator let go only after the core reached
twice its current. With the pre-bias, which aims at the operating point, a late release no longer
overshoots.

**The bias filter left a slow state inside the core loop.** After every hand-over, nbias crept to
ibias through MNRF and MNCF, a time constant near 5 us, and the loop, crossing over at only 82 kHz
at slow_hot, could not hold pgate against the changing sink current. At slow_hot vbg overshot to
0.608 V and was still at 0.6025 V at 21.5 us, and pgate took 15.6 us after core_ok to settle
within 0.1 mV. Fix: the amplifier runs from its own reference, 100 rppd units from VDD into an
NMOS diode (about 0.28 uA), so no bias follows pgate and the filter and the vcas branch are gone.
pgate now settles in 1.5 to 2.4 us after core_ok at every corner.

**The current-buffer pair sat near 0.8 MHz with 7 dB of gain margin at slow_hot** (``ea_loop``), and
vbg rang with a period near 1.3 us after the hand-over. Fix: a 20/20 um weak-inversion pair with
about 180 kohm of rppd source degeneration on each side, which keeps gm1 near 4 uS, Cc of 1.5 pF,
no C1, and a 7/14 um load. The gain margin is now 14 dB and the phase margin 64 to 73 degrees at
every corner, and the tail keeps 0.19 V at slow_hot.

**Releasing every tie at core_ok kicked the core the wrong way.** At the hand-over the pre-bias
leaves pgate 17 to 20 mV off its final level at slow_hot and fast_hot. With x1 tied to that level,
the load's surplus current went straight into o1, and in a scratch fast_hot run vbg rose from 0.69 to
0.84 V after core_ok. Tying x1 to o1 or to a replica instead let the load start near VDD, and at
slow_hot the core collapsed and restarted. Fix: x1 is released at core_ok, and o1 and y about
0.3 us later through an rppd and cmim delay that a PMOS resets at once when core_ok falls.

**A release delay driven from core_ok broke the ea_loop operating point.** With an rppd string from
core_ok and an NMOS reset, the slow_cold operating point fell into the dead-core state after long
stepping. Fix: the string runs from okb and a PMOS sets the node, and the operating point now
converges at every corner.

**The wide pair leaked 195 nA in power-down at fast_hot** (``current``), with the tail clamped to VSS
and 1.32 V on x1 and o1, and the macro drew 0.35 uA. Fix: the tail is clamped to VDD and a short
stack switch keeps MNTAIL off the supply (0.155 uA for the macro).

**The error amplifier's share of the VREF spread is over its budget** (``make mismatch``, schematic,
typical, 30 samples): 0.55% against 0.40%, most of it from the load MP3 and MP4 (0.53% alone), which
are 7 by 14 um, half the 200 um2 that the budget assumed. The total, 0.97%, is inside the 1.333%
limit but above the 0.90% budget. The load was sized for its pole near 500 kHz. The fix, a load of
twice the area with the loop margins run again, is not made yet, and it stands on the pending list.

Start-up and power-down
-----------------------

**The macro drew 0.59 uA in power-down at fast_hot** (limit 0.5 uA): 178 nA through the pgate
clamp into the amplifier's sink (a 16 um wide, 4 um long NMOS with 1.32 V across it), 269 nA in
the start-up, mostly its comparator's output NMOS with its drain held at VDD and the pre-bias
enable switch. At ff and 125 C long NMOS leak more than short ones. Fix: short, narrow NMOS
switches off in power-down under the sink and the comparator's output device, and a narrower
pre-bias enable; 190 nA in all now.

**On a 1 ms supply ramp at slow_cold the start-up and the core cycle** with a period near 4 us while
VDD passes 0.65 to 0.8 V, below the operating range. The comparator has too little headroom there
to hold its decision. The core settles once VDD is higher, and the ramp bench limits ngspice's
step to 0.2 us so that it follows the cycling.

**Switches leaked at fast_hot.** Long NMOS leak about 30 nA/um at ff and 125 C. Fix: every off
switch returns to a rail node at the opposite supply, so it is reverse biased (pgate leakage 53 pA
or less, read with the 4 um pre-bias gate of the time). An isolated-device run of the 16 um gate
now in the design gives 78 nA from its off PMOS half into pgate at ff and 125 C, which the loop
absorbs (VREF at fast_hot moved by 0.1 mV) but which is above the 0.1% of branch current that the
plan allows. It stands on the pending list.

**A one-stage comparator could not pull its output below its tail,** about 0.6 V. Fix: a
symmetrical OTA with a rail-to-rail output.

**After a 100 ns PD pulse the replica still read a running core.** The clamp at the top of the
72-unit replica emptied only its end, and the string kept about 0.35 V inside, so the comparator
tripped early after the pulse and the amplifier took over before its Cc had its charge. VREF
wandered and settled only after 9.4 us at typical and 16.5 us at slow_hot (``pd_pulse`` of
100 ns). Fix: the replica is clamped to VSS at its top and every 18 units, the comparator's
internal nodes go to a rail in power-down, and ``core_ok`` rises about 1.2 us after the comparator
trips.

**The core started slowly at slow_cold,** with VREF still at 0 V 5.8 us after PD fell. The pre-bias
transmission gate and the kick leg both sat near threshold. Fix: a 16 um transmission gate, a kick
leg of twice the pre-bias drive with both halves of its gate, so that pgate reaches its pre-bias
level within about 1 us. The kick leg was removed later, when a servo took over the pre-bias level
(below).

**The start-up drew 0.81 uA once the core ran** at typical (1.16 uA at fast_hot), against its
0.5 uA budget. Fix: the comparator's bias copy is halved and its tail mirror set 2 to 1, with the
pull-up made longer to match (0.49 uA at typical, 0.70 uA at fast_hot).

**The delay capacitor leaked 180 nA at fast_hot.** It was a 6 um NMOS gate. Fix: a 13 um MIM
capacitor for the same hand-over delay.

**VREF overshot by up to 28% in the wake-up at 1.32 V** (design review R14): 0.770 V against a final
0.5995 V at ss, 1.32 V and -40 C, 20% at fast_hot and 3.3% at typical. Two causes added up. The
pre-bias and KICK legs are PMOS diodes into rppd strings from VDD, so their current is
(VDD - VSG)/R and landed 12% above the operating current at ss, 1.32 V, -40 C and 22% above at
fast_hot. At ``core_ok`` the pre-bias let go while the amplifier still held o1 on pgate, so for
about 0.45 us pgate drifted to the level at which MP5 carries the sink current, which also follows
VDD, and vbg rose from 0.673 to 0.784 V. We made three attempts, all on the schematic with the
``wakeup`` bench at typical, slow_cold, fast_hot and the crossing ss_cold_high, and a probe copy of
the deck that saved vbg, pgate and ``core_ok``:

- The pre-bias is released by a twin of the amplifier's release delay (okd), so it lets go of pgate
  together with o1 and y. The drift is gone (typical 1.4%, ss_cold_high 13%), but the pre-bias
  level still followed VDD (fast_hot 23%).
- The pre-bias and KICK strings went from 32 and 16 to 42 and 21 units. The overshoot fell to 2.2%
  or less, but at slow_cold the pre-bias landed at 0.71 of the operating current, where Q1 carries
  only a tenth of the branch and the comparator sat at its threshold for 2 us, so the wake-up took
  8.14 us.
- ``core_ok`` now follows the comparator by 0.3 us instead of 1.2 us (y tied to z1 already keeps
  Cc charged), the replica is 0.94 of 8 times R2 so that the comparator reads a running core once
  Q1 carries a twentieth of the branch, and the strings have 40 and 20 units. The worst wake-up is
  6.68 us (slow_cold), and the overshoot is 2.99% at fast_hot and 3.03% at slow_cold, with 7.1% at
  the crossing ss_bcs_cold and 3.7% at ff_wcs_hot.

Where the pre-bias lands high VREF follows it, and where it lands low the amplifier closes the rest
after the hand-over and overshoots by about a fifth of that step. A string from VDD spans 0.70 to
1.02 of the operating current over the corners and crossings, so no string length meets 3%
everywhere, which the next entry takes up.

**VREF overshot its final value by up to 7% in the wake-up** (3.0% at slow_cold and fast_hot,
7.1% at ss_bcs_cold and 3.7% at ff_wcs_hot among the crossings). The pre-bias and kick legs were
PMOS diodes into rppd strings from VDD, so their current, (VDD - VSG)/R, landed at 0.70 to 1.02 of
the operating current and was 1.37 times higher at 1.32 V than at 1.08 V. Where it landed high,
VREF followed it. Where it landed low, the amplifier closed the rest after the hand-over and
overshot by about a fifth of the step. Longer or shorter strings only traded one case for the
other. Fix: a servo on the core's own operating point sets the level.

- A copy of Q1 (16 npn13G2 units) and a twin of Q2 (32 units over 19 R1 units) have their bases
  on a, and a PMOS mirror doubles the twin's current onto the node ``err`` against the copy's. The
  two balance where the twin's delta VBE across its resistor equals the core's, which 16 units
  would put at the operating point and 19 units put 4 to 8% below it, whatever the supply.
- ``err`` integrates the difference on 0.15 pF and drives a pull on the pre-bias node, degenerated
  by 22 rppd units, so the loop crosses over at 0.3 to 0.8 MHz with 66 degrees of margin or more.
  A floor of two diodes less a follower starts ``err`` near the pull's threshold instead of VSS.
- A 60-unit string still starts the core on its own and lands at 0.64 to 0.89 of the operating
  current, below it at every corner, and the servo adds the rest. At ff_wcs_hot the string and the
  floor alone set the level, at 0.94.
- The kick leg is gone. With the string it landed above the operating point at 1.32 V (1.01 at
  ff_wcs_hot), where a servo that only pulls cannot correct it, and at 1.08 V it added nothing.
  KICK no longer drives anything in the start-up.

The largest overshoot is now 1.4% (ff_cold_low) and the longest wake-up 6.9 us (slow_cold). The
attempts on the way, in order:

- A detector on pre that charged ``err`` until the core carried a third of its current, with no
  string, ran the core to 1.6 times its current and rang (VREF 72 to 106% high). ``err`` reached
  VDD before the detector tripped, and the undegenerated pull put the crossover above the pgate
  pole.
- A string with an 8-unit copy, an equal mirror and 0.5 pF was still climbing when ``core_ok``
  came at slow_cold (4.2%). With the core at two thirds of its current the copy and twin carry
  tens of nanoamps, and ``err`` rose from VSS at 0.1 V/us. Fix: the 16-unit copy, the doubled
  mirror, 0.15 pF and the floor.
- With the balance at the operating point the worst case was 2.7% (ss_bcs_cold), where the output
  buffer wakes only once vbg passes about 0.9 of its final value and then slews past it. Fix: the
  19-unit twin resistor, which lands the core below the operating point.
- A copy of the comparator's bias drawn from the twin's node kept its mirror conducting while a
  rose and cut 0.7 to 1.2 us from the cold wake-up. It scales with the whole core current, the twin
  with its PTAT part, so it raised the landing at -40 C by 4 to 8%, and VREF overshot 3.5 to 4.5%
  at ss_bcs_cold. Dropped.
- Holding the pull's gate on a switch, so that ``err`` could go to VDD after ``core_ok``, let the
  hold leak towards VDD at 1 V/us at fast_hot (VREF 12% high). Dropped.

**A KICK leg gated by the comparator overshot** (``wakeup``, schematic). With the servo in place,
KICK drives nothing in the start-up, so we tried to give it back its function, a stronger pull while
the core is off, through an enable on the comparator's dead reading (``out``, combined with KICK in a
NAND). A 20-unit leg overshot 3.18% at ss_bcs_cold, a 30-unit leg 4.51% with a 9.18 us wake-up, and a
120-unit string straight from pre 5.53% at ff, 1.32 V and -40 C. Near the dead zone ``out`` stays
high for microseconds while the core sits at a partial current and then falls over about 1 us, so
the leg lets go late and at no well-defined moment, and any kick that lifts pre above the string's
level runs the core past its operating point at 1.32 V before it lets go. The leg is left out, and
the KICK pin drives nothing for now (see the pending list).

**The loop benches lost their operating point with the start-up in place** (design review R15). With
the string pre-bias, ``ea_loop`` and ``buffer_loop`` held the start-up with nodesets on its logic in
the handed-over state and converged at every corner. With the servo, whose integrator ``err`` and
floor nodes float once ``core_ok`` is high, ``buffer_loop`` stalled at typical for over ten minutes
and the extracted ``ea_loop`` stopped at slow_cold ("timestep too small"), even with nodesets on
those nodes. Both benches are back to a ``core_ok`` source, and the start-up's two gates on pgate
are left out of the loop runs. Not fixed.

**The copy and twin kicked a when they were switched off.** Driving both collector nodes to VDD at
the hand-over lifted a by 18 mV at fast_hot through their base-collector capacitance, and the
amplifier, released at the same moment, ran the core 4% high. Clamping ``err`` to VSS instead
forward biased the copy's 16 base-collector junctions from a, and VREF settled 3.5 mV low. Fix:
the emitters open at ``core_ok``, while o1 and y are still tied, the twin's node goes to VDD then,
and ``err`` keeps its charge until power-down, when a is at VSS too.

**The copy still loads a at 125 C.** At fast_hot ``err`` holds about 0.2 V once the start-up has
let go, below a, so the copy's base-collector junctions pass a few nanoamps from a. VREF ends the
wake-up 0.27 mV lower than with the old pre-bias, and the temperature coefficient at fast_hot is
21.1 ppm/C against 19.8. Not fixed.

**The wake-up over mismatch at slow_cold had a tail past 8 us.** Over 30 mismatch samples at
slow_cold (``wakeup``, extracted bandgap, sequencer through d_cosim) every sample woke within 6.44
to 7.87 us, but the mean of 7.24 us and sigma of 0.37 us put mean plus three sigma at 8.34 us, and
a 64-sample run of the same circuit outside the project's benches, with the extracted netlist's
lines shuffled, found four samples between 8.11 and 8.69 us. In every sample the core sat at about two thirds of its current for 1.5 to 2.5 us while
the servo's ``err`` fell. The twin's node is at VDD in power-down, the rise of a lifts it another
0.25 V through the 32 collector junctions, and its mirror passes nothing until the twin's own
current, a few nanoamps a unit while Q1 is in its dead zone, has pulled the node 0.75 V down.
Meanwhile the copy discharges ``err``, so the servo runs backwards and the core stays at the level
of the string alone. Mismatch of Q1's share at that level moved the end of the wait. Fix: a bleed
of an eightieth of the pre-bias current on the twin's node and twice that on ``err`` until
``core_ok``, so that the mirror conducts from the release and the bleed cancels in the servo's
balance, and a twin resistor of 20 units instead of 19. The attempts, each run with the
``wakeup`` deck saving the start-up's nodes and the samples named:

- Twin's node to VSS in power-down, with the mirror's sources switched off there: 4.86 us at
  slow_cold, but the twin's charge-up was mirrored into ``err`` as a kick that grew with VDD, and
  VREF overshot 3.19% at typical and 7.71% at fast_hot.
- The twin's collectors alone to VSS in power-down, behind a PMOS switch: 5.55 us at slow_cold
  (not run elsewhere). The switch, with its gate at VSS and its source near 0.6 V, starved the
  twin, and the servo landed the core at 84% of its current.
- A bleed of a fortieth: 5.89 to 6.82 us over the 30 slow_cold samples (mean plus three sigma
  7.02 us), but 30 samples at fast_hot overshot up to 6.46%, six of them above 3%, against at most
  2.19% without the bleed. Once the twin conducts early, ``err`` integrates while the core crosses
  its dead zone and the copy lags, and at fast_hot, where the string alone already lands near the
  operating point, the core overshoots and is handed over at its peak. A twentieth overshot 2.90%
  without mismatch at fast_hot.
- An eightieth with 19 twin units: at most 4.67% at fast_hot over 30 samples, one above 3%.
- A hundred-and-sixtieth with 19 twin units: at most 2.92% at fast_hot, but mean plus three
  sigma 7.85 us over the 30 slow_cold samples, too close to 8 us.
- An eightieth with 20 twin units, kept: 6.17 to 7.02 us over the 30 slow_cold samples (mean 6.72
  us, sigma 0.22 us, mean plus three sigma 7.39 us) and at most 1.41% over 30 samples at
  fast_hot. The landing at the hand-over is 89 to 95% of the final vbg at the four corners and
  the cold crossings, about 2% lower than before, and the wake-up without mismatch at typical,
  slow_hot and fast_hot is 0.03 to 0.19 us longer.

The bleed's ``err`` side first left the node between its switch and its sink floating once both
were off. ``err`` drained through them while the core ran, the start-up's current into node a
rose to 0.190% of the branch current at fast_hot (``startup_leakage``, at most 0.1%), and the 1 ms
ramp at slow_cold, -40 C stopped with "timestep too small" in a Q2 unit. A PMOS now lifts that
node to VDD from ``core_ok``, so the switch alone faces ``err``: 0.084%, and the ramp settles at
0.5993 V.

In the CI run of commit ea206ea, with all of this, the 30 slow_cold samples of sign-off's
``wakeup_mismatch`` row woke in 6.15 to 7.12 us (mean plus three sigma 7.36 us) and overshot at
most 0.30%. The ``core_start`` row went from 2.98, 5.56, 3.18 and 1.74 us to 2.80, 4.75, 3.74 and
1.58 us at typical, slow_cold, slow_hot and fast_hot. At slow_hot it is 18% longer: the core now
lands just below the row's 0.54 V there (89% of its final vbg) and passes it only at the
hand-over; with 19 twin units it had been 3.07 us. The row's worst figure, at slow_cold, fell.

With the bleed, ``err`` ends the wake-up at fast_hot near 0.10 V instead of 0.15 V, and VREF
0.35 mV lower, through the copy's collector junctions from a (the note above). The bleed's switch
on the ``err`` side is 2 um long to keep that small.

**Mismatch moves the landing by about 2.3%** (one sigma, 20 samples at typical), mostly through the
copy against Q1, the twin's mirror and the amplifier's offset, which the servo does not see. No row
covers it.

**The operating point in power-down at -40 C converges only through gmin stepping,** with the old
start-up as with the new. With the servo, netlists that differed only in device order or in a wire
load on ``err`` failed it in one bench or another (``wakeup`` at typical and -40 C, ``tempco`` at
typical), although every node of the servo has a rail in power-down. The wire loads on ``err`` and
the twin, which the integrator capacitor and the 32 collectors outweigh anyway, are left out, and
the netlist as it stands converges in every bench run at -40 C.

**The core took 3 to 5.6 us to reach 90% of its current** (``core_start``, extracted bandgap, 2.96
us at typical and 5.56 us at slow_cold, against the 1.5 us budget). The pre-bias string, about
2 uA, slews the 8 to 10 pF of pgate from VDD, and the servo's integrator then adds the last quarter
of the current while the comparator waits on its slow replica. Three changes were run at the four
corners (times at typical, slow_cold, slow_hot and fast_hot, read then at 90% of the settled vbg;
the bench now reads vbg at 0.54 V, 90% of nominal, so that a stalled core cannot pass, which gives
2.98, 5.56, 3.18 and 1.74 us for the design as it stands):

- String current and pre-bias diode doubled, pull degeneration halved: 2.93, 8.66, 3.03 and
  1.46 us. The servo lost ground at slow_cold.
- Integrator capacitor from 10 by 10 um to 6 by 6 um: 2.69, 4.89, 2.85 and 1.61 us.
- That capacitor with 50 string units instead of 60: 2.50, 4.19, 2.66 and 1.39 us, and the
  slow_cold wake-up fell from 7.23 to 6.27 us. With the servo held off, the string alone still
  lands vbg below its final value at fast_hot and 1.32 V. It was dropped, because the ``tempco``
  run at typical then lost its power-down operating point at -40 C (every node NaN after gmin and
  source stepping), the fragility noted above.

The second was kept at first, with the wake-up at 4.32 us at typical and 6.91 us at slow_cold and
overshoot at most 0.13% (wakeup, four corners). The full sign-off run then stopped the 1 ms supply
ramps at -40 C at three corners ("timestep too small" in an npn13G2 of the extracted core), which
pass again with the 10 by 10 um capacitor. None of the three is kept, and the start-up is as
before. What holds the start back is the pgate slew on 2 uA and the comparator's replica (3.3
Mohm), which settles over microseconds while the hand-over waits for it. A faster start needs the
stronger gated pull that KICK was meant to drive (see the pending list), so the row stays pending.

Fast start, tried and not taken
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up was rebuilt in two rounds to the start-up page's plan, together with two changes to
the error amplifier. The notes below are those rounds' failures in the order they were met. The
rebuilt cell started the core at every corner and cut the wake-up at slow_cold from 7.21 to
3.48 us, but it was not taken into the product, because it left faults open that the present cell
does not have (the last two notes): the wake-up overshoots 26.7% in the fast_hot run at -40 C
(ff, 1.32 V), where the present cell stays under 1.5% at every crossing, and two runs with KICK
high stop with "timestep too small". The start-up page gives the plan, the review and what the next
round must change.

**The tied amplifier set the level where the start stopped.** While core_ok was low the amplifier's
output stage, tied as a diode with its sink, loaded pgate with 38.5 uA/V and came to rest at 83%
(ff, 1.08 V, 125 C) to 128% (ss, 1.32 V, -40 C) of the nominal vbg, because its sink follows VDD
through the bias string. A start-up servo of 12.7 uA/V could not move that level (design review
R34 and R35, DC sweeps of the extracted bandgap with pgate forced). Fix, in the trial: the output stage
sat on a node of its own (``stage``) with o1 and x1 tied to it, and a transmission gate joined it
to pgate only when o1 and y were let go. It went out with the rebuilt start-up (see below), and the
product keeps the tied stage, whose level the present start-up's pre-bias and servo override
(1.42% the largest overshoot over the crossings of commit 4f41a6e).

**The amplifier took 1.5 us to wake.** Its bias came from 100 rppd units of 0.5 by 85 um (4.4
Mohm), whose own capacitance delayed nref by 0.3 us after PD fell and left it at 79% after 1.0 us
and 96% after 1.5 us at slow_cold. Its first stage settled 1.5 to 2 us after PD, and a hand-over
before then let o1 fall to 0.35 V and MP5 lift pgate, which ran the core down. The figures come
from the amplifier alone with its inputs held at 0.70 V, run with ``ngspice -b`` on a deck outside
the project. Fix, in the trial: 24 units (1.06 Mohm) into a reference diode four times as wide, the same
bias current in the tail and sink within 5%, so nref was at 86% 0.1 us after PD and settled at
0.2 us, with the core loop's margin unchanged (66.5 and 63.2 deg at slow_cold and fast_hot,
``ea_loop``; 63.2 deg for the drawn block at fast_hot). It went out with the rebuilt start-up,
because the present start-up's hand-over was timed against the slower amplifier and the change was
not run with it.

**The old start-up no longer started the core once the amplifier's output stage left pgate**
(``signoff sim signoff/safestartref.toml core_start --corner slow_cold --schematic``). With the
stage on its own node until okd, the pre-bias string and its servo were the only load on pgate and
vbg never reached 0.54 V in the 14 us run, at both KICK settings. Fix: the start-up below.

The attempts on the way to the rebuilt cell were run on scratch copies of the ``core_start`` deck
(ngspice, schematic, KICK low or high from 0.27 us after PD, 12 us), at typical, slow_cold,
fast_hot and the crossings ss, 1.32 V, -40 C and ff, 1.08 V, -40 C:

- A coarse pull on a pgate copy against a PMOS bias of 0.15 by 20 um with its gate on pd tapered
  above the operating point. vbg reached 0.90 V before core_ok at typical and 0.96 V at slow_cold,
  and the amplifier then ran the core down to zero current. The bias was made smaller and the copy
  a twelfth of a mirror device.
- The collectors of QC and QT rose above VDD while a charged (qt_col reached 1.38 V at typical and
  1.27 V at slow_cold), so their PMOS mirrors passed nothing and the servo was dead for up to 4 us
  at slow_cold. Fix: bleeds from the pgate copy on both collectors while the start-up runs.
- A dead-zone pull that grew with the pgate copy and tapered on QC's current ran vbg to 1.0 V at
  slow_cold, because a lags the pull by about 0.3 us in the dead zone (R2a against Q1's
  capacitance). Dropped.
- At fast_hot the hand-over comparator read a running core with both currents zero, because its
  NMOS mirror leaks about 30 nA/um at ff and 125 C, and core_ok rose at vbg 0.23 V. Fix: the set
  is gated by the low detector (pgate copy against a second bias) and core_ok is a latch that the
  detector resets.
- A coarse pull of 16 times its bias with a KICK finger of the same size overshot by 22% at
  typical and 58% at fast_hot with KICK high, and a servo of 16 times s overshot by 39% at fast_hot
  with KICK low. The copy's diode node lags pgate by a few tens of nanoseconds, which is 20 to 60 mV
  at the pull's slew on the 3 pF that pgate has above the dead zone. The coarse pull is now 8 times
  its bias, the servo 6 times s, and KICK adds half to each.

**The amplifier ran the core down when core_ok came early.** With pgate held at its operating point
through a switch that opened at core_ok (scratch deck, typical, slow_cold, fast_hot), core_ok 0.5 us
after PD fell collapsed the core at all three corners, 1.0 us after PD sagged vbg to 0.24 V
(typical) and left it at 0 V (slow_cold), and 1.5 us (2.0 us at slow_cold) held vbg within 1.5%.
At okd the first stage has not settled since x1 was released: o1 falls to 0.35 V, MP5 lifts pgate
by 0.35 V, and the released y couples into pgate through Cc. The amplifier's internal start also
moves y and z1 by about 0.3 V 1.2 to 1.5 us after PD, which pushes pgate up by 40 to 60 mV through
Cc while the start-up alone holds it. The first fix delayed the latch's set by about 1 us after the
comparator fired (20 rppd units into a 30 by 30 um MIM capacitor). ``signoff sim
signoff/safestartref.toml wakeup --corner C --schematic --samples 0`` then gave 3.59, 6.72, 7.16 and
3.72 us at typical, slow_cold, slow_hot and fast_hot, with 3.70% overshoot at slow_cold and 6.89%
at fast_hot, and ``current`` at fast_hot stopped at 16.5 us ("timestep too small" in Q1), so the
power-down current was not read. The delay added a full microsecond where the comparator fires
late. Fix: the hold-off is timed from PD falling (the same string into a 42 by 42 um capacitor,
charged from pdb), so core_ok waits for the later of the comparator and about 1.3 us. The
amplifier itself is not changed here.

**The loop benches lost their operating point with the rebuilt start-up in place** (design review
R15). ``ea_loop`` with the start-up on pgate, its latch held set by nodesets, stopped at typical
(``signoff sim signoff/safestartref.toml ea_loop --corner typical --schematic``: "Transient op
failed, timestep too small"). Both loop benches keep their core_ok source for now.

**The current bench stops at fast_hot and slow_hot with the rebuilt start-up** (``signoff sim
signoff/safestartref.toml current --corner C --schematic --samples 0``): "timestep too small" in
Q1 of the core, 0.9 us after PD falls at fast_hot and 2.6 us at slow_hot, so the power-down current
at fast_hot is not read. The same cell runs through ``wakeup`` and ``core_start`` at those corners.
With the replica start-up below the bench runs through, with 0.328 uA in power-down and 55.9 uA
active at fast_hot, and 0.033 and 45.4 uA at slow_hot.

**Parts of the rebuilt start-up.** The cell it replaces held 48 npn13G2 units, 195 rppd units, 65
MOS devices and 2 MIM capacitors. The rebuilt cell holds 10 npn13G2 units (QC and QT), 86 rppd units
(RT and the hold-off string), 69 MOS devices and one MIM capacitor. With the replica it holds 11
npn13G2 units, 93 rppd units (RT, RX and a 6-unit hold-off string), 71 MOS devices and one MIM
capacitor.

**The start-up loop bench finds only the latched state.** The latch has two stable states at every
pgate voltage past the low detector, and the operating point of ``startup_loop`` settles in the set
one (core_ok high, pulls off) whatever the nodesets, so the servo's loop gain is below 1 and no
margin is measured. Not fixed.

**The coarse pull's level followed VDD at cold.** Its stop was the pgate copy against a PMOS bias
from VDD, which put it between 22% of the nominal current (slow_hot) and 72% (ss, 1.32 V, -40 C).
At slow_cold the core then waited inside its dead zone (vbg 0.24 V at 0.7 us after PD, with node a
creeping from 0.14 to 0.60 V over 2 us), and at cold with a high VDD it landed above its operating
point before the hand-over. The wake-up overshoot was 3.91% at slow_cold, 13.7% in the typical
run at -40 C and 50% in the fast_hot run at -40 C. Fix: the coarse pull is stopped by a VBE-over-R
replica (a half-size pgate copy into RX and QX), and the VDD bias sets only its strength.

The replica took three tries, each run as ``signoff sim signoff/safestartref.toml core_start
--corner C --samples 0`` (extracted bandgap) or on a scratch copy of that deck:

- A bias of 0.15 by 10 um (an 8.6 uA pull at slow_cold) with a quarter-size copy into 36 RX units
  started the core in 1.45 us at slow_cold with KICK low but 4.27 us with KICK, and vbg reached
  0.99 V (slow_cold) and 0.82 V (fast_hot) before core_ok. At that slew the 1.6 Mohm string lets
  pgate coast some tens of millivolts past the stop, and a scratch DC sweep of pgate (latch held
  reset) put the stop itself at 85 to 94% at slow_cold.
- A half-size copy into 14 units, to cut the string's lag, stopped at 104% at slow_cold and at
  ss, 1.32 V, -40 C, and at about 70% at slow_hot and fast_hot (the same DC sweep). QX needs a full
  VBE at the bias current. Fix: 21 units.
- With 21 units a bias of 0.15 by 20 um still ran vbg to 0.755 V at slow_cold with KICK (3.15 us to
  0.54 V). The bias went back to 0.15 by 40 um, which gives 2.72 us and a peak of 0.606 V.

**Shortening the hold-off did not shorten the slow start.** With 6, 12 and 20 hold-off units
core_ok rose 1.80 us after PD at slow_cold with KICK in every case, and the core reached 0.54 V at
2.72 us (scratch copies of ``core_start``, cycles=80). The comparator, not the hold-off, sets the
hand-over at slow_cold, because it reads a, which lags the pull. At fast_hot core_ok rose at 0.94 us
with 20 units, and the start took 1.68 us against 1.57 us with 6. The hold-off is now 6 units
(about 0.4 us), above the 0.15 us that the amplifier's bias needs.

**The -40 C wake-up runs still overshoot with the replica start-up** (``signoff sim
signoff/safestartref.toml wakeup --corner C --samples 0``): 26.7% in the fast_hot run at -40 C
and 6.1% in the typical run at -40 C, against 50% and 13.7% before. VREF peaks 1.4 us after PD,
before the hand-over. A DC sweep of ``pgate`` at ff, 1.32 V, -40 C shows the servo still pulling
0.09 uA at 100.6% of the nominal current and stopping near 110%, all of it from the QT bleed.
With the bleed's switch held open the same sweep shows no servo pull above 71%. Not fixed.

**The fast_hot wake-up with the sequencer on 1.08 V stops** 0.64 us after PD falls ("timestep too
small" in a Q2 unit of the extracted core), in the same ``wakeup`` run at fast_hot, so
``wakeup_vddd_low`` is not read. The runs with the sequencer on 1.32 V and every other run at
fast_hot go through. ``core_start`` at slow_hot with cycles=80 stops the same way 2.04 us after
PD falls. Both runs have KICK high while the pulls act. Not fixed.

**The core start cannot reach 1.5 us at slow_cold without overdriving the core.** In the dead zone
node a is R2a (about 460 kohm) against Q1's sixteen units, its wiring and the error amplifier's
400 um2 input gate. We estimate that time constant at 1 to 1.5 us at slow_cold, which matches the
2 us creep of node a seen in the first round's slow_cold run (above), and a must reach a VBE before
Q1 conducts. By the same estimate, even with pgate held at its operating point from PD falling, a
reaches 0.70 V only after about one time constant, since the branch current times R2a is about
1.06 V there. Both
rounds measured 2.7 to 2.9 us at slow_cold, and every pull strong enough to cross the dead zone
faster overshot (the first round's coarse pulls and the replica's first try). A faster start
needs the core driven above its operating point through the dead zone and handed to an amplifier
that wakes within 0.2 us, which is the next round's plan.

Output buffer
-------------

**An offset of 3.6 mV came from the load.** A strong-inversion load put 0.16 V between the pair's
drains. Fix: the load runs at the output PMOS's current density, so both drains sit within 10 mV.

**Releasing the boost threw VREF by up to 3.7 mV.** The boost PMOS and NMOS fingers turned off about
1 ns apart on the output. Fix: the boost fingers have their own drain node, whose transmission gate
to the output opens first, and then their gates are parked. The boost fingers were removed later,
when the slew enhancer below replaced them.

**With no bias the output went to 1.16 V.** The buffer is biased only by the core, so while the
core is off the output PMOS gate floated low. Fix: a copy of the bias diode against a weak pull-up
drives a clamp that holds that gate at VDD until 5 to 10% of the nominal bias flows.

**Releasing FASTCHG threw vbg up by 60 mV and VREF by 13 to 23 mV.** The boost switched in
first-stage tail and load fingers but no input-pair fingers, so the pair's source moved with the
4 to 1 change of tail current and its 150 um2 gates kicked the high-impedance vbg node (R3 of
250 kohm). With the wake-up row read at the last exit from the band, this step alone set the
wake-up time near 9 us at every corner. Fix, at the time: the first stage was no longer boosted,
only the output stage, which brought the excursion to 0.5 mV at typical. That left the buffer
slewing at 0.2 V/us, which the slew enhancer below cures.

**Power-down current was 311 nA at fast_hot.** Long NMOS tail units leaked under the tail pull-up,
and the output fingers leaked into their clamped drains. Fix: a stacked tail switch and series
PMOS switches that are off in power-down (43 nA now).

**VREF slewed at 0.2 V/us behind the core.** At slow_cold VREF left 0 V only 5.3 us after PD fell
and was still 180 mV below vbg when FASTCHG fell, which the ``wakeup`` bench read as an 86 mV
release step (wake-up 9.71 us). The first stage had to pull x down 0.5 V through Cc with a 1.15 uA
tail before MPOUT conducted, and the output-stage boost did nothing for that. Fix: a slew enhancer,
enabled by FASTCHG, pulls up to 5 uA out of x when VREF is more than 25 to 40 mV below vbg. VREF
now reaches 0.5 V within 0.55 us of vbg, and the slow_cold wake-up is 8.31 us.

**A linear first-stage boost moved VREF by up to 1.3 mV when FASTCHG fell.** A degenerated second
pair on its own tail and load tracked vbg well, but it needs the output-stage fingers for 45 degrees
with 100 pF, and those cannot hold MPOUT's density at every corner because the 6 uA of the load does
not scale with the sink. With the core held still, x moved by -0.7 mV (slow_hot) to +1.2 mV
(fast_hot) between modes. Fix: the enhancer has no output near balance and the output-stage boost
is gone, so the same release moves VREF by 0.03 to 0.20 mV.

**The enhancer's switches leaked at fast_hot.** A 0.3/1 um park drew 11 nA from vbg while boosted
(vbg 2.7 mV low), and the enhancer's output NMOS drew 66 nA from x with its gate near zero (VREF
3.9 mV high). Fix: the parks return to fastchg, the switch from vbg is a PMOS alone, and the output
is a stack of three short NMOS with its gate held at VSS by a bleed (0.13 mV between modes).

**The enhancer's tail switch moved the 23 uA sink.** Opening MNBSW dipped ibias by 1.5 mV for about
20 ns, and VREF rose 0.25 mV. Fix: a narrower MNBSW with a half-size dummy (0.04 mV at typical).

**With 100 pF the wake-up peaked 19.7% high and took 8.36 us at slow_cold** (``signoff sim
signoff/safestartref.toml wakeup --corner slow_cold --at cload=1e-10``). The enhancer slewed VREF
at about 1 V/us whatever the load, so with 100 pF MPOUT carried 70 to 100 uA above its quiescent
current when the enhancer let go, and only Cc brought x back. Fix tried: the drive clamp of the
entries below, which was not taken (the last entry).

**A clamp acting on the enhancer alone still overshot by 2.97% at typical with 100 pF.** The first
clamp compared a sixteenth of MPOUT (2.5 um) with three ibias units and only pulled ssink down. The
same command at typical and slow_cold gave 5.37 us with 2.97% and 9.01 us with 2.42%. The first
stage alone pulls x down with its 1.2 uA tail through Cc, which asks about 23 uA of surplus of
100 pF, and that part was beyond the clamp's reach. Fix: the clamp also lifts x through a PMOS
mirror (MPCLAMP), and a wider replica (3 um) trips about 20 uA above the quiescent current. With it
the same command gave 6.03 us with 2.09% at typical. A 3.5 um replica gave 6.73 us with 1.19% there
(the deck of that run, rerun with ``ngspice -b`` on the changed netlist), and was not taken because
it also slows the 10 pF wake-up at slow_hot and fast_hot.

**A switched replica moved VREF by 0.7 to 1.6 mV when FASTCHG fell.** The replica was first
switched off outside FASTCHG, by a 2 um PMOS in its source on fastchg_b and then by an NMOS in its
drain on fastchg. Either way a terminal of the replica swung by about 1 V at the release and
coupled into x through its gate capacitance (x moved 5.6 mV at typical). The NMOS switch also had
too little gate drive at 1.08 V and -40 C, and the 100 pF overshoot there rose to 6.2%. Fix: the
replica is always on, which costs about 2.5 uA, so nothing switches on x.

**The lifting path pulled VREF 67 mV low at fast_hot.** The clamp node idles near 0.08 V, and a
short 2 by 0.5 um pull under it conducted enough at 125 C to lift x against the loop. A bleed and a
0.5 by 0.5 um pull still left VREF 1.6 mV low. Fix: the pull matches the long diode (0.3 by 2 um),
the PMOS mirror is 2 um long and a weak bleed holds its gate at VDD, which leaves 0.3 mV.

**With 100 pF the wake-up overshoots 3.07% at ff, 1.32 V and -40 C** (``signoff sim
signoff/safestartref.toml wakeup --corner fast_hot --at cload=1e-10``, its run at -40 C). This
crossing lies outside the four corners of the 100 pF rows, which all hold (1.08 to 2.09%). With
10 pF the same crossing gives 0.56%, so part of the excess is the core's own. Not mended yet: a
3.5 um replica is the next step, and the case is on the pending list.

The figures of the entries on the switched replica and the lifting path come from a transient of
the buffer alone (vbg ramped through 100 kohm, 2.4 uA into ibias, ``ngspice -b`` on a deck outside
the project) and were not repeated on the project's benches.

**With the drive clamp in place a 1 ms supply ramp stopped at ff, 1.32 V, -40 C** (``ramp`` at
fast_hot, the run at -40 C): "timestep too small" in a Q2 unit of the extracted core 0.49 ms into
the ramp, while VDD passed 0.65 V and the core and start-up cycled at a few microseconds. The same
deck with the earlier buffer ran through, so the clamp only moved the trajectory onto a point the
npn13G2 model cannot step past. A second gmin, maxord=2, method=trap, tighter abstol and vntol,
cshunt and itl4 each stopped later in the same way, while a 0.1 us step limit and a tighter
truncation tolerance (``trtol=1``) each ran through (scratch copies of the run's deck, ``ngspice
-b``). With ``trtol=1`` in the ramp deck, ``signoff sim signoff/safestartref.toml ramp --corner
fast_hot`` gave 0.5932 to 0.5952 V over its four runs, but the same command at slow_cold stopped
the 1 ms ramp at -40 C (0.81 ms), which the default tolerance runs through, and the stop at the
crossing ss_bcs_cold (0.72 ms) was not mended by either setting (0.81 and 0.86 ms). The clamp was
therefore taken out of the release, the ramp deck kept its default tolerance then, and the 100 pF
wake-up stays on the pending list. A start-up that does not cycle below VDD's range is the way
back for the clamp.

Model
-----

**The model's VREF rose from the moment PD fell.** The first model took its core fraction through
four equal lags fitted to the core's settling time, so its wake-up time agreed (-3.3% at typical,
-3.5% at slow_cold) while its VREF reached half of its final value at 1.37 us against 2.24 us at
typical and at 2.34 us against 5.77 us at slow_cold (-39% and -59%, ``model`` bench of commit
1683127, model and extracted). vbg itself starts after only 0.4 to 0.6 us. VREF stays near 0 V
until vbg reaches 0.41 V (typical) to 0.55 V (slow_cold), because below that the buffer's NMOS input
pair has no headroom and the enhancer holds nothing up. Fix: a dead-time state, a rise fitted at
10, 50 and 90% of final vbg, a last settling stage, and the buffer's input threshold
``input_min``. The half-rise errors are now +0.5% at typical and +1.1% at slow_cold.

**A clipped rise with a plain lag behind it left no room for the settling stage.** The first fit
put the settling lag in series after a rise clipped at one and fitted the four times together.
The settling time constant went to 0.4 ns at typical and 0.5 ns at slow_cold, because the clipped
rise alone already took as long from 90% to 100% as the core takes into the band, and at slow_cold
the 90% point still came 10% early (5.01 against 5.55 us), since a lag slows down no more than an
exponential before 90%. Fix: the rise is clipped at the knee (90%) and the settling stage starts
there, so the three rise points set the dead time, the rise time constant and the overdrive, and
the band sets ``tau_settle``. These figures come from the fit alone, run on the core records of
the ``model`` bench at both corners.

**The input threshold read at half the input failed at 125 C.** The threshold was first read on a
ramp of the buffer's input from 0 to 0.6 V in 4 us, FASTCHG high, where the output reached half
the input. At slow_hot and fast_hot the boosted output sits at 92 and 71 mV before the ramp, so it
is above half the input at the foot, and the ``model`` bench stopped with "the buffer output
already follows at the foot of the ramp". Fix, at the time: the level was read where the output is
halfway from that foot to the input, which moved it by less than 0.1 mV at typical and slow_cold.

**A threshold read on a slow ramp left the model's VREF early at 125 C.** With that ramp the
thresholds were 0.343 V at slow_hot and 0.209 V at fast_hot, and the model reached half of VREF
15.3% and 20.0% early (2.23 against 2.63 us and 0.92 against 1.14 us, ``model`` bench). At 125 C
the output creeps up from a low input, and the ramp gave it 2 us to do so with the full bias,
while in the wake-up vbg passes that level faster and ``ibuf`` is still below its final value.
Fix: the buffer is driven by the core start's own vbg and biased by its ``ibuf``, and
``input_min`` is set where the model's buffer reaches half its input at the same time as the
transistors' buffer (0.368 V at slow_hot, 0.326 V at fast_hot). The half-rise errors are now
-10.6% and -2.5%.
