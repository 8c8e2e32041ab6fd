.subckt clamp VIN VREF HIGH P BGOOD NB PB PGND VDD VSS

* NMOS PAIR
* The vcomp topology with the VREF side five times wider, so HIGH trips n*UT*ln(5) above VREF
* (about 51 mV at ss 0 C, 58 mV at typical). A ratio of 4 left the slow corner 43 mV from VREF,
* inside the band once mismatch was added, and a ratio of 6 would take the first pulse after the
* bleeder over 60 mA at slow. Pairs and mirrors are sized for a 3-sigma trip spread near 6 mV.
XTN TAILN NB VSS VSS sg13_hv_nmos w=2.5u l=4u       $ 1.25 units, 25 nA
XN1 NLEFT VREF TAILN VSS sg13_hv_nmos w=40u l=4u    $ 5x XN2 for the offset, 160 um2
XN2 NRIGHT VIN TAILN VSS sg13_hv_nmos w=8u l=4u    $ 32 um2
XPA NLEFT NLEFT VDD VDD sg13_hv_pmos w=2u l=20u     $ 40 um2, sets most of the spread
XPB FIRST NLEFT VDD VDD sg13_hv_pmos w=2u l=20u     $ matches XPA
XPC NRIGHT NRIGHT VDD VDD sg13_hv_pmos w=2u l=20u   $ 40 um2, sets most of the spread
XPD NFOLD NRIGHT VDD VDD sg13_hv_pmos w=2u l=20u    $ matches XPC
XNE NFOLD NFOLD VSS VSS sg13_hv_nmos w=2u l=20u     $ 40 um2, sets most of the spread
XNF FIRST NFOLD VSS VSS sg13_hv_nmos w=2u l=20u     $ matches XNE
XC1 TAILN VSS cparasitic c=5f                       $ wire estimate
XC2 NLEFT VSS cparasitic c=10f                      $ wire estimate, wide drain
XC3 NRIGHT VSS cparasitic c=5f                      $ wire estimate
XC4 NFOLD VSS cparasitic c=5f                       $ wire estimate

* PMOS PAIR
XTP TAILP PB VDD VDD sg13_hv_pmos w=2.5u l=10u      $ 1.25 units, 25 nA
XP1 PLEFT VREF TAILP VDD sg13_hv_pmos w=8u l=4u     $ 32 um2
XP2 PRIGHT VIN TAILP VDD sg13_hv_pmos w=40u l=4u    $ 5x XP1 for the offset, 160 um2
XNA PLEFT PLEFT VSS VSS sg13_hv_nmos w=2u l=20u     $ 40 um2, sets most of the spread
XNB FIRST PLEFT VSS VSS sg13_hv_nmos w=2u l=20u     $ matches XNA
XNC PRIGHT PRIGHT VSS VSS sg13_hv_nmos w=2u l=20u   $ 40 um2, sets most of the spread
XND PFOLD PRIGHT VSS VSS sg13_hv_nmos w=2u l=20u    $ matches XNC
XPE PFOLD PFOLD VDD VDD sg13_hv_pmos w=2u l=20u     $ 40 um2, sets most of the spread
XPF FIRST PFOLD VDD VDD sg13_hv_pmos w=2u l=20u     $ matches XPE
XC5 TAILP VSS cparasitic c=5f                       $ wire estimate
XC6 PLEFT VSS cparasitic c=5f                       $ wire estimate
XC7 PRIGHT VSS cparasitic c=10f                     $ wire estimate, wide drain
XC8 PFOLD VSS cparasitic c=5f                       $ wire estimate
XC9 FIRST VSS cparasitic c=5f                       $ wire estimate

* STARVED INVERTERS
XSP1 SSRC PB VDD VDD sg13_hv_pmos w=2u l=10u        $ unit, 20 nA limit
XSP2 SECOND FIRST SSRC VDD sg13_hv_pmos w=1u l=0.4u $ short switch
XSN2 SECOND FIRST SSNK VSS sg13_hv_nmos w=1u l=0.45u  $ short switch
XSN1 SSNK NB VSS VSS sg13_hv_nmos w=2u l=4u         $ unit, 20 nA limit
XC10 SECOND VSS cparasitic c=5f                     $ wire estimate
XTP1 TSRC PB VDD VDD sg13_hv_pmos w=2u l=10u        $ unit, 20 nA limit
XTP2 THIRD SECOND TSRC VDD sg13_hv_pmos w=1u l=0.4u $ short switch
XTN2 THIRD SECOND TSNK VSS sg13_hv_nmos w=1u l=0.45u  $ short switch
XTN1 TSNK NB VSS VSS sg13_hv_nmos w=2u l=4u         $ unit, 20 nA limit
XC12 THIRD VSS cparasitic c=5f                      $ wire estimate

* HYSTERESIS
XHP1 HSRC PB VDD VDD sg13_hv_pmos w=0.45u l=90u     $ 1/40 unit, 0.5 nA
XHP2 FIRST SECOND HSRC VDD sg13_hv_pmos w=0.45u l=0.4u  $ minimum switch
XHN2 FIRST SECOND HSNK VSS sg13_hv_nmos w=0.45u l=0.45u $ minimum switch
XHN1 HSNK NB VSS VSS sg13_hv_nmos w=0.45u l=36u     $ 1/40 unit, 0.5 nA

* OUTPUT INVERTER
XOP HIGH THIRD VDD VDD sg13_hv_pmos w=1u l=0.4u     $ drives two gates and wire
XON HIGH THIRD VSS VSS sg13_hv_nmos w=0.45u l=0.45u $ minimum
XC11 HIGH VSS cparasitic c=5f                       $ wire estimate

* BLEEDER ENABLE
* HIGH and BGOOD and not P. BGOOD low keeps the bleeder off while the bias starts, and P keeps it
* off through a pulse that was already running when HIGH rose.
XPIP pn P VDD VDD sg13_hv_pmos w=1.2u l=0.4u        $ twice the NMOS for a mid-rail trip
XPIN pn P VSS VSS sg13_hv_nmos w=0.6u l=0.45u       $ minimum
XEN1 enb HIGH en1 VSS sg13_hv_nmos w=1.8u l=0.45u   $ three stacked, tripled
XEN2 en1 BGOOD en2 VSS sg13_hv_nmos w=1.8u l=0.45u  $ three stacked, tripled
XEN3 en2 pn VSS VSS sg13_hv_nmos w=1.8u l=0.45u     $ three stacked, tripled
XEP1 enb HIGH VDD VDD sg13_hv_pmos w=1.2u l=0.4u    $ light load
XEP2 enb BGOOD VDD VDD sg13_hv_pmos w=1.2u l=0.4u   $ light load
XEP3 enb pn VDD VDD sg13_hv_pmos w=1.2u l=0.4u      $ light load
XC13 enb VSS cparasitic c=5f                        $ wire estimate

* BLEEDER DRIVER
XGP gate enb VDD VDD sg13_hv_pmos w=8u l=0.4u       $ gate edges far inside the comparator delay
XGN gate enb VSS VSS sg13_hv_nmos w=4u l=0.45u      $ as XGP
XC14 gate VSS cparasitic c=20f                      $ wire estimate along the device

* BLEEDER
* The resistor sets most of the current, so the bleeder takes 13 to 18 mA at VIN 1.85 V over the
* corners. It sits on the VIN side to leave the switch its full gate-source voltage.
XRB VIN drain VSS rppd w=20u l=7.7u                 $ 100 ohm, 1 mA per um of width at 20 mA
XMB drain gate PGND VSS sg13_hv_nmos w=200u l=0.45u ng=20  $ 15 to 25 ohm, small beside XRB
XC15 drain VSS cparasitic c=20f                     $ wire estimate
.ends clamp
