a development deck with the same stem after its prefix
* .options gmin=1e-9 in a comment is not an option
.options reltol=1e-6
.end
