* ==============================================================================
* snap_rail_core.sp : analog core of the LDO, blocks connected
* ==============================================================================
* drive and gate, fbtap and fb are each one net in the macro. They are brought
* out in pairs so that a bench can break the loop at either point.

.subckt snap_rail_core vin vss vout vddl vref ibias trim1 trim0
+ bias_en amp_en pass_en pg_en bad drive gate fbtap fb

* ------------------------------------------------------------------------------
* Enables at VIN level
* ------------------------------------------------------------------------------
xvddlok     vin vss vddl bias_en_h ok                            vddlok
xshift_bias vin vss vddl bias_en ok bias_en_h                    lshift
xshift_amp  vin vss vddl amp_en  ok amp_en_h                     lshift
xshift_pass vin vss vddl pass_en ok pass_en_h                    lshift
xshift_pg   vin vss vddl pg_en   ok pg_en_h                      lshift

* ------------------------------------------------------------------------------
* Loop
* ------------------------------------------------------------------------------
xbias       vin vss ibias pbias bias_en_h                        bias
xsoftstart  vin vss ss pbias pass_en_h                           softstart
xea         vin vss vref ss fb gate drive vout ibias amp_en_h isense  ea
xfastpath   vin vss vout drive pbias ibias pass_en_h ss         fastpath
xpass       vin vss vout gate drive isense pass_en_h ok          pass
xlimit      vin vss isense ss pbias                              limit
xdivider    vout vss fbtap pgtap trim1 trim0                     divider

* ------------------------------------------------------------------------------
* Power good
* ------------------------------------------------------------------------------
xpgcomp     vin vss vddl vref pgtap pbias pg_en_h bad            pgcomp

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* Plain capacitors stand for routing that is not drawn yet, about 0.1 fF/um
* over the estimated run of each net.
cwire_gate  gate   vss  60f
cwire_drive drive  vss  20f
cwire_vout  vout   vss  120f
cwire_fb    fb     vss  15f
cwire_pgtap pgtap  vss  15f
cwire_ss    ss     vss  10f

* runs of about 200 um from the comparator to the core's edge for the
* sequencer, and from each level shifter to the blocks it enables
cwire_bad       bad        vss  20f
cwire_bias_en   bias_en_h  vss  20f
cwire_amp_en    amp_en_h   vss  20f
cwire_pass_en   pass_en_h  vss  20f
cwire_pg_en     pg_en_h    vss  20f

* runs of about 50 um from the current limit to the amplifier's sense diode
* and to the soft-start node
cwire_isense_limit  isense  vss  5f
cwire_ss_limit      ss      vss  5f

.ends snap_rail_core
