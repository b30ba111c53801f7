a deck with no options of its own
.include benches/include/options.inc
.end
