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

.subckt seq_inv2 a y VDD VSS
XMN y a VSS VSS sg13_hv_nmos w=1.2u l=0.45u  ; two gate loads and wire
XMP y a VDD VDD sg13_hv_pmos w=2.4u l=0.4u
.ends seq_inv2

.subckt seq_aoi21 a1 a2 b y VDD VSS
XMN1 y a1 n1 VSS sg13_hv_nmos w=1.2u l=0.45u  ; stacked, doubled
XMN2 n1 a2 VSS VSS sg13_hv_nmos w=1.2u l=0.45u
XMN3 y b VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XMP1 n2 a1 VDD VDD sg13_hv_pmos w=2.4u l=0.4u  ; stacked, doubled
XMP2 n2 a2 VDD VDD sg13_hv_pmos w=2.4u l=0.4u
XMP3 y b n2 VDD sg13_hv_pmos w=2.4u l=0.4u
.ends seq_aoi21

* RC DELAY ON A FALLING INPUT
* The output rises about 0.69 R C after the active-low input falls, and falls at once when it
* rises. Current flows only while the capacitor charges.
.subckt seq_delay ab y VDD VSS rlen=34u cw=18u
XMP ch ab VDD VDD sg13_hv_pmos w=0.6u l=0.4u  ; charge switch, in series with R
XR1 ch x VSS rhigh w=0.5u l={rlen}            ; sets the delay with the MIM below
XMN x ab VSS VSS sg13_hv_nmos w=1.2u l=0.45u  ; fast reset of the capacitor
XC1 x VSS cap_cmim w={cw} l={cw}
XI2 x xb VDD VSS seq_inv
XI3 xb y VDD VSS seq_inv
.ends seq_delay

* SEQUENCER
* The pulse latch's own nodes are DAMPB (set while a pulse runs) and DAMP, so they drive the
* damping switch's buffers directly.
.subckt seq CMP HIGH DONE ZC TOUT BGOOD NB PB P NON PON DAMP DAMPB VDD VSS

* HOLD-OFF
* One comparator bias unit charges CH from 0 V after P falls, so the hold-off goes as 1/I_unit like
* the VIN comparator's delay. The trip is a starved NMOS-input stage, so it sits near an NMOS
* threshold and not at a share of VDD, and no stage draws more than one unit through its slow edge.
* While P is high the unit runs into a diode in place of CH, so its drain stays low and PB sees no
* step when P falls.
XHU unit PB VDD VDD sg13_hv_pmos w=2u l=10u              ; unit, as in the comparator
XHSC unit P ch VDD sg13_hv_pmos w=1u l=0.4u              ; to CH between pulses
XHSD unit DAMP dummy VDD sg13_hv_pmos w=1u l=0.4u        ; to the diode through a pulse
XHD dummy dummy VSS VSS sg13_hv_nmos w=1u l=0.45u        ; diode load, drain near 0.5 V
XHR ch P VSS VSS sg13_hv_nmos w=1u l=0.45u               ; empties CH through a pulse
XCH ch VSS cap_cmim w=12.9u l=12.9u                      ; 0.26 pF, 9.5 us at typical

XH1U s1 PB VDD VDD sg13_hv_pmos w=2u l=10u               ; unit, 20 nA limit
XH1P trip ch s1 VDD sg13_hv_pmos w=1u l=0.4u             ; short switch
XH1N trip ch VSS VSS sg13_hv_nmos w=0.5u l=8u            ; long, so the trip moves less over the corners
XH1R trip DAMP VDD VDD sg13_hv_pmos w=0.45u l=0.4u       ; restores the trip node through a pulse
XH2P hold trip VDD VDD sg13_hv_pmos w=1u l=0.4u          ; short switch
XH2N hold trip s2 VSS sg13_hv_nmos w=1u l=0.45u          ; short switch
XH2U s2 NB VSS VSS sg13_hv_nmos w=2u l=4u                ; unit, 20 nA limit
XH2R hold DAMPB VSS VSS sg13_hv_nmos w=0.45u l=0.45u     ; clears the hold-off through a pulse
XI1 hold holdb VDD VSS seq_inv

* blanking of the ZCD, 80 ns into the rectifier phase
* The ZCD output is high for up to 73 ns after FULL rises, while its input pair recovers from the
* LX step, so the blanking must outlast it.
XI2 DONE doneb VDD VSS seq_inv
XBLANK doneb blank VDD VSS seq_delay rlen=80u cw=18u  ; 236 kohm, 0.49 pF

* end of the rectifier phase, by the ZCD or the timeout
XG1 ZC blank TOUT endb VDD VSS seq_aoi21

* pulse latch, reset dominant
* The reset also holds while BGOOD is low, through plain gates that need no bias.
XG2 endb BGOOD rst VDD VSS seq_nand2
XI3 CMP cmpb VDD VSS seq_inv
* HIGH from the input clamp holds off a new pulse and lets a running one end.
XG3 cmpb holdb rst HIGH set VDD VSS seq_nor4
XG4 rst DAMP DAMPB VDD VSS seq_nor2
XG5 set DAMPB DAMP VDD VSS seq_nor2

* outputs
XI4 DAMP P VDD VSS seq_inv
XG6 DAMP DONE NON VDD VSS seq_nor2
XG7 DAMPB DONE endb ponb VDD VSS seq_nand3
XI5 ponb PON VDD VSS seq_inv2

* wire loads
XC1 DAMPB VSS cparasitic c=10f
XC2 DAMP VSS cparasitic c=10f
XC3 P VSS cparasitic c=20f
XC4 endb VSS cparasitic c=5f
XC5 rst VSS cparasitic c=5f
XC6 ch VSS cparasitic c=5f
XC7 trip VSS cparasitic c=5f
XC8 hold VSS cparasitic c=5f

.ends seq
