pucbandgap idle supply current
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

.option savecurrents=0
.save i(vsupply) i(vsense1) i(vsense2)

.control
set num_threads=1
tran 0.1u 150u

* average over the settled tail
meas tran supply_current avg i(vsupply) from=100u to=150u
meas tran i1 avg i(vsense1) from=100u to=150u
meas tran i2 avg i(vsense2) from=100u to=150u

* subtract the delivered PTAT currents
let idle_ua = (-supply_current - i1 - i2) * 1e6
if i1 > 0.5e-6
  echo "idd_ua = $&idle_ua"
else
  echo "idd_ua = failed"
end
.endc
.end
