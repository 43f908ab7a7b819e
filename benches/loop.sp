pucbandgap return ratio of the self-biased loop

* supply through the board resistance
vsupply supply 0 dc {vdd}
rsupply supply vdd 10

* code 16, trim pins through 10 kOhm
rtrim4 vdd trim4 10k
rtrim3 0 trim3 10k
rtrim2 0 trim2 10k
rtrim1 0 trim1 10k
rtrim0 0 trim0 10k

* the top level with injection sources between vn and MN1's gate (vng)
xcore vdd 0 vp vpc vn vng vnc vref iptat1 iptat2 b4 b3 b2 b1 b0 pd pucbandgap_core
xbias vdd 0 vp vpc vnc pucbandgap_bias
xstartup vdd 0 vn vp vpc vnc pd pdb pucbandgap_startup
xtrim vdd 0 trim4 trim3 trim2 trim1 trim0 b4 b3 b2 b1 b0 pucbandgap_trim
xenable vdd 0 en pd pdb pucbandgap_enable
ren vdd en 10k
vprobe vng vn dc 0 ac 1
iprobe 0 vn dc 0 ac 0

* next-stage loads
xgate 0 vref 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=20 L=2
cwire vref 0 0.5p
vsense1 iptat1 load1 0
xload1 load1 load1 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4
vsense2 iptat2 load2 0
xload2 load2 load2 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=2 L=4

.save v(vn) v(vng) i(vsense1) i(vprobe)

.control
set num_threads=1

* check the loop at the operating point
op
let current = i(vsense1)
echo "loop current $&current A at the operating point"
set running = 0
if current > 0.5e-6
  set running = 1
end

* Inject a voltage, then a current, at the same point and combine them (Middlebrook),
* because MN1's gate loads vn at high frequency and a voltage injection alone reads high.
ac dec 10 1 100meg
let voltage_ratio = v(vn) / v(vng)
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 10 1 100meg
let current_ratio = (-i(vprobe) - 1) / (-i(vprobe))
let impedance_ratio = (ac1.voltage_ratio - 1) / (current_ratio - 1)
let ratio = mag((ac1.voltage_ratio + impedance_ratio) / (1 + impedance_ratio))
let peak = vecmax(ratio)
let ratio_dc = ratio[0]
let voltage_peak = vecmax(mag(ac1.voltage_ratio))
echo "loop gain $&ratio_dc at 1 Hz, voltage injection alone peaks at $&voltage_peak"
if $running = 1
  echo "gain_max = $&peak"
else
  echo "gain_max = failed"
end
.endc
.end
