* Pads of sg13g2_IOPadTriOut16mA and sg13g2_IOPadInOut30mA released and driven, at typ_1p2V_3p3V_25C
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
Vc2p c2p 0 0
Vc2p_en c2p_en 0 0

* Each pad hangs on a resistor to its own source. 1 Ohm sweeps the pad, and 26 kOhm
* is a pull like signoff's logic bench.
Vtri tri_far 0 0
Rtri tri tri_far 1
Xtri vss vdd iovss iovdd c2p c2p_en tri sg13g2_IOPadTriOut16mA
Vinout inout_far 0 0
Rinout inout inout_far 1
Xinout vss vdd iovss iovdd p2c c2p c2p_en inout sg13g2_IOPadInOut30mA

* With c2p_en low, each pad is swept over the pad supply at either level of c2p and its
* largest current is kept. With c2p_en high, each pad is pulled toward the rail that c2p
* does not select.
.control
let tri_released = 0
let inout_released = 0
foreach level 0 1.2
  alter vc2p dc = $level
  dc vtri 0 3.3 0.05
  let worst = vecmax(abs(i(vtri)))
  if worst > tri_released
    let tri_released = worst
  end
  dc vinout 0 3.3 0.05
  let worst = vecmax(abs(i(vinout)))
  if worst > inout_released
    let inout_released = worst
  end
end
print tri_released
print inout_released

alter vc2p_en dc = 1.2
alter rtri = 26k
alter rinout = 26k
alter vc2p dc = 0
alter vtri dc = 3.3
alter vinout dc = 3.3
op
let tri_driven_low = v(tri)
let inout_driven_low = v(inout)
print tri_driven_low
print inout_driven_low
alter vc2p dc = 1.2
alter vtri dc = 0
alter vinout dc = 0
op
let tri_driven_high = v(tri)
let inout_driven_high = v(inout)
print tri_driven_high
print inout_driven_high
.endc
.end
