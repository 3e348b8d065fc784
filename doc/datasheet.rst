==================================================
snap-rail 1.20 V capacitor-less LDO, IHP SG13G2
==================================================

1. Description
==============

snap-rail is a low-dropout regulator hard macro for IHP SG13G2. It takes VIN from 1.62 to 1.98 V or
from 2.97 to 3.63 V, with no mode pin, and delivers 1.20 V at 0 to 10 mA into 50 pF of on-chip
cap_cmim, with no external capacitor, between -40 and 85 C. A sequencer on the always-on 1.2 V logic
supply vddl wakes it from power-down to power-good in 2 us or less.

The error amplifier is a PMOS pair with split-length NMOS loads. Both compensation capacitors return
into the split nodes, so the first-stage output carries no capacitor of its own and the loop is
compensated indirectly. The second stage sinks the current of a PMOS diode that the pass device
mirrors 13.3:1, and the amplifier's bias follows a 1:200 sense copy of the pass current. A class-AB
transient path, cut off at rest, sinks from the pass gate on a droop and clamps VOUT on a release.
A power-good comparator on a second divider tap trips at 92% of 1.20 V through a symmetric
deglitch, and the sequencer raises pg only after good has held four clock periods. A current limit
compares a copy of the sense current against a reference and pulls the soft-start node down past
its knee, so that an overload folds VOUT back and a short settles at 21 to 26 mA.

The block diagram shows the signal flow.

::

    vref ───────────────┐
    softstart ramp ─────┤ lower input wins
                        ▼
    ibias ─► bias ─► ea (split-length loads, Cco, Ccg, adaptive bias) ─► gate ─► pass ─► vout
                        ▲ fb                       ▲ diode 1:13.3 ▲ fastpath       │  sense 1:200
                        │ ◄─ Cff                   (droop sink, drive pull-up) ◄───┤  (VOUT clamps)
                        └──── divider (rppd, bleed, trim[1:0]) ◄───────────────────┤
                                   │ pg tap                                         │
                                   ▼                                                │
                              pgcomp ─► bad (vddl) ─► seq ─► pg (good held 4 clocks)│
    en, rst_n, clk ─► seq (sg13g2_stdcell) ─► lshift x4 ─► bias_en amp_en pass_en pg_en
    vddlok (VIN) ─► holds every lshift off and VOUT low while vddl is absent
    limit (sense copy against a reference) ─► pulls the softstart ramp down past the knee

2. Pins
=======

The macro's subcircuit is snap_rail in spice/snap_rail.sp. Its pins are listed below.

=======  =========  ========  ===============================================================
Pin      Direction  Domain    Function
=======  =========  ========  ===============================================================
vin      supply     VIN       input supply, 1.62 to 1.98 V or 2.97 to 3.63 V
vss      supply     ground    ground of both domains
vout     output     VOUT      regulated 1.20 V, 0 to 10 mA, 50 pF of cap_cmim on chip
vddl     supply     vddl      always-on logic supply, 1.08 to 1.32 V
vref     input      VIN       0.6 V reference, drives two PMOS gates
ibias    input      VIN       2 uA bias current sunk by the macro's input diode, and held
                              at vss in power-down
clk      input      vddl      20 MHz sequencer clock
rst_n    input      vddl      asynchronous reset of the sequencer, active low
en       input      vddl      enable, asynchronous to clk
trim1    input      vddl      trim bit, high raises VOUT by about 2.2%
trim0    input      vddl      trim bit, high raises VOUT by about 1.1%
pg       output     vddl      power-good, high once VOUT has stood above 92% of 1.20 V
=======  =========  ========  ===============================================================

3. Operation
============

3.1 Wake-up
-----------

en is synchronised by two flops, and the sequencer then releases one block at a time on edges of
the 20 MHz clock. The soft-start ramp starts with pass_en and enters the amplifier through a third
input device beside the reference, so the lower of the two sets VOUT. The steps are listed below.

=====  ========================  ======================  =======================================
Step   Output                    Clock edges after en    Function
=====  ========================  ======================  =======================================
1      bias_en                   2                       bias lines, pg comparator's OTA
2      amp_en, pg_en             6                       error amplifier, comparator's output stage
3      pass_en                   10                      pass gate released, soft-start ramp
4      pg                        five edges after bad    good held at least four periods
=====  ========================  ======================  =======================================

3.2 Power-good
--------------

bad rises when VOUT falls under 1.104 to 1.115 V and falls when VOUT rises above the trip plus
about 20 mV. Both edges pass a deglitch of 243 to 250 ns in either input range, so a 150 ns dip
never reaches bad. bad
clears pg asynchronously, with the clock running or stopped. pg rises at the fifth clock edge after
bad falls, 200 to 250 ns later, so a good shorter than four periods never reaches pg. With VIN
absent every VIN-domain node reads 0, which the comparator's output reads as bad.

3.3 Power-down
--------------

en low clears every flop of the sequencer asynchronously and all enables fall together. The pass
gate is pulled to VIN within 23.9 ns at 10 mA, and the macro then draws at most 0.060 uA from VIN at
1.98 V and 0.074 uA at 3.63 V (fast_hot). The ibias pin still sinks the applied 2 uA to vss in
power-down. The power-down figures are the VIN pin's and do not include it, so the bias source
should be switched off with en.

While the amplifier is off, its load mirror's gate d1 and both split nodes are held at vss, so a
wake that follows a power-down under load starts from the same state as the first. The wake_again
bench wakes at 10 mA, drops en for 0.4 us with the load still drawn, draws 0 or 1 mA from 100 ns
into the power-down and wakes again. In either range VOUT rises by at most 17.1 mV before pass_en,
overshoots by at most 0.12% and meets pg in 1.325 to 1.676 us, and pg never stands high over a VOUT
under the trip (``signoff run`` of each range, amplifier extracted). The run at tt, VIN 1.8 V and
1 mA reads 1.404 us, from a simulator pulse on pg (design notes, note 1.40).

3.4 Power-up sequencing
-----------------------

VIN and vddl may come up in either order. While vddl is absent, the vddl detector on VIN holds every
level shifter off, the pass gate at VIN and VOUT at vss. VOUT stays under 8.5 mV on a VIN ramp of 1
or 100 us to 1.62 to 1.98 V, and under 11.3 mV on a ramp to 2.97 to 3.63 V. The last run at the
process crossings gave 10.3 mV, but it predates the vddl detector, the level shifters, the current
limit and the amplifier's hold switches as built. After vddl returns the detector needs time before
it accepts an enable, and en must not rise before then. The delay from the start of a 1 us vddl ramp
to the detector's output is given below (vddl_detector bench of signoff/datasheet/datasheet.toml,
schematic).

==========  ===========  ==============  ===============  ============  ================
Corner      Delay (us)   Trip, rising    Trip, falling    Running       Power-down
                         (V)             (V)              (uA)          (nA)
==========  ===========  ==============  ===============  ============  ================
tt          0.92         0.751           0.719            1.88          0.016
slow_cold   1.07         0.839           0.807            1.43          0.069
fast_hot    0.80         0.647           0.617            2.22          0.147
==========  ===========  ==============  ===============  ============  ================

3.5 Trim
--------

trim1 and trim0 short units of the divider's bottom leg. Codes 0 to 3 (trim1 as the high bit) set
fb ratios of 24/47, 23.5/46.5, 23/46 and 22.5/45.5, about 1.1% of VOUT a step. Only the mid code
(trim1 high, trim0 low) is simulated by the sign-off.

3.6 Current limit and output short
----------------------------------

A tenth of the amplifier's sense diode current, 7.7 uA at 10 mA and VOUT 1.2 V at tt, is compared
against a reference from the pbias line that saturates at 11.7 uA. Past the knee, near 15 mA at tt,
twice the excess discharges the soft-start node. The amplifier then follows the lower ss, VOUT folds
back, and the current settles where the discharge balances the soft-start source. Below the knee
the limit draws only the copy's current. The 0.1 to 10 mA step of the step bench takes ss down by
24 mV from VIN at fast_hot (a run of the bench by hand), far above the 0.6 V where the amplifier
would see it.

In a short, VOUT's fall reaches the amplifier within a nanosecond and the gate reaches its stop
before ss has come down, so the VIN current is not limited for the first 420 ns at tt. This misses
the project row of 30 mA over the whole short and stands in signoff/pending. After the release
VOUT comes back on the soft-start ramp with no overshoot. The table gives the short bench's figures,
a 1 ohm short of 2 us after a wake at 10 mA, at each corner of both ranges (schematic, amplifier
extracted).

==========  =======  ============  ============  ============  ============  ============
Corner      VIN      First peak    Settled       Release       pg fall       VOUT 2 us
            (V)      (mA)          (mA)          peak (V)      (ns)          after (V)
==========  =======  ============  ============  ============  ============  ============
tt          1.80     41.9          25.1          1.1966        243.9         1.1966
slow_cold   1.62     27.4          21.0          1.1954        251.4         1.1954
fast_hot    1.98     57.1          26.0          1.1976        238.6         1.1975
tt          3.30     171.5         24.1          1.1987        232.0         1.1987
slow_cold   2.97     134.6         23.5          1.1982        236.1         1.1982
fast_hot    3.63     211.8         24.5          1.1991        229.7         1.1991
==========  =======  ============  ============  ============  ============  ============

The settled figure is the mean VIN current over the last microsecond of the short. The pg fall is
timed from VOUT passing under 1.104 V, and pg never stands high while VOUT is under the trip outside
the 350 ns allowed.

4. Electrical characteristics
=============================

4.1 VIN 1.62 to 1.98 V
----------------------

The table gives each figure at tt (VIN 1.8 V, 27 C) and its least and greatest over the three
corners tt, slow_cold (ss, VIN 1.62 V, vddl 1.08 V, -40 C) and fast_hot (ff, VIN 1.98 V, vddl
1.32 V, 85 C), with 10 mismatch samples at tt where noted. Every transistor figure comes from
``signoff run signoff/snap_rail.toml`` in ngspice with the error amplifier simulated as its extracted
layout (capacitance only) and every other block as its schematic. Rows marked model come from the
Python model of section 5, which takes its parameters from block runs of the same corner.

==========================================  =====================  ========  ========  ========  ========  =====================
Parameter                                   Conditions             Min       Typ       Max       Unit      Source
==========================================  =====================  ========  ========  ========  ========  =====================
VOUT, mid code                              0 to 10 mA, VIN 1.62   1.1955              1.2033    V         dc bench
                                            and 1.98 V
VOUT, mid code                              no load                1.2014    1.2023    1.2033    V         model bench, core
VOUT, mid code                              10 mA                  1.1955    1.1967    1.1976    V         model bench, core
VOUT with mismatch                          10 samples at tt       1.1941              1.2055    V         dc bench
VOUT after wake-up                          10 mA                  1.1955    1.1967    1.1976    V         wake bench
Load regulation                             0 to 10 mA, worst      5.85      6.65      7.43      mV        model
                                            VIN of 1.62 to 1.98 V
Line regulation                             VIN 1.62 to 1.98 V,    5.02      5.40      5.50      mV/V      model
                                            worst load
Phase margin, worse of gate and fb probes   0 and 10 mA            48.85     49.64     52.59     deg       loop bench
Phase margin, worse of gate and fb probes   0.1 and 1 mA           49.00     52.56     56.68     deg       loop bench
Undershoot                                  0.1 to 10 mA, 100 ns   114.1     129.7     148.4     mV        step bench
Undershoot at pg's rise                     0.1 to 10 mA, 100 ns   99.6      119.7     136.2     mV        step_pg bench
Release peak                                10 to 0 mA, 100 ns,    1.2849    1.2932    1.3027    V         step bench
                                            VIN 1.98 V
PSRR                                        100 kHz, 10 mA         44.86     44.86     47.42     dB        psrr bench
Quiescent current                           no load                          86.7                uA        iq bench
Ground current                              10 mA                  1023      1054      1075      uA        iq bench
Power-down current                          en low, VIN pin                            0.060     uA        off bench (fast_hot)
Output noise                                10 Hz to 1 MHz, 0 mA   66.4      76.1      83.6      uV rms    model
Output noise                                10 Hz to 1 MHz, 10 mA  63.6      70.7      76.9      uV rms    model
Output noise                                10 Hz to 1 MHz, 0 mA             72.3                uV rms    noise bench
Output noise                                10 Hz to 1 MHz, 10 mA            67.7                uV rms    noise bench
Output noise density                        10 kHz, 0 and 10 mA              118, 130            nV/rtHz   noise bench
Wake-up, en to pg                           10 mA, from 0 V        1.676     1.725     1.725     us        wake bench
Wake-up, en to pg                           no load, from 0 V      1.575     1.625     1.626     us        wake bench
Wake-up overshoot                           0 and 10 mA            0         0.14      0.14      %         wake bench
Wake-up after a power-down, en to pg        0 and 1 mA, 0.4 us     1.404     1.625     1.676     us        wake_again bench
                                            off at 10 mA
Overshoot after a power-down                0 and 1 mA             0.003     0.10      0.12      %         wake_again bench
VOUT when pg first rises                    10 mA                  1.1919    1.1951    1.1968    V         wake bench
pg trip, falling                            4 mV/us, mid code      1.1055    1.1055    1.1064    V         pgcomp bench
pg deglitch                                 1.2 to 1.0 V step      243.1     244.2     248.3     ns        pgcomp bench
pg fall after VOUT stays under the trip     VOUT held low          237.7     243.2     248.3     ns        pg_enable bench
pg rise after bad falls                     clock running          234.8     234.9     235.1     ns        seq bench
Short current, settled                      1 ohm, after 1 us      21.0      25.1      26.0      mA        short bench
==========================================  =====================  ========  ========  ========  ========  =====================

The two VOUT rows marked model bench, core are the whole core's settled transient inside the model
bench at the corner's own VIN. The ground current at 10 mA is the iq bench at 10 mA less the load,
from ``signoff sim signoff/snap_rail.toml iq --corner C --at iload=0.01`` at each corner. The model's
regulation and noise rows come from make model-sweeps (doc/model_results.md). The noise bench runs
the whole circuit's .noise at tt only (make curves).

4.2 VIN 2.97 to 3.63 V
----------------------

The table gives the same figures from ``signoff run signoff/snap_rail_3v3.toml`` at tt (VIN 3.3 V,
vddl 1.2 V, 27 C), slow_cold (ss, VIN 2.97 V, vddl 1.08 V, -40 C) and fast_hot (ff, VIN 3.63 V, vddl
1.32 V, 85 C), with the amplifier extracted and every other block as its schematic. The model, the
mismatch run and the sequencer's benches are not repeated at this range, as their figures do not
move with VIN.

==========================================  =====================  ========  ========  ========  ======  =====================
Parameter                                   Conditions             Min       Typ       Max       Unit    Source
==========================================  =====================  ========  ========  ========  ======  =====================
VOUT, mid code                              0 to 10 mA, VIN 2.97   1.1984              1.2038    V       dc bench
                                            and 3.63 V
Phase margin, worse of gate and fb probes   0 and 10 mA            44.12     46.77     50.04     deg     loop bench
Phase margin, worse of gate and fb probes   0.1 and 1 mA           47.89     51.45     54.93     deg     loop bench
Undershoot                                  0.1 to 10 mA, 100 ns   104.7     122.3     137.0     mV      step bench
Undershoot at pg's rise                     0.1 to 10 mA, 100 ns   89.4      102.5     120.1     mV      step_pg bench
Release peak                                10 to 0 mA, 100 ns,    1.2804    1.2888    1.2971    V       step bench
                                            VIN 3.63 V
PSRR                                        100 kHz, 10 mA         47.81     47.81     48.02     dB      psrr bench
Quiescent current                           no load                          89.3                uA      iq bench
Ground current                              10 mA                  1055      1055      1061      uA      iq bench
Power-down current                          en low, VIN pin,                           0.074     uA      off bench (fast_hot)
                                            VIN 3.63 V
Wake-up, en to pg                           10 mA, from 0 V        1.525     1.575     1.575     us      wake bench
Wake-up, en to pg                           no load, from 0 V      1.325     1.375     1.426     us      wake bench
Wake-up overshoot                           0 and 10 mA            0         0.05      0.10      %       wake bench
Wake-up after a power-down, en to pg        0 and 1 mA, 0.4 us     1.325     1.425     1.476     us      wake_again bench
                                            off at 10 mA
Overshoot after a power-down                0 and 1 mA             0.0001    0.02      0.08      %       wake_again bench
VOUT when pg first rises                    10 mA                  1.1948    1.1974    1.1985    V       wake bench
pg trip, falling                            4 mV/us, mid code      1.1052    1.1055    1.1059    V       pgcomp bench
pg deglitch                                 1.2 to 1.0 V step      247.8     247.8     249.5     ns      pgcomp bench
pg fall after VOUT stays under the trip     VOUT held low          231.2     234.2     236.6     ns      pg_enable bench
pg fall in a brown-out                      VIN to 0.6 V, 10 mA    265.2     324.1     379.1     ns      brown_out bench
Gate off after the enables fall             10 mA                  7.6       10.0      13.2      ns      off bench
VOUT peak, VIN ramped with vddl absent      1 and 100 us ramps     7.6       9.7       11.3      mV      power_up bench
Short current, settled                      1 ohm, after 1 us      23.5      24.1      24.5      mA      short bench
==========================================  =====================  ========  ========  ========  ======  =====================

The phase margin at slow_cold and 10 mA and the brown-out's pg fall at slow_cold miss their rows
and stand in signoff/pending (design notes, sections 3.2 and 3.4). The ground current is from
``signoff sim signoff/snap_rail_3v3.toml iq --corner C --at iload=0.01``.

4.3 Power and device ratings
----------------------------

At VIN 3.63 V and 10 mA the pass device drops 2.43 V and dissipates 24.3 mW, and the macro draws
1.06 mA more than the load. A settled short at 3.63 V draws 24.5 mA, 89 mW from VIN,
for as long as it lasts. The kit's process specification (SG13G2 Process Specification, sections 2.4
and 2.5) rates the thick-oxide devices at 3.3 V gate to source, which the sign-off holds for the gate
against either end of the channel, and gives a drain breakdown of at least 5.3 V. The stress bench
runs the whole macro at fast_hot and VIN 3.63 V through a wake at 10 mA, a 2 us short and a
power-down, and prints the largest voltage across each pair of terminals of every device. Its
results are given below. The thin-oxide devices are the sequencer's cells on vddl and the vddl
detector's reference, printed for reference and held to no row.

============================  ============  ============  ============
Devices                       Gate-source   Gate-drain    Drain-source
                              (V)           (V)           (V)
============================  ============  ============  ============
Thick oxide, sg13_hv          8.17          7.11          8.17
Held to                       3.3           3.3           5.3
Thin oxide, sg13_lv           1.43          1.43          1.63        
============================  ============  ============  ============

The thick-oxide gate figures are over their rating. The gates of the VIN-domain logic, the level
shifters and the transient path's switches swing from vss to VIN, and the vddl detector's
hysteresis node falls under vss when bias_en rises (design notes, notes 1.36 and section 3.3). Both
stand in signoff/pending.

5. Model
========

5.1 DC output
-------------

The model (model/equations.py) solves the loop's balance from block transfer curves. The pass
device's run gives the drive voltage at which it carries the load, the divider current and the
transient path's standing clamp current. The amplifier's run gives the fb voltage at which it holds
that drive with the sense copy's current in its bias line. VOUT is that fb voltage over the
divider's ratio beta. The error against 1.20 V splits as

    VOUT - 1.20 V = (0.6 V / beta - 1.20 V) + Vos / beta + (drive - drive0) / (A * beta)

with Vos the amplifier's balance at no load and A its gain from fb to drive. The command bench
``model`` (model/bench.py) runs every block at VIN 1.62, 1.71, 1.80, 1.89 and 1.98 V through the
sign-off's header and netlist, so the amplifier enters as its extraction. It also runs the whole core
to a settled transient at the corner's VIN and prints the difference. The terms and the agreement are
given below (``signoff sim signoff/snap_rail.toml model`` at each corner).

==========  ==========  =========  ==========  ==========  =============  ============
Corner      Ratio term  Vos term   Load term   Gain A      Model, 0 and   Agreement
                                   at 10 mA                10 mA
==========  ==========  =========  ==========  ==========  =============  ============
tt          -0.28 mV    2.61 mV    -5.63 mV    41.5 dB     1.2023,        0.007 mV
                                                           1.1967 V
slow_cold   -0.36 mV    1.73 mV    -5.85 mV    42.3 dB     1.2014,        0.010 mV
                                                           1.1955 V
fast_hot    -0.27 mV    3.54 mV    -5.67 mV    40.4 dB     1.2033,        0.013 mV
                                                           1.1976 V
==========  ==========  =========  ==========  ==========  =============  ============

The gain is the smaller of the two load points. The limit of the agreement is 5 mV.

``make model-mismatch`` runs the model bench on 10 mismatch samples at tt (doc/model_mismatch.md).
At VIN 1.8 V the model's VOUT has a sigma of 4.0 mV at no load and 4.7 mV at 10 mA, in which the
amplifier's offset term has 3.5 mV and the divider's ratio 1.15 mV. The whole core of the same runs
has 2.7 and 3.1 mV. Each deck draws its own mismatch, so the model and the core of one sample are
not the same draw. A sigma from ten samples is known only to within 0.69 to 1.83 times its value at
95% confidence, which the ratio of the two spreads (1.5) does not exceed. The dc bench's 10 samples at tt give VOUT from 1.1905 to 1.2065 V.

5.2 Regulation sweeps
---------------------

``make model-sweeps`` runs the model bench at the three corners and then solves VOUT on a grid of
0 to 10 mA in 0.1 mA steps and VIN 1.62 to 1.98 V in 0.02 V steps. Between the five characterised
supplies the solved points are interpolated. Its results are in doc/model_results.md, which the
target generates, and in the curves of section 7.

5.3 Output noise
----------------

The output noise density is the root sum of the squares of three .noise block runs, each over beta:
the amplifier's input noise, the reference path (the 1 kohm source resistor of the benches) and the
divider's own noise at fb, in which the rppd units show. The loop gain is taken as large across 10 Hz
to 1 MHz. At tt the model gives 76.1 uV rms at 0 mA and 70.7 uV rms at 10 mA, and the whole-circuit
noise bench 72.3 and 67.7 uV rms, so the model reads about 5% high, as the loop gain falls toward
1 MHz. The densities at 10 kHz agree within 0.2 nV/rtHz. The terms at 0 mA are given below, the
whole circuit's from the noise bench's per-device spectra.

==============================  ==============  ================
Term, 10 Hz to 1 MHz, 0 mA      Model (uV rms)  Circuit (uV rms)
==============================  ==============  ================
Amplifier                       61.6            58.9
Divider (rppd units)            43.9            41.2
Reference path (1 kohm)         8.1             7.6
Total                           76.1            72.3
==============================  ==============  ================

5.4 Wake-up
-----------

The model's wake-up adds four terms. The first is the sequencer's step from en to pass_en, from a
transistor run of the synthesised netlist with the wake bench's clock. The second is the time for the
pg tap to reach the comparator's rising trip. The soft-start block runs with the amplifier's input as
its load, the amplifier's balance maps each ss level to fb, VOUT follows fb through the divider's
feed-forward zero and pole at most at the slew limit of the tail current over Cco (about 16 V/us),
and the tap leads VOUT through its own zero and pole. The third is the comparator's delay on a
0.3 V/us ramp of its tap. The last is the sequencer's hold of five clock edges after bad falls, on
the wake bench's clock. The model's figures (make model-sweeps, doc/model_results.md) are given below
against the wake bench at 10 mA. They land on the same clock edge at slow_cold. At tt the model lands
one clock period late and at fast_hot one period early, so the model's wake-up is good to a clock
period.

==========  ===========  ==========  ===========  ==========
Corner      en to        pass_en to  Comparator   Model,
            pass_en      tap trip                 wake bench
==========  ===========  ==========  ===========  ==========
tt          475 ns       721 ns      294 ns       1.725 us,
                                                  1.675 us
slow_cold   475 ns       666 ns      298 ns       1.676 us,
                                                  1.676 us
fast_hot    475 ns       691 ns      286 ns       1.675 us,
                                                  1.725 us
==========  ===========  ==========  ===========  ==========

6. Sequencer
============

The sequencer is rtl/seq.sv, synthesised by Yosys to sg13g2_stdcell for the whole-circuit benches
(make seq). Its Icarus bench (benches/logic/seq_bench.sv) runs it against a behavioural model of
VOUT and the comparator and checks the wake sequence and its step times, en dropped in each step and
raised again, rst_n at six points between clock edges, 15 good pulses of 10 to 199 ns at three
phases, bad rising while pg is high with the clock running and stopped, and VIN absent. The reset
test (benches/logic/seq_reset.sv) checks every output for unknown values from reset to 44 periods
after its release. Both run by ``make logic`` and print 0 failures and 0 unknown outputs.

The kit's stock OpenROAD flow places and routes it by ``make flow`` (flow/seq/), with the slow and
fast corners and a 5% derate. The flow's own Yosys reads rtl/seq.sv, and it times with the flow
platform's Liberty files (revision 0.1.3), while the SPICE netlist of the whole-circuit benches is
built from the same RTL on the kit's cells (revision 0.1.4). The figures are given below.

==============================================  ===========
Figure                                          Value
==============================================  ===========
Worst setup slack, slow corner                  4.14 ns
Worst hold slack, fast corner                   0.134 ns
Violations after detailed route and antennas    0
Logic cells, before fill                        43
Core                                            55.7 x 56.7 um
==============================================  ===========

7. Typical curves
=================

Each curve is made by ``make datasheet``, which runs the target named under it.

.. figure:: model_vout_load.png

   VOUT against load at three supplies and corners, model (make model-sweeps).

.. figure:: model_vout_vin.png

   VOUT against VIN at 0, 1 and 10 mA, model (make model-sweeps).

.. figure:: loop_tt.png

   Loop gain and phase at 0 and 10 mA, loop bench at tt, extracted amplifier (make curves).

.. figure:: psrr_tt.png

   PSRR against frequency at 0 and 10 mA, psrr_curve bench at tt, extracted amplifier (make curves).

.. figure:: step_tt.png

   Load step of 0.1 to 10 mA and its release, step bench at tt, schematic (make step-plot).

.. figure:: wake_tt.png

   Wake-up at 10 mA, wake bench at tt, extracted amplifier (make wake).

.. figure:: noise_tt.png

   Output noise density at 0 and 10 mA, noise bench at tt, extracted amplifier (make curves).

.. figure:: model_noise_tt.png

   Output noise density and its three terms, model at tt (make model-sweeps).

.. figure:: ground_current_tt.png

   Ground current against load, iq bench at tt, extracted amplifier (make curves).

.. figure:: ea_layout.png

   Error amplifier layout, 11,990 um2 (make ea-layout).

8. Verification
===============

CI runs .ci/run on a clean clone. It builds the sequencer's netlist, the gm/ID tables and the
amplifier's layout, makes the wake and step plots, runs the project's tests and runs ``signoff run``
on each configuration in signoff/. The configurations are listed below.

==============================  =====================================================================
Configuration                   Holds
==============================  =====================================================================
signoff/snap_rail.toml          every row of the specification at VIN 1.62 to 1.98 V, the project's
                                rows, the model, the sequencer's benches and flow, the planted faults
signoff/snap_rail_3v3.toml      the specification's rows restated at VIN 2.97 to 3.63 V, the project
                                rows whose figures move with VIN, and the device ratings
signoff/ea.toml                 the error amplifier's DRC, LVS and open-loop gain on its layout
==============================  =====================================================================

signoff/pending lists every row that is not met, with its reason, and CI prints it. CI has a budget
of 170 core-minutes, the user and system time that .ci/run prints at its end. Its last clean-clone
run took 348.6, over the budget, on a machine about 1.6 times slower than for the run of 173.0
before it. The cost of each bench is in doc/ci_cost.md. The planted faults below are each applied to
a copy by the sign-off and must turn a passing row into a failing one.

==========================================  =======================================  ================
Fault                                       Slip                                     Caught by
==========================================  =======================================  ================
tests/faults/circuit_deglitch_discharge     deglitch discharge switch on vss         pg_good_pulse
tests/faults/circuit_divider_tap            fb tap one divider unit too low          model_vout
tests/faults/layout_dummy_gate              pair's end dummies gated by vref         lvs (ea.toml)
tests/faults/logic_short_hold               pg's hold counts one edge too few        logic_bench
==========================================  =======================================  ================

Two runs stay outside CI. ``make crossings`` runs the whole circuit at the process crossings (sf and
fs at -40 and 85 C, VIN 1.98 V with vddl 1.08 V and VIN 1.62 V with vddl 1.32 V) and writes
doc/crossings_table.md. ``make midrange`` runs the wake, loop and step benches at VIN 2.5 V, between
the two ranges, at the three process corners and writes doc/midrange_table.md. Its last run, before
the amplifier's hold switches, met the wake and step rows, its loop bench's operating point failed
at tt with no load, and the other loop runs gave 44.70 deg at worst, at slow_cold and 10 mA, under
the 45 deg row. The trim codes other than the mid code, the noise of the bias current and the
reference's own source, and the mismatch on the model are not run.
