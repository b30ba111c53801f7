a deck that sets gmin in its control section, where the bench does not read it
.options reltol=1e-4
.control
option gmin=1e-10
op
.endc
.end
