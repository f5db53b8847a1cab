# Tolerance test

Five quiet conversions of a normal-range input half an LSB above the 511/512 transition, at each corner, with the simulator setting of the whole-converter decks (bench quiet) and with reltol one decade tighter (bench quiet_tight). A corner passes when the quiet run gives one code and the tighter run the same five. Run: make tolerance at commit 832951f, 2026-12-21, 8 cores.

| corner | bench | setting | codes | time points | rejected | iterations | CPU s | CPU s a conversion | peak MB |
|---|---|---|---|---|---|---|---|---|---|
| typical | quiet | reltol=1e-4 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 24067 | 6406 | 101295 | 253 | 51 | 210 |
| typical | quiet_tight | reltol=1e-5 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 60205 | 17587 | 223485 | 535 | 107 | 212 |
| slow_cold | quiet | reltol=1e-4 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 24967 | 6707 | 107473 | 253 | 51 | 221 |
| slow_cold | quiet_tight | reltol=1e-5 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 63115 | 18486 | 236928 | 567 | 113 | 220 |
| fast_hot | quiet | reltol=1e-4 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 23447 | 6217 | 97271 | 243 | 49 | 208 |
| fast_hot | quiet_tight | reltol=1e-5 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 56006 | 15472 | 206018 | 509 | 102 | 220 |

- typical: passes
- slow_cold: passes
- fast_hot: passes
