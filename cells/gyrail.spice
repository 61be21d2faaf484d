* gyrail: the regulator's analog top, included by the benches
* VFBE (amplifier input) and VFBD (divider output) are one net in use, and so are
* VPASS (the pass segments' drain) and VCORE; the stability bench breaks the slow
* loop between the first two and the fast loop between the last two.
.subckt gyrail VIN VSS VCORE VSNS VREF IBIAS EN BIAS_HI SEGL_EN SEGS_OFF VFBE VFBD VPASS

xbias VIN VSS IBIAS EN HI_H VBN VBNC VBP VBPC VBNA VBC VBNH VBNB VBPB gyrail_bias
xea VIN VSS VREF VFBE VAMP VBNA VBNC VBP VBPC EN VCORE SEGL_H gyrail_ea
xfvf VSNS VCORE VAMP F D VBC HI_H VSS gyrail_fvf
xsink F VSS VBN VBNC VBNH VBNB HI_H gyrail_sink
xgdrv VIN VSS VCORE D F PG_S PG_L SEGL_H SOFF_H HI_H VBP VBPC VBC VBN VBPB VBNB gyrail_gdrv
xpass VIN VPASS PG_S PG_L gyrail_pass
xdiv VCORE VFBD VSS gyrail_div
xls VIN VSS VCORE BIAS_HI SEGL_EN SEGS_OFF HI_H SEGL_H SOFF_H VBP gyrail_lshift

* routing between blocks
xwamp VAMP VSS cparasitic c=40f
xwf F VSS cparasitic c=20f
xwd D VSS cparasitic c=20f
xwpgl PG_L VSS cparasitic c=40f
xwpgs PG_S VSS cparasitic c=20f
xwfb VFBE VSS cparasitic c=30f
xwhi HI_H VSS cparasitic c=30f
.ends gyrail
