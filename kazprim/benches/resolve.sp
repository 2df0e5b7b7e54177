resolve: +input_mv and -input_mv each decided in the input's sign within window_ns of CLK rising

* COMPARATOR
xdut inp inn clk outp outn vdd 0 boosted_comparator
cp outp 0 5f
cn outn 0 5f

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 1n 30p 30p 1.97n 4n)

* INPUTS
* INP = vicm + vdp and INN = vicm - vdn, so the sign is stepped by altering vdp and vdn alone
* 30 mV unless the row's at gives input_mv, which signoff writes after this line (ngspice takes the last)
.param input_mv = 30
vcm cm 0 {vicm}
vdp inp cm dc {input_mv * 0.5e-3}
vdn cm inn dc {input_mv * 0.5e-3}

* WINDOW
vwindow window 0 {window_ns}

.control
let half_input = @vdp[dc]
let resolved = 1
let longest_ns = 0

foreach sign 1 -1
  let input = $sign * half_input
  alter vdp dc = $&input
  alter vdn dc = $&input
  tran 10p 3.5n

  * FIRST CROSSING IN THE INPUT'S SIGN
  * A loop rather than a measure: a wrong-sign decision must still print a number.
  let t = time
  let clock = v(clk)
  let output = $sign * (v(outp) - v(outn))
  let half = v(vdd)[0] / 2
  let n = length(t)
  let rise = 0
  let fall = t[n - 1]
  let crossing = 0
  let comparing = 0
  let i = 1
  while i < n
    if comparing = 0
      if clock[i] ge half
        let rise = t[i - 1] + (half - clock[i - 1]) * (t[i] - t[i - 1]) / (clock[i] - clock[i - 1])
        let comparing = 1
      end
    else
      if output[i] ge half
        let crossing = t[i - 1] + (half - output[i - 1]) * (t[i] - t[i - 1]) / (output[i] - output[i - 1])
        break
      end
      if clock[i] lt half
        let fall = t[i - 1] + (half - clock[i - 1]) * (t[i] - t[i - 1]) / (clock[i] - clock[i - 1])
        break
      end
    end
    let i = i + 1
  end

  * NO CROSSING BEFORE CLK FALLS GIVES THE COMPARE PHASE
  let window_ns = v(window)[0]
  if crossing gt 0
    let delay_ns = (crossing - rise) * 1e9
    if delay_ns gt window_ns
      let resolved = 0
    end
  else
    let delay_ns = (fall - rise) * 1e9
    let resolved = 0
  end
  if delay_ns gt longest_ns
    let longest_ns = delay_ns
  end
end

let delay_ns = longest_ns
print resolved
print delay_ns
.endc

.end
