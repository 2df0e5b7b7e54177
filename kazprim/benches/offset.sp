offset: input-referred offset by successive approximation in continuous 250 MHz operation

* COMPARATOR
xdut inp inn clk outp outn vdd 0 boosted_comparator

* LOADS
* skew = 1 puts 6 fF on OUTP and skew = -1 puts 6 fF on OUTN; 0 leaves 5 fF on both
.param skew=0
cp outp 0 {5f + 1f*max(skew, 0)}
cn outn 0 {5f + 1f*max(-skew, 0)}

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)

* INPUTS
* INP = vicm + vdp and INN = vicm - vdn, so each step alters vdp and vdn alone
vcm cm 0 {vicm}
vdp inp cm dc 0
vdn cm inn dc 0

.control
* SEARCH RANGE
let steps = 10
let span_mv = 64

* CLOCK
* Cycle 0 is a warm-up at the first step's input, so that TAIL and the latch start every counted
* decision from the state that the previous cycle left, as at 250 MHz.
let first_rise = 1n
let period = 4n
let read_after = 1.9n
let move_after = 3n

* PAUSES
* The transient pauses at each decision, 1.9 ns into the compare phase, and in the middle of the
* following reset phase, where the next step's input is set.
let cycle = 0
while cycle le steps
  let read_time = first_rise + cycle * period + read_after
  let move_time = first_rise + cycle * period + move_after
  stop when time = $&read_time
  stop when time = $&move_time
  let cycle = cycle + 1
end

* BISECTION
* Each step alters the sources within the one transient and never resets: a reset draws the
* mismatch again in plain ngspice.
let low_mv = -span_mv
let high_mv = span_mv
let stop_time = first_rise + steps * period + read_after
tran 10p $&stop_time
let cycle = 0
while cycle le steps
  let output = v(outp) - v(outn)
  if cycle gt 0
    let vin_mv = (low_mv + high_mv) / 2
    if output[length(output) - 1] gt 0
      let high_mv = vin_mv
    else
      let low_mv = vin_mv
    end
  end
  if cycle eq steps
    break
  end
  resume

  let vin_mv = (low_mv + high_mv) / 2
  let input = vin_mv * 0.5m
  alter vdp dc = $&input
  alter vdn dc = $&input
  resume
  let cycle = cycle + 1
end

let vos_mv = (low_mv + high_mv) / 2
print vos_mv
.endc

.end
