* ==============================================================================
* ea_tail.sp : model run of the amplifier's current on the ramp
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* ss low keeps the soft-start boost on, as at the start of the ramp, and fb
* high steers the whole tail away from the output side, so the second stage
* carries nothing. The amplifier's share of the VIN current is the difference
* between amp_en high and low.
vin_source    vin      0      {vin_level}
ibias_source  vin      ibias  2u
venable       enable   0      {vin_level}
vamp          amp_en   0      {vin_level}
vref_source   vref_in  0      0.6
rref          vref_in  vref   1k
vss_source    ss       0      0.3
vfb           fb       0      0.9
vout_source   vout     0      0.5

* ------------------------------------------------------------------------------
* Block and its bias
* ------------------------------------------------------------------------------
xbias         vin 0 ibias pbias enable  bias
xea           vin 0 vref ss fb drive drive vout ibias amp_en isense  ea
cwire_drive   drive    0      80f

.control
op
let on_current = -i(vin_source)
set on_current = "$&on_current"
alter vamp dc = 0
op
let off_current = -i(vin_source)
echo "$on_current $&off_current" > ea_tail.txt
.endc

.end
