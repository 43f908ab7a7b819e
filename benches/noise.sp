pucbandgap output noise at 10 Hz
.include $ROOT/spice/pucbandgap.spice

* supply through the board resistance
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 10

* Run at code 31, because every bypass switch is then off and R2 is largest.
* A fully-on switch gets negative thermal noise from the kit models.
rtrim4 vdd trim4 10k
rtrim3 vdd trim3 10k
rtrim2 vdd trim2 10k
rtrim1 vdd trim1 10k
rtrim0 vdd trim0 10k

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

* start near the running state, as the noise analysis solves its own operating point
.include $ROOT/benches/running_state.inc

.save v(vref) i(vsense1)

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

* noise power at 10 Hz with every contribution kept
save all
set sqrnoise
noise v(vref) vsupply lin 1 10 10 1

* write the contributions for the check that follows this run
setplot noise1
set filetype=ascii
if $running = 1
  write noise.raw
else
  echo "loop off, so no noise output"
end
.endc
.end
