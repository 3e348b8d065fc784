* ==============================================================================
* stress.sp : terminal voltages through wake, short and power-down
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

.param vdd   = 3.63
.param vddl  = 1.32
.param iload = 0.01

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
vsupply  vin      0  {vdd}
vlogic   vddl     0  {vddl}
vrefsrc  vref_in  0  0.6
rref     vref_in  vref  1k
ibiassrc vin      ibias  2u

vhigh    high     0  {vddl}
rtrim1   high     trim1  1k
rtrim0   0        trim0  1k

* ------------------------------------------------------------------------------
* Clock, reset and enable
* ------------------------------------------------------------------------------
* The sequencer is reset until 50 ns, en rises at 100 ns and falls at 6 us.
vclock   clk_in   0  pulse(0 {vddl} 25n 0.2n 0.2n 24.8n 50n)
rclock   clk_in   clk    1k
* clock net wire to the sequencer's flops
cclock   clk      0      20f
vreset   rst_in   0  pwl(0 0  50n 0  50.2n {vddl})
rreset   rst_in   rst_n  1k
venable  en_in    0  pwl(0 0  100n 0  100.2n {vddl}  6u {vddl}  6.0002u 0)
renable  en_in    en     1k

* ------------------------------------------------------------------------------
* Macro and loads
* ------------------------------------------------------------------------------
xmacro  vin 0 vout vddl vref ibias clk rst_n en trim1 trim0 pg  snap_rail

xload_cap  vout  0  cap_cmim  w=182.5u  l=182.5u
* current sink that fades below 20 mV, so that VOUT starts from 0 V
bload      vout  0  i = {iload} * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
* next stage of pg, a kit inverter (pins Y A VDD VSS)
xpg_load   pg_load  pg  vddl  0  sg13g2_inv_1

* VOUT shorted to vss through 1 ohm from 2.5 to 4.5 us, with 5 ns edges
vshort_on  short_on  0  pwl(0 0  2.5u 0  2.505u 1  4.5u 1  4.505u 0)
bshort     vout      0  i = v(short_on) * v(vout) / 1

* The other whole-macro benches run at reltol 1e-3. Here the run stopped at
* 1e-3 on a timestep too small in the short at fast_hot, and 1e-4 takes about
* 3 minutes.
.option method=gear reltol=1e-4 rshunt=1e12

.control
set num_threads=1
tran 0.5n 7u 0 1n
write stress.raw
.endc

.end
