===============================
snap-rail design review results
===============================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation. A second review of the
same plan added cases S1 to S4. The table gives each failing case, its severity, the fix as built
and the bench or run that covers it. Figures quoted are from ``signoff run
signoff/snap_rail.toml`` on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - R1
     - At no load only 40 uA flows in the pass device, so gm_p/CL is near the planned crossover.
     - serious
     - The amplifier's bias line takes 0.62 of a 1:200 sense copy, from 1 uA at no load to about
       32 uA at 10 mA. C1 with its series resistor at the first stage holds the no-load margin.
     - loop bench at 0 and 10 mA (row phase_margin) and at 0.1 and 1 mA (row
       phase_margin_mid_load), every corner; iq bench.
   * - R2
     - At 10 mA the loop through Cco crosses above the gate-node poles, which a probe at fb
       alone does not show.
     - serious
     - The second stage sinks the current of a PMOS diode that the pass device mirrors 13.3:1,
       so the gate pole follows gm_p. Tian probes at the gate and at fb.
     - loop bench, both probes printed and held to the row.
   * - R3
     - A 0.1 to 10 mA step in 100 ns may lose only 10 pC from 50 pF.
     - serious
     - No fast path is built. The row is missed (663 to 1181 mV).
     - step bench prints undershoot, peak gate slew and charge lost; listed in signoff/pending.
   * - R4
     - An RC soft-start outruns the loop's slew limit.
     - moderate
     - Linear ramp of 2 uA into 1.67 pF through a third input device, a 0.25 V kick at pass_en,
       and a 10 uA boost of the bias line until the ramp passes about 0.9 V.
     - wake bench at every corner (wake_time 1.58 us, overshoot 0.001 %); crossings listed in
       signoff/pending.
   * - R5
     - VIN rises before vddl and a level shifter settles with the pull-up off.
     - serious
     - vddlok forces every level shifter off while vddl is under about 0.86 V.
     - vddlok bench (block, VIN ramps of 1 us and 100 us, ok at or below 7 mV); the
       whole-circuit power-up bench is listed in signoff/pending.
   * - R6
     - The level shifter at sf, -40 C, VIN 1.98 V and vddl 1.08 V has the hardest ratio.
     - serious
     - Wide input pull-downs and a narrow long cross-coupled pair.
     - lshift bench at the eight crossings, run once outside CI (flips within 2.5 ns); the
       whole-circuit wake at that crossing is listed in signoff/pending.
   * - R7
     - With VIN absent and vddl up, a VIN-domain 0 read as good and pg rose with VOUT at 0 V.
     - serious
     - A VIN-domain 0 reads as bad. The vddl inverter is a NAND with pg_en, and the deglitch
       node is held at bad while pg_en is low.
     - vin_absent bench, row pg_vin_absent; brown-out listed in signoff/pending.
   * - R8
     - A legal step dips below the trip and pg chatters, or freezes high without a clock.
     - moderate
     - About 20 mV of hysteresis, a deglitch of 220 to 350 ns, and an asynchronous clear of pg.
     - pgcomp bench (a 150 ns dip does not pass), seq bench (pg clears in under 1 ns with the
       clock stopped), step bench row pg_load_step (missed with the undershoot).
   * - S1
     - The planned fast path couples VOUT into an NMOS pull-down, which has the wrong sign.
     - serious
     - The fast path was redrawn with a PMOS sense and an NMOS mirror, then left out when the gate
       driver became low-impedance.
     - step bench; the undershoot row stays open.
   * - S2
     - Releasing 10 mA at VIN 1.98 V drives VOUT toward VIN, and no row looks at it.
     - serious
     - Project row release_peak (1.32 V) added. It is missed at 1.89 to 1.96 V.
     - step bench, row release_peak at VIN 1.98 V; listed in signoff/pending.
   * - S3
     - A 1:1000 sense copy cannot keep the Cco loop stable at 10 mA.
     - serious
     - Confirmed by the gate probe of the first circuit (-55 to -69 deg at 10 mA). Fixed by the
       1:200 sense with a 0.62 share, the low-impedance gate driver, a smaller pass device and
       the resistor in series with C1, and later a 900 um pass device for PSRR.
     - loop bench, both probes, 0, 0.1, 1 and 10 mA.
   * - S4
     - The ramp exceeds the loop's slew limit and no-load wake-up is untested.
     - moderate
     - Confirmed in the first wake run, where VOUT reached regulation 3 us after en. Fixed by the
       bias-line boost during the ramp, a pair of W/L 8 and the kick at pass_en.
     - wake bench with rows wake_time_no_load (1.38 us) and wake_overshoot_no_load (3.7 %).
