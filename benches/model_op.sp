roapeak model operating point
* header.spice and cells.spice are the run's corner and netlists; the model writes them
* into the run folder and includes this deck's other files by their full paths
.include header.spice
.include cells.spice
.include ../spice/roapeak.spice
.include photodiode.spice
vdd vdd 0 {vdd}
iph 0 pd dc 0
xpd pd in photodiode
xdut in out ref vdd 0 roapeak
cout out 0 100f
cref ref 0 100f
.control
op
* the blocks' ports, top-level nets only
print v(in) v(xdut.xopen.out_m) v(xdut.xopen.lx_m) v(xdut.in_d) v(xdut.xopen.out_d) v(xdut.xopen.lx_d) > op.txt
print v(xdut.xopen.vcas) v(xdut.xopen.vbp) v(xdut.xopen.vrb) v(xdut.xopen.vbn) v(out) v(ref) >> op.txt
.endc
.end
