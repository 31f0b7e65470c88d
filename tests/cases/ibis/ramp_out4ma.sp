* sg13g2_IOPadOut4mA [Ramp] rise at typ_1p2V_3p3V_25C, written apart from templates/ramp.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_io_ngspice.spi
.global sub!
Vsub sub! 0 0
.temp 25

Vvss vss 0 0
Vvdd vdd 0 1.2
Viovss iovss 0 0
Viovdd iovdd 0 3.3

* 20 ps from 10% to 90% is 25 ps rail to rail, starting at 2 ns.
Vc2p c2p 0 PWL(0 0 2n 0 2.025n 1.2)

* A rising ramp pulls against R_load = 50 ohm to iovss.
Rfixture pad iovss 50
Xpad vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA

.control
tran 1p 40n

* The swing runs from the DC level before the edge to the level at the end.
meas tran v_dc find v(pad) at=1n
meas tran v_end find v(pad) at=39n
meas tran v_earlier find v(pad) at=30n
let v_20 = v_dc + 0.2 * (v_end - v_dc)
let v_80 = v_dc + 0.8 * (v_end - v_dc)
meas tran t_20 when v(pad)=$&v_20 rise=1
meas tran t_80 when v(pad)=$&v_80 rise=1
let ramp_dv = v_80 - v_20
let ramp_dt = t_80 - t_20
print ramp_dv ramp_dt
.endc
.end
