* plumsar ripple_extended: mid-scale in the extended range, quiet then with vddd ripple

.param ext=1
.include ripple.spice
.end
