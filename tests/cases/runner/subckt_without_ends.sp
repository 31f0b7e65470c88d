* RC step whose subcircuit lacks its .ends
* point_limit = 5000
.subckt stage in out
Rseries in out 1k
Cshunt out 0 1p
Vstep in 0 PWL(0 0 1n 0 1.1n 1)
Xstage in out stage
.tran 10p 20n
.meas tran t_half when v(out)=0.5 rise=1
.end
