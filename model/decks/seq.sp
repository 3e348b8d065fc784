* ==============================================================================
* seq.sp : model run of the sequencer's steps on transistors
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Supply, clock and controls
* ------------------------------------------------------------------------------
* The clock, reset and en are those of the wake bench: rising edges at
* 25 ns + k * 50 ns, reset until 50 ns and en at 100 ns. bad falls at
* 1010 ns, 15 ns before an edge.
vlogic   vddl     0  {vddl}
vclock   clk_in   0  pulse(0 {vddl} 25n 0.2n 0.2n 24.8n 50n)
rclock   clk_in   clk    1k
cclock   clk      0      20f
vreset   rst_in   0  pwl(0 0  50n 0  50.2n {vddl})
rreset   rst_in   rst_n  1k
venable  en_in    0  pwl(0 0  100n 0  100.2n {vddl})
renable  en_in    en     1k
vbad     bad_in   0  pwl(0 {vddl}  1010n {vddl}  1010.2n 0)
rbad     bad_in   bad    1k

* ------------------------------------------------------------------------------
* Block and its loads
* ------------------------------------------------------------------------------
* a level shifter input gate and its wire on each output
xseq      clk rst_n en bad bias_en amp_en pass_en pg_en pg vddl 0  seq
cbias_en  bias_en  0  5f
camp_en   amp_en   0  5f
cpass_en  pass_en  0  5f
cpg_en    pg_en    0  5f
cpg       pg       0  5f

.control
* A 2 ns maximum step stopped with a time step too small at clk in two of ten
* mismatch samples at tt. 1 ns goes through.
tran 20p 1400n 0 1n
wrdata seq_tran.txt v(en) v(bias_en) v(amp_en) v(pass_en) v(bad) v(pg)
.endc

.end
