.subckt oneshot START DONE VDD VSS rlen=540u

* START INPUT AND DONE LATCH
* A NOR latch holds DONE until START falls. START low resets it and is dominant.
XMSTP startb START VDD VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMSTN startb START VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic

XMQP1 q1 startb VDD VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMQP2 q qb q1 VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMQN1 q startb VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic
XMQN2 q qb VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic

XMQBP1 qb1 set VDD VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMQBP2 qb q qb1 VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMQBN1 qb set VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic
XMQBN2 qb q VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic

* TIMER ENABLE
* The timer runs only from START rising until the trip, so it costs no charge through toff.
XMENP1 en1 startb VDD VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMENP2 en q en1 VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMENN1 en startb VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic
XMENN2 en q VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic

XMEBP enb en VDD VDD sg13_hv_pmos w=2u l=0.4u ; drives four gates
XMEBN enb en VSS VSS sg13_hv_nmos w=1u l=0.45u ; drives four gates

* Its on-resistance adds to the timing resistor, so it is made wide.
XMDRP drive enb VDD VDD sg13_hv_pmos w=8u l=0.4u ; about 1 kohm, under 1 % of XRT
XMDRN drive enb VSS VSS sg13_hv_nmos w=2u l=0.45u ; discharges the divider

* TIMING RC
* Half of the timing capacitance is a gate-oxide varicap, so only half follows the MIM corner.
* Gate oxide and the MIM dielectric are separate films, which the kit's statistical model also
* varies independently. The varicap's well is on VSS, so it stays in accumulation over the ramp.
* The varicap is kept well inside the kit's 9.8 um width limit, because at 9.74 um two of 30
* mismatch samples at typical found no operating point. It is split into nine cells of Ny=1,
* because the kit's model holds only up to Ny=1 and gets the well resistance wrong above it.
XRT drive ramp VSS rppd w=1u l={rlen} ; 140 kohm at 540 um, R*C*ln(4) near 1 us
XCT ramp VSS cap_cmim w=40.8u l=40.8u ; 2.5 pF, half the timing capacitance
XCV1 ramp VSS ramp VSS sg13_hv_svaricap w=8u l=0.7u Nx=5 Ny=1 ; 0.28 pF at 1 V, 0.29 pF at 2 V
XCV2 ramp VSS ramp VSS sg13_hv_svaricap w=8u l=0.7u Nx=5 Ny=1 ; 0.28 pF at 1 V, 0.29 pF at 2 V
XCV3 ramp VSS ramp VSS sg13_hv_svaricap w=8u l=0.7u Nx=5 Ny=1 ; 0.28 pF at 1 V, 0.29 pF at 2 V
XCV4 ramp VSS ramp VSS sg13_hv_svaricap w=8u l=0.7u Nx=5 Ny=1 ; 0.28 pF at 1 V, 0.29 pF at 2 V
XCV5 ramp VSS ramp VSS sg13_hv_svaricap w=8u l=0.7u Nx=5 Ny=1 ; 0.28 pF at 1 V, 0.29 pF at 2 V
XCV6 ramp VSS ramp VSS sg13_hv_svaricap w=8u l=0.7u Nx=5 Ny=1 ; 0.28 pF at 1 V, 0.29 pF at 2 V
XCV7 ramp VSS ramp VSS sg13_hv_svaricap w=8u l=0.7u Nx=5 Ny=1 ; 0.28 pF at 1 V, 0.29 pF at 2 V
XCV8 ramp VSS ramp VSS sg13_hv_svaricap w=8u l=0.7u Nx=5 Ny=1 ; 0.28 pF at 1 V, 0.29 pF at 2 V
XCV9 ramp VSS ramp VSS sg13_hv_svaricap w=8u l=0.7u Nx=5 Ny=1 ; 0.28 pF at 1 V, 0.29 pF at 2 V
XMRST ramp enb VSS VSS sg13_hv_nmos w=2u l=0.45u ; empties 5 pF in under 100 ns

* TRIP LEVEL
* A 3:1 MIM divider from the same drive node sets the trip at 3/4 of VDD with no static current.
* The top cap is trimmed a little above 3x for the comparator's gate load on the tap.
XCTOP drive tap cap_cmim w=31.4u l=31.4u ; 1.48 pF, 3x XCBOT plus gate load
XCBOT tap VSS cap_cmim w=18u l=18u ; 0.49 pF, swamps the 10 fF gate load
XMTRST tap enb VSS VSS sg13_hv_nmos w=1u l=0.45u ; clears the tap between pulses

* COMPARATOR BIAS
XMBSW bsup enb VDD VDD sg13_hv_pmos w=2u l=0.4u ; switch, small drop
XRB bsup bias VSS rhigh w=0.5u l=200u ; 1.5 uA at typical
XMBD bias bias VSS VSS sg13_hv_nmos w=2u l=2u ; long L for matching to the tail
XMBOFF bias enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; holds the mirror off

* COMPARATOR
* The tap side drives the output low until the ramp crosses it.
XMTAIL tail bias VSS VSS sg13_hv_nmos w=4u l=2u ; 2x the bias, speed over charge
XMINR mir ramp tail VSS sg13_hv_nmos w=4u l=1u ; 4 um2, 3.5 mV sigma is 1 % of Ton
XMINT cmp tap tail VSS sg13_hv_nmos w=4u l=1u ; matches XMINR
XMLD mir mir VDD VDD sg13_hv_pmos w=2u l=0.5u ; small drain cap on cmp
XMLO cmp mir VDD VDD sg13_hv_pmos w=2u l=0.5u ; matches XMLD
XMCOFF cmp enb VSS VSS sg13_hv_nmos w=0.5u l=0.45u ; holds cmp low when off

* Second stage: twice the load width at the tail current, so it flips at the first stage's balance point.
XMST2 out2 cmp VDD VDD sg13_hv_pmos w=4u l=0.5u ; 2x load width at 2x current
XMSK2 out2 bias VSS VSS sg13_hv_nmos w=4u l=2u ; same as the tail
XMS1P set out2 VDD VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMS1N set out2 VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic

* OUTPUT BUFFER
XMO1P doneb q VDD VDD sg13_hv_pmos w=2u l=0.4u ; minimum logic
XMO1N doneb q VSS VSS sg13_hv_nmos w=1u l=0.45u ; minimum logic
XMO2P DONE doneb VDD VDD sg13_hv_pmos w=4u l=0.4u ; drives 15 fF and a gate in 1 ns
XMO2N DONE doneb VSS VSS sg13_hv_nmos w=2u l=0.45u ; drives 15 fF and a gate in 1 ns

* WIRE LOADS
XCW1 ramp VSS cparasitic c=20f
XCW2 tap VSS cparasitic c=10f
XCW3 cmp VSS cparasitic c=5f
XCW6 out2 VSS cparasitic c=5f
XCW4 drive VSS cparasitic c=20f
XCW5 q VSS cparasitic c=5f

.ends oneshot
