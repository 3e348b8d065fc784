* ==============================================================================
* divider.sp : model run of the divider, ratio, current and noise
* ==============================================================================

.include header.spice
.include cells.spice
.include params.spice

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------
* VOUT is held by an ideal source, so it is the noise analysis' AC ground and
* the noise at fb is the string's own.
vout_source  vout   0  dc 1.2 ac 1
vhigh        high   0  {vddl}
rtrim1       high   trim1  1k
rtrim0       0      trim0  1k

* ------------------------------------------------------------------------------
* Block and its loads
* ------------------------------------------------------------------------------
xdivider     vout 0 fb pgtap trim1 trim0  divider
cwire_fb     fb     0  15f
cwire_pgtap  pgtap  0  15f

.control
dc vout_source 1.10 1.30 2m
wrdata divider_dc.txt v(fb) v(pgtap) i(vout_source)

* feed-forward zeros and poles of fb and pgtap against VOUT
ac dec 20 10k 1g
let fb_real    = real(v(fb))
let fb_imag    = imag(v(fb))
let pgtap_real = real(v(pgtap))
let pgtap_imag = imag(v(pgtap))
wrdata divider_ac.txt fb_real fb_imag pgtap_real pgtap_imag

noise v(fb) vout_source dec 20 10 1meg
setplot noise1
wrdata divider_noise.txt onoise_spectrum
.endc

.end
