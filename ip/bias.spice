.subckt bias VDD VSS NB PB BGOOD

* UNIT DEVICES
* sg13_hv_pmos w=2u l=10u with gate at PB and source at VDD sources 20 nA
* sg13_hv_nmos w=2u l=4u with gate at NB and source at VSS sinks 20 nA
* Both copies are 20 nA at typical, 13 nA at ss 0 C and 37 nA at ff 85 C.

* PEAKING CORE
* M2 sees the gate voltage of M1 less the drop on R1, so the loop settles where
* I*R1 = n*UT*ln(8), about 76 mV.
XP1 X PB VDD VDD sg13_hv_pmos w=2u l=10u       $ unit, long for output resistance
XP2 PB PB VDD VDD sg13_hv_pmos w=2u l=10u      $ unit diode
XR1 X Y VSS rhigh w=0.5u l=1180u               $ 3.8 Mohm, sets 20 nA
XM1 Y X VSS VSS sg13_hv_nmos w=4u l=4u         $ 16 um2, offset to M2 near 2 mV
XM2 PB Y VSS VSS sg13_hv_nmos w=32u l=4u ng=8  $ eight times M1
XC1 X VSS cparasitic c=10f                     $ wire estimate
XC2 Y VSS cparasitic c=10f                     $ wire estimate
XC3 PB VDD cparasitic c=10f                    $ wire estimate

* NB REFERENCE
XP3 NB PB VDD VDD sg13_hv_pmos w=2u l=10u      $ unit
XN3 NB NB VSS VSS sg13_hv_nmos w=2u l=4u       $ unit diode
XC4 NB VSS cparasitic c=10f                    $ wire estimate

* START-UP
* MS pulls PB down until the run detector flips START to VSS. MS then carries no current.
XMS PB START VSS VSS sg13_hv_nmos w=0.45u l=20u  $ weak, kick stays near twice the final current

* RUN DETECTOR
* The PMOS copy must beat the NMOS copy by two to one. The keeper leaks a few pA and
* holds SENSE low while no bias flows.
XPD SENSE PB VDD VDD sg13_hv_pmos w=1u l=10u   $ 10 nA
XND SENSE NB VSS VSS sg13_hv_nmos w=1u l=8u    $ 5 nA
XNK SENSE VSS VSS VSS sg13_hv_nmos w=2u l=0.45u  $ wide and short for leakage
XCS SENSE VSS cparasitic c=20f                 $ wire estimate

* START SCHMITT TRIGGER
XSP1 SP SENSE VDD VDD sg13_hv_pmos w=0.45u l=0.4u     $ minimum
XSP2 START SENSE SP VDD sg13_hv_pmos w=0.45u l=0.4u   $ minimum
XSP3 SP START VSS VDD sg13_hv_pmos w=0.45u l=0.4u     $ minimum
XSN1 SN SENSE VSS VSS sg13_hv_nmos w=0.45u l=0.45u    $ minimum
XSN2 START SENSE SN VSS sg13_hv_nmos w=0.45u l=0.45u  $ minimum
XSN3 SN START VDD VSS sg13_hv_nmos w=0.45u l=0.45u    $ minimum
XC5 START VSS cparasitic c=5f                         $ wire estimate

* GOOD DELAY
* GOOD is held at VSS while START is high and then charged by one unit, so BGOOD rises
* 15 to 80 us after the kick ends, once the reference has settled.
XGP GSRC PB VDD VDD sg13_hv_pmos w=2u l=10u          $ unit
XGS GOOD START GSRC VDD sg13_hv_pmos w=0.45u l=0.4u  $ minimum switch
XGR GOOD START VSS VSS sg13_hv_nmos w=0.45u l=0.45u  $ minimum reset
XCG GOOD VSS cap_cmim w=15u l=15u                    $ 0.34 pF for the delay

* GOOD SCHMITT TRIGGER
XTP1 TP GOOD VDD VDD sg13_hv_pmos w=0.45u l=0.4u      $ minimum
XTP2 GOODN GOOD TP VDD sg13_hv_pmos w=0.45u l=0.4u    $ minimum
XTP3 TP GOODN VSS VDD sg13_hv_pmos w=0.45u l=0.4u     $ minimum
XTN1 TN GOOD VSS VSS sg13_hv_nmos w=0.45u l=0.45u     $ minimum
XTN2 GOODN GOOD TN VSS sg13_hv_nmos w=0.45u l=0.45u   $ minimum
XTN3 TN GOODN VDD VSS sg13_hv_nmos w=0.45u l=0.45u    $ minimum
XC6 GOODN VSS cparasitic c=5f                         $ wire estimate

* OUTPUT INVERTER
XBP BGOOD GOODN VDD VDD sg13_hv_pmos w=1u l=0.4u      $ drives a few gates and wire
XBN BGOOD GOODN VSS VSS sg13_hv_nmos w=0.45u l=0.45u  $ minimum
XC7 BGOOD VSS cparasitic c=10f                        $ wire estimate
.ends
