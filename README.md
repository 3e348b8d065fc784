# snap-rail

snap-rail is a capacitor-less LDO hard macro on IHP SG13G2. It takes VIN from 1.62 to 1.98 V or
from 2.97 to 3.63 V, with no mode pin, and delivers a regulated 1.20 V at 0 to 10 mA into 50 pF of
on-chip cap_cmim, between -40 and 85 C. A sequencer on the always-on 1.2 V logic supply wakes it from
power-down to power-good in 2 us or less. The error amplifier is a PMOS pair with split-length NMOS
loads, compensated indirectly through the split nodes. A current limit on a copy of the sense current
folds VOUT back under an overload and brings it back on the soft-start ramp.

```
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
```

## 1. Results

### 1.1 VIN 1.62 to 1.98 V

The table gives the worst figure over the three corners (tt, slow_cold, fast_hot) and the limit of
each row. Every figure comes from `signoff run signoff/snap_rail.toml` in ngspice, with the error
amplifier simulated as its extracted layout (capacitance only) and every other block as its schematic.
Project rows are marked. The model rows come from the Python model (model/), whose parameters are
block runs at the same corner, and the logic rows from Icarus and OpenROAD runs of rtl/seq.sv.

| Row | Figure | Limit | Status |
|---|---|---|---|
| VOUT, 0 to 10 mA, VIN 1.62 and 1.98 V | 1.1955 to 1.2033 V | 1.164 to 1.236 V | met |
| VOUT with mismatch, 10 samples at tt | 1.1941 to 1.2055 V | 1.164 to 1.236 V | met |
| Phase margin, 0 and 10 mA, worse of two probes | 48.85 deg | 45 deg (stretch 60) | met, stretch missed |
| Phase margin, 0.1 and 1 mA (project row) | 49.00 deg | 45 deg | met |
| Undershoot, 0.1 to 10 mA in 100 ns | 148.4 mV | 200 mV (stretch 120) | met, stretch missed |
| Undershoot of the step started at pg's rise (project row) | 136.2 mV | 200 mV | met |
| Release peak, 10 mA to 0 at VIN 1.98 V (project row) | 1.303 V | 1.32 V | met |
| pg drops in the load step, and in the step at pg's rise (project rows) | 0, 0 | 0 | met |
| Wake-up time at 10 mA | 1.725 us | 2 us | met |
| Wake-up overshoot at 10 mA | 0 % | 5 % | met |
| Wake-up time with no load (project row) | 1.626 us | 2 us | met |
| Wake-up overshoot with no load (project row) | 0.14 % | 5 % | met |
| Second wake 0.4 us after a power-down at 10 mA, 0 and 1 mA: en to pg, overshoot, VOUT after (project rows) | 1.404 to 1.676 us, 0.12 %, 1.1990 to 1.2034 V | 2 us, 5 %, 1.164 to 1.236 V | met |
| Second wake: pg high under the trip (project row) | 0 ns | 0 | met |
| VOUT when pg first rises (project row) | 1.1919 V | 1.104 V or more | met |
| PSRR at 100 kHz, 10 mA | 44.9 dB | 20 dB | met |
| Quiescent current at tt | 86.7 uA | 120 uA | met |
| Power-down current at fast_hot, en low, VIN pin | 0.060 uA | 1 uA | met |
| Whole circuit regulates after wake-up, tt | 1.1967 V | 1.164 to 1.236 V | met |
| Whole circuit regulates after wake-up, all corners | 1.1955 V | 1.164 to 1.236 V | met |
| pg high under 1.104 V, VIN absent then ramped (project row) | 0 | 0 | met |
| pg high under 1.104 V, enabled with VOUT held at 0 to 1.2 V (project row) | 0 | 0 | met |
| pg fall after VOUT is held under the trip (project row) | 248.3 ns | 350 ns | met |
| VOUT peak, VIN ramped with vddl absent (project row) | 8.5 mV | 50 mV | met |
| Brown-out, VIN to 0.6 V and back at 10 mA: pg fall, pg high under the trip, VOUT after (project rows) | 300.9 ns, 0, 1.1955 V | 350 ns, 0, 1.164 to 1.236 V | met |
| Pass gate off after the enables fall at 10 mA (project row) | 23.9 ns | 50 ns | met |
| Power-good trip, falling, mid code (project row) | 1.1055 to 1.1064 V | 1.104 to 1.115 V | met |
| Power-good deglitch, 1.2 to 1.0 V step (project row) | 248.3 ns | 350 ns | met |
| pg's level against vddl or vss in every pg bench (project rows) | 0.005 mV | 20 mV | met |
| VIN current in a 1 ohm short of 2 us after a wake at 10 mA (project row) | 57.1 mA | 30 mA | missed, pending |
| Short: VOUT peak after the release, pg fall, pg high under the trip, VOUT 2 us after (project rows) | 1.1975 V, 251.4 ns, 0, 1.1954 V | 1.32 V, 350 ns, 0, 1.164 to 1.236 V | met |
| Model DC output against the whole core, 0 and 10 mA | 0.013 mV | 5 mV | met |
| Model DC output, 0 and 10 mA, VIN 1.62 to 1.98 V (project row) | 1.1955 to 1.2033 V | 1.164 to 1.236 V | met |
| Sequencer bench in Icarus, failed checks | 0 | 0 | met |
| Sequencer outputs unknown after reset | 0 | 0 | met |
| Setup slack, slow corner, 5% derate | 4.14 ns | 0 ns or more | met |
| Hold slack, fast corner, 5% derate | 0.134 ns | 0 ns or more | met |
| Violations after detailed route | 0 | 0 | met |

The second wake's 1.404 us, at tt and 1 mA, comes from a 20 ns pg pulse as bad released the
sequencer's last good flop. The same run at a charge tolerance of 1e-16 C gives 1.625 us and no pulse
(design notes, note 1.40).

The ground current at 10 mA, the VIN current less the load, is 1023 to 1075 uA over the corners
(iq bench at 10 mA, `signoff sim signoff/snap_rail.toml iq --corner C --at iload=0.01`, which prints
the figure and then exits 1, because the quiescent-current row holds its no-load limit at every
load). In the 0.1 to 10 mA step the VIN current reaches a tenth of its rise 13.6 to 13.9 ns after the
load starts, and VOUT returns within 12 mV of its final level in 201 to 244 ns (step bench, all three
corners).

### 1.2 VIN 2.97 to 3.63 V

The same macro at the high range, from `signoff run signoff/snap_rail_3v3.toml` at tt (3.3 V),
slow_cold (2.97 V) and fast_hot (3.63 V), with the amplifier extracted. Its rows restate the
specification's limits for the range as project rows. The table gives the worst figure.

| Row | Figure | Limit | Status |
|---|---|---|---|
| VOUT, 0 to 10 mA, VIN 2.97 and 3.63 V | 1.1984 to 1.2038 V | 1.164 to 1.236 V | met |
| Phase margin, 0 and 10 mA, worse of two probes | 44.12 deg | 45 deg | missed at slow_cold and 10 mA, pending |
| Phase margin, 0.1 and 1 mA | 47.89 deg | 45 deg | met |
| Undershoot, 0.1 to 10 mA in 100 ns, and at pg's rise | 137.0 mV, 120.1 mV | 200 mV | met |
| Release peak, 10 mA to 0 at VIN 3.63 V | 1.297 V | 1.32 V | met |
| Wake-up time at 10 mA and with no load | 1.575 us, 1.426 us | 2 us | met |
| Wake-up overshoot at 10 mA and with no load | 0.001 %, 0.10 % | 5 % | met |
| Second wake 0.4 us after a power-down at 10 mA, 0 and 1 mA: en to pg, overshoot, VOUT after, pg high under the trip | 1.325 to 1.476 us, 0.08 %, 1.2002 to 1.2036 V, 0 ns | 2 us, 5 %, 1.164 to 1.236 V, 0 | met |
| VOUT when pg first rises | 1.1948 V | 1.104 V or more | met |
| PSRR at 100 kHz, 10 mA | 47.8 dB | 20 dB | met |
| Quiescent current at tt | 89.3 uA | 120 uA | met |
| Power-down current at fast_hot, 3.63 V, en low, VIN pin | 0.074 uA | 1 uA | met |
| Whole circuit regulates after wake-up | 1.1983 V | 1.164 to 1.236 V | met |
| pg trip, deglitch, fall after VOUT is held under the trip | 1.1052 to 1.1059 V, 249.5 ns, 236.6 ns | 1.104 to 1.115 V, 350 ns, 350 ns | met |
| pg high under the trip, at enable and with VIN absent | 0, 0 | 0 | met |
| Brown-out: pg fall, pg high under the trip | 379.1 ns, 1 | 350 ns, 0 | missed at slow_cold, pending |
| Brown-out: VOUT after | 1.1984 V | 1.164 to 1.236 V | met |
| VOUT peak, VIN ramped with vddl absent | 11.3 mV | 50 mV | met |
| Pass gate off after the enables fall at 10 mA | 13.2 ns | 50 ns | met |
| VIN current in a 1 ohm short | 211.8 mA | 30 mA | missed, pending |
| Short: VOUT peak after the release, pg fall, pg high under the trip, VOUT 2 us after | 1.1991 V, 236.1 ns, 0, 1.1982 V | 1.32 V, 350 ns, 0, 1.164 to 1.236 V | met |
| Gate-source and gate-drain voltage of any thick-oxide device at 3.63 V | 8.17 V, 7.11 V | 3.3 V | missed, pending |
| Drain-source voltage of any thick-oxide device at 3.63 V | 8.17 V | 5.3 V | missed, pending |

At 3.63 V and 10 mA the pass device drops 2.43 V and dissipates 24.3 mW. A settled short at 3.63 V
draws 24.5 mA, 89 mW from VIN (short bench at fast_hot).

### 1.3 Open rows and cost

signoff/pending lists every row not met, with its reason, and CI prints it: the VIN current in the
first few hundred ns of a short in both ranges, and at the high range the phase margin at slow_cold
and 10 mA, the brown-out's pg fall at slow_cold, and the device ratings at 3.63 V.
doc/design_notes.rst gives each its cause and the attempts made. The error amplifier's own
configuration, signoff/ea.toml, passes DRC and LVS on the drawn layout and holds its open-loop gain
row at every corner. doc/datasheet.rst is the macro's datasheet, with the model's error budget, noise
and wake-up and every curve.

CI has a budget of 170 core-minutes, the user and system time that .ci/run prints at its end. Its
last run on a clean clone took 348.6 core-minutes and 54.5 minutes on 8 cores, over the budget, which
stays open. The machine ran about 1.6 times slower than for the run before, which took 173.0
(design notes, section 3.5). doc/ci_cost.md gives each bench's runs and core-minutes.

![Load step at tt](doc/step_tt.png)

The plot is generated by `make step-plot` from the step bench at tt, as a schematic run, which keeps
the device names that the transient path's currents need.

![Wake-up at tt](doc/wake_tt.png)

The plot is generated by `make wake` from the wake bench at tt (10 mA load, extracted amplifier).

![Error amplifier layout](doc/ea_layout.png)

The layout is drawn by `make ea-layout` (tools/ea_layout.py) from spice/ea.sp.

## 2. Use

The main run simulates the whole circuit waking up at the typical corner, with the sequencer as kit
standard cells, and writes doc/wake_tt.png. It installs the Python packages of requirements.txt and
draws the amplifier's layout first.

    make wake

The tests of the project's own measurement and layout scripts run with:

    make test

The sequencer's Icarus bench and reset test, and its OpenROAD flow with the slow and fast corners,
each run alone (both are also benches of the sign-off):

    make logic
    make flow

`make model-sweeps` runs the model bench at the three corners and then the model's load and line
sweeps, its noise integration and its wake-up, and writes doc/model_results.md and the model's plots.
`make model-mismatch` runs the model bench on 10 mismatch samples at tt and writes
doc/model_mismatch.md. `make datasheet` remakes every plot of doc/datasheet.rst and both tables.

The whole-circuit runs at the process crossings (sf and fs at -40 and 85 C, VIN 1.98 V with vddl
1.08 V and VIN 1.62 V with vddl 1.32 V) take about 15 minutes on 8 cores and stay out of CI.
`make crossings` runs them through signoff/crossings/crossings.toml and copies the table to
doc/crossings_table.md. Its last run met every row at all eight crossings: wake-up in 1.575 to
1.775 us at 10 mA with no overshoot, VOUT at pg at least 1.1922 V, and a VOUT peak of at most 10.3 mV
in the power-up with vddl absent (extracted amplifier). That run predates the vddl detector, the
level shifters, the current limit and the amplifier's hold switches as built, and has not been
repeated on them.

`make midrange` runs the wake, loop and step benches at VIN 2.5 V, between the two ranges, at the
three process corners through signoff/midrange/midrange.toml, outside CI, and copies the table to
doc/midrange_table.md. Its last run, before the amplifier's hold switches, met the wake and step
rows at every corner (1.676 us, 144.5 mV and a release peak of 1.301 V at worst). The loop bench's
operating point failed at tt with no load, so the table reads the loop row as not measured. The
other eleven loop runs give 44.70 deg at worst, on the gate probe at slow_cold and 10 mA, under the
45 deg row, as at 2.97 V (design notes, section 3.2).

## 3. Sign-off

The project needs the `signoff` command, which judges every bench against the specification's limits.
Only SIGNOFF PASS, its last line, is signed off. SIGNOFF OPEN means that every failing item is listed
in signoff/pending. Continuous integration runs .ci/run, which builds the sequencer netlist, the
gm/ID tables and the amplifier's layout, runs make wake, make step-plot and make test, prints
signoff/pending and runs `signoff run` on each configuration in signoff/. The sign-off runs the model,
logic and flow benches itself.

The blocks are hand-written SPICE under spice/, one subcircuit a file. Benches are plain ngspice decks
under benches/, and the sequencer's Icarus benches are under benches/logic/. The sequencer is
SystemVerilog in rtl/, synthesised by Yosys to sg13g2_stdcell, and its OpenROAD flow settings are in
flow/seq/. The model is the Python package model/, with its block decks in model/decks/.
doc/design_review.rst holds the review findings and doc/design_notes.rst the design failures met.
