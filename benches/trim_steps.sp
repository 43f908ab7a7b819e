pucbandgap VREF at every trim code
.include $ROOT/build/pucbandgap_core.spice
.include $ROOT/build/pucbandgap_bias.spice
.include $ROOT/build/pucbandgap_startup.spice
.include $ROOT/build/pucbandgap_trim.spice
.include $ROOT/build/pucbandgap_enable.spice
.include $ROOT/spice/pucbandgap.spice
.include $ROOT/benches/running_state.inc

* supply through the board resistance
vsupply supply 0 dc {vdd}
rsupply supply vdd 10

* trim code, pins at the supply level through 10 kOhm
.param code=0
.include $ROOT/benches/trim_code.inc

* enable pin held high through 10 kOhm
ren vdd en 10k

xdut vdd 0 vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0 en pucbandgap

* next-stage loads
xgate 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
cwire vref 0 0.5p
vsense1 iptat1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
vsense2 iptat2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4

.control
set num_threads=1
let vrefs = vector(32)
let running = 1

* solve each code from the running-state guesses
let code = 0
while code < 32
  alterparam code = $&code
  reset
  op
  let vrefs[code] = v(vref)
  if i(vsense1) < 0.5e-6
    let running = 0
  end
  let vref_mv = v(vref) * 1000
  echo "code $&code vref $&vref_mv mV"
  let code = code + 1
end

* smallest step, then each bit's weight against its share of the full range
let steps = vrefs[1,31] - vrefs[0,30]
let step_min = vecmin(steps) * 1000
let mean_step = (vrefs[31] - vrefs[0]) / 31
let weights = vector(5)
let weights[0] = (vrefs[1] - vrefs[0]) / mean_step
let weights[1] = (vrefs[2] - vrefs[0]) / (2 * mean_step)
let weights[2] = (vrefs[4] - vrefs[0]) / (4 * mean_step)
let weights[3] = (vrefs[8] - vrefs[0]) / (8 * mean_step)
let weights[4] = (vrefs[16] - vrefs[0]) / (16 * mean_step)
let mean_mv = mean_step * 1000
echo "mean step $&mean_mv mV"
if running
  echo "step_min_mv = $&step_min"
  let bit = 0
  while bit < 5
    let weight = weights[bit]
    echo "bit $&bit weight $&weight steps per 2^bit"
    echo "bit_weight = $&weight"
    let bit = bit + 1
  end
else
  echo "step_min_mv = failed"
  echo "bit_weight = failed"
end
.endc
.end
