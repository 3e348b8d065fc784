* ==============================================================================
* stress_deck.sp : known terminal voltages for the stress script
* ==============================================================================
* Stand-in MOS subcircuits of plain resistors, so that the deck runs without
* the kit. The script takes every instance of these names as a device.

.include stress_cells.sp

.subckt sg13_hv_nmos d g s b w=1u l=1u
rchannel d s 1meg
rgate    g s 1g
.ends sg13_hv_nmos

.subckt sg13_lv_pmos d g s b w=1u l=1u
rchannel d s 1meg
rgate    g s 1g
.ends sg13_lv_pmos

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* gate peaks at 3.0 V at 1 us, drain at 1.0 V at 2 us, while the source of
* the lower stage holds 0.25 V
vgate   gate   0  pwl(0 0  1u 3.0  1.5u 0.5  3u 0.5)
vdrain  drain  0  pwl(0 0  2u 1.0  3u 1.0)
vlow    low    0  0.25
vlogic  logic  0  pwl(0 1.2  1u 1.2  2u 0)

* ------------------------------------------------------------------------------
* Devices
* ------------------------------------------------------------------------------
xstage  drain  gate  low  logic  stage

.control
tran 10n 3u
write stress_case.raw
.endc

.end
