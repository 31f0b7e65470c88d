* sg13g2_IOPadOut4mA pad capacitance with the driver forced off, by small-signal analysis at typ_1p2V_3p3V_25C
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

* c2p sits at vss, and the gates of both output transistors are held at their off
* rails, the n gate at iovss and the p gate at iovdd.
Vpad pad 0 DC 0 AC 1
Xpad vss vdd iovss iovdd vss pad sg13g2_IOPadOut4mA
Vngate xpad.ngate iovss 0
Vpgate xpad.pgate iovdd 0

* At each bias from 0 to 3.3 V in 50 mV steps, the pad's capacitance is the imaginary
* part of its admittance at 10 MHz over 2 pi f. The mean over the swing, by the
* trapezoid rule, is the charge that one full swing moves, over the swing.
.control
let steps = 66
let index = 0
let sum = 0
while index le steps
  let bias = 3.3 * index / steps
  alter vpad dc = bias
  ac lin 1 1e7 1e7
  let farad = -imag(i(vpad)) / (2 * pi * 1e7)
  let weight = 1 - 0.5 * ((index eq 0) + (index eq steps))
  let sum = sum + weight * farad
  let index = index + 1
end
let pad_capacitance = sum / steps
print pad_capacitance
.endc
.end
