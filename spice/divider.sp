* ==============================================================================
* divider.sp : rppd feedback divider with bleed and 2-bit trim
* ==============================================================================

.subckt divider vout vss fb pgtap trim1 trim0

* ------------------------------------------------------------------------------
* Unit string
* ------------------------------------------------------------------------------
* Every ratio is a count of identical rppd units (w=1u l=10u, about 2.64 kohm),
* so it holds over process and temperature. At mid code 46 units carry the
* current: 21 from vout to pgtap, 2 from pgtap to fb and 23 below fb. This puts
* fb at 23/46 = 0.5 and pgtap at 25/46 = 0.5435 of VOUT, so pgtap reaches 0.6 V
* at a VOUT of 1.104 V. Below fb sit 22 units, a parallel pair and the trim leg.
* Every body terminal goes to vss.

* vout to pgtap, 21 units of 10 squares, 46 units give 121 kohm and 10 uA
XRTOP1   vout      top1      vss  rppd w=1u l=10u
XRTOP2   top1      top2      vss  rppd w=1u l=10u
XRTOP3   top2      top3      vss  rppd w=1u l=10u
XRTOP4   top3      top4      vss  rppd w=1u l=10u
XRTOP5   top4      top5      vss  rppd w=1u l=10u
XRTOP6   top5      top6      vss  rppd w=1u l=10u
XRTOP7   top6      top7      vss  rppd w=1u l=10u
XRTOP8   top7      top8      vss  rppd w=1u l=10u
XRTOP9   top8      top9      vss  rppd w=1u l=10u
XRTOP10  top9      top10     vss  rppd w=1u l=10u
XRTOP11  top10     top11     vss  rppd w=1u l=10u
XRTOP12  top11     top12     vss  rppd w=1u l=10u
XRTOP13  top12     top13     vss  rppd w=1u l=10u
XRTOP14  top13     top14     vss  rppd w=1u l=10u
XRTOP15  top14     top15     vss  rppd w=1u l=10u
XRTOP16  top15     top16     vss  rppd w=1u l=10u
XRTOP17  top16     top17     vss  rppd w=1u l=10u
XRTOP18  top17     top18     vss  rppd w=1u l=10u
XRTOP19  top18     top19     vss  rppd w=1u l=10u
XRTOP20  top19     top20     vss  rppd w=1u l=10u
XRTOP21  top20     pgtap     vss  rppd w=1u l=10u

* pgtap to fb, 2 units set the 92% power-good tap
XRMID1   pgtap     mid1      vss  rppd w=1u l=10u
XRMID2   mid1      fb        vss  rppd w=1u l=10u

* fb to the trim leg, 22 units and a pair for the half unit of the mid code
XRBOT1   fb        bot1      vss  rppd w=1u l=10u
XRBOT2   bot1      bot2      vss  rppd w=1u l=10u
XRBOT3   bot2      bot3      vss  rppd w=1u l=10u
XRBOT4   bot3      bot4      vss  rppd w=1u l=10u
XRBOT5   bot4      bot5      vss  rppd w=1u l=10u
XRBOT6   bot5      bot6      vss  rppd w=1u l=10u
XRBOT7   bot6      bot7      vss  rppd w=1u l=10u
XRBOT8   bot7      bot8      vss  rppd w=1u l=10u
XRBOT9   bot8      bot9      vss  rppd w=1u l=10u
XRBOT10  bot9      bot10     vss  rppd w=1u l=10u
XRBOT11  bot10     bot11     vss  rppd w=1u l=10u
XRBOT12  bot11     bot12     vss  rppd w=1u l=10u
XRBOT13  bot12     bot13     vss  rppd w=1u l=10u
XRBOT14  bot13     bot14     vss  rppd w=1u l=10u
XRBOT15  bot14     bot15     vss  rppd w=1u l=10u
XRBOT16  bot15     bot16     vss  rppd w=1u l=10u
XRBOT17  bot16     bot17     vss  rppd w=1u l=10u
XRBOT18  bot17     bot18     vss  rppd w=1u l=10u
XRBOT19  bot18     bot19     vss  rppd w=1u l=10u
XRBOT20  bot19     bot20     vss  rppd w=1u l=10u
XRBOT21  bot20     bot21     vss  rppd w=1u l=10u
XRBOT22  bot21     half      vss  rppd w=1u l=10u
XRHALFA  half      trim0_top vss  rppd w=1u l=10u
XRHALFB  half      trim0_top vss  rppd w=1u l=10u

* ------------------------------------------------------------------------------
* Trim leg
* ------------------------------------------------------------------------------
* A high trim bit shorts its resistor and raises VOUT. trim1 shorts one unit and
* trim0 a parallel pair, so the fb ratios of codes 0 to 3 are 24/47, 23.5/46.5,
* 23/46 and 22.5/45.5, about 1.1% of VOUT a step. The switches sit at the bottom
* of the string, where a vddl of 1.08 V still gives them their full gate drive.

* trim0 pair, half a unit
XRTRIM0A trim0_top trim1_top vss  rppd w=1u l=10u
XRTRIM0B trim0_top trim1_top vss  rppd w=1u l=10u

* trim1 unit
XRTRIM1  trim1_top vss       vss  rppd w=1u l=10u

* Ron of about 40 ohm at slow_cold moves the mid-code ratio by 0.03%
XMTRIM1  trim1_top trim1 vss       vss sg13_hv_nmos w=160u l=0.45u ng=8 as=24p ad=24p ps=164.8u pd=164.8u

* same as the trim1 switch, so codes 1 and 3 keep an even step
XMTRIM0  trim0_top trim0 trim1_top vss sg13_hv_nmos w=160u l=0.45u ng=8 as=24p ad=24p ps=164.8u pd=164.8u

* ------------------------------------------------------------------------------
* Bleed
* ------------------------------------------------------------------------------

* About 240 kohm for 5 uA. The transient path's VOUT clamp carries 25 uA at
* rest, so the pass device still never carries less than 40 uA.
XRBLEED  vout      vss       vss  rppd w=0.5u l=465u

* ------------------------------------------------------------------------------
* Feed-forward
* ------------------------------------------------------------------------------
* 2 pF across the 60 kohm above fb puts a zero near 1.3 MHz, so a fast move of
* VOUT reaches the pair whole instead of halved and without the divider's RC.
XCFF     vout      fb        cap_cmim w=36.5u l=36.5u

.ends divider
