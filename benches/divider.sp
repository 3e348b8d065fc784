* ==============================================================================
* divider.sp : divider ratios and current at the four trim codes
* ==============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.include ../spice/divider.sp

.param vdd         = 1.8
.param vddl        = 1.2
.param trim1_level = 1
.param trim0_level = 0

* ------------------------------------------------------------------------------
* Sources
* ------------------------------------------------------------------------------

* regulated output, with the loop's output resistance
Voutput  vout_source  0      1.2
Routput  vout_source  vout   1

* trim drivers on vddl
Vtrim1   trim1_drive  0      {vddl * trim1_level}
Rtrim1   trim1_drive  trim1  1k
Vtrim0   trim0_drive  0      {vddl * trim0_level}
Rtrim0   trim0_drive  trim0  1k

* ------------------------------------------------------------------------------
* Divider and its loads
* ------------------------------------------------------------------------------

Xdut     vout 0 fb pgtap trim1 trim0 divider

* error amplifier input pair device on fb
XMLOADFB vout fb    vout vout sg13_hv_pmos w=20u l=2u ng=2 as=3.00p ad=3.00p ps=21.2u pd=21.2u

* power-good comparator input device on pgtap
XMLOADPG vout pgtap vout vout sg13_hv_pmos w=4u  l=1u ng=1 as=1.20p ad=1.20p ps=8.6u  pd=8.6u

.option method=gear reltol=1e-4

* ------------------------------------------------------------------------------
* Measurements
* ------------------------------------------------------------------------------

.control
set num_threads=1
set trim_codes = ( 0 1 2 3 )

foreach code $trim_codes
  let bit1 = floor($code / 2)
  let bit0 = $code - 2 * bit1
  alterparam trim1_level = $&bit1
  alterparam trim0_level = $&bit0
  reset
  op
  let ratio_code = v(fb) / v(vout)
  echo "ratio_fb_code$code = $&ratio_code"

  * mid-code figures
  * trim1_top carries the switch drop, which lengthens the leg below fb by Ron.
  if $code = 2
    let ratio_fb         = v(fb) / v(vout)
    let ratio_pg         = v(pgtap) / v(vout)
    let i_total_ua       = -i(Voutput) * 1e6
    let switch_shift_pct = 100 * v(xdut.trim1_top) / v(fb) * (1 - ratio_fb)
    echo "ratio_fb = $&ratio_fb"
    echo "ratio_pg = $&ratio_pg"
    echo "i_total_ua = $&i_total_ua"
    echo "switch_shift_pct = $&switch_shift_pct"
  end
end
.endc

.end
