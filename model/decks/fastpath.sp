* ==============================================================================
* fastpath.sp : model run of the transient path at rest
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* ss is at its settled level, so the path is enabled as after the wake.
vin_source   vin      0      {vin_level}
ibias_source vin      ibias  2u
venable      enable   0      {vin_level}
vout_source  vout     0      {vout_level}
vsg_source   vin      drive  0.8
vss_source   ss       0      {ss_level}

* ------------------------------------------------------------------------------
* Block and its bias
* ------------------------------------------------------------------------------
xbias        vin 0 ibias pbias enable  bias
xfastpath    vin 0 vout drive pbias ibias enable ss  fastpath

.control
dc vsg_source 0.3 1.3 1m
wrdata fastpath_dc.txt v(drive) i(vout_source) i(vsg_source)
.endc

.end
