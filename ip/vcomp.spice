.subckt vcomp INP INM OUT NB PB VDD VSS

* NMOS PAIR
* Covers the upper input range. Both halves reach FIRST through mirrors, so FIRST swings
* to either rail while this pair alone is on. FIRST falls when INP is above INM.
XTN TAILN NB VSS VSS sg13_hv_nmos w=2.5u l=4u       $ 1.25 units, 25 nA
XN1 NLEFT INM TAILN VSS sg13_hv_nmos w=8u l=6u      $ 48 um2 for a 1.4 mV pair sigma
XN2 NRIGHT INP TAILN VSS sg13_hv_nmos w=8u l=6u     $ matches XN1
XPA NLEFT NLEFT VDD VDD sg13_hv_pmos w=1u l=10u     $ long mirror, small offset share
XPB FIRST NLEFT VDD VDD sg13_hv_pmos w=1u l=10u     $ matches XPA
XPC NRIGHT NRIGHT VDD VDD sg13_hv_pmos w=1u l=10u   $ long mirror, small offset share
XPD NFOLD NRIGHT VDD VDD sg13_hv_pmos w=1u l=10u    $ matches XPC
XNE NFOLD NFOLD VSS VSS sg13_hv_nmos w=1u l=10u     $ long mirror, small offset share
XNF FIRST NFOLD VSS VSS sg13_hv_nmos w=1u l=10u     $ matches XNE
XC1 TAILN VSS cparasitic c=5f                       $ wire estimate
XC2 NLEFT VSS cparasitic c=5f                       $ wire estimate
XC3 NRIGHT VSS cparasitic c=5f                      $ wire estimate
XC4 NFOLD VSS cparasitic c=5f                       $ wire estimate

* PMOS PAIR
* Covers the lower input range and is mirrored into FIRST the same way.
XTP TAILP PB VDD VDD sg13_hv_pmos w=2.5u l=10u      $ 1.25 units, 25 nA
XP1 PLEFT INM TAILP VDD sg13_hv_pmos w=8u l=8u      $ 64 um2 for a 0.8 mV pair sigma
XP2 PRIGHT INP TAILP VDD sg13_hv_pmos w=8u l=8u     $ matches XP1
XNA PLEFT PLEFT VSS VSS sg13_hv_nmos w=1u l=10u     $ long mirror, small offset share
XNB FIRST PLEFT VSS VSS sg13_hv_nmos w=1u l=10u     $ matches XNA
XNC PRIGHT PRIGHT VSS VSS sg13_hv_nmos w=1u l=10u   $ long mirror, small offset share
XND PFOLD PRIGHT VSS VSS sg13_hv_nmos w=1u l=10u    $ matches XNC
XPE PFOLD PFOLD VDD VDD sg13_hv_pmos w=1u l=10u     $ long mirror, small offset share
XPF FIRST PFOLD VDD VDD sg13_hv_pmos w=1u l=10u     $ matches XPE
XC5 TAILP VSS cparasitic c=5f                       $ wire estimate
XC6 PLEFT VSS cparasitic c=5f                       $ wire estimate
XC7 PRIGHT VSS cparasitic c=5f                      $ wire estimate
XC8 PFOLD VSS cparasitic c=5f                       $ wire estimate
XC9 FIRST VSS cparasitic c=5f                       $ wire estimate, sets most of the delay

* STARVED INVERTERS
* FIRST rests inside its linear range whenever the input sits near the trip point. Both
* stages are limited to one bias unit each way and draw nothing once their inputs are at a
* rail. Their gain keeps THIRD out of its mid range, so the output inverter sees fast edges
* even when the input creeps through the trip point.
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
* A 0.5 nA starved inverter from SECOND back into FIRST keeps FIRST off its linear range
* once the output has flipped.
XHP1 HSRC PB VDD VDD sg13_hv_pmos w=0.45u l=90u     $ 1/40 unit, 0.5 nA
XHP2 FIRST SECOND HSRC VDD sg13_hv_pmos w=0.45u l=0.4u  $ minimum switch
XHN2 FIRST SECOND HSNK VSS sg13_hv_nmos w=0.45u l=0.45u $ minimum switch
XHN1 HSNK NB VSS VSS sg13_hv_nmos w=0.45u l=36u     $ 1/40 unit, 0.5 nA

* OUTPUT INVERTER
XOP OUT THIRD VDD VDD sg13_hv_pmos w=1u l=0.4u      $ drives 15 fF in tens of ns
XON OUT THIRD VSS VSS sg13_hv_nmos w=0.45u l=0.45u  $ minimum
XC11 OUT VSS cparasitic c=5f                        $ wire estimate
.ends
