.include bias.spice
.include vcomp.spice
.include clamp.spice
.include oneshot.spice
.include zcd.spice
.include seq.spice
.include drivers.spice
.include power.spice
.include lshift.spice

.subckt bugsip VOUT VSS PGND LX VIN VREF VDDT TEST TCK TDO

* ALWAYS ON
Xbias VOUT VSS nb pb bgood bias
Xcmp VIN VREF cmp nb pb VOUT VSS vcomp
Xclamp VIN VREF high p bgood nb pb PGND VOUT VSS clamp

* PULSE
Xseq cmp high done zc tout bgood nb pb p non pon damp dampb VOUT VSS seq
Xoneshot p done VOUT VSS oneshot
Xtimeout done tout VOUT VSS oneshot rlen=2700u  ; five times Ton, ends a rectifier phase that the ZCD has not
Xzcd LX VOUT p pon zc VOUT VSS zcd
Xdrivers non pon gn gp VOUT VSS drivers
Xpower LX VIN gn gp damp dampb VOUT PGND VSS power

* TEST PATH
Xlshift p pulse_t VDDT VSS lshift

* wire loads
XC1 cmp VSS cparasitic c=20f
XC2 done VSS cparasitic c=20f
XC3 zc VSS cparasitic c=30f
XC4 non VSS cparasitic c=20f
XC5 pon VSS cparasitic c=20f
XC6 gn VSS cparasitic c=200f
XC7 gp VSS cparasitic c=200f
XC8 p VSS cparasitic c=40f
XC9 pulse_t VSS cparasitic c=50f
XC10 high VSS cparasitic c=20f
XC11 tout VSS cparasitic c=10f

.ends bugsip
