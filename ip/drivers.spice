.subckt drivers NON PON GN GP VDD VSS

* RECTIFIER-OFF SENSE
* The first inverter trips near VDD, so the switch waits until GP is high.
* The RC delay does not move with the MOS corner and holds the fast-corner dead time above 2 ns.
XMSP1 gp_sense_b GP VDD VDD sg13_hv_pmos w=16u l=0.40u ng=2 ; strong pull-up for a high trip point
XMSN1 gp_sense_b GP VSS VSS sg13_hv_nmos w=2u l=1u ; weak pull-down
XMSP2 gp_sense gp_sense_b VDD VDD sg13_hv_pmos w=4u l=0.40u ; drives the RC
XMSN2 gp_sense gp_sense_b VSS VSS sg13_hv_nmos w=2u l=0.45u ; drives the RC
XRGP gp_sense gp_delay VSS rppd w=1u l=132u ; 34 kohm, 5.1 ns with the MIM
XCGP gp_delay VSS cap_cmim w=10u l=10u ; 150 fF
XMSP3 gp_delay_b gp_delay VDD VDD sg13_hv_pmos w=4u l=0.40u ; as XMSP2
XMSN3 gp_delay_b gp_delay VSS VSS sg13_hv_nmos w=2u l=0.45u ; as XMSN2
XMSP4 gp_off gp_delay_b VDD VDD sg13_hv_pmos w=4u l=0.40u ; drives the wire to the NAND
XMSN4 gp_off gp_delay_b VSS VSS sg13_hv_nmos w=2u l=0.45u ; as XMSP4

* SWITCH-OFF SENSE
* The first inverter trips near VSS, so the rectifier waits until GN is low.
XMSP5 gn_sense_b GN VDD VDD sg13_hv_pmos w=2u l=1u ; weak pull-up for a low trip point
XMSN5 gn_sense_b GN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 ; strong pull-down
XMSP6 gn_sense gn_sense_b VDD VDD sg13_hv_pmos w=4u l=0.40u ; drives the RC
XMSN6 gn_sense gn_sense_b VSS VSS sg13_hv_nmos w=2u l=0.45u ; drives the RC
XRGN gn_sense gn_delay VSS rppd w=1u l=100u ; 26 kohm, 3.9 ns with the MIM
XCGN gn_delay VSS cap_cmim w=10u l=10u ; 150 fF
XMSP7 gn_off gn_delay VDD VDD sg13_hv_pmos w=4u l=0.40u ; drives the wire to the NAND
XMSN7 gn_off gn_delay VSS VSS sg13_hv_nmos w=2u l=0.45u ; as XMSP7

* SWITCH CHAIN
XMNA1 non_gate NON VDD VDD sg13_hv_pmos w=2u l=0.40u ; one sequencer gate load
XMNA2 non_gate gp_off VDD VDD sg13_hv_pmos w=2u l=0.40u ; as XMNA1
XMNA3 non_gate NON non_stack VSS sg13_hv_nmos w=2u l=0.45u ; stacked, twice the inverter NMOS
XMNA4 non_stack gp_off VSS VSS sg13_hv_nmos w=2u l=0.45u ; as XMNA3
XMN1P non_1 non_gate VDD VDD sg13_hv_pmos w=5u l=0.40u ; taper 4
XMN1N non_1 non_gate VSS VSS sg13_hv_nmos w=2u l=0.45u ; taper 4
XMN2P non_2 non_1 VDD VDD sg13_hv_pmos w=20u l=0.40u ng=2 ; taper 4
XMN2N non_2 non_1 VSS VSS sg13_hv_nmos w=8u l=0.45u ; taper 4
XMN3P GN non_2 VDD VDD sg13_hv_pmos w=75u l=0.40u ng=8 ; 4 ns rise into 10 pF
XMN3N GN non_2 VSS VSS sg13_hv_nmos w=30u l=0.45u ng=4 ; 3.5 ns fall from 10 pF

* RECTIFIER CHAIN
* Four inverters after the NAND keep GP low only while PON is high and GN is off.
XMPA1 pon_gate PON VDD VDD sg13_hv_pmos w=2u l=0.40u ; one sequencer gate load
XMPA2 pon_gate gn_off VDD VDD sg13_hv_pmos w=2u l=0.40u ; as XMPA1
XMPA3 pon_gate PON pon_stack VSS sg13_hv_nmos w=2u l=0.45u ; stacked, twice the inverter NMOS
XMPA4 pon_stack gn_off VSS VSS sg13_hv_nmos w=2u l=0.45u ; as XMPA3
XMP1P pon_1 pon_gate VDD VDD sg13_hv_pmos w=4u l=0.40u ; taper 3
XMP1N pon_1 pon_gate VSS VSS sg13_hv_nmos w=1.5u l=0.45u ; taper 3
XMP2P pon_2 pon_1 VDD VDD sg13_hv_pmos w=12u l=0.40u ; taper 3
XMP2N pon_2 pon_1 VSS VSS sg13_hv_nmos w=5u l=0.45u ; taper 3
XMP3P pon_3 pon_2 VDD VDD sg13_hv_pmos w=36u l=0.40u ng=4 ; taper 3
XMP3N pon_3 pon_2 VSS VSS sg13_hv_nmos w=15u l=0.45u ng=2 ; taper 3
XMP4P GP pon_3 VDD VDD sg13_hv_pmos w=75u l=0.40u ng=8 ; 3.5 ns rise into 12 pF
XMP4N GP pon_3 VSS VSS sg13_hv_nmos w=30u l=0.45u ng=4 ; 3 ns fall from 12 pF

.ends drivers
