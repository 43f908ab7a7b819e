pucbandgap supply current in power-down
.include $ROOT/spice/pucbandgap.spice

* Integrate with Gear, because the trapezoidal rule rings by some 10 nA from step to
* step on a supply current of under 1 nA.
.option method=gear

* supply ramp through the board resistance
vsupply supply 0 pwl(0 0 10u {vdd})
rsupply supply vdd 10

* code 16, trim pins through 10 kOhm
rtrim4 vdd trim4 10k
rtrim3 0 trim3 10k
rtrim2 0 trim2 10k
rtrim1 0 trim1 10k
rtrim0 0 trim0 10k

* en held low through 10 kOhm
ren 0 en 10k

xdut vdd 0 vref iptat1 iptat2 trim4 trim3 trim2 trim1 trim0 en pucbandgap

* next-stage loads
xgate 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
cwire vref 0 0.5p
vsense1 iptat1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
vsense2 iptat2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4

.save i(vsupply) v(vref) i(vsense1)

.control
set num_threads=1
tran 0.1u 200u

* average over the settled tail, delivered PTAT currents included
meas tran supply_current avg i(vsupply) from=150u to=200u
meas tran vref_end avg v(vref) from=150u to=200u
meas tran i1_end avg i(vsense1) from=150u to=200u
let off = -supply_current * 1e9
echo "power-down: vref $&vref_end V, iptat1 $&i1_end A"
echo "off_na = $&off"
.endc
.end
