* The cells of bench amp
* amp
.subckt amp a b
.ends
