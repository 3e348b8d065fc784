* ==============================================================================
* ea_wake.sp : model run of the error amplifier on the soft-start ramp
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The sense copy's current at the wake's load is forced into isense, and ss
* is swept along the soft-start ramp. gate and drive are one net, as in the
* macro.
vin_source    vin      0      {vin_level}
ibias_source  vin      ibias  2u
venable       enable   0      {vin_level}
vref_source   vref_in  0      0.6
rref          vref_in  vref   1k
vss_source    ss       0      0.6
vfb           fb       0      0.6
vout_source   vout     0      {vout_level}
isense_source vin      isense {isense_current}
idrive_source drive    0      {drive_current}

* ------------------------------------------------------------------------------
* Block and its bias
* ------------------------------------------------------------------------------
xbias         vin 0 ibias pbias enable  bias
xea           vin 0 vref ss fb drive drive vout ibias enable isense  ea
cwire_drive   drive    0      80f

.control
* fb from 0 V past vref, for ss from the ramp's kick to above vref
dc vfb 0 0.66 2m vss_source 0.2 1.0 20m
wrdata ea_wake_dc.txt v(drive) v(isense)
.endc

.end
