resistor divider noise with a known answer
v1 in 0 dc 0 ac 1
r1 in out 2meg
r2 out 0 2meg
.control
set sqrnoise
noise v(out) v1 lin 1 10 10 1
setplot noise1
set filetype=ascii
write noise.raw
.endc
.end
