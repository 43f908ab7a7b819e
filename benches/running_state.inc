* Starting guesses near the running state
* Taken from the operating point at tt and 27 C. They help an analysis that solves its
* operating point from scratch (noise, dc temp) to converge without gmin stepping, and
* fix no node, so each bench still checks that the loop runs.
.nodeset v(xdut.vp)={vdd-1.24} v(xdut.vpc)={vdd-1.76} v(xdut.vn)=1.69 v(xdut.vnc)=2.21 v(vref)=1.2
.nodeset v(xdut.xcore.na)=0.68 v(xdut.xcore.nb)=0.68 v(xdut.xcore.e1)=0.64 v(xdut.xcore.a1)=0.96
.nodeset v(xdut.xbias.ng)=0.96 v(xdut.xstartup.s)=0.63 v(xdut.xstartup.ns)=0.63
