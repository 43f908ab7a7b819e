pucbandgap start-up from a supply ramp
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

.save v(vdd) v(vref) i(vsense1) i(vsense2) v(xdut.xstartup.s) v(xdut.xstartup.ns)

.control
set num_threads=1
tran 0.1u 400u 0 0.1u

* final value over the last 50 us
meas tran final avg v(vref) from=350u to=400u
meas tran i1_end find i(vsense1) at=400u
meas tran vref_end find v(vref) at=400u

* settle time: last sample outside 1 % of final, from the start of the ramp
let outside = (v(vref) gt final * 1.01) or (v(vref) lt final * 0.99)
let settle = vecmax(time * outside) * 1e6
echo "vref at 400 us $&vref_end V, I1 $&i1_end A"

* the figures stand only for a running loop in range
let valid = (i1_end gt 0.5e-6) and (vref_end gt 1.10) and (vref_end lt 1.30)
if valid
  echo "settle_us = $&settle"
else
  echo "settle_us = failed"
end

* peaks against final values
meas tran vref_max max v(vref)
meas tran iptat1_final avg i(vsense1) from=350u to=400u
meas tran iptat2_final avg i(vsense2) from=350u to=400u
meas tran iptat1_max max i(vsense1)
meas tran iptat2_max max i(vsense2)
let iptat1_peak = iptat1_max / iptat1_final
let iptat2_peak = iptat2_max / iptat2_final
if valid
  echo "vref_peak = $&vref_max"
  echo "iptat_peak = $&iptat1_peak"
  echo "iptat_peak = $&iptat2_peak"
else
  echo "vref_peak = failed"
  echo "iptat_peak = failed"
end

* firings: rising passes of the injectors' gate drive through half its peak
let drive = v(xdut.xstartup.s) - v(xdut.xstartup.ns)
let drive_peak = vecmax(drive)
let above = drive gt (drive_peak / 2)
let samples = length(above)
let rises = mean(above[1,samples - 1] gt above[0,samples - 2]) * (samples - 1)
if valid
  echo "fires = $&rises"
else
  echo "fires = failed"
end

* release: last time the injectors' gate drive stands above half its peak
* A loop that never runs has no release, so the search is left out there.
if valid
  let release_time = vecmax(time * above)
  if release_time > 399u
    let release_time = 399u
  end
  meas tran i1_release find i(vsense1) at=$&release_time
  let release_pct = 100 * i1_release / iptat1_final
  let release_us = release_time * 1e6
  echo "injector drive peak $&drive_peak V, released at $&release_us us"
  echo "release_pct = $&release_pct"
end

* write the curves for the datasheet on a 1 us grid, currents in uA
* The run holds about 4000 adaptive points, so both nodes are interpolated onto a plot of their own.
set transient = $curplot
setplot new
compose time start=0 stop=400u step=1u
setscale time
let vdd = interpolate({$transient}.v(vdd))
let vref = interpolate({$transient}.v(vref))
let iptat1 = interpolate({$transient}.i(vsense1)) * 1e6
let iptat2 = interpolate({$transient}.i(vsense2)) * 1e6
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd vref iptat1 iptat2
.endc
.end
