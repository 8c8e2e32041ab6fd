* HARVESTER AND INPUT CAPACITOR
* The source is the Thevenin model of the rectified harvester.
Vsrc hsrc 0 {vsrc}
Rsrc hsrc vin_c {rsrc}
Cin vin_c 0 4.7u

* PRECHARGE
* Every run starts from an all-zero operating point, which ngspice always finds, because the
* converter's latches give its full operating point no reliable solution. A bench switch charges the
* input capacitor to vin0 behind the VOUT ramp, so no junction to VOUT is forward biased, and opens
* at 4 us.
.param vin0_rise=2u
Vpre pre 0 pwl(0 0 {vin0_rise} {vin0})
Vpre_on pre_on 0 pwl(0 1 4u 1 4.01u 0)
Spre pre vin_c pre_on 0 bench_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1m roff=1e12

* current drawn from the input node
Vil vin_c il_a 0
Visense vin_c vin_pin 0

* INDUCTOR
L1 il_a il_b 22u
RL1 il_b lx_pkg 0.4

* PACKAGE
Lpk_lx lx_pkg lx_r 1n
Rpk_lx lx_r lx 50m
Lpk_out vout_src vout_r 1n
Rpk_out vout_r vout 50m
Lpk_pg pgnd_r 0 1n
Rpk_pg pgnd pgnd_r 50m
Lpk_ss vss_r 0 1n
Rpk_ss vss vss_r 50m

* STORAGE NODE
* The storage capacitor is large enough to stand as a source at the corner's supply. VOUT rises
* to vout_start in 1 us, then to vdd in vout_ramp. A deck that ramps it sets both after this file.
.param vout_start={vdd} vout_ramp=1u
Vout vout_src 0 pwl(0 0 1u {vout_start} {1u + vout_ramp} {vdd})

* SET POINT AND TEST PINS
* The set point starts 100 mV high and steps to its value after 1 us. The operating point is then
* found with the comparator low and the sequencer idle, with no logic loop for it to settle.
Vref vref_src 0 pwl(0 {vref + 0.1} 1u {vref + 0.1} 1.1u {vref})
Rref vref_src vref 20k
Cref vref 0 20p
Vddt vddt_src 0 {vddt_field}
Rddt vddt_src vddt 10
Rtest test 0 10k
Rtck tck 0 10k
Rtdo tdo 0 1meg

* DEVICE UNDER TEST
Xdut vout vss pgnd lx vin_pin vref vddt test tck tdo bugsip
