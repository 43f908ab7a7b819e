pucbandgap supply rejection at 1 kHz
.include $ROOT/spice/pucbandgap.spice

* supply with its ac ripple, through the board resistance
vsupply supply 0 dc {vdd} ac 1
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

* sweep ten points a decade
* The figure is read at index 20 rather than by meas, because meas would print a figure of its own.
ac dec 10 10 10meg
let rejection = -db(v(vref))
let rejection_1k = rejection[20]
let on_grid = abs(real(frequency[20]) - 1000) lt 1e-3
if ($running = 1) and on_grid
  echo "psr_db = $&rejection_1k"
else
  echo "psr_db = failed"
end

* write the curve for the datasheet
set wr_singlescale
set wr_vecnames
wrdata psr.dat rejection
.endc
.end
