offset_threshold: the offset bench with the zero-bias threshold of one input device recorded at each step

* COMPARATOR
xdut inp inn clk outp outn vdd 0 boosted_comparator

* LOADS
* skew = 1 puts 6 fF on OUTP and skew = -1 puts 6 fF on OUTN; 0 leaves 5 fF on both
.param skew=0
cp outp 0 {5f + 1f*max(skew, 0)}
cn outn 0 {5f + 1f*max(-skew, 0)}

* SUPPLY AND CLOCK
* Each step starts from the operating point with CLK low, which is already the reset state, so the
* first edge comes at 0.2 ns. At 1 ns it cost the search a quarter more time and moved no figure.
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 0.2n 30p 30p 1.97n 4n)

* INPUTS
* INP = vicm + vdp and INN = vicm - vdn, so each step alters vdp and vdn alone
vcm cm 0 {vicm}
vdp inp cm dc 0
vdn cm inn dc 0

.control
* SEARCH RANGE
let steps = 10
let span_mv = 64

* BISECTION
* Each step alters the sources and never resets: a reset draws the mismatch again in plain ngspice.
* The decision is the sign of OUTP - OUTN at 2.1 ns, 1.9 ns into the compare phase.
let thresholds = vector(steps)
let low_mv = -span_mv
let high_mv = span_mv
let step = 0
while step lt steps
  let vin_mv = (low_mv + high_mv) / 2
  let input = vin_mv * 0.5m
  alter vdp dc = $&input
  alter vdn dc = $&input
  tran 10p 2.1n
  let thresholds[step] = @n.xdut.xmi.xa0.nsg13_lv_nmos[vto]

  let output = v(outp) - v(outn)
  if output[length(output) - 1] gt 0
    let high_mv = vin_mv
  else
    let low_mv = vin_mv
  end
  let step = step + 1
end

let vos_mv = (low_mv + high_mv) / 2
print vos_mv
let threshold_first = thresholds[0]
let threshold_last = thresholds[steps - 1]
print threshold_first
print threshold_last
.endc

.end
