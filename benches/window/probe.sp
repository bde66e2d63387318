pfet_01v8_lvt gate window probe, one finger as Magic's generator draws it
* lathe-body window writes point.spice beside this deck. It loads the kit
* section and sets supply, gate, drain, body, body_less_bias, body_more_bias,
* length and celsius.
.include point.spice

vsource source 0 {supply}
vgate gate 0 {gate}
vdrain drain 0 {drain}
vbody body 0 {body}
xprobe drain gate source body sky130_fd_pr__pfet_01v8_lvt w=2 l={length} nf=1 as=0.58 ad=0.58 ps=4.58 pd=4.58

.control
set num_threads=1
set less = "$&body_less_bias"
set more = "$&body_more_bias"

* Set the temperature here and issue no reset after it, because reset
* restores the deck's options and the run would go back to 27 C.
option temp=$&celsius

* nominal forward bias
op
let current = i(vdrain)
print current

* 50 mV less forward bias
alter vbody dc = $less
op
let current_less_bias = i(vdrain)
print current_less_bias

* 50 mV more forward bias
alter vbody dc = $more
op
let current_more_bias = i(vdrain)
print current_more_bias
.endc
.end
