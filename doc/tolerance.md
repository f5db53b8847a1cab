# Tolerance test

Five quiet conversions of a normal-range input half an LSB above the 511/512 transition, at each corner, with the simulator setting of the whole-converter decks (bench quiet) and with reltol one decade tighter (bench quiet_tight). A corner passes when the quiet run gives one code and the tighter run the same five. Run: make tolerance at commit 220844d, 2026-12-21, 8 cores.

| corner | bench | setting | codes | time points | rejected | iterations | CPU s | CPU s a conversion | peak MB |
|---|---|---|---|---|---|---|---|---|---|
| typical | quiet | reltol=1e-4 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 20208 | 5353 | 88432 | 1418 | 284 | 1481 |
| typical | quiet_tight | reltol=1e-5 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 48943 | 13625 | 187497 | 2865 | 573 | 1483 |
| slow_cold | quiet | reltol=1e-4 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 20668 | 5534 | 94644 | 1470 | 294 | 1482 |
| slow_cold | quiet_tight | reltol=1e-5 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 51614 | 14713 | 199831 | 2998 | 600 | 1484 |
| fast_hot | quiet | reltol=1e-4 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 20024 | 5223 | 86229 | 1380 | 276 | 1482 |
| fast_hot | quiet_tight | reltol=1e-5 trtol=25 method=gear klu bypass=1 | 512, 512, 512, 512, 512 | 47209 | 12714 | 178064 | 2734 | 547 | 1484 |

- typical: passes
- slow_cold: passes
- fast_hot: passes
