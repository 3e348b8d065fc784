* ==============================================================================
* curves_noise_rc.sp : resistor into a capacitor, known noise spectrum
* ==============================================================================
* The test appends the noise bench's figure lines, so that they are checked
* against the exact density and integral of a one-pole thermal spectrum.

vsource  in   0    dc 0 ac 1
rsource  in   out  10k
cout     out  0    159.1549431n    $ pole at 100 Hz with rsource
