* ==============================================================================
* circuit.sp : whole core at 0 and 10 mA, the model's reference
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice
.include core.spice

* ------------------------------------------------------------------------------
* Supplies, reference and static controls
* ------------------------------------------------------------------------------
* Every supply ramps up from 0 V, so the first time point is the trivial
* all-zero solution, and each load point is read from the settled transient,
* as in the dc bench.
vsupply  vin      0  pwl(0 0  1u {vin_level})
vlogic   vddl     0  pwl(0 0  1u {vddl})
vrefsrc  vref_in  0  pwl(0 0  1u 0.6)
rref     vref_in  vref  1k
ibiassrc vin      ibias  2u

vhigh    high     0  pwl(0 0  1u {vddl})
rtrim1   high     trim1    1k
rtrim0   0        trim0    1k

* ------------------------------------------------------------------------------
* Enables
* ------------------------------------------------------------------------------
* Released in the sequencer's order, 200 ns apart with 1 ns edges
vbias_source  bias_source  0  pwl(0 0  2u 0  2.001u {vddl})
vamp_source   amp_source   0  pwl(0 0  2.2u 0  2.201u {vddl})
vpass_source  pass_source  0  pwl(0 0  2.4u 0  2.401u {vddl})
rbias    bias_source  bias_en  1k
ramp     amp_source   amp_en   1k
rpg      amp_source   pg_en    1k
rpass    pass_source  pass_en  1k

* ------------------------------------------------------------------------------
* Core and load
* ------------------------------------------------------------------------------
xcore  vin 0 vout vddl vref ibias trim1 trim0 bias_en amp_en pass_en pg_en bad
+      gate gate fb fb  snap_rail_core

xload_cap  vout  0  cap_cmim  w=182.5u  l=182.5u
* 0 mA to 10 us, then 10 mA after a 100 ns edge. The sink fades below 20 mV,
* so that it cannot pull VOUT below ground.
vload_set  load_set  0  pwl(0 0  10u 0  10.1u 10m)
bload      vout  0  i = v(load_set) * v(vout) / sqrt(v(vout) * v(vout) + 4e-4)
cbad       bad   0  5f

.control
save vout
tran 5n 16u 0 2n
* each plateau's last 0.5 us, and the 0.5 us before it for the drift
meas tran vout_no_load        avg v(vout) from=9.5u  to=10u
meas tran vout_no_load_early  avg v(vout) from=9u    to=9.5u
meas tran vout_full_load      avg v(vout) from=15.5u to=16u
meas tran vout_full_load_early avg v(vout) from=15u  to=15.5u
echo "$&vout_no_load $&vout_no_load_early $&vout_full_load $&vout_full_load_early" > circuit_vout.txt
.endc

.end
