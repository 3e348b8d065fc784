=======================
snap-rail design notes
=======================

1. Failures met in design
=========================

Each note gives what failed, its cause and its fix. Figures are from the schematic at tt unless a
corner is named.

1.1 Inner loop unstable from 0.1 to 10 mA
-----------------------------------------

The first circuit had a common-source second stage with a 25 uA current-source load, Ccg of 2 pF and
Cco of 8 pF. The probe at fb showed 106 to 119 deg, but the probe at the gate showed 20 to 26 deg at
no load and -55 to -69 deg at 10 mA, and a 10 mA transient oscillated between 0.04 and 1.41 V. The loop
through Cco crosses near (Cco/Ccg) gm_p/CL, far above the split-node pole gm/Cco. The second stage
now sinks the current of a PMOS diode that the pass device mirrors 13.3:1, so the gate node is
low-impedance. The pass device shrank from 1500 to 600 um (later 900 um, see 1.9), the bias line takes 0.62 of a 1:200 sense copy, the
first stage output carries C1 of 12 pF through 15.6 kohm.

1.2 Wake-up took 3 us
---------------------

With a pair of W/L 0.5 the first stage could pass only about 6 uA into C1, and VOUT started to rise
2.7 us after en. The bias line also took over a microsecond to settle from its 1 uA reference into
the large boost mirror. The pair is now W/L 8, a 10 uA boost into the bias line runs until the ramp
passes about 0.9 V, the ramp is kicked by 0.25 V at pass_en, and the series resistor lets the first
stage output step without charging C1. Wake-up at 10 mA now takes 1.43 us at tt.

1.3 Power-good pulse at enable
------------------------------

pg rose for 150 ns at 600 ns with VOUT at 0 V. When pg_en rose, the comparator output passed through
the good state before the amplifier settled, and the deglitch then held bad low for its full delay.
The amplifier output is now held at VIN, the bad side, while pg_en is low.

1.4 Power-good high with VIN ramping
------------------------------------

With VIN absent for 2 us and then ramped, pg rose while VIN was between 0.8 and 1.3 V. The deglitch
node starts at 0, which means good, and charged too slowly behind VIN. The node is now held at VIN
while pg_en is low, and the vddl inverter became a NAND with pg_en.

1.5 Operating point with a current-source load
----------------------------------------------

With a plain 10 mA current source at VOUT, the operating-point search drove VOUT far below ground
and the run ended in NaN. The benches use a current sink that fades below 20 mV, with a node set at
VOUT and fb. The operating point of the whole core stays fragile: after the pass device was widened,
one mismatch sample of the dc bench and the step bench at tt stopped with a time step too small at
the vref node. The benches now add a 1 Tohm shunt on every node and more iterations, and the dc bench
more gmin steps. Each option set was kept only where a full sign-off run converged at every corner
and sample.

1.6 vddlok never turned on at VIN 1.98 V with vddl 1.08 V
---------------------------------------------------------

The rising trip sat at or above 1.08 V at every process corner. The pull-down was shortened from 100
to 60 um and the hysteresis copy halved, which puts the trip at 0.75 to 0.99 V over the crossings.

1.7 Power-good comparator let a 150 ns dip pass
-----------------------------------------------

At a 1 uA tail the comparator took 170 ns to recover, and at fast_hot a 150 ns dip passed. The tail
is now 2 uA.

1.8 Sequencer outputs merged by synthesis
-----------------------------------------

Yosys merged the amp_en and pg_en flops and tied the two ports with a 0 V source. Both flops now
carry a keep attribute.

1.9 PSRR of 17 dB at slow_cold
------------------------------

At VIN 1.62 V, -40 C and 10 mA, the 600 um pass device needed its gate at 0.19 V and ran in triode,
so PSRR at 100 kHz fell to 17.3 dB. The pass device, its sense copy and the driver diode were widened
by 1.5, to 900 um, 4.5 um and 67.5 um, which keeps every ratio. PSRR at slow_cold is now 24.4 dB and
the worst phase margin 53.2 deg.

1.10 Load step lost to C1
-------------------------

The 0.1 to 10 mA step undershot by 663 to 1181 mV and the release peaked at 1.89 to 1.96 V
(``signoff run``, schematic). o1 had to rise about 0.4 V through the 12 pF of C1 with a 4.5 uA tail.
C1 and its resistor were removed, which gave 268 mV at tt (step bench, schematic). The margin that
C1 held was restored by wider split-length loads (24 to 72 um), and a 2 pF feed-forward capacitor
across the top of the divider took the undershoot to 207 mV at tt.

1.11 Undershoot set by the tail current
---------------------------------------

With C1 gone, o1 still slewed on the pair current alone, and VOUT fell for about 15 ns before the pass
current rose. Four times the no-load tail took the tt undershoot from 185 to 119 mV in a trial run,
which showed where the delay was. The bias line now has a fixed 6 uA, so the tail carries 25 uA at no
load, and the undershoot is 129 mV at tt and 148 mV at fast_hot (step bench, extracted amplifier).

1.12 Transient path oscillated as a comparator
----------------------------------------------

The first transient path fed each sense current into a high-impedance node against a reference, so
each side switched fully on. The droop side turned the pass device on hard, the rise side then clamped
VOUT and cut the second stage, and the two sides relaxed into an oscillation between 0.4 and 1.7 V
(step bench, tt). Each side now feeds its excess current into a diode, so its output is proportional
to the slope of VOUT above a threshold.

1.13 Pull-up on drive cost the no-load margin
---------------------------------------------

A rise side that rested at 30 uA in its pull-up took the release peak at fast_hot from 1.35 to 1.30 V,
but the gate probe at no load fell from 75 to 37 deg at slow_cold. At rest its gm formed a second loop
around the pass device through the slow no-load gate pole. A 2.4 uA reference now holds the pull-up
at cut-off until the sense current passes 1.2 uA, and the no-load margin returned to 74 deg at
slow_cold (loop bench, schematic).

1.14 Droop side fought by the inner loop
----------------------------------------

A current sunk from drive moves the gate, and Ccg returns that move through the split node to o1,
which lowers the second stage's current by nearly as much. Raising the droop sink from 10 to 80 times
its diode left the tt undershoot at 185 to 189 mV in trial runs. The droop side is kept at 10 times, cut
off at rest, and the undershoot is met by the tail current and the feed-forward capacitor.

1.15 Margin lost in the extracted amplifier
-------------------------------------------

The first drawn amplifier, simulated in the loop, gave 29 deg at fast_hot and 1 mA. Single
capacitors added to the schematic showed the cause: 20 fF of wiring between d1 and o1 alone cost 22
deg, and the grounded wiring of xa, xb and d1 cost 8 deg more. Cco was reduced from 5 to 4 pF and the
bias line raised to 6 uA, which gave at least 48.7 deg on that layout (loop bench, extracted). The
wiring was then redrawn: d1 to o1 fell from 20.5 to 2.9 fF and the total wiring from 640 to 357 fF
(``signoff run signoff/ea.toml``), and every loop point came within 2.3 deg of the schematic's.

1.16 Split-node capacitance has a floor in the devices
------------------------------------------------------

After the redraw, d1 still has 39 fF to vss, xa 27 fF and xb 16 fF. A strip of the loads alone
with its strap and tap gives the 39 fF on d1, because Magic counts the gate poly's edges and the
source stripes beside them as wiring, and each MIM bottom plate faces the substrate (26 fF on xa
under Cco, 14 fF on xb under Ccg). No routing change removes these. A vss shield beside the long o1
track did not lower d1 to o1 either (2.97 to 2.95 fF), because the coupling was the track's fringe
onto the load gates; the long track was replaced by short links.

1.17 Operating points reached only by the fallback
--------------------------------------------------

The dc bench reached its operating point only through ngspice's transient fallback in 24 of 26 runs,
and at slow_cold that fallback settled with every enable off. The dc and step benches now power up
from 0 V in a transient and read settled plateaus. The loop and PSRR benches set the enables, the
soft-start node and the gate near their levels as node sets, so Newton's method converges directly,
and each run also powers the circuit up from 0 V and prints the shift of its operating point against
the settled state (rows loop_operating_point and psrr_operating_point).

1.18 Wake and dc runs stopped with a time step too small
--------------------------------------------------------

With the transient path in, the wake run at fast_hot and no load stopped 1.44 us in with a time step
too small at vref, and the dc bench at slow_cold stopped the same way during its power-up. The
maximum step is now 1 ns in the wake bench and 2 ns in the dc bench. Whole-macro runs also stopped
on the clock net as bad cleared the sequencer's flops, at slow_cold in the wake run and in the
pg_enable bench, and a 20 fF wire capacitance on clk goes through.

1.19 Power-good pulse with VOUT held near the trip
--------------------------------------------------

With VOUT held at 1.0 V, pg rose with pass_en while VOUT was 0.94 to 0.96 V. The amplifier's enable
kicked fb and the pg tap up by 0.15 V, pgcomp's own enable switch first pulled them down by 0.16 V,
and the one-sided deglitch turned the resulting 40 ns good pulse into about 300 ns of good, which
the two-flop synchroniser passed. The OTA now runs from bias_en, the deglitch delays both edges
equally, and the sequencer needs good at five successive edges. The amplifier's kick on the pg tap
remains (0.537 to 0.608 V at tt, a 95 ns good pulse at the comparator), and the deglitch and the
hold absorb it.

1.20 Deglitch spread used up the fall budget
--------------------------------------------

The RC deglitch took 220 to 350 ns from VOUT's fall to bad over the corners, which left nothing of
the 350 ns budget at slow_cold. Equal mirrored currents into a cap_cmim, against a threshold at
VIN/2, make the delay C*VIN/(2*I). Low VIN meets the wcs capacitor at slow_cold and high VIN the bcs
one at fast_hot, so it stayed at 232 to 236 ns. At VIN 3.3 V the same stage took 410 ns, over the
budget. The capacitor now swings between vss and vddl, charged through a 4:1 PMOS mirror from vddl
and read by a thin-oxide inverter, and the delay is 243 to 249 ns at every corner of both input
ranges (pgcomp bench).

1.21 Wake-up over budget with a symmetric deglitch
--------------------------------------------------

A symmetric RC and a six-edge hold gave a wake-up of 2.075 us at slow_cold and 10 mA on the first
circuit. The current-mode deglitch and a five-edge hold brought it to 1.925 us there, and the
current core gives 1.676 us.

1.22 Power-up seeds did nothing
-------------------------------

``.ic`` seeds on the level shifters' latches drained into VIN while VIN was 0, so every seed set
gave the same VOUT, even with vddlok removed. A 1 Gohm leak to vss on one side of each latch now
sets its state, and with vddlok removed the all-on set reaches 1.675 V, so the bench can fail.

1.23 VIN coupled into VOUT through the droop sense
--------------------------------------------------

With vddl absent, a 1 us VIN ramp lifted VOUT to 53.5 mV at fast_hot and to 52.8 and 51.0 mV at two
hot crossings. The transient path's droop sense runs 2 pF from VOUT to a PMOS diode that follows VIN,
and the 240 kohm bleed loads VOUT less than the old 40 kohm. An NMOS in the pass block now holds VOUT
at vss while ok is low, and the peak is 8.7 mV at fast_hot.

1.24 Model's load regulation twice the circuit's
------------------------------------------------

The model's first run at tt gave 1.2080 V at no load against 1.2023 V from the whole core, and
11.1 mV of load regulation against 5.6 mV. The pass and transient-path sweeps run the drive voltage
downward, and the interpolation that read the sense current and the clamp current from them takes
its points in rising order, so it returned an end of the sweep at every load. The sense current
read 78 uA at no load, which raised the amplifier's tail and moved its balance. A reader that
interpolates a sweep in either direction and fails outside it fixed it, and the agreement is now
0.013 mV at worst (model bench at each corner).

1.25 Model's wake-up 150 ns early
---------------------------------

The model's first wake-up took VOUT straight to the amplifier's balance over beta and gave 1.525 us
from en to pg at every corner, against 1.675 us from the wake bench. The balance itself agreed with
the wake bench's fb within 6 mV along the ramp, so three dynamic terms were missing. The soft-start
block alone ramped at 0.98 V/us, against 0.87 V/us in the macro. The loop holds fb, not VOUT, and the
2 pF feed-forward capacitor makes fb and the pg tap lead VOUT by up to 40 mV at VOUT. The comparator's
delay was taken on a 1.3 V/us tap ramp, four times the tap's slope at the trip. The soft-start run now
carries the amplifier's input as the ramp sees it (0.21 pF at tt, from an AC run at mid-ramp with fb
following at its balance), VOUT and the tap follow the zero and pole fitted to the divider's AC run,
and the comparator's delay is taken at 0.3 V/us. The model gives 1.675 us at tt (model bench).

1.26 Model's sequencer run stopped on two mismatch samples
----------------------------------------------------------

The model bench on 10 mismatch samples at tt failed twice, with a time step too small at clk in its
transistor run of the sequencer, 1.175 us into the run. A 1 ns maximum step in place of 2 ns runs
both samples through.

1.27 pg's next stage fought the pin
-----------------------------------

In the wake bench's waveforms at tt, pg's high level was 1.028 V with vddl at 1.2 V and its low
level 0.041 V. The benches placed pg's next stage as ``xpg_load pg pg_load vddl 0 sg13g2_inv_1``,
but the kit cell's pins are Y A VDD VSS, so the inverter's output sat on pg with its input floating,
in the wake, pg_enable, brown_out, power_up and vin_absent benches. The load now has its input on pg,
and each bench that judges pg prints pg's settled high level under vddl and low level over vss
(rows pg_drive_wake, pg_drive_enable, pg_drive_brown_out, pg_drive_vin_absent and pg_drive_short). The wake bench at slow_cold now gives pg at 1.0800 V with vddl at 1.08 V.

1.28 Transient path and boost released after pg at VIN 3.3 V
------------------------------------------------------------

The transient path's enable and the amplifier's soft-start boost each came from an inverter on ss,
with trips that scale with VIN (about VIN - abs(Vtp) for the path). At VIN 3.3 V ss reaches the
path's trip some 2 us after pass_en, after pg, so a load step just after pg met the loop alone. Both
thresholds are now an NMOS on ss against a bias current (half a pbias unit in the path, a 1:64 copy
of pb in the amplifier), near 0.9 V at any VIN. A 0.1 to 10 mA step started at pg's rise undershoots
118.8 mV at tt and VIN 1.8 V and 112.0 mV at VIN 3.3 V (step_pg bench, the vddl detector's output
tied to VIN for the 3.3 V run). The thresholds add 0.6 uA to the quiescent current (84.7 uA at tt).

1.29 CI over its core-time budget
---------------------------------

CI took 115 core-minutes and 25 minutes of wall time on 8 cores, and one run (pg_enable at one
corner, seven hold levels in one transient, 786 s) set the wall time. A second input range of the
same cost would not finish on a 2-core machine in 120 minutes. Each pg_enable level is now a run of
its own, and the whole-macro benches run at a relative tolerance of 1e-3 in place of 1e-4. On the
wake bench at slow_cold and 10 mA that took 92 s in place of 172 s, with t_wake 1.6755 us in both and
VOUT at pg 0.2 mV apart. A 2 ns maximum step on top of it took 72 s, but a 2 ns step had stopped a
run before (note 1.26), so the benches keep 1 ns. The dc bench gained nothing from the tolerance (39
against 40 s), since its 2 ns step sets its cost, and keeps 1e-4. .ci/run prints its user and system
time and each bench's core-minutes.

1.30 vddl read as absent at VIN 3.3 V
-------------------------------------

The first vddl detector sensed vddl with a PMOS whose source sat on VIN, so its trip moved with
VIN. At 3.3 V it read vddl as absent and held every level shifter off, and nothing woke. Four
circuits referenced to ground followed. A thin-oxide NMOS 600 um long as the reference leaked
from its gate into its channel as much as the channel carried at fast_hot (-334 nA at the drain).
Pairs of thick-oxide devices alone share one threshold and never crossed. A thick-oxide PMOS
against an NMOS in the vddl domain tripped anywhere from 0.68 to 1.16 V over the sf and fs
corners. A thin-oxide reference against a thick-oxide sensor, both with vddl on their gates,
worked, but ran always and drew 0.3 to 3 uA, over the power-down budget. In the detector as built
the reference runs only while the shifted bias_en is high or the detector reads vddl as absent. It
trips at 0.65 to 0.87 V over the three corners and VIN 1.62 to 3.63 V, 14 mV apart at VIN 1.8 and
3.3 V, and draws 1.4 to 2.2 uA while the macro runs and at most 0.15 nA at power-down at VIN 1.8
and 1.98 V (vddl_detector bench of the datasheet configuration). Runs of the same bench by hand at
VIN 3.63 V gave 2.3 uA and 0.3 nA at fast_hot. The trip follows the thick-oxide NMOS threshold that the level
shifters need, and so sits under the plan's window of 0.75 to 0.99 V at fast_hot.

1.31 Level shifters short of margin at VIN 3.63 V
-------------------------------------------------

With 1 um long cross-coupled PMOS and 1 um wide input NMOS, the shifters' input devices gave only
1.0 to 1.6 times the pull-up current at VIN/2 with VIN 3.63 V and vddl 1.08 V over the five process
corners. The input NMOS are now 3 um wide and the cross-coupled PMOS 2 um long, for 2.9 to 4.5
times. The lshift bench at sf, -40 C, VIN 3.63 V and vddl 1.08 V flips in 0.77 ns rising and 2.26
ns falling, and at ss, -40 C, VIN 1.62 V and vddl 1.32 V in 0.53 and 4.72 ns (runs of the lshift
bench by hand at each corner's model library).

1.32 No operating point above VIN 1.8 V
---------------------------------------

The loop, PSRR and noise benches found no operating point at VIN 2.5 to 3.63 V. Newton's search,
gmin stepping and source stepping all failed on the loop through the vddl detector and the level
shifters' latches, and ngspice's transient fallback starts each source at its transient value at
0 s, which the benches' power-up ramps had set to 0 V. It settled with VIN at 0. Node sets on the
detector and the latches helped at one VIN and not at the next. Each source is now DC alone for
the operating point, so the fallback powers the circuit up at its own supplies, and the check at
the end of each bench gives the sources their ramps by alter. The loop bench at tt and VIN 3.3 V
then found the point with a shift of 0.003 mV against the settled transient.

1.33 No current limit in a short
--------------------------------

After a wake at 10 mA, a 1 ohm short drew 27, 41 and 57 mA from VIN at slow_cold, tt and fast_hot,
for as long as it lasted. The second stage pulled the gate to its stop, and nothing bounded the pass
current below what the pass device gives with the whole of VIN across its gate. The limit block
(spice/limit.sp) now compares a tenth of the amplifier's sense diode current against a pbias
reference, and twice the excess discharges the soft-start node. The amplifier then follows ss, and
VOUT folds back at a fixed current. In the short the VIN current settles at 21.0, 25.1 and 26.0 mA,
and after the release VOUT comes back on the soft-start ramp with no overshoot (short bench of each
corner, schematic).

1.34 A limit through fb hid an overload from pg
-----------------------------------------------

The first limit steered the excess into fb through a differential pair against vref. In the
pg_enable bench's pull of VOUT to 1.0 V through 0.1 ohm, it lifted fb to 0.55 to 0.66 V and with it
the pg tap, which sits on the same divider above fb, over vref. bad never rose, pg stayed high with
VOUT at 1.0 V, and the limit cycled between 4 and 20 mA with a period near 120 ns. A limit that
moves fb moves the power-good tap. The limit now pulls ss down, which leaves the divider to VOUT.

1.35 The limit's reference delayed the wake
-------------------------------------------

The first limit's reference, 40 pbias units of w=2u l=4u, added about 320 um2 of gate to the pbias
line. At pass_en, 0.6 us into the wake at tt, pbias stood at 1.15 V where it had reached 0.80 V
without the limit, and its final level is 0.77 V. The reference was still weak,
the first current peak of the wake tripped the limit three times, and pg came at 2.025 us at tt,
over the 2 us row (first whole sign-off run with the limit). The reference is now w=5u l=1u, 5 um2 of
gate, and the wake at 10 mA takes 1.725 us at tt as it did without the limit.

1.36 The detector's hysteresis node falls to -4.6 V
---------------------------------------------------

The stress bench at fast_hot and VIN 3.63 V finds 8.2 V across the vddl detector's hysteresis
device. With ok high, the node between the 12 um long hysteresis PMOS and its switch lies between
two off devices. When bias_en rises and the long device's channel forms, its charge comes from that
node alone, which falls from 3.58 to -4.58 V within 0.3 ns. A 4 by 4 um cap_cmim from the node to VIN
held it, and the largest drain-source voltage over the macro fell to 4.43 V (stress bench by
``signoff sim`` at fast_hot). With the cap in, the loop bench's operating point search failed in 4
of its 12 runs at the high range and the pg_enable bench stopped at slow_cold on a timestep too
small, so the cap is not in the macro and the rating row stands in signoff/pending (section 3.3).

1.37 Runs stopped at VIN 3.3 V with the limit in
------------------------------------------------

Three benches of the high range stopped at tt once the limit was in. The pg_enable bench's pull
of VOUT toward 1.0 V through 0.1 ohm was a hard max(), and with the limit VOUT settled 2 mV above
its knee, where the run stopped on a timestep too small. The pull is now rounded over about 1 mV.
The PSRR bench's operating point failed in every search. A node set on the limit's sink gate at
vss, as on the enables, now gives it at every corner of both ranges, where one on lim as well failed
at slow_cold and none at all failed at tt. The loop bench carries the same node set. The brown-out stopped as VIN fell through 0.76 V, where the
fall pulled the limit's sink gate 70 mV under vss. The gate line carries its estimated 20 fF of
wire, and the run completes. The last stop depends on the numerics more than on the circuit: a sink
of half the width ran through as well.

1.38 A wake after a loaded power-down overshot to 1.58 V
--------------------------------------------------------

A wake at 10 mA, a power-down with the load still drawn and a second wake 0.4 us later took VOUT
to 1.578 V at tt before pass_en rose, 31.2% over its final level. pg then rose at 1.152 V and stood
193 ns over a VOUT under the trip. slow_cold and fast_hot gave 1.497 and 1.450 V, 1 mA in the
second wake gave 1.521 V at tt, and VIN 3.3 V gave 1.363 V (wake_again bench by ``signoff sim`` on
the circuit before the fix, amplifier extracted). While amp_en was low, d1 and the split nodes had
no DC path. VOUT's collapse dragged xa and d1 under vss through Cco, and the pass gate's rise to VIN
lifted xb through Ccg. At the next amp_en the load mirror was cut off, o1 rose unopposed, and the
second stage pulled the gate down before pass_en. Three 1 by 0.45 um switches on amp_en_b now hold
d1, xa and xb at vss while the amplifier is off, so every wake starts from the same state. They
stand in the amplifier's NMOS row and reach the loads on Metal2. The second wake now rises at most
17 mV before pass_en and overshoots by at most 0.12% in both ranges. In trial runs on the schematic,
xb held alone still let VOUT jump by 0.18 V before pass_en, and xa and xb held without d1 raised pg
200 ns earlier at slow_cold with VOUT at 1.176 V.

1.39 Runs stopped at the core's logic edges
-------------------------------------------

With the hold switches and their wiring drawn, four whole-macro runs of the first clean-clone CI run
of the fix stopped with a time step too small: the brown-out at tt and VIN 1.8 V, and at VIN 2.97
to 3.63 V the step at pg's rise and pg_enable at 0.6 V at slow_cold and the brown-out at fast_hot.
ngspice names the first node of the deck that fails to converge, vref or clk, and not the cause.
The last accepted steps showed bad, or a level shifter's output, crossing most of its swing in one
1 ns step. Those nets carried only their devices' few fF, whose charge lies under ngspice's charge
tolerance of 10 fC, so their edges escaped the step control. bad and the four shifted enables now
carry 20 fF each for their runs of about 200 um across the core. The four runs, and two that
stopped in a trial with a wire estimate on vref alone, go through (``signoff sim`` of each).

1.40 A pg pulse from the simulator's charge tolerance
-----------------------------------------------------

In the sign-off's second wake at tt and 1 mA, pg rose for 20 ns as bad fell, 1.404 us after en, and
again five clock edges later. bad fell 4 ns after a falling clock edge, and the last good flop's
output went high as its reset was released, although its input was low and its slave latch held.
The same deck with the charge tolerance at 1e-16 C in place of ngspice's 1e-14 C gives one rise of
pg, 1.625 us after en, with VOUT at 1.1986 V (the sign-off's deck of that run in ngspice with the
one option changed). The pulse comes from the simulator's step control, not from the circuit. The
tighter tolerance doubles the time of a whole-macro run, so the sign-off keeps the default and its
figure of 1.404 us, which still meets the row.

2. Stretch rows not met
=======================

Both stretch rows are printed by ``signoff run signoff/snap_rail.toml`` and gate nothing. Each
attempt below was run on the step or loop bench at all three corners unless a corner is named.

2.1 Undershoot of 120 mV
------------------------

1. C1 removed and a 1 pF feed-forward capacitor added: 207 mV at tt (schematic).
2. A fixed 4 uA in the bias line (17 uA tail at no load) with the transient path, its droop sink
   raised from 10 to 80 times its diode in trial runs: 133 to 153 mV, and the larger sinks gained
   nothing (note 1.14).
3. A fixed 6 uA in the bias line (25 uA tail), Cco at 4 pF and the redrawn amplifier: 113 mV at
   slow_cold, 129 mV at tt and 148 mV at fast_hot (extracted amplifier), the best figure.

A four times larger tail reached 119 mV at tt in a trial run, but it scales the adaptive share too,
so the tail at 10 mA passes 500 uA and the quiescent current rises by 14 uA at no load alone. With
the tail, o1 and the inner loop as they are, the row stays out of reach.

2.2 Phase margin of 60 deg
--------------------------

The worst margin is 48.85 deg, on the gate probe at slow_cold and 10 mA (extracted amplifier). The
gate probe's inner loop through Ccg crosses near 200 to 300 MHz at 10 mA, where the gate pole and the
split-node poles lie. Smaller Ccg raised it at 10 mA but took the fb probe to 36 deg at 1 mA, larger
loads brought a resonance near 40 MHz into the fb probe, and a pair of half the length lowered both.

3. Project rows not met
=======================

These rows stand in signoff/pending with their best figures. Each attempt was run on the named
bench by ``signoff sim`` at the corners given (schematic, amplifier extracted unless noted).

3.1 VIN current in a short
--------------------------

The row holds the VIN current to 30 mA over the whole 2 us short, its first nanoseconds too. The
limit holds the settled current, but the first 420 ns at tt are not limited. VOUT's fall reaches
the amplifier through the divider's feed-forward cap and Cco within a nanosecond, o1 rises, and
the second stage pulls the gate to its stop in 1.5 ns. The VIN current is then the pass current plus
all the second stage sinks, and o1 lies inside the drawn amplifier, where no port reaches it.

1. Excess of a 1:400 copy over 40 uA steered into fb through a pair against vref: 42.2, 57.6 and
   27.5 mA at tt, fast_hot and slow_cold, settled at 26.3 to 26.8 mA. It hid an overload from pg
   (note 1.34).
2. The same with four times the steering current: 42.8, 58.8 and 27.7 mA, settled at 19.3 to 19.9 mA.
3. An NMOS follower from VIN on the gate, 200 and then 1000 um wide, biased from two PMOS diodes in
   series so that the gate could not fall under about 1.5 V below VIN: 41.5 to 42.2 mA at tt and
   52.1 to 52.3 mA at fast_hot. The follower supplies what the second stage sinks, so the VIN
   current hardly falls.

The transient path's droop sink at a tenth of its width gave 42.0 mA at tt, so that path does not
set the peak. The best figure is the limit as built, 27.4, 41.9 and 57.1 mA at VIN 1.62, 1.8 and
1.98 V, and 134.6, 171.5 and 211.8 mA at 2.97, 3.3 and 3.63 V. A bound on the second stage's
current, a device in series with its sink or a clamp on o1, would meet the row and needs a new
layout of the amplifier.

3.2 Phase margin at VIN 2.97 V
------------------------------

At slow_cold, VIN 2.97 V and 10 mA the gate probe gives 44.12 deg, against 45 deg. The gate probe's
inner loop crosses higher at the high range, where the pass device has more gate drive. The attempts
ran on the loop bench before the current limit was added, which moved the margin by 0.01 deg, and
before the hold switches and wire estimates of notes 1.38 and 1.39, which moved it by 0.09 deg.

1. A 1 pF cap from the gate to VIN: 39.26 deg.
2. A 2 pF cap from the gate to VIN: 37.09 deg.
3. A cap from the gate to VOUT of 1, 1.2, 1.5 and 2 pF: 45.36, 45.89, 46.81 and 48.62 deg at 10 mA,
   but the fb probe at no load fell to 48.78, 47.53, 45.70 and 42.58 deg, and at 1.2 pF the first
   range's worst margin fell from 48.85 to 45.00 deg.

The best figure is 44.12 deg with the circuit as built. The gate probe's crossing sits where the
gate pole and the split-node poles lie (section 2.2), and a change there is a change of the drawn
amplifier.

3.3 Device ratings at VIN 3.63 V
--------------------------------

The kit's process specification (SG13G2 Process Specification, sections 2.4 and 2.5) rates the
thick-oxide devices at 3.3 V gate to source, which the rows hold for the gate against either end of
the channel, and gives a drain breakdown of at least 5.3 V. The stress bench at fast_hot and 3.63 V
gives 8.17 V gate to source, 7.11 V gate to drain and 8.17 V drain to source, all three at the vddl
detector's hysteresis node (note 1.36). Without that node the largest figures were 4.13, 4.18 and
4.43 V (the run of note 1.36 with the cap in), in the level shifters, the transient path and the
amplifier, whose gates swing from vss to VIN. A local rail of at most 3.3 V for the VIN-domain logic
and gate swings would meet the gate rows and is not built. The stress bench runs at a relative
tolerance of 1e-4, as at 1e-3 it stopped in the short on a timestep too small.

3.4 Brown-out at slow_cold and VIN 2.97 V
-----------------------------------------

The brown-out bench takes VIN from the corner's supply to 0.6 V in 1.5 us and back. At slow_cold
and 2.97 V, VOUT collapses as VIN passes about 1.3 V, falling at 1.58 V/us, and pg falls
379.1 ns after VOUT passes under the trip, over the 350 ns of the row, and so stands high past the
time allowed. The comparator's OTA runs on VIN, which is at 1.2 V and still falling when VOUT
collapses, and the deglitch on vddl adds about 250 ns. The macro without the current limit gave
376.6 ns (``signoff sim`` of the brown-out bench on the circuit before the limit). The first range's
VIN falls at 0.68 V/us and meets the row with 300.9 ns. No fix has been tried yet.

3.5 CI over its core-time budget
--------------------------------

The clean-clone CI run of the macro with the high range and the current limit took 173.0
core-minutes against the budget of 170. The run with the hold switches and the wake_again bench took
348.6 core-minutes and 54.5 minutes on 8 cores (doc/ci_cost.md). The machine was slower for it. The
wake bench at tt took 237 and 263 s of CPU for its two runs on the previous commit and 240 s on this
one within the same hour, against about 150 s in the earlier run, and benches the change does not
touch, such as pgcomp and seq, took 1.3 to 1.7 times their earlier core-minutes. The wake_again bench
takes 38.2 of the 348.6 core-minutes, 11%. pg_enable's 42 runs over both ranges take 83.9
core-minutes, and the brown-out, wake, wake_again, power-up and short benches 23 to 38 each over
both. The dc bench runs at a 5 ns step, which saved about 8 core-minutes. No further cut has been
tried, and the whole-macro benches were not shortened, since each covers a case of its rows.
