delay_continuous: decision delay of each of 16 decisions on alternating +1 mV and -1 mV at 250 MHz, CLK from sg13g2_buf_4

* COMPARATOR
xdut inp inn clk outp outn vdd 0 boosted_comparator
cp outp 0 5f
cn outn 0 5f

* SUPPLY AND CLOCK
* CLK comes from the kit's sg13g2_buf_4 on a supply of its own, as the Ports table asks of a user.
* The kit's .spiceinit puts the standard cells' folder on the source path.
.include sg13g2_stdcell.spice
vsupply vdd 0 {vdd}
vdriver driver 0 {vdd}
vpulse pulse 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
xdriver clk pulse driver 0 sg13g2_buf_4

* INPUTS
* +1 mV in even cycles and -1 mV in odd ones, switched in the middle of each reset phase
vcm cm 0 {vicm}
vdp inp cm pulse(0.5m -0.5m 4n 30p 30p 3.97n 8n)
vdn cm inn pulse(0.5m -0.5m 4n 30p 30p 3.97n 8n)

.control
tran 10p 64n

* FIRST CROSSING IN EACH INPUT'S SIGN
* A loop rather than a measure: a wrong-sign decision must still print a number, and a decision
* with no crossing in its input's sign before CLK falls prints the length of its compare phase.
let t = time
let clock = v(clk)
let output = v(outp) - v(outn)
let half = v(vdd)[0] / 2
let n = length(t)
let cycles = 16
let cycle = 0
let expected = 1
let comparing = 0
let decided = 0
let rise = 0
let i = 1
while i < n
  if comparing = 0
    if clock[i - 1] lt half
      if clock[i] ge half
        let rise = t[i - 1] + (half - clock[i - 1]) * (t[i] - t[i - 1]) / (clock[i] - clock[i - 1])
        let comparing = 1
        let decided = 0
      end
    end
  else
    if decided = 0
      if expected * output[i] ge half
        let crossing = t[i - 1] + (half - expected * output[i - 1]) * (t[i] - t[i - 1]) / (expected * output[i] - expected * output[i - 1])
        let delay_ns = (crossing - rise) * 1e9
        print delay_ns
        let decided = 1
      end
    end
    if clock[i] lt half
      if decided = 0
        let fall = t[i - 1] + (half - clock[i - 1]) * (t[i] - t[i - 1]) / (clock[i] - clock[i - 1])
        let delay_ns = (fall - rise) * 1e9
        print delay_ns
      end
      let comparing = 0
      let expected = -expected
      let cycle = cycle + 1
      if cycle ge cycles
        break
      end
    end
  end
  let i = i + 1
end
.endc

.end
