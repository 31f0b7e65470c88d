* sg13g2_IOPadIn pad capacitance by small-signal analysis at slow_1p08V_3p0V_125C
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerDIO.lib dio_ss
.include sg13g2_io_ngspice.spi
.temp 125

* The rppd bulk sub! is the substrate, which the kit's CDL takes as global.
.global sub!
Vsubstrate sub! 0 0

Vvss vss 0 0
Vvdd vdd 0 1.08
Viovss iovss 0 0
Viovdd iovdd 0 3

Vpad pad 0 DC 0 AC 1
Cp2c p2c 0 0.24p
Xpad vss vdd iovss iovdd p2c pad sg13g2_IOPadIn

* At each bias from 0 to 3 V in 50 mV steps, the pad's capacitance is the imaginary
* part of its admittance at 10 MHz over 2 pi f. The mean over the swing, by the
* trapezoid rule, is the charge that one full swing moves, over the swing.
.control
let steps = 60
let index = 0
let sum = 0
let lowest = 1
let highest = 0
while index le steps
  let bias = 3 * index / steps
  alter vpad dc = bias
  ac lin 1 1e7 1e7
  let farad = -imag(i(vpad)) / (2 * pi * 1e7)
  let weight = 1 - 0.5 * ((index eq 0) + (index eq steps))
  let sum = sum + weight * farad
  let lowest = lowest * (lowest le farad) + farad * (farad lt lowest)
  let highest = highest * (highest ge farad) + farad * (farad gt highest)
  let index = index + 1
end
let pad_capacitance = sum / steps
print pad_capacitance
print lowest
print highest
.endc
.end
