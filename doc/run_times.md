# Run times

Measured with `time` on this machine, one ngspice thread per run. Other simulations shared the 8 cores during
most of these runs, so the CPU figures are upper bounds.

| Run | CPU | Command |
|---|---|---|
| Logic co-simulation alone, 500 ns at a 2 ps maximum step | about 150 s | hand run of a scratch deck with a behavioural comparator |
| Logic bench and reset test | about 3 s wall | `make logic-bench` |
| OpenROAD flow, slow and fast corners | 79 to 101 s wall, NUM_CORES=2 | `make flow` |
| Lock bench (oscillator pair with its injection networks, 190 ns), trapezoidal at 4 ps | 68 s | `signoff sim signoff/captrim.toml lock --corner tt --at tmax=4p` |
| The same circuit, hand runs, 160 ns: gear 1 ps, gear 2 ps, gear 4 ps, trapezoidal 4 ps | 295, 179, 101, 76 s | scratch copies of the lock bench |
| Comparator bench | about 19 s | `signoff sim signoff/captrim.toml comp --corner tt` |
| Whole-circuit search, one run each at slow, tt and fast, 0 fF (525 ns) | 8.6, 9.0 and 9.2 min wall | `signoff run signoff/captrim.toml`, eight runs at a time on 8 cores |
| Whole-circuit search at 5 fF (645 ns), slow, tt and fast | 9.5, 10.2 and 10.5 min wall | same run |
| Whole `signoff run` of captrim.toml, 16 search runs among the rest | 23 min wall, 179 CPU min | `time signoff run signoff/captrim.toml` |
| `.ci/run` in a fresh clone, installs and build included | 22.5 min wall, 174 CPU min | `CI=true HOME=$(mktemp -d) bash .ci/run` |

## Maximum step

The whole-circuit benches (sense and search) run trapezoidal integration at a fixed 4 ps maximum step. The
choice comes from `make step-compare`, which runs the lock bench at tt at 1, 2 and 4 ps with gear and with
trapezoidal integration. Against gear at 1 ps:

| Method, step | Residual at zero step (deg) | Sensitivity (deg/aF) | Free-running frequency (MHz) | Free-running swing (mVpp) |
|---|---|---|---|---|
| gear, 1 ps | 0.124 | 0.03340 | 8272.8 | 1087.5 |
| trapezoidal, 1 ps | -0.034 | 0.03325 | 8277.3 | 1091.1 |
| gear, 2 ps | -0.049 | 0.03272 (-2.0 %) | 8260.0 | 1069.8 |
| trapezoidal, 2 ps | 0.090 | 0.03342 | 8273.3 | 1087.5 |
| gear, 4 ps | 0.031 | 0.03260 (-2.4 %) | 8191.9 | 1025.4 |
| trapezoidal, 4 ps | 0.034 | 0.03344 (+0.1 %) | 8249.5 | 1092.7 |

Trapezoidal integration at 4 ps moves the residual by 0.09 deg and the sensitivity by 0.1 %, inside the plan's
bounds of 0.5 deg and 2 %, while gear at 4 ps misses the sensitivity bound through its numerical damping (the
swing falls by 5.7 %). The swing bench keeps gear at 2 ps, whose damping reads the swing low, on the safe side.

## Whole-circuit search

One search at tt, both tanks locked, trapezoidal at 4 ps, on one netlist snapshot. The relative tolerance is
the only change between the two rows.

| Relative tolerance | Code found | Residual (deg) | Timepoints | CPU | Run |
|---|---|---|---|---|---|
| 1e-4 | 32 | -0.10 | not recorded | 27.6 min | `signoff sim signoff/captrim.toml search --corner tt --samples 0 --at csb=0` |
| 1e-3 | 32 | +0.04 | 143,019 | 13.4 min | hand run of the same deck with `option reltol=1e-3` |

A 130 ns profile of the same deck gave 84,207 accepted and 13,566 rejected timepoints at 1e-4 against 33,036 and
5 at 1e-3, at 446 s against 171 s of CPU: the tight tolerance held the step near 1.5 ps on the latch and logic
nodes, far below the 4 ps bound that the tanks need. The same run at 5 fF (645 ns) took 15.3 min at 1e-3. Every
search run takes longer than the plan's 5 CPU minutes at the slow corner; the search length and the prefix are
the next levers.
