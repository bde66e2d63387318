Window runner case: the temperature is set before a reset, so the run falls back to 27 C
vsource source 0 0.65
rload source 0 1meg

.control
set num_threads=1
option temp=70
reset
op
let current = -i(vsource)
let current_less_bias = -i(vsource)
let current_more_bias = -i(vsource)
print current current_less_bias current_more_bias
.endc
.end
