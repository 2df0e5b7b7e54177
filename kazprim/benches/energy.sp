energy: charge from VDD times VDD per decision at 250 MHz with a 1 mV input

* COMPARATOR
xdut inp inn clk outp outn vdd 0 boosted_comparator
cp outp 0 5f
cn outn 0 5f

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)

* INPUTS
vcm cm 0 {vicm}
vdp inp cm dc 0.5m
vdn cm inn dc 0.5m

.control
tran 10p 40n

* AVERAGE OVER CYCLES 3 TO 10
* The window spans 8 whole periods, so it holds 8 compare phases and 8 reset phases whatever its phase.
let supply_current = -i(vsupply)
meas tran supply_charge integ supply_current from=8n to=40n
let energy_fj = supply_charge * v(vdd)[0] / 8 * 1e15
print energy_fj
.endc

.end
