* ==============================================================================
* seq.sp : sequencer step timing on sg13g2_stdcell transistors
* ==============================================================================

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../build/seq/seq.sp

.param vddl = 1.2

.csparam vddl_half  = {vddl/2}
.csparam vddl_tenth = {vddl/10}
.csparam vddl_ninth = {vddl*0.9}

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Supply
* ------------------------------------------------------------------------------
vvddl  vddl  0  {vddl}

* ------------------------------------------------------------------------------
* Clock
* ------------------------------------------------------------------------------
* Two 20 MHz bursts from sources in series, each at 0 V outside its own
* pulses. The gap between them stops the clock for the power-good checks.
* Rising edges are at 25 ns + k * 50 ns, with 0.2 ns transitions, from 75 to
* 1225 ns and from 1525 to 1925 ns.
vclk_first   clk_a  clk_b  pulse(0 {vddl} 75n   0.2n 0.2n 24.8n 50n 24)
vclk_second  clk_b  0      pulse(0 {vddl} 1525n 0.2n 0.2n 24.8n 50n 9)

* output resistance of a small clock buffer
rclk         clk_a  clk    1k

* ------------------------------------------------------------------------------
* Control inputs
* ------------------------------------------------------------------------------
* en rises 5 ns after a clock edge, so each step lands near its nominal delay.
* With the clock running, bad first rises for 50 ns, then falls for 190 ns,
* which spans four edges but not the hold, and falls for good at 941 ns. In the
* clock gap it rises and falls again. rst_n falls with the clock running and
* rises again with en high, which starts a second sequence. en falls once
* bias_en is up and the clock has stopped.
vrst_source  rst_source  0  pwl(0 0  40n 0  41n {vddl}  1800n {vddl}  1801n 0
+                                1860n 0  1861n {vddl})
ven_source   en_source   0  pwl(0 0  80n 0  81n {vddl}  1970n {vddl}  1971n 0)
vbad_source  bad_source  0  pwl(0 {vddl}  40n {vddl}  41n 0  650n 0  651n {vddl}
+                                700n {vddl}  701n 0  890n 0  891n {vddl}  940n {vddl}  941n 0
+                                1300n 0  1301n {vddl}  1400n {vddl}  1401n 0)

* output resistance of the driving logic
rrst         rst_source  rst_n  1k
ren          en_source   en     1k
rbad         bad_source  bad    1k

* ------------------------------------------------------------------------------
* Device under test and its loads
* ------------------------------------------------------------------------------
xdut  clk rst_n en bad bias_en amp_en pass_en pg_en pg vddl 0  seq

* next stage: a level shifter input gate and its wire
cbias_en  bias_en  0  5f
camp_en   amp_en   0  5f
cpass_en  pass_en  0  5f
cpg_en    pg_en    0  5f
cpg       pg       0  5f

.control
set num_threads=1
save clk rst_n en bad bias_en amp_en pass_en pg_en pg
tran 20p 2050n 0 5n

* Failed delays stay at -1 s and failed levels at half vddl
let t_bias_en  = -1
let t_amp_en   = -1
let t_pg_en    = -1
let t_pass_en  = -1
let t_pg       = -1
let t_pg_hold  = -1
let t_pg_clear = -1
let t_pg_sync  = -1
let t_clear_en = -1

* ------------------------------------------------------------------------------
* Steps after en, bad low
* ------------------------------------------------------------------------------
meas tran t_bias_en trig v(en) val=$&vddl_half rise=1 targ v(bias_en) val=$&vddl_half rise=1
meas tran t_amp_en  trig v(en) val=$&vddl_half rise=1 targ v(amp_en)  val=$&vddl_half rise=1
meas tran t_pg_en   trig v(en) val=$&vddl_half rise=1 targ v(pg_en)   val=$&vddl_half rise=1
meas tran t_pass_en trig v(en) val=$&vddl_half rise=1 targ v(pass_en) val=$&vddl_half rise=1
meas tran t_pg      trig v(en) val=$&vddl_half rise=1 targ v(pg)      val=$&vddl_half rise=1

* ------------------------------------------------------------------------------
* Power good with the clock running
* ------------------------------------------------------------------------------
* The 190 ns good from 701 ns must not reach pg, and the good from 941 ns must
* reach it after the synchroniser and the hold, on the fifth edge.
let pg_short = vddl_half
meas tran pg_short  max v(pg) from=660n to=940n
meas tran t_pg_hold trig v(bad) val=$&vddl_half fall=3 targ v(pg) val=$&vddl_half rise=2

* ------------------------------------------------------------------------------
* Power good with the clock stopped
* ------------------------------------------------------------------------------
meas tran t_pg_clear trig v(bad) val=$&vddl_half rise=3 targ v(pg) val=$&vddl_half fall=2
let pg_stopped = vddl_half
meas tran pg_stopped max v(pg) from=1420n to=1520n
meas tran t_pg_sync  trig v(clk) val=$&vddl_half td=1510n rise=1 targ v(pg) val=$&vddl_half td=1510n rise=1

* ------------------------------------------------------------------------------
* Outputs around a reset
* ------------------------------------------------------------------------------
* Every output must be low at 79 ns (out of power-on reset, en low), high at
* 1795 ns before rst_n falls, and low at 1830 ns and again at 1850 ns, after a
* clock edge.
let wrong = 0
foreach output bias_en amp_en pass_en pg_en pg
  let level_start  = vddl_half
  let level_before = vddl_half
  let level_early  = vddl_half
  let level_late   = vddl_half
  meas tran level_start  find v($output) at=79n
  meas tran level_before find v($output) at=1795n
  meas tran level_early  find v($output) at=1830n
  meas tran level_late   find v($output) at=1850n
  let wrong = wrong + (level_start gt vddl_tenth) + (level_before lt vddl_ninth)
  let wrong = wrong + (level_early gt vddl_tenth) + (level_late gt vddl_tenth)
end

* ------------------------------------------------------------------------------
* Clear by en with the clock stopped
* ------------------------------------------------------------------------------
* Only bias_en is up here. The reset above has already cleared every output
* through the same clear net, so this checks the en input of that net.
meas tran t_clear_en trig v(en) val=$&vddl_half fall=1 targ v(bias_en) val=$&vddl_tenth td=1965n fall=1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let t_bias_en_ns  = t_bias_en * 1e9
let t_amp_en_ns   = t_amp_en * 1e9
let t_pg_en_ns    = t_pg_en * 1e9
let t_pass_en_ns  = t_pass_en * 1e9
let t_pg_ns       = t_pg * 1e9
let t_pg_hold_ns  = t_pg_hold * 1e9
let t_pg_clear_ns = t_pg_clear * 1e9
let t_pg_sync_ns  = t_pg_sync * 1e9
let t_clear_en_ns = t_clear_en * 1e9
let pg_short_good    = pg_short gt vddl_tenth
let pg_while_stopped = pg_stopped gt vddl_tenth
echo "t_bias_en_ns = $&t_bias_en_ns"
echo "t_amp_en_ns = $&t_amp_en_ns"
echo "t_pg_en_ns = $&t_pg_en_ns"
echo "t_pass_en_ns = $&t_pass_en_ns"
echo "t_pg_ns = $&t_pg_ns"
echo "pg_short_good = $&pg_short_good"
echo "t_pg_hold_ns = $&t_pg_hold_ns"
echo "t_pg_clear_ns = $&t_pg_clear_ns"
echo "pg_while_stopped = $&pg_while_stopped"
echo "t_pg_sync_ns = $&t_pg_sync_ns"
echo "t_clear_en_ns = $&t_clear_en_ns"
echo "reset_wrong_outputs = $&wrong"
.endc

.end
