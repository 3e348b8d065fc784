* ==============================================================================
* reference.sp : model run of the reference path's noise
* ==============================================================================

.include header.spice
.include params.spice

* ------------------------------------------------------------------------------
* Reference source and its resistor
* ------------------------------------------------------------------------------
* The reference reaches the pair's gate through the 1 kohm of the benches'
* source. The gate, about 0.3 pF, closes the path.
vref_source  vref_in  0     dc 0.6 ac 1
rref         vref_in  vref  1k
cgate_ref    vref     0     300f

.control
noise v(vref) vref_source dec 20 10 1meg
setplot noise1
wrdata reference_noise.txt onoise_spectrum
.endc

.end
