* The cells of bench amp
* amp, extracted by the project
.subckt amp a b
.ends
