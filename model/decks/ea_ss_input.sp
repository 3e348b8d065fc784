* ==============================================================================
* ea_ss_input.sp : model run of the soft-start input's capacitance
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* Mid-ramp: ss at 0.5 V and fb at the balance that the wake sweep found for
* it, with the sense copy's current at the wake's load.
vin_source    vin      0      {vin_level}
ibias_source  vin      ibias  2u
venable       enable   0      {vin_level}
vref_source   vref_in  0      0.6
rref          vref_in  vref   1k
vss_source    ss       0      dc {ss_level} ac 1
vfb           fb       0      dc {fb_level} ac 0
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
* ss driven, fb held
ac lin 1 100k 100k
let self = imag(-i(vss_source)) / (2 * pi * 100k)
set self = "$&self"

* fb driven, ss held
alter vss_source acmag = 0
alter vfb acmag = 1
ac lin 1 100k 100k
let coupling = imag(-i(vss_source)) / (2 * pi * 100k)
echo "$self $&coupling" > ea_ss_input.txt
.endc

.end
