a model run with options on two lines and a comment after one
.options reltol=1e-6  ; tight
.option GMIN=1e-11
.control
option temp=27
op
.endc
.end
