* {{title}}
* point_limit = {{limit}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerMOShv.lib {{mos}}
.lib cornerRES.lib {{res}}
.lib cornerDIO.lib {{dio}}
.include {{netlist}}

* The kit's netlist names the rppd bulk sub!, a substrate node that a CDL netlist takes
* as global. ngspice does not, and left floating it makes the operating point singular
* with the pad beyond the rails, so we declare it here and tie it to iovss.
.global sub!
Vsubstrate sub! iovss 0

.temp {{temperature}}

* ngspice 45 raises any Newton iteration limit below 100 to 100, so we state both limits
* at that floor. A point that misses itl2 from the last point's solution starts again
* with itl1, then falls back to gmin stepping, source stepping and the transient
* operating point, each bounded by its own step count.
.options itl1=100 itl2=100

Vvss vss 0 0
Vvdd vdd 0 {{vdd}}
Viovss iovss 0 0
Viovdd iovdd 0 {{iovdd}}
{{ties}}

* The sweep steps an index by one, and the pad follows it through pwl(), so that each
* sweep point is the operating point at one pad voltage and no value lies between points.
* The last voltage comes twice, so that pwl() has two points and .meas can read a sweep
* of one voltage.
Vindex index 0 0
Bforce force 0 V=pwl(v(index),
{{pwl}}
+ )
* Current through Vpad runs from the source into the pad.
Vpad force pad 0
Xdut {{ports}} {{cell}}

.dc Vindex 0 {{last}} 1
{{measures}}
.end
