* sg13g2_IOPadIn pad to p2c DC transfer at typ_1p2V_3p3V_25C, written apart from templates/pad_dc.sp
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerDIO.lib dio_tt
.include sg13g2_io_ngspice.spi
.temp 25

* The rppd bulk sub! is the substrate, which the kit's CDL takes as global.
.global sub!
Vsubstrate sub! 0 0

Vvss vss 0 0
Vvdd vdd 0 1.2
Viovss iovss 0 0
Viovdd iovdd 0 3.3
Vpad pad 0 0
Xpad vss vdd iovss iovdd p2c pad sg13g2_IOPadIn

* The pad rises from 0 to 3.3 V and falls back in 1 mV steps, and each sweep's pad
* and p2c voltages go to a file of their own for the test to read.
.control
dc vpad 0 3.3 0.001
wrdata rising.txt v(p2c)
dc vpad 3.3 0 -0.001
wrdata falling.txt v(p2c)
.endc
.end
