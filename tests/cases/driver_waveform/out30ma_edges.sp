* sg13g2_IOPadOut30mA pad edges into 30 pF at typ_1p2V_3p3V_25C, written apart from templates/driver_waveform.sp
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

* 20 ps from 10% to 90% is 25 ps rail to rail. c2p rises at 1 ns and falls at 31 ns.
Vc2p c2p 0 PWL(0 0 1n 0 1.025n 1.2 31n 1.2 31.025n 0)
Cpad pad 0 30p
Xdriver vss vdd iovss iovdd c2p pad sg13g2_IOPadOut30mA

.tran 1p 60n 0 5p
.meas tran rise_10 when v(pad)=0.33 rise=1
.meas tran rise_20 when v(pad)=0.66 rise=1
.meas tran rise_50 when v(pad)=1.65 rise=1
.meas tran rise_80 when v(pad)=2.64 rise=1
.meas tran rise_90 when v(pad)=2.97 rise=1
.meas tran rise_98 when v(pad)=3.234 rise=1
.meas tran fall_10 when v(pad)=2.97 fall=1
.meas tran fall_20 when v(pad)=2.64 fall=1
.meas tran fall_50 when v(pad)=1.65 fall=1
.meas tran fall_80 when v(pad)=0.66 fall=1
.meas tran fall_90 when v(pad)=0.33 fall=1
.meas tran fall_98 when v(pad)=0.066 fall=1
.end
