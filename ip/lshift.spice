.subckt lshift IN OUT VDDT VSS

* Inputs above VDDT keep the PMOS off, so no static current flows at any VOUT.
XMP1 out_b IN VDDT VDDT sg13_hv_pmos w=2u l=0.40u
XMN1 out_b IN VSS VSS sg13_hv_nmos w=1u l=0.45u
XC1 out_b VSS cparasitic c=3f

* OUTPUT BUFFER
XMP2 OUT out_b VDDT VDDT sg13_hv_pmos w=3u l=0.40u
XMN2 OUT out_b VSS VSS sg13_hv_nmos w=1.5u l=0.45u
XC2 OUT VSS cparasitic c=5f

.ends lshift
