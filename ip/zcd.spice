.subckt zcd LX VOUT EN FULL ZC VDD VSS

* ENABLE INVERTERS
XMENP enb EN VDD VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMENN enb EN VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic
XMFLP fullb FULL VDD VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMFLN fullb FULL VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic

* BIAS
* With FULL low the wide diode NDX takes ten elevenths of the resistor current, so every mirror
* runs at about a tenth of its full current while the stage settles during Ton.
XMBSW bsup enb VDD VDD sg13_hv_pmos w=2u l=0.4u ; switch, small drop
XRB bsup nbias VSS rhigh w=0.5u l=300u ; about 1.5 uA at typical
XMND nbias nbias VSS VSS sg13_hv_nmos w=2u l=4u ; unit mirror device
XMNDX nbias nbias light VSS sg13_hv_nmos w=20u l=4u ng=2 ; ten units
XMLSW light fullb VSS VSS sg13_hv_nmos w=4u l=0.45u ; small drop in light mode
XMNOFF nbias enb VSS VSS sg13_hv_nmos w=1u l=0.45u ; holds the mirrors off

* INPUT PAIR
* Common-gate PMOS pair. MB is diode connected and sets the gate for MA, whose source is LX.
XMB gate gate VOUT VDD sg13_hv_pmos w=240u l=0.5u ng=24 ; 120 um2, 0.41 mV sigma
XMA xa gate LX VDD sg13_hv_pmos w=240u l=0.5u ng=24 ; matches XMB
XMSB gate nbias VSS VSS sg13_hv_nmos w=12u l=4u ng=2 ; six units, about 12 uA
XMGOFF gate en VDD VDD sg13_hv_pmos w=2u l=0.4u ; holds the pair off
XMNA xa xa VSS VSS sg13_hv_nmos w=10u l=2u ng=2 ; diode for MA current

* XA PRECHARGE
* MA is off while LX is low in Ton, so XA would start from 0 V and hold the decision node high for
* up to 180 ns after FULL rises. A light current keeps XA near its operating point until FULL.
* The switch sits on the XA side, so PRE is held at VDD by the source while the switch is open
* and does not float on the LX edge.
XMPRE pre pbias VDD VDD sg13_hv_pmos w=4u l=2u ; same as XMPRD
XMPSW xa FULL pre VDD sg13_hv_pmos w=2u l=0.4u ; switch

* DECISION NODE
* A copy of MA's current pulls the node down against a reference taken from the bias mirror.
* The built-in trip is the width of XMNR against XMSB. Each 1 % more width on XMNR moves the trip
* by about +0.3 mV in V(LX)-V(VOUT), and 7.25u against 12u puts it near +3.5 mV.
XMNAM y xa VSS VSS sg13_hv_nmos w=10u l=2u ng=2 ; copies MA current 1:1
XMNR pbias nbias VSS VSS sg13_hv_nmos w=14.5u l=4u ng=2 ; trip knob, 7.25 units
XMPRD pbias pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=2 ; long L for matching
XMPRM y pbias VDD VDD sg13_hv_pmos w=4u l=2u ng=2 ; matches XMPRD
XMPOFF pbias en VDD VDD sg13_hv_pmos w=1u l=0.4u ; holds the reference off
* The reference must rise no faster than MA's current when FULL rises, so its gate is slowed.
XCPB VDD pbias cap_cmim w=20u l=20u ; 0.6 pF, 20 to 30 ns on pbias
XMYOFF y fullb VSS VSS sg13_hv_nmos w=1u l=0.45u ; holds y low

* OUTPUT
* ZC is gated by FULL, so it stays low through Ton and while EN is low.
XMG1P zcb y VDD VDD sg13_hv_pmos w=1u l=0.4u ; small load on y
XMG2P zcb FULL VDD VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMG1N zcb y g1 VSS sg13_hv_nmos w=1u l=0.45u ; small load on y
XMG2N g1 FULL VSS VSS sg13_hv_nmos w=2u l=0.45u ; minimum logic
XMOP ZC zcb VDD VDD sg13_hv_pmos w=4u l=0.4u ; drives 15 fF and a gate
XMON ZC zcb VSS VSS sg13_hv_nmos w=2u l=0.45u ; drives 15 fF and a gate

.ends zcd
