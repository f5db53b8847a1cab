* plumsar ripple_normal: mid-scale in the normal range, quiet then with vddd ripple

.param ext=0
.include ripple.spice
.end
