pucbandgap power-down and enable
.include $ROOT/build/pucbandgap_core.spice
.include $ROOT/build/pucbandgap_bias.spice
.include $ROOT/build/pucbandgap_startup.spice
.include $ROOT/build/pucbandgap_trim.spice
.include $ROOT/build/pucbandgap_enable.spice
.include $ROOT/spice/pucbandgap.spice

* supply ramp through the board resistance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* code 16, trim pins through 10 kOhm
rtrim4 vdd trim4 10k
rtrim3 0 trim3 10k
rtrim2 0 trim2 10k
rtrim1 0 trim1 10k
rtrim0 0 trim0 10k

* en through 10 kOhm with 100 ns edges: low through the ramp, high at 150 us,
* low for 2 us at 350 us and for 20 us at 550 us, low for good at 770 us
ven drive 0 pwl(0 0 150u 0 150.1u {vdd}
+ 350u {vdd} 350.1u 0 352u 0 352.1u {vdd}
+ 550u {vdd} 550.1u 0 570u 0 570.1u {vdd}
+ 770u {vdd} 770.1u 0)
ren drive en 10k

xdut vdd 0 vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0 en pucbandgap

* next-stage loads
xgate 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
cwire vref 0 0.5p
vsense1 iptat1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
vsense2 iptat2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4

.save v(vdd) v(en) v(vref) i(vsupply) i(vsense1) i(vsense2)
.save v(xdut.xcore.nb) v(xdut.xcore.na) v(xdut.xstartup.s) v(xdut.xstartup.ns)

.control
set num_threads=1
tran 0.1u 970u 0 0.1u

* off levels: after the ramp with en held low, and after en falls for good
meas tran idd_ramp avg i(vsupply) from=140u to=150u
meas tran idd_off avg i(vsupply) from=920u to=970u
meas tran vref_disabled max v(vref) from=0 to=150u
let off_na = -idd_off * 1e9
echo "off level after en falls: $&off_na nA"
let ramp_excess_na = abs(idd_off - idd_ramp) * 1e9
echo "ramp with en low: vref at most $&vref_disabled V, supply current $&ramp_excess_na nA from the off level"
echo "ramp_vref = $&vref_disabled"
echo "ramp_excess_na = $&ramp_excess_na"

* settled values before each en fall
meas tran final avg v(vref) from=330u to=350u
meas tran iptat1_final avg i(vsense1) from=330u to=350u
meas tran iptat2_final avg i(vsense2) from=330u to=350u
meas tran i1_end find i(vsense1) at=350u
meas tran vref_end find v(vref) at=350u
meas tran i1_toggle find i(vsense1) at=550u
meas tran vref_toggle find v(vref) at=550u
meas tran i1_last find i(vsense1) at=770u
meas tran vref_last find v(vref) at=770u

* the figures stand only for a loop that runs and lies in range before each fall
let valid = (i1_end gt 0.5e-6) and (vref_end gt 1.10) and (vref_end lt 1.30)
let valid = valid and (i1_toggle gt 0.5e-6) and (vref_toggle gt 1.10) and (vref_toggle lt 1.30)
let valid = valid and (i1_last gt 0.5e-6) and (vref_last gt 1.10) and (vref_last lt 1.30)
echo "running before each en fall: $&valid, vref $&vref_end V and I1 $&i1_end A at 350 us"
if valid
  echo "vref = $&final"
else
  echo "vref = failed"
end

* settle, peaks and firings after each rising edge of en
* Each window runs from the edge to the next fall. Settling counts from the edge
* to the last sample outside 1 % of final.
let drive = v(xdut.xstartup.s) - v(xdut.xstartup.ns)
let outside = (v(vref) gt final * 1.01) or (v(vref) lt final * 0.99)
let edges = vector(3)
let edges[0] = 150u
let edges[1] = 352u
let edges[2] = 570u
let ends = vector(3)
let ends[0] = 350u
let ends[1] = 550u
let ends[2] = 770u
let event = 0
while event < 3
  let t_edge = edges[event]
  let t_end = ends[event]
  let window = (time ge t_edge) and (time lt t_end)
  let settle = (vecmax(time * outside * window) - t_edge) * 1e6
  if settle < 0
    let settle = 0
  end
  meas tran vref_max max v(vref) from=$&t_edge to=$&t_end
  meas tran iptat1_max max i(vsense1) from=$&t_edge to=$&t_end
  meas tran iptat2_max max i(vsense2) from=$&t_edge to=$&t_end
  let iptat1_peak = iptat1_max / iptat1_final
  let iptat2_peak = iptat2_max / iptat2_final

  * count rising passes of the injectors' gate drive through half its peak
  let drive_peak = vecmax(drive * window)
  let above = (drive * window) gt (drive_peak / 2)
  let samples = length(above)
  let rises = mean(above[1,samples - 1] gt above[0,samples - 2]) * (samples - 1)
  echo "en edge $&event: settled after $&settle us, vref peak $&vref_max V, iptat peaks $&iptat1_peak and $&iptat2_peak, $&rises firings"

  if valid
    echo "fires = $&rises"
    if event eq 0
      echo "settle_us = $&settle"
      echo "vref_peak = $&vref_max"
      echo "iptat_peak = $&iptat1_peak"
      echo "iptat_peak = $&iptat2_peak"
    else
      echo "toggle_recover_us = $&settle"
      echo "toggle_peak = $&vref_max"
    end
  else
    echo "fires = failed"
    echo "settle_us = failed"
    echo "toggle_recover_us = failed"
  end
  let event = event + 1
end

* nodes A and B from the first fall of en on
* The filter across R2 pushes node B below ground, and vn's fall couples into
* node A and the replica's source.
meas tran node_b_low min v(xdut.xcore.nb) from=350u to=970u
meas tran node_a_low min v(xdut.xcore.na) from=350u to=970u
meas tran replica_low min v(xdut.xstartup.ns) from=350u to=970u
echo "lowest replica source $&replica_low V"
if valid
  echo "node_b_min = $&node_b_low"
  echo "node_a_min = $&node_a_low"
else
  echo "node_b_min = failed"
  echo "node_a_min = failed"
end

* write the curves for the datasheet on a 1 us grid, currents in uA
set transient = $curplot
setplot new
compose time start=0 stop=970u step=1u
setscale time
let vdd = interpolate({$transient}.v(vdd))
let en = interpolate({$transient}.v(en))
let vref = interpolate({$transient}.v(vref))
let iptat1 = interpolate({$transient}.i(vsense1)) * 1e6
let idd = -interpolate({$transient}.i(vsupply)) * 1e6
set wr_singlescale
set wr_vecnames
wrdata enable.dat vdd en vref iptat1 idd
.endc
.end
