pucbandgap line regulation at codes 0, 16 and 31
.include $ROOT/build/pucbandgap_core.spice
.include $ROOT/build/pucbandgap_bias.spice
.include $ROOT/build/pucbandgap_startup.spice
.include $ROOT/build/pucbandgap_trim.spice
.include $ROOT/build/pucbandgap_enable.spice
.include $ROOT/spice/pucbandgap.spice

* supply through the board resistance, swept in dc
vsupply supply 0 dc {vdd}
rsupply supply vdd 10

* trim pins at the supply level through 10 kOhm
.param bit4=1 bit3=0 bit2=0 bit1=0 bit0=0
etrim4 drive4 0 vdd 0 {bit4}
etrim3 drive3 0 vdd 0 {bit3}
etrim2 drive2 0 vdd 0 {bit2}
etrim1 drive1 0 vdd 0 {bit1}
etrim0 drive0 0 vdd 0 {bit0}
rtrim4 drive4 trim4 10k
rtrim3 drive3 trim3 10k
rtrim2 drive2 trim2 10k
rtrim1 drive1 trim1 10k
rtrim0 drive0 trim0 10k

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

.save v(vref) v(vdd) i(vsense1)
.save v(xdut.vp) v(xdut.vn) v(xdut.xcore.p1) v(xdut.xcore.p2) v(xdut.xcore.a1) v(xdut.xcore.na) v(xdut.xcore.nb)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* sweep each code: 0, 16, 31
foreach code 0 16 31
  if $code = 0
    alterparam bit4=0
    alterparam bit3=0
    alterparam bit2=0
    alterparam bit1=0
    alterparam bit0=0
  end
  if $code = 16
    alterparam bit4=1
  end
  if $code = 31
    alterparam bit4=1
    alterparam bit3=1
    alterparam bit2=1
    alterparam bit1=1
    alterparam bit0=1
  end
  reset
  dc vsupply 3.0 5.5 0.05

  * check the loop at every point
  * A bare > in a let line redirects its output to a file, so the comparison is written gt.
  let running = vecmin(i(vsense1)) gt 0.5e-6
  let span = (vecmax(v(vref)) - vecmin(v(vref))) / 2.5 * 1000
  if running
    echo "mv_per_v = $&span"
  else
    echo "mv_per_v = failed"
  end

  * append this code's curve for the datasheet, after one header line
  let code = 0 * v(vref) + $code
  wrdata linereg.dat code v(vref)
  set appendwrite
  unset wr_vecnames

  let low = v(vref)[0]
  let high = v(vref)[length(v(vref)) - 1]
  echo "code $code vref $&low at 3.0 V, $&high at 5.5 V"

  * print the loop devices' source-drain voltages at code 16
  if $code = 16
    let last = length(v(vref)) - 1
    let mp1_vsd = v(vdd) - v(xdut.xcore.p1)
    let mp2_vsd = v(vdd) - v(xdut.xcore.p2)
    let mn1_vds = v(xdut.xcore.a1) - v(xdut.xcore.na)
    let mn2_vds = v(xdut.vn) - v(xdut.xcore.nb)
    let mp1_vsd_3v0 = mp1_vsd[0]
    let mp1_vsd_5v5 = mp1_vsd[last]
    echo "mp1_vsd_3v0 = $&mp1_vsd_3v0"
    echo "mp1_vsd_5v5 = $&mp1_vsd_5v5"
    let mp2_vsd_3v0 = mp2_vsd[0]
    let mp2_vsd_5v5 = mp2_vsd[last]
    echo "mp2_vsd_3v0 = $&mp2_vsd_3v0"
    echo "mp2_vsd_5v5 = $&mp2_vsd_5v5"
    let mn1_vds_3v0 = mn1_vds[0]
    let mn1_vds_5v5 = mn1_vds[last]
    echo "mn1_vds_3v0 = $&mn1_vds_3v0"
    echo "mn1_vds_5v5 = $&mn1_vds_5v5"
    let mn2_vds_3v0 = mn2_vds[0]
    let mn2_vds_5v5 = mn2_vds[last]
    echo "mn2_vds_3v0 = $&mn2_vds_3v0"
    echo "mn2_vds_5v5 = $&mn2_vds_5v5"
  end
end
.endc
.end
