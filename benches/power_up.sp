* ==============================================================================
* power_up.sp : VIN ramped with vddl absent, latches seeded both ways
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../spice/bias.sp
.include ../spice/ea.sp
.include ../spice/fastpath.sp
.include ../spice/softstart.sp
.include ../spice/pass.sp
.include ../spice/limit.sp
.include ../spice/divider.sp
.include ../spice/pgcomp.sp
.include ../spice/lshift.sp
.include ../spice/vddlok.sp
.include ../build/seq/seq.sp
.include ../spice/snap_rail_core.sp
.include ../spice/snap_rail.sp

.param vdd    = 1.8
.param vddl   = 1.2
.param ramp   = 1u
.param latch_bias = 0
.param latch_amp  = 0
.param latch_pass = 0
.param latch_pg   = 0

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
* VIN ramps from 0 after 100 ns. vddl stays at 0, and with it every input of
* the sequencer, so the reference and bias current come up with VIN alone.
vsupply  vin      0  pwl(0 0  100n 0  {100n + ramp} {vdd})
vlogic   vddl     0  0
vrefsrc  vref_in  0  pwl(0 0  100n 0  {100n + ramp} 0.6)
rref     vref_in  vref  1k
ibiassrc vin      ibias  2u

rtrim1   0        trim1  1k
rtrim0   0        trim0  1k
rclock   0        clk    1k
rreset   0        rst_n  1k
renable  0        en     1k

* ------------------------------------------------------------------------------
* Macro and load
* ------------------------------------------------------------------------------
xmacro  vin 0 vout vddl vref ibias clk rst_n en trim1 trim0 pg  snap_rail

xload_cap  vout  0  cap_cmim  w=182.5u  l=182.5u
* next stage of pg, a kit inverter (pins Y A VDD VSS)
xpg_load   pg_load  pg  vddl  0  sg13g2_inv_1

* ------------------------------------------------------------------------------
* Latch seeds
* ------------------------------------------------------------------------------
* With vddl at 0 both pull-downs of a level shifter are off, and its latch
* settles on mismatch and leakage. A 1 Gohm leak to vss on one side, 1.8 nA at
* full VIN, stands for that. A latch parameter of 1 leaks q_n, which sets the
* output high, and 0 leaks q. An .ic seed does not hold here, since every node
* starts with VIN at 0 and the seed drains into VIN before the ramp.
.param leak = 1g
rseed_bias_q   xmacro.xcore.xshift_bias.q    0  {leak + latch_bias * 1e12}
rseed_bias_qn  xmacro.xcore.xshift_bias.q_n  0  {leak + (1 - latch_bias) * 1e12}
rseed_amp_q    xmacro.xcore.xshift_amp.q     0  {leak + latch_amp * 1e12}
rseed_amp_qn   xmacro.xcore.xshift_amp.q_n   0  {leak + (1 - latch_amp) * 1e12}
rseed_pass_q   xmacro.xcore.xshift_pass.q    0  {leak + latch_pass * 1e12}
rseed_pass_qn  xmacro.xcore.xshift_pass.q_n  0  {leak + (1 - latch_pass) * 1e12}
rseed_pg_q     xmacro.xcore.xshift_pg.q      0  {leak + latch_pg * 1e12}
rseed_pg_qn    xmacro.xcore.xshift_pg.q_n    0  {leak + (1 - latch_pg) * 1e12}

* reltol 1e-3 takes half the time of 1e-4 on the whole macro, with the
* sequencer as transistors, and moved no figure by more than 0.2 mV.
.option method=gear reltol=1e-3 rshunt=1e12

.control
set num_threads=1
save vout
let vout_peak_worst = 0

* Seed sets: every latch off, every latch on, and only the pull-up's latch on,
* which leaves the pass gate free while the loop is off.
compose bias_set values 0 1 0
compose amp_set  values 0 1 0
compose pass_set values 0 1 1
compose pg_set   values 0 1 0

foreach ramp_time 1u 100u
  foreach seed_set 0 1 2
    let bias_now = bias_set[$seed_set]
    let amp_now  = amp_set[$seed_set]
    let pass_now = pass_set[$seed_set]
    let pg_now   = pg_set[$seed_set]
    alterparam ramp = $ramp_time
    alterparam latch_bias = $&bias_now
    alterparam latch_amp  = $&amp_now
    alterparam latch_pass = $&pass_now
    alterparam latch_pg   = $&pg_now
    reset

    * 5 us after the ramp, several time constants of VOUT's load
    let t_stop = 100n + $ramp_time + 5u
    tran 10n $&t_stop 0 20n

    meas tran vout_peak max v(vout) > /dev/null
    echo "ramp $ramp_time, seeds $&bias_now $&amp_now $&pass_now $&pg_now: VOUT peak $&vout_peak V"

    set last = $curplot
    setplot const
    let vout_peak_worst = (vout_peak_worst gt {$last}.vout_peak) * vout_peak_worst + (vout_peak_worst le {$last}.vout_peak) * {$last}.vout_peak
    destroy $last
  end
end

let vout_peak_mv = vout_peak_worst * 1e3
echo "vout_peak_mv = $&vout_peak_mv"
.endc

.end
