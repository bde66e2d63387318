pfet_01v8_lvt gate sweep, a DC check on the window probe
* The caller writes point.spice beside this deck. It loads the kit section
* and sets supply, drain, body, length and celsius.
.include point.spice

vsource source 0 {supply}
vgate gate 0 0
vdrain drain 0 {drain}
vbody body 0 {body}
xsweep drain gate source body sky130_fd_pr__pfet_01v8_lvt w=2 l={length} nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
set top = "$&supply"
option temp=$&celsius

* gate from vss to vdd
dc vgate 0 $top 0.025
let points = length(i(vdrain))
let current_gate_at_vss = i(vdrain)[0]
let current_gate_at_vdd = i(vdrain)[points - 1]
let gate_at_vdd = v(gate)[points - 1]
print current_gate_at_vss current_gate_at_vdd gate_at_vdd
.endc
.end
