* ==============================================================================
* pgcomp.sp : model run of the power-good trip and delay
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The tap is swept for the trip levels. For the delay it rises at 0.3 V/us
* from 0.55 V at 0.5 us, near the tap's slope when the wake's VOUT passes the
* trip.
vin_source    vin      0      {vin_level}
vlogic        vddl     0      {vddl}
ibias_source  vin      ibias  2u
venable       enable   0      {vin_level}
vref_source   vref_in  0      0.6
rref          vref_in  vref   1k
vtap          tap_in   0      dc 0.55 pwl(0 0.55  0.5u 0.55  0.9333u 0.68)
rtap          tap_in   tap    30k

* ------------------------------------------------------------------------------
* Block, its bias and its load
* ------------------------------------------------------------------------------
* 30 kohm is the divider's source resistance at the tap.
xbias         vin 0 ibias pbias enable  bias
xpgcomp       vin 0 vddl vref tap pbias enable bad  pgcomp
cwire_tap     tap      0      15f
cbad          bad      0      5f

.control
dc vtap 0.55 0.68 0.1m
wrdata pgcomp_rise.txt v(bad)
dc vtap 0.68 0.55 -0.1m
wrdata pgcomp_fall.txt v(bad)
tran 1n 2u 0 1n
wrdata pgcomp_tran.txt v(tap) v(bad)
.endc

.end
