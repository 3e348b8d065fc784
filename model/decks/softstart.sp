* ==============================================================================
* softstart.sp : model run of the soft-start ramp
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* pass_en rises at 0.2 us with the 2 ns edge of a level shifter.
vin_source   vin      0      {vin_level}
ibias_source vin      ibias  2u
venable      enable   0      {vin_level}
vpass        pass_en  0      pwl(0 0  0.2u 0  0.202u {vin_level})

* ------------------------------------------------------------------------------
* Block, its bias and its load
* ------------------------------------------------------------------------------
* The load is the wire, the transient path's ss inverter (about 30 fF of gate)
* and ss_load, the amplifier's soft-start input as the ramp sees it, which its
* own AC run gives.
xbias        vin 0 ibias pbias enable  bias
xsoftstart   vin 0 ss pbias pass_en  softstart
cwire_ss     ss  0  10f
cgate_ss     ss  0  30f
cinput_ss    ss  0  {ss_load}

.control
tran 2n 4u 0 2n
wrdata softstart_tran.txt v(ss) v(pass_en)
.endc

.end
