* ==============================================================================
* ea.sp : model run of the error amplifier's DC transfer
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* The sense copy's current is swept into isense, and the transient path's
* standing current is drawn from drive, from that block's own run. gate and
* drive are one net, as in the macro. ss sits at its settled level.
vin_source    vin      0      {vin_level}
ibias_source  vin      ibias  2u
venable       enable   0      {vin_level}
vref_source   vref_in  0      0.6
rref          vref_in  vref   1k
vss_source    ss       0      {ss_level}
vfb           fb       0      0.6
vout_source   vout     0      {vout_level}
isense_source vin      isense 0
idrive_source drive    0      {drive_current}

* ------------------------------------------------------------------------------
* Block and its bias
* ------------------------------------------------------------------------------
xbias         vin 0 ibias pbias enable  bias
xea           vin 0 vref ss fb drive drive vout ibias enable isense  ea
cwire_drive   drive    0      80f

.control
* fb within 30 mV of vref, for every sense current up to 80 uA
dc vfb 0.57 0.63 0.2m isense_source 0 80u 5u
wrdata ea_dc.txt v(drive) v(isense)
.endc

.end
