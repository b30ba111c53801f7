* a shared options file with the conductance options among others
.options method=gear reltol=1e-4 rshunt=1e12 gmin=1e-10
