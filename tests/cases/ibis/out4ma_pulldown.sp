* sg13g2_IOPadOut4mA pulldown current at a pad of 4.2 V, typ_1p2V_3p3V_25C, written apart from templates/pad_dc.sp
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

* Two copies of the pad at 4.2 V, above iovdd, where the clamp diode to iovdd
* carries much of the current. One drives low, since c2p sits at vss. The other has
* its output transistors off, with the gate nodes that GateLevelUpInv drives held
* at their off rails.
Vlow low 0 4.2
Xlow vss vdd iovss iovdd vss low sg13g2_IOPadOut4mA
Voff off 0 4.2
Xoff vss vdd iovss iovdd vss off sg13g2_IOPadOut4mA
Vngate xoff.ngate iovss 0
Vpgate xoff.pgate iovdd 0

* A source's current counts into its positive node, so the current into each pad
* is its negative. The pulldown current is what driving low adds to the pad's
* current with the driver off.
.control
op
let driven_low = -i(vlow)
let driver_off = -i(voff)
let pulldown = driven_low - driver_off
print driven_low driver_off pulldown
.endc
.end
