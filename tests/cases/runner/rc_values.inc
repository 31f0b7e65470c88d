* resistor of the runner test deck
.param rvalue=1k
