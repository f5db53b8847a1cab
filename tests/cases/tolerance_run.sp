* run at tt, 1.8 V, 27 C
.option seed=1
.param vddd=1.8
.options reltol=1e-4 method=gear
.control
option reltol=1e-5
.endc
