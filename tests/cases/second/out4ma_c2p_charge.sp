* sg13g2_IOPadOut4mA c2p charge through a sense resistor at typ_1p2V_3p3V_25C
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_io_ngspice.spi
.temp 25

Vvss vss 0 0
Vvdd vdd 0 1.2
Viovss iovss 0 0
Viovdd iovdd 0 3.3

* c2p follows a slow ramp through 100 Ohm; the drop across it is the current.
Vsource source 0 PWL(0 0 1n 0 3n 1.2 10n 1.2 12n 0)
Rsense source c2p 100
Cpad pad 0 10p
Xpad vss vdd iovss iovdd c2p pad sg13g2_IOPadOut4mA

.tran 1p 20n
.meas tran rise_drop integ par('v(source)-v(c2p)') from=0.5n to=9n
.meas tran fall_drop integ par('v(source)-v(c2p)') from=9n to=19.5n
.end
