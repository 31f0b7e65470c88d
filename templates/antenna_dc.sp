* {{title}}
* point_limit = {{limit}}
.lib cornerDIO.lib {{dio}}
.include {{netlist}}
.temp {{temperature}}

* ngspice puts gmin across every junction, and the repaired element has two junctions
* more than the kit's. We lower gmin far below the currents compared, so that the sweep
* compares the cards alone.
.option gmin=1e-18

Vsweep cathode 0 0
Vkit cathode kit 0
Vrepaired cathode repaired 0
Xkit 0 kit dantenna l={{l}} w={{w}}
Xrepaired 0 repaired dantenna_ngspice l={{l}} w={{w}}

.dc Vsweep {{from}} {{to}} {{step}}
{{measures}}
.end
