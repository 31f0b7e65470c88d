* One kit antenna diode swept from forward bias into reverse bias at 25 C
.lib cornerDIO.lib dio_tt
.temp 25
Vcathode cathode 0 0
Xdiode 0 cathode dantenna l=0.64um w=0.48um
.control
dc Vcathode -0.2 0.2 0.01
print v(cathode) i(Vcathode)
.endc
.end
