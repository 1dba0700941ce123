* cell_trim without a droop window

.control
set num_threads=1
let output_long = 60n
let phi2_rise = 6.9n
let w2 = output_long - 0.2n
tran 0.1n 165n 0 0.5n
.endc
.end
