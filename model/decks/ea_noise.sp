* ==============================================================================
* ea_noise.sp : model run of the error amplifier's input noise
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* fb sits at the balance that the DC run found for this load, so the open-loop
* amplifier is in its linear range. The reference resistor is noiseless here,
* because the reference path has its own run.
vin_source    vin      0      {vin_level}
ibias_source  vin      ibias  2u
venable       enable   0      {vin_level}
vref_source   vref_in  0      0.6
rref          vref_in  vref   1k  noisy=0
vss_source    ss       0      {ss_level}
vfb           fb       0      dc {fb_level} ac 1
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
op
wrdata ea_noise_op.txt v(drive)
noise v(drive) vfb dec 20 10 1meg
setplot noise1
wrdata ea_noise.txt inoise_spectrum
.endc

.end
