# Design failures

## Search ends after the sensing window opens
The search bench first opened its sensing window at 470 ns, but DONE rises at about 475 ns. Two cycles of the
reset synchroniser and one cycle to enter acquisition mode come before the planned 40 cycles. The windows now
start at 490 ns.

## Reset missed at time zero
With RST_N low from time zero, Icarus under d_cosim saw no falling edge and every output read 0 until the first
clock edge. The bench now holds RST_N high for 0.2 ns before it pulls it low.
