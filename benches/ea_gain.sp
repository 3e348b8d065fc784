* ==============================================================================
* ea_gain.sp : open-loop DC gain of the amplifier from fb to drive
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../spice/ea.sp

.param vdd   = 1.8
.param iload = 0

* ------------------------------------------------------------------------------
* Supplies, reference and controls
* ------------------------------------------------------------------------------
vsupply  vin      0  {vdd}
vrefsrc  vref_in  0  0.6
rref     vref_in  vref  1k

* The soft-start ramp has run on to VIN, so the ss input is off.
vhigh    high     0  {vdd}
rss      high     ss      1k
ramp     high     amp_en  1k

* 2 uA into the bias block's input diode, as in the macro
ibiassrc vin      ibias  2u
xdiode   ibias    ibias  0  0  sg13_hv_nmos w=4u l=4u ng=1 as=1.20p ad=1.20p ps=8.6u pd=8.6u

* The pass device's 1:200 sense copy at the load point, from a source with
* 1 Gohm across it.
isense   vin      isense  {iload / 200}
rsense   vin      isense  1g

* gate and drive are one net in the macro; VOUT sits at its regulated level.
rgate    gate     drive   1k
voutsrc  vout_in  0       1.2
rvout    vout_in  vout    1k

* feedback input, swept
vfbsrc   fb_in    0       0.6
rfb      fb_in    fb      1k

* ------------------------------------------------------------------------------
* Device under test
* ------------------------------------------------------------------------------
* Xdrv inside the amplifier is the second stage's load.
xdut  vin 0 vref ss fb gate drive vout ibias amp_en isense  ea

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(drive) v(fb)

* ------------------------------------------------------------------------------
* Transfer from fb to drive
* ------------------------------------------------------------------------------
* 10 uV steps over 60 mV round vref. The transition is a few millivolts wide,
* so the steepest point is resolved by a hundred steps or more.
dc vfbsrc 0.57 0.63 10u

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
* Measures write to /dev/null, so that only the figures print as name = value.
let slope = deriv(v(drive))
meas dc peak max slope > /dev/null
let gain_db = 20 * log10(peak)
echo "gain_db = $&gain_db"
.endc

.end
