* Stand-in for the VIN comparator in the offset bench's tests: an ideal decision with a known offset
* and hysteresis (parameters known_offset and known_hysteresis, set by the test). Never used by the IP.
* Its inner nodes carry the names that the bench's nodesets use.
.subckt vcomp INP INM OUT NB PB VDD VSS
Bfirst first VSS V = 0.5 * (1 + tanh((V(INP) - V(INM) - known_offset + known_hysteresis * (V(second) - 0.5)) / 10u))
Rsecond first second 1k
Csecond second VSS 1p
Bthird third VSS V = V(VDD, VSS) * (1 - V(second))
Bout OUT VSS V = V(VDD, VSS) * V(second)
.ends vcomp
