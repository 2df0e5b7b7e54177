moscap_value: moscap small-signal capacitance from G to B at VGS = VDD against the value asked

* VALUE ASKED, in fF
.param value_ff=100
.csparam value_ff={value_ff}

* CAPACITOR
xcap g 0 moscap

* GATE AT VDD
vgate g 0 dc {vdd} ac 1

* CAPACITANCE AT 1 MHZ
.control
ac lin 1 1meg 1meg
let capacitance_ff = -imag(i(vgate)) / (2 * pi * 1meg) * 1e15
let error_pct = 100 * (capacitance_ff / value_ff - 1)
print error_pct
.endc

.end
