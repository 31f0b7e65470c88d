* sg13g2_IOPadInOut30mA c2p_en to pad three_state_disable at typ_1p2V_3p3V_25C, both edges, written apart from templates/disable.sp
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

* 170 ps from 90% to 10% is 212.5 ps rail to rail, starting at 2 ns.
Ven c2p_en 0 PWL(0 1.2 2n 1.2 2.2125n 0)

* One pad is driven low against 1 kOhm to iovdd (0 to Z), the other high against
* 1 kOhm to iovss (1 to Z). Each p2c gets a node of its own and no load, since the two
* receivers would otherwise fight over one node.
Xlow vss vdd iovss iovdd p2c_low vss c2p_en pad_low sg13g2_IOPadInOut30mA
Rlow pad_low iovdd 1k
Xhigh vss vdd iovss iovdd p2c_high vdd c2p_en pad_high sg13g2_IOPadInOut30mA
Rhigh pad_high iovss 1k

* Each pad's driven level is its mean over the nanosecond before the enable falls. A
* delay ends where the pad has left that level by 10% of iovdd, 0.33 V. We measure the
* delay again to a 0.66 V move, and with both fixtures at 2 kOhm, to show how far a
* factor of two in either moves it.
.control
tran 1p 8n
meas tran low avg v(pad_low) from=1n to=1.9n
meas tran high avg v(pad_high) from=1n to=1.9n
let low_mark = low + 0.33
let high_mark = high - 0.33
meas tran rise_delay trig v(c2p_en) val=0.6 fall=1 targ v(pad_low) val=$&low_mark rise=1
meas tran fall_delay trig v(c2p_en) val=0.6 fall=1 targ v(pad_high) val=$&high_mark fall=1
meas tran rise_transition trig v(pad_low) val=0.33 rise=1 targ v(pad_low) val=2.97 rise=1
meas tran fall_transition trig v(pad_high) val=2.97 fall=1 targ v(pad_high) val=0.33 fall=1

let low_far = low + 0.66
let high_far = high - 0.66
meas tran rise_delay_double_move trig v(c2p_en) val=0.6 fall=1 targ v(pad_low) val=$&low_far rise=1
meas tran fall_delay_double_move trig v(c2p_en) val=0.6 fall=1 targ v(pad_high) val=$&high_far fall=1

alter rlow 2k
alter rhigh 2k
tran 1p 8n
meas tran low_double_fixture avg v(pad_low) from=1n to=1.9n
meas tran high_double_fixture avg v(pad_high) from=1n to=1.9n
let low_mark = low_double_fixture + 0.33
let high_mark = high_double_fixture - 0.33
meas tran rise_delay_double_fixture trig v(c2p_en) val=0.6 fall=1 targ v(pad_low) val=$&low_mark rise=1
meas tran fall_delay_double_fixture trig v(c2p_en) val=0.6 fall=1 targ v(pad_high) val=$&high_mark fall=1
.endc
.end
