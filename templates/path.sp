* {{title}}
* point_limit = {{limit}}
.lib cornerMOSlv.lib {{mos}}
.lib cornerMOShv.lib {{mos}}
.lib cornerRES.lib {{res}}
.lib cornerDIO.lib {{dio}}
{{netlist}}

* The io netlist names the rppd bulk sub!, a substrate node that a CDL netlist
* takes as global. ngspice does not, so we declare it and tie it to iovss.
.global sub!
Vsubstrate sub! iovss 0

.temp {{temperature}}
{{options}}

Vvss vss 0 0
Vvdd vdd 0 {{vdd}}
Viovss iovss 0 0
Viovdd iovdd 0 {{iovdd}}
V{{input}} {{input}} 0 PWL(0 {{v_start}} {{t_start}} {{v_start}} {{t_end}} {{v_end}})
{{held}}{{instances}}
Cboard {{board}} 0 {{board_load}}
C{{output}} {{output}} 0 {{output_load}}

.save v({{input}}) v({{board}}) v({{output}})
.tran {{step}} {{stop}} 0 {{max_step}}
.meas tran t_{{input}} when v({{input}})={{input_mid}} {{input_edge}}=1
.meas tran t_{{output}} when v({{output}})={{output_mid}} {{output_edge}}=1
.end
