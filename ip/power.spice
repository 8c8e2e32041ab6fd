.subckt power LX VIN GN GP DAMP DAMPB VOUT PGND VSS

* SWITCH AND RECTIFIER
XMN LX GN PGND VSS sg13_hv_nmos w=5000u l=0.45u ng=25 ; 0.41 ohm at 2.0 V gate drive
XMP LX GP VOUT VOUT sg13_hv_pmos w=6500u l=0.40u ng=26 ; 1.0 ohm at 2.0 V gate drive

* DAMPING GATE BUFFERS
XMBN1P damp_n1 DAMP VOUT VOUT sg13_hv_pmos w=2u l=0.40u ; one sequencer gate load
XMBN1N damp_n1 DAMP VSS VSS sg13_hv_nmos w=1u l=0.45u ; one sequencer gate load
XMBN2P damp_n damp_n1 VOUT VOUT sg13_hv_pmos w=10u l=0.40u ; edges of a few ns are enough
XMBN2N damp_n damp_n1 VSS VSS sg13_hv_nmos w=4u l=0.45u ; as XMBN2P
XMBP1P damp_p1 DAMPB VOUT VOUT sg13_hv_pmos w=2u l=0.40u ; one sequencer gate load
XMBP1N damp_p1 DAMPB VSS VSS sg13_hv_nmos w=1u l=0.45u ; one sequencer gate load
XMBP2P damp_p damp_p1 VOUT VOUT sg13_hv_pmos w=10u l=0.40u ; edges of a few ns are enough
XMBP2N damp_p damp_p1 VSS VSS sg13_hv_nmos w=4u l=0.45u ; as XMBP2P

* DAMPING SWITCH
* The LX ring sees about 115 pF of switch and rectifier drain, so its impedance is
* near 440 ohm. The resistor sets most of the damping and takes the LX swing off the gates.
* Near VIN = 0.75 V at VOUT 1.5 V both halves are below threshold, and LX then settles
* through their large-signal conduction.
XRD LX damp_mid VSS rppd w=4u l=4u ; 260 ohm
XMDN damp_mid damp_n VIN VSS sg13_hv_nmos w=150u l=0.45u ng=10 ; 100 ohm at low VIN
XMDP damp_mid damp_p VIN VOUT sg13_hv_pmos w=300u l=0.40u ng=20 ; 100 ohm at high VIN

.ends power
