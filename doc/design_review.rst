===============================
snap-rail design review results
===============================

1. Findings
===========

The plan was reviewed before design work by reading and hand calculation. A second review of the
same plan added cases S1 to S4. The table gives each failing case, its severity, the fix as built
and the bench or run that covers it. Figures quoted are from ``signoff run
signoff/snap_rail.toml``, with the error amplifier as its extracted layout and the other blocks as
schematics, unless another run is named.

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
     - The amplifier's bias line takes 0.62 of a 1:200 sense copy, from 6 uA at no load to about
       37 uA at 10 mA. Ccg and Cco return into the split nodes, and the split-length loads are
       72 um wide. The worst margin is 48.85 deg.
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
     - C1 removed, a 25 uA tail at no load, a 2 pF feed-forward capacitor across the top of the
       divider, and the class-AB transient path (fastpath). Undershoot 113 to 148 mV.
     - step bench at every corner (rows undershoot and undershoot_stretch), with the charge lost,
       the delay to the first 10% of the VIN current and the return time printed.
   * - R4
     - An RC soft-start outruns the loop's slew limit.
     - moderate
     - Linear ramp of 2 uA into 1.67 pF through a third input device, a 0.25 V kick at pass_en,
       and a 10 uA boost of the bias line until the ramp passes about 0.9 V.
     - wake bench at every corner (wake_time 1.725 us, overshoot 0 %), and at the eight crossings
       by make crossings (doc/crossings_table.md).
   * - R5
     - VIN rises before vddl and a level shifter settles with the pull-up off.
     - serious
     - vddlok forces every level shifter off while vddl is under about 0.86 V, and a hold device
       in the pass block keeps VOUT at vss meanwhile.
     - power_up bench (whole macro, VIN ramps of 1 us and 100 us with vddl at 0, each latch leaked
       both ways), row power_up_peak, 8.5 mV at worst; the crossings by make crossings.
   * - R6
     - The level shifter at sf, -40 C, VIN 1.98 V and vddl 1.08 V has the hardest ratio.
     - serious
     - Wide input pull-downs and a narrow long cross-coupled pair.
     - lshift bench at the eight crossings, run once outside CI (flips within 2.5 ns); the
       whole-circuit wake at the eight crossings by make crossings (doc/crossings_table.md).
   * - R7
     - With VIN absent and vddl up, a VIN-domain 0 read as good and pg rose with VOUT at 0 V.
     - serious
     - A VIN-domain 0 reads as bad. The vddl inverter is a NAND with pg_en.
     - vin_absent bench, row pg_vin_absent; brown_out bench (whole macro at 10 mA, VIN to 0.6 V and
       back), rows brown_out_fall (277 ns at worst), brown_out_false and brown_out_recovery.
   * - R8
     - A legal step dips below the trip and pg chatters, or freezes high without a clock.
     - moderate
     - About 20 mV of hysteresis, a current-mode deglitch that delays both edges by 232 to 236 ns,
       and an asynchronous clear of pg.
     - pgcomp bench, rows pg_dip, pg_good_pulse and pg_deglitch; seq bench, rows seq_pg_stopped
       and seq_pg_hold; step bench, row pg_load_step; logic bench in Icarus, row logic_bench
       (good pulses of 10 to 199 ns, bad rising with the clock running and stopped).
   * - S1
     - The planned fast path couples VOUT into an NMOS pull-down, which has the wrong sign.
     - serious
     - The transient path senses VOUT through cap_cmim into diodes. A falling VOUT pulls current
       out of a PMOS diode, whose excess turns on a sink on drive; a rising VOUT pushes current into
       an NMOS diode, whose copies clamp VOUT and lift drive.
     - step bench at every corner; loop bench with the path in.
   * - S2
     - Releasing 10 mA at VIN 1.98 V drives VOUT toward VIN, and no row looks at it.
     - serious
     - Project row release_peak (1.32 V). The transient path's pull-up cuts the second stage and
       its clamps absorb the rest. The peak is 1.285 to 1.303 V.
     - step bench, row release_peak at VIN 1.98 V, every corner.
   * - S3
     - A 1:1000 sense copy cannot keep the Cco loop stable at 10 mA.
     - serious
     - Confirmed by the gate probe of the first circuit (-55 to -69 deg at 10 mA). Fixed by the
       1:200 sense with a 0.62 share and the low-impedance gate driver.
     - loop bench, both probes, 0, 0.1, 1 and 10 mA.
   * - S4
     - The ramp exceeds the loop's slew limit and no-load wake-up is untested.
     - moderate
     - Confirmed in the first wake run, where VOUT reached regulation 3 us after en. Fixed by the
       bias-line boost during the ramp and the kick at pass_en.
     - wake bench with rows wake_time_no_load (1.626 us) and wake_overshoot_no_load (0.14 %).

2. Review of the first circuit
==============================

The first circuit was read and run on its schematic, and the change it led to was reviewed by
reading. Findings L1 to L3 were measured, T1 to T5 found by reading the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - L1
     - C1 held o1 back in a 0.1 to 10 mA step, so the undershoot was 663 to 1181 mV and a release
       reached 1.96 V.
     - serious
     - C1 removed, a 25 uA tail at no load, the feed-forward capacitor, and the transient path.
       Undershoot 114 to 148 mV, release peak 1.285 to 1.303 V.
     - step bench at every corner, rows undershoot, release_peak and pg_load_step; loop bench at
       0, 0.1, 1 and 10 mA with the path in.
   * - L2
     - VOUT held at 1.0 V when en rose: the enable kicked the pg tap, the one-sided deglitch
       stretched a good pulse, and pg rose with VOUT at 0.94 to 0.96 V.
     - serious
     - The comparator's OTA runs from bias_en, so pg_en no longer switches its tail. The deglitch
       delays both edges equally, and the sequencer raises pg only once good has been seen at five
       successive edges (at least 200 ns).
     - pg_enable bench (VOUT held at 0 to 1.2 V through 1 kohm), rows pg_enable_false and
       pg_enable_fall; pgcomp bench, row pg_good_pulse; seq bench, rows seq_pg_hold and
       seq_short_good.
   * - L3
     - The dc and loop benches reached their operating points only through ngspice's transient
       fallback, which at slow_cold settled with every enable off.
     - moderate
     - The dc and step benches power up from 0 V in a transient. The loop and PSRR benches give
       node sets for the enables, the soft-start node and the gate, and each of their runs prints
       the shift of its operating point against a settled transient.
     - rows loop_operating_point (0.016 mV at worst), psrr_operating_point (0.005 mV) and
       dc_settled.
   * - T1
     - A coupled sensor sees the soft-start ramp as a release, and a falling en under load as a
       droop.
     - serious
     - The droop side and the drive pull-up are held at rest until pass_en is high and ss has
       passed about 1 V, well after the ramp has passed vref.
     - wake rows at 10 mA and no load at every corner; off bench at 10 mA, row
       power_down_under_load (23.9 ns at worst).
   * - T2
     - A voltage-coupled clamp grows its current by at most e per 28 to 43 mV.
     - serious
     - Current-mode sensing through cap_cmim into diodes, with the VOUT clamp a 25:1 copy of the
       rise diode (N*C of 100 pF) and a second clamp and the drive pull-up fed from the excess.
     - step bench, row release_peak at every corner; iq bench.
   * - T3
     - A standing injection into o1 is an offset, and Ccg draws charge back through o1.
     - serious
     - The droop side sinks from drive and is cut off at rest. The pull-up lifts drive and is cut
       off at rest. No device of the path touches o1.
     - VOUT rows with the mismatch run; step bench.
   * - T4
     - The feed-forward capacitor makes the pg tap lead VOUT on the ramp, so pg can rise near
       1.06 V.
     - moderate
     - pg needs good at five successive edges.
     - wake bench, row wake_pg_level (1.1919 V at worst).
   * - T5
     - The deglitch holds pg through a legal dip, and trim code 0 moves the trip.
     - moderate
     - The rule is on pg's rise against 92% of the trimmed target, and pg falls within 350 ns of
       VOUT staying under it.
     - pg_enable and brown_out benches, rows pg_enable_fall (248.3 ns) and brown_out_fall
       (300.9 ns); pgcomp bench, row pg_deglitch. Trim codes other than mid are not run by any bench.

3. Review of the plan's later work
==================================

The plan's later work, the high input range and a current limit, was reviewed by reading and by
runs of the landed circuit. K1, K2 and K4 were measured, K5 was read in the benches' waveforms, and
P1, P2 and P5 were found by reading. Figures are from ``signoff run signoff/snap_rail.toml`` and
``signoff run signoff/snap_rail_3v3.toml`` (schematic, amplifier extracted) unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - K1
     - After a wake at 10 mA, a 1 ohm short on VOUT drew 27 to 57 mA from VIN for as long as it
       lasted, and its release peaked at 1.351 V at fast_hot.
     - serious
     - Current limit from a tenth of the sense diode's current against a reference, pulling the
       soft-start node down (note 1.33). The short settles at 21.0 to 26.0 mA at VIN 1.62 to 1.98 V and 23.5 to 24.5 mA at 2.97 to
       3.63 V, and VOUT returns on the
       soft-start ramp, peaking at 1.1991 V at worst. The first 420 ns at tt are not limited, 27.4 to 57.1 mA at VIN 1.62 to 1.98 V
       and 134.6 to 211.8 mA at 2.97 to 3.63 V at their peaks,
       which stays open in signoff/pending (design notes, section 3.1).
     - short bench at every corner of both ranges, rows short_current, short_release_peak,
       short_pg_fall, short_pg_false, short_recovery and pg_drive_short; pg_enable bench's pull
       through 0.1 ohm.
   * - K2
     - At VIN 3.3 V nothing woke: the vddl detector's sensing PMOS sat on VIN and read vddl as
       absent.
     - serious
     - Detector referenced to ground (note 1.30), level shifters widened (note 1.31), each source
       DC alone for the operating point (note 1.32), the hysteresis node held by a cap (note 1.36).
       The high range wakes in 1.525 to 1.575 us at 10 mA.
     - signoff/snap_rail_3v3.toml at 2.97, 3.3 and 3.63 V, every row of the specification restated
       for the range; vddl_detector bench of signoff/datasheet/datasheet.toml; stress bench at
       fast_hot and 3.63 V.
   * - K4
     - CI took 115 core-minutes and 25 minutes on 8 cores, too much for a second range on 2 cores in
       120 minutes.
     - serious
     - pg_enable's levels run apart, the whole-macro benches at a relative tolerance of 1e-3
       (note 1.29), and the high range holds only the benches whose figures move with VIN.
     - .ci/run prints its user and system time and writes each bench's core-minutes; the last
       clean-clone run took 348.6 core-minutes and 54.5 minutes on 8 cores, on a machine about 1.6
       times slower than for the run of 173.0 before it. The budget stays open (doc/ci_cost.md,
       design notes, section 3.5).
   * - K5
     - pg's next stage in five benches had its output on pg and its input floating, and pg's high
       level read 1.028 V with vddl at 1.2 V.
     - moderate
     - The load's input on pg (note 1.27). Each bench that judges pg prints its levels against vddl.
     - rows pg_drive_wake, pg_drive_enable, pg_drive_brown_out, pg_drive_vin_absent and
       pg_drive_short, at most 20 mV, both ranges; 0.005 mV at worst.
   * - P1
     - At VIN 3.3 V the transient path and the amplifier's boost were released some 2 us after pg, so
       a step soon after pg met the loop alone.
     - serious
     - Both thresholds are an NMOS on ss against a bias current, near 0.9 V at any VIN (note 1.28).
     - step_pg bench, a 0.1 to 10 mA step started at pg's rise, both ranges, rows undershoot_at_pg
       and pg_load_step_at_pg; 99.6 to 136.2 mV at VIN 1.62 to 1.98 V and 89.4 to
       120.1 mV at 2.97 to 3.63 V.
   * - P2
     - The comparator's deglitch scaled with VIN, 410 ns at 3.3 V and 456 ns at 3.63 V, over the
       350 ns of three rows.
     - serious
     - The deglitch capacitor swings between vss and vddl on equal charge and discharge currents
       and is read by a thin-oxide inverter on vddl, so its delay is C vddl / 2 I in both ranges.
     - pgcomp, pg_enable and brown_out benches in both ranges, rows pg_deglitch, pg_enable_fall and
       brown_out_fall; deglitch 243.1 to 249.5 ns. The brown-out at slow_cold and
       2.97 V still misses (379.1 ns, design notes, section 3.4) and stands in signoff/pending.
   * - P5
     - Splitting benches shortens the wall time but not the core-minutes, and a second range would
       not fit beside the first.
     - serious
     - As K4, with a budget of 170 core-minutes for all of CI.
     - as K4.

4. Review of the landed macro
=============================

The landed macro was run through a wake after a power-down under load, which no bench had covered.
W1 was measured in that run. W2 was read from the bias block and the datasheet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 30 26

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Test or run
   * - W1
     - A wake 0.4 us after a power-down at 10 mA overshot to 1.58 V, as d1 and the split nodes
       floated.
     - serious
     - Switches hold d1, xa and xb at vss while off (note 1.38).
     - wake_again bench, both ranges, four rows.
   * - W2
     - The datasheet omitted that ibias, held at vss, still sinks the applied 2 uA in power-down.
     - minor
     - Pin table and section 3.3 state it. Power-down rows name the VIN pin.
     - Read, not run. The off bench keeps bias applied.
