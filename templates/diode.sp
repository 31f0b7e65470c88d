* {{title}}
* point_limit = {{limit}}
.lib cornerDIO.lib {{dio}}
.temp {{temperature}}
{{options}}

* One kit antenna diode, cathode charged and discharged through 10 kOhm.
Vramp ramp 0 PWL(0 0 1n 0 3n {{high}} 10n {{high}} 12n 0)
Rseries ramp cathode 10k
Xdiode 0 cathode dantenna l=0.64um w=0.48um

.tran 1p 30n 0 {{max_step}}
.meas tran v_end find v(cathode) at=29n
.end
