* stand-in pattern deck of the datasheet tests
.end
