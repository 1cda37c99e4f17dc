Trim DAC steps into the filter's output

* The filter holds each output near vcm through 1/gm, 2.1 to 2.8 mS over the
* corners, so the load is 390 ohm to vcm as at typical.
.param rload = 390

* feed supply, common mode and the bias current
Vdd vdd 0 {vdd}
Vcm vcm 0 0.8
Ibias vdd ibias 10u
Vref_src vref_src 0 0.70625
Rref vref_src vref 2

* code levels, set by the control loop
V4 trim4 0 0
V3 trim3 0 0
V2 trim2 0 0
V1 trim1 0 0
V0 trim0 0 0
Vb4 trimb4 0 {vdd}
Vb3 trimb3 0 {vdd}
Vb2 trimb2 0 {vdd}
Vb1 trimb1 0 {vdd}
Vb0 trimb0 0 {vdd}
Vh trim_half 0 0
Vhb trim_halfb 0 {vdd}

Xdac trim4 trim3 trim2 trim1 trim0 trimb4 trimb3 trimb2 trimb1 trimb0 trim_half trim_halfb
+ outp outn vref ibias vdd 0 hamsub_trimdac

* load each output with 1/gm to vcm
Rp outp vcm {rload}
Rn outn vcm {rload}

* Stand for the flash input on each output. An .op does not see it.
Cflashp outp 0 0.5p
Cflashn outn 0 0.5p

.include ../cells/hamsub_trimdac.spice

.control
* Tighten the tolerances because one step is a few microamps on a 0.8 V node.
option reltol=1e-6 abstol=1e-14 vntol=1e-9

* Keep the records in the const plot, because every op opens a plot of its own.
setplot const
let supply = 0
let levels = vector(32)
let halves = vector(32)
let code = 0
op
let const.supply[0] = v(vdd)

* Step through the 32 codes, each with the half unit off and on. Each code moves
* one unit from outp to outn, so outp - outn rises by two unit currents in 1/gm.
while code < 32
  let rest = code
  let weight = 16
  foreach index 4 3 2 1 0
    let bit = floor(rest / weight)
    let rest = rest - bit * weight
    let weight = weight / 2
    let high = bit * supply
    let low = supply - high
    alter v$index dc = $&high
    alter vb$index dc = $&low
  end
  alter vh dc = 0
  alter vhb dc = $&supply
  op
  let const.levels[code] = v(outp) - v(outn)
  alter vh dc = $&supply
  alter vhb dc = 0
  op
  let const.halves[code] = v(outp) - v(outn)
  let code = code + 1
end

* mean step, largest code step error and half step error, in mean steps
setplot const
let average = (levels[31] - levels[0]) / 31
let steps = levels[1,31] - levels[0,30]
let code_step_error = vecmax(abs(steps / average - 1))
let half_step_error = vecmax(abs((halves - levels) / average - 0.5))
let step_error = code_step_error
if half_step_error > step_error
  let step_error = half_step_error
end
let step_mv = 1e3 * average
echo "step_mv = $&step_mv"
echo "code_step_error = $&code_step_error"
echo "half_step_error = $&half_step_error"
echo "step_error = $&step_error"

* each bit and the half unit in mean units
let bit4_units = (levels[16] - levels[0]) / average
let bit3_units = (levels[8] - levels[0]) / average
let bit2_units = (levels[4] - levels[0]) / average
let bit1_units = (levels[2] - levels[0]) / average
let bit0_units = (levels[1] - levels[0]) / average
let half_units = mean(halves - levels) / average
echo "bit4_units = $&bit4_units"
echo "bit3_units = $&bit3_units"
echo "bit2_units = $&bit2_units"
echo "bit1_units = $&bit1_units"
echo "bit0_units = $&bit0_units"
echo "half_units = $&half_units"
.endc
.end
