# Tolerance test

Five quiet conversions of a normal-range input half an LSB above the 511/512 transition, at each corner, with the simulator setting of the whole-converter decks (bench quiet) and with reltol one decade tighter (bench quiet_tight). A corner passes when the quiet run gives one code and the tighter run the same five. Run: make tolerance at commit f0b82e3, 2026-12-21, 8 cores shared with other simulations. The tighter typical and slow_cold runs were stopped by signoff when the fast_hot one ended without printing a figure, and the quiet fast_hot run and the reruns started by hand were stopped to free the machine for a full sign-off run. The cells were on the schematic.

| corner | bench | setting | codes | time points | rejected | iterations | CPU s | CPU s a conversion | peak MB |
|---|---|---|---|---|---|---|---|---|---|
| typical | quiet | reltol=1e-4 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 36691 | 10149 | 137419 | 1925 | 385 | 1466 |
| typical | quiet_tight | no result: cannot read build/tolerance/quiet_tight/spec/quiet_tight/typical/conversions.dat |||||||
| slow_cold | quiet | reltol=1e-4 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 36769 | 10247 | 141628 | 2321 | 464 | 1466 |
| slow_cold | quiet_tight | no result: cannot read build/tolerance/quiet_tight/spec/quiet_tight/slow_cold/conversions.dat |||||||
| fast_hot | quiet | no result: cannot read build/tolerance/quiet/spec/quiet/fast_hot/conversions.dat |||||||
| fast_hot | quiet_tight | reltol=1e-5 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 86015 | 23404 | 295195 | 4543 | 909 | 1470 |

- typical: fails, no result from quiet_tight
- slow_cold: fails, no result from quiet_tight
- fast_hot: fails, no result from quiet
