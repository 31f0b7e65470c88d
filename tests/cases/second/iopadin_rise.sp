* sg13g2_IOPadIn pad to p2c rise at typ_1p2V_3p3V_25C, written apart from templates/arc.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_io_ngspice.spi
.temp 25
.option autostop

* The rppd bulk sub! is the substrate, which the kit's CDL takes as global.
.global sub!
Vsubstrate sub! 0 0

Vvss vss 0 0
Vvdd vdd 0 1.2
Viovss iovss 0 0
Viovdd iovdd 0 3.3

* 360 ps from 10% to 90% is 450 ps rail to rail, starting at 1 ns.
Vpad pad 0 PWL(0 0 1n 0 1.45n 3.3)
Cp2c p2c 0 0.12p
Xpad vss vdd iovss iovdd p2c pad sg13g2_IOPadIn

.tran 1p 200n
.meas tran rise_delay trig v(pad) val=1.65 rise=1 targ v(p2c) val=0.6 rise=1
.meas tran rise_transition trig v(p2c) val=0.12 rise=1 targ v(p2c) val=1.08 rise=1
.end
