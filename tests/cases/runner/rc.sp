* RC step for the runner tests
* point_limit = POINTS
.include rc_values.inc
Vstep in 0 PWL(0 0 1n 0 1.1n 1)
Rseries in out {rvalue}
Cshunt out 0 1p
.tran 10p 20n
.meas tran t_half when v(out)=0.5 rise=1
.end
