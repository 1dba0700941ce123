* cell_trim without a droop window

.control
set num_threads=1
let track_long = 400n
let output_long = 60n
tran 0.1n 400n 0 0.5n
.endc
.end
