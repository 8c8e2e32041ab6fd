.include zcd.spice
.include drivers.spice
.include power.spice

.subckt core LX VIN VOUT PGND VSS non pon damp dampb p zfull zc
Xzcd LX VOUT p zfull zc VOUT VSS zcd
Xdrivers non pon gn gp VOUT VSS drivers
Xpower LX VIN gn gp damp dampb VOUT PGND VSS power
.ends core
