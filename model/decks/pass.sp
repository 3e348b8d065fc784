* ==============================================================================
* pass.sp : model run of the pass device and its sense copy
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* isense is held near the voltage of the amplifier's sense diode at mid load,
* which the amplifier run reports, so the sense copy sees its own drain.
vin_source     vin     0  {vin_level}
vout_source    vout    0  {vout_level}
vsg_source     vin     drive  0.8
visense        isense  0  {isense_level}
venable        enable  0  {vin_level}

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------
xpass  vin 0 vout drive drive isense enable enable  pass

.control
dc vsg_source 0.3 1.3 1m
wrdata pass_dc.txt v(drive) i(vout_source) i(visense)
.endc

.end
