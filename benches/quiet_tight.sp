* plumsar quiet_tight: the tolerance test with reltol one decade tighter

.control
set num_threads=1
option reltol=1e-5
.endc

.include quiet.spice
.end
