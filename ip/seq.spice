* GATES
* Logic gates of the sequencer are minimum-length sg13_hv on the VOUT rail. Widths are kept near the
* minimum because every gate toggles on every pulse and the gate energy counts against efficiency.

.subckt seq_inv a y VDD VSS
XMN y a VSS VSS sg13_hv_nmos w=0.6u l=0.45u  ; light load, minimum length
XMP y a VDD VDD sg13_hv_pmos w=1.2u l=0.4u   ; twice the NMOS for a mid-rail trip
.ends seq_inv

.subckt seq_nand2 a b y VDD VSS
XMN1 y a n1 VSS sg13_hv_nmos w=1.2u l=0.45u  ; stacked, doubled
XMN2 n1 b VSS VSS sg13_hv_nmos w=1.2u l=0.45u
XMP1 y a VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XMP2 y b VDD VDD sg13_hv_pmos w=1.2u l=0.4u
.ends seq_nand2

.subckt seq_nand3 a b c y VDD VSS
XMN1 y a n1 VSS sg13_hv_nmos w=1.8u l=0.45u  ; three stacked, tripled
XMN2 n1 b n2 VSS sg13_hv_nmos w=1.8u l=0.45u
XMN3 n2 c VSS VSS sg13_hv_nmos w=1.8u l=0.45u
XMP1 y a VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XMP2 y b VDD VDD sg13_hv_pmos w=1.2u l=0.4u
XMP3 y c VDD VDD sg13_hv_pmos w=1.2u l=0.4u
.ends seq_nand3

.subckt seq_nor2 a b y VDD VSS
XMN1 y a VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMN2 y b VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMP1 n1 a VDD VDD sg13_hv_pmos w=2.4u l=0.4u  ; stacked, doubled
XMP2 y b n1 VDD sg13_hv_pmos w=2.4u l=0.4u
.ends seq_nor2

.subckt seq_nor3 a b c y VDD VSS
XMN1 y a VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMN2 y b VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMN3 y c VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMP1 n1 a VDD VDD sg13_hv_pmos w=3.6u l=0.4u  ; three stacked, tripled
XMP2 n2 b n1 VDD sg13_hv_pmos w=3.6u l=0.4u
XMP3 y c n2 VDD sg13_hv_pmos w=3.6u l=0.4u
.ends seq_nor3

.subckt seq_nor4 a b c d y VDD VSS
XMN1 y a VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMN2 y b VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMN3 y c VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMN4 y d VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMP1 n1 a VDD VDD sg13_hv_pmos w=4.8u l=0.4u  ; four stacked, quadrupled
XMP2 n2 b n1 VDD sg13_hv_pmos w=4.8u l=0.4u
XMP3 n3 c n2 VDD sg13_hv_pmos w=4.8u l=0.4u
XMP4 y d n3 VDD sg13_hv_pmos w=4.8u l=0.4u
.ends seq_nor4

* RC DELAY ON THE RISING EDGE
* The output follows a rise of the input after about 0.69 R C and a fall at once. Current flows only
* while the capacitor charges, so the timers draw nothing between pulses.
.subckt seq_delay a y VDD VSS rlen=34u cw=18u
XI1 a ab VDD VSS seq_inv
XMP ch ab VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ; charge switch, in series with R
XR1 ch x VSS rhigh w=0.5u l={rlen}            ; sets the delay with the MIM below
XMN x ab VSS VSS sg13_hv_nmos w=1.2u l=0.45u  ; fast reset of the capacitor
XC1 x VSS cap_cmim w={cw} l={cw}
XI2 x xb VDD VSS seq_inv
XI3 xb y VDD VSS seq_inv
.ends seq_delay

* SEQUENCER
.subckt seq CMP HIGH DONE ZC BGOOD P NON PON ZFULL DAMP DAMPB VDD VSS

* hold-off, 6 us after the pulse ends
* The hold-off outlasts the comparator's delay after one pulse's VIN step, so a pulse is not
* followed by a second one that the comparator has not yet seen. A 1 us hold-off gave bursts of
* three pulses at 1 mW.
XI1 P pn VDD VSS seq_inv
XHOLD pn hold VDD VSS seq_delay rlen=900u cw=46u   ; 2.66 Mohm, 3.2 pF

* blanking of the ZCD, 80 ns into the rectifier phase
* The ZCD output is high for up to 73 ns after FULL rises, while its input pair recovers from the
* LX step, so the blanking must outlast it.
XBLANK DONE blank VDD VSS seq_delay rlen=80u cw=18u  ; 236 kohm, 0.49 pF

* maximum rectifier time, 5 us
XTOUT DONE tout VDD VSS seq_delay rlen=750u cw=46u   ; 2.2 Mohm, 3.2 pF

* end of the rectifier phase
XG1 ZC blank zcb VDD VSS seq_nand2
XI2 zcb zcv VDD VSS seq_inv
XG2 zcv tout endb VDD VSS seq_nor2

* pulse latch, reset dominant
* The reset also holds while BGOOD is low, through plain gates that need no bias.
XG3 endb BGOOD rst VDD VSS seq_nand2
XI3 CMP cmpb VDD VSS seq_inv
XI4 hold holdb VDD VSS seq_inv
* HIGH from the input clamp holds off a new pulse and lets a running one end.
XG4 cmpb holdb rst HIGH set VDD VSS seq_nor4
XG5 rst qb q VDD VSS seq_nor2
XG6 set q qb VDD VSS seq_nor2

* outputs
XI5 q pb VDD VSS seq_inv
XI6 pb P VDD VSS seq_inv
XI7 DONE doneb VDD VSS seq_inv
XG7 q doneb nonb VDD VSS seq_nand2
XI8 nonb NON VDD VSS seq_inv
XG8 q DONE endb ponb VDD VSS seq_nand3
XI9 ponb PON VDD VSS seq_inv
XI10 ponb ZFULL VDD VSS seq_inv
XI11 q DAMP VDD VSS seq_inv
XI12 DAMP DAMPB VDD VSS seq_inv

* wire loads
XC1 q VSS cparasitic c=10f
XC2 P VSS cparasitic c=20f
XC3 endb VSS cparasitic c=5f
XC4 rst VSS cparasitic c=5f

.ends seq
