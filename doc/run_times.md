# Run times

Measured with `time` on this machine, one ngspice thread per run.

| Run | CPU | Command |
|---|---|---|
| Logic co-simulation alone, 500 ns at a 2 ps maximum step | about 150 s | hand run of a scratch deck with a behavioural comparator |
| Logic bench and reset test | about 3 s wall | `make logic-bench` |
| OpenROAD flow, slow and fast corners | 79 to 101 s wall, NUM_CORES=2 | `make flow` |

The whole-circuit search at the slow corner and the other analog benches have not been run yet, because
their blocks are not all drawn, so their CPU time and peak memory are not measured.
