* must be rejected: a resistor without the kit model in a cell
* expect: no kit model
.subckt bad a b
R1 a b 1k
.ends
