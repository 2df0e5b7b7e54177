pattern: 16 decisions on alternating +1 mV and -1 mV inputs at 250 MHz

* COMPARATOR
xdut inp inn clk outp outn vdd 0 boosted_comparator
cp outp 0 5f
cn outn 0 5f

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)

* INPUTS
* +1 mV in even cycles and -1 mV in odd ones, switched 1 ns into each reset phase
vcm cm 0 {vicm}
vdp inp cm pulse(0.5m -0.5m 4n 30p 30p 3.97n 8n)
vdn cm inn pulse(0.5m -0.5m 4n 30p 30p 3.97n 8n)

.control
tran 10p 66n

* DECISIONS
* Each is read 100 ps before CLK starts to fall; one short of VDD/2 in its input's sign counts 0.
let t = time
let output = v(outp) - v(outn)
let half = v(vdd)[0] / 2
let n = length(t)
let cycles = 16
let sample = 2.9n
let period = 4n
let expected = 1
let cycle = 0
let correct = 0
let i = 0
while i < n
  if t[i] ge sample
    if expected * output[i] ge half
      let correct = correct + 1
    end
    let cycle = cycle + 1
    if cycle ge cycles
      break
    end
    let sample = sample + period
    let expected = -expected
  end
  let i = i + 1
end

print correct
.endc

.end
