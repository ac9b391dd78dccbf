* mode pins: MPM from code 3, HPM from code 6, hold 2
vbnd_mpm2 bnd_mpm2 0 0
vbnd_mpm1 bnd_mpm1 0 {vdd}
vbnd_mpm0 bnd_mpm0 0 {vdd}
vbnd_hpm2 bnd_hpm2 0 {vdd}
vbnd_hpm1 bnd_hpm1 0 {vdd}
vbnd_hpm0 bnd_hpm0 0 0
vhold3 hold3 0 0
vhold2 hold2 0 0
vhold1 hold1 0 {vdd}
vhold0 hold0 0 0
