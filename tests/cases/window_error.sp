Window runner case: ngspice stops with an error after the figures are printed
vsource source 0 0.65
rload source 0 1meg

.control
set num_threads=1
option temp=70
op
let current = -i(vsource)
let current_less_bias = -i(vsource)
let current_more_bias = -i(vsource)
print current current_less_bias current_more_bias
source missing_deck.sp
.endc
.end
