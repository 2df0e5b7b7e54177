mirror_ratio: mirror output current against its design ratio times 10 uA, output drain at the input's voltage

* DESIGN RATIO AND INPUT CURRENT
.param ratio=2 input_current=10u
.csparam ratio={ratio}
.csparam input_current={input_current}

* MIRROR
xmirror in out 0 0 mirror

* INPUT
vsupply vdd 0 {vdd}
iin vdd in dc {input_current}

* OUTPUT DRAIN AT THE INPUT'S VOLTAGE
* The follower holds the output drain at v(in) without loading the input, and vout reads the output current.
efollow hold 0 in 0 1
vout hold out 0

.control
op
let error_pct = 100 * (i(vout) / (ratio * input_current) - 1)
print error_pct
.endc

.end
