pucbandgap brown-out: supply dips and recovery
.include $ROOT/build/pucbandgap_core.spice
.include $ROOT/build/pucbandgap_bias.spice
.include $ROOT/build/pucbandgap_startup.spice
.include $ROOT/build/pucbandgap_trim.spice
.include $ROOT/build/pucbandgap_enable.spice
.include $ROOT/spice/pucbandgap.spice

* ramp up, then four dips 300 us apart with 1 us edges:
* to 0.8 V for 2 us and 20 us, then to 2.0 V for 2 us and 20 us
vsupply supply 0 pwl(0 0 10u {vdd}
+ 200u {vdd} 201u 0.8 203u 0.8 204u {vdd}
+ 500u {vdd} 501u 0.8 521u 0.8 522u {vdd}
+ 800u {vdd} 801u 2.0 803u 2.0 804u {vdd}
+ 1100u {vdd} 1101u 2.0 1121u 2.0 1122u {vdd})
rsupply supply vdd 10

* code 16, trim pins through 10 kOhm
rtrim4 vdd trim4 10k
rtrim3 0 trim3 10k
rtrim2 0 trim2 10k
rtrim1 0 trim1 10k
rtrim0 0 trim0 10k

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

.save v(vdd) v(vref) i(vsense1)

.control
set num_threads=1
tran 0.1u 1400u 0 0.2u

* judge each dip from its start to 250 us after the supply's return
let starts = vector(4)
let starts[0] = 200u
let starts[1] = 500u
let starts[2] = 800u
let starts[3] = 1100u
let returns = vector(4)
let returns[0] = 204u
let returns[1] = 522u
let returns[2] = 804u
let returns[3] = 1122u
let dip = 0
while dip < 4
  let t_start = starts[dip]
  let t_return = returns[dip]
  let t_final = t_return + 200u
  let t_end = t_return + 250u
  meas tran final avg v(vref) from=$&t_final to=$&t_end
  meas tran peak max v(vref) from=$&t_start to=$&t_end
  meas tran i1_end find i(vsense1) at=$&t_end
  meas tran vref_end find v(vref) at=$&t_end

  * recovery: last sample outside 1 % of final, counted from the supply's return
  let window = (time ge t_return) and (time le t_end)
  let outside = (v(vref) gt final * 1.01) or (v(vref) lt final * 0.99)
  let recover = vecmax(time * outside * window) - t_return
  if recover < 0
    let recover = 0
  end
  let recover_us = recover * 1e6
  echo "dip $&dip: peak $&peak V, back in $&recover_us us, vref $&vref_end V and I1 $&i1_end A at the end"

  * the figures stand only for a running loop in range at the end of the window
  if (i1_end > 0.5e-6) and (vref_end > 1.10) and (vref_end < 1.30)
    echo "vref_peak = $&peak"
    echo "recover_us = $&recover_us"
  else
    echo "vref_peak = failed"
    echo "recover_us = failed"
  end
  let dip = dip + 1
end

* write the curves for the datasheet on a 1 us grid
* The run holds many adaptive points, so the nodes are interpolated onto a plot of their own.
set transient = $curplot
setplot new
compose time start=0 stop=1400u step=1u
setscale time
let vdd = interpolate({$transient}.v(vdd))
let vref = interpolate({$transient}.v(vref))
set wr_singlescale
set wr_vecnames
wrdata brownout.dat vdd vref
.endc
.end
