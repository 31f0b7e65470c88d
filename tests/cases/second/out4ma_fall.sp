* sg13g2_IOPadOut4mA c2p to pad fall at typ_1p2V_3p3V_25C, written apart from templates/arc.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_io_ngspice.spi
.temp 25
.option autostop

Vvss vss 0 0
Vvdd vdd 0 1.2
Viovss iovss 0 0
Viovdd iovdd 0 3.3

* 20 ps from 10% to 90% is 25 ps rail to rail, starting at 1 ns.
Vc2p c2p 0 PWL(0 1.2 1n 1.2 1.025n 0)
Cpad pad 0 1p
Xpad vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA

.tran 1p 200n
.meas tran fall_delay trig v(c2p) val=0.6 fall=1 targ v(pad) val=1.65 fall=1
.meas tran fall_transition trig v(pad) val=2.97 fall=1 targ v(pad) val=0.33 fall=1
.end
