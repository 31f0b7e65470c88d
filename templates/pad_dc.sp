* {{title}}
* point_limit = {{limit}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerMOShv.lib {{mos}}
.lib cornerRES.lib {{res}}
.lib cornerDIO.lib {{dio}}
.include {{netlist}}

* The io netlist names the rppd bulk sub!, a substrate node that a CDL netlist
* takes as global. ngspice does not, and left floating it makes the operating point
* singular with the pad beyond the rails, so we declare it and tie it to iovss.
.global sub!
Vsubstrate sub! iovss 0

.temp {{temperature}}

Vvss vss 0 0
Vvdd vdd 0 {{vdd}}
Viovss iovss 0 0
Viovdd iovdd 0 {{iovdd}}
{{ties}}
Vpad pad 0 0
Xdut {{ports}} {{cell}}

* ngspice's own iteration and stepping counts bound every point of the sweep.
.dc Vpad {{from}} {{to}} {{step}}
{{measures}}
.end
