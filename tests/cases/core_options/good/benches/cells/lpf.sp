a drawn cell's bench with no conductance option
.options reltol=1e-6 abstol=1e-15
.end
