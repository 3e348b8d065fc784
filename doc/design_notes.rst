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
----------------------------------------------------------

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
