# Design failures

## Search ends after the sensing window opens
The search bench first opened its sensing window at 470 ns, but DONE rises at about 475 ns. Two cycles of the
reset synchroniser and one cycle to enter acquisition mode come before the planned 40 cycles. The windows now
start at 490 ns.

## Reset missed at time zero
With RST_N low from time zero, Icarus under d_cosim saw no falling edge and every output read 0 until the first
clock edge. The bench now holds RST_N high for 0.2 ns before it pulls it low.

## Measurements on a differential pair of nodes never ran
The decks measured zero crossings with `meas ... when v(a,b)=0`, which ngspice's measure does not accept (no such
vector), so every frequency and phase measure failed. The decks now use `when v(a)=v(b)`, which measures the same
crossing of the difference.

## Waveform names in another case
ngspice's wrdata keeps the deck's case (v(CS_P)), while the post scripts looked for v(cs_p), so every post script
failed on a missing vector. The waveform reader now folds every name to lower case, as SPICE node names are, and a
test covers it.

## Current reference too slow to start
The first beta_ref had L = 2 um mirrors, 6 pF of PMOS gate on one node, so after a 5 ns supply ramp it took about
150 ns to settle and the oscillators had not started at the end of the 80 ns swing run. The mirrors are now
W/L = 8/0.5 um with the same ratio, which settles within 20 ns; an output moves 3.6 % for 0.3 V on its load.

## Multiplier filter slowed by the preamplifier
The preamplifier's input pair needs about 100 um2 a side for its offset, about 0.8 pF of gate, which put the
multiplier's second pole near 30 MHz behind its 5 kohm resistor and 120 fF capacitor. The capacitor was removed and
the resistor cut to 2.6 kohm, so the preamplifier's gates form that pole near 75 MHz.

## Stiff integration damped the sensing phase
Gear integration at a 4 ps maximum step read the sensitivity 2.4 % low and the swing 5.7 % low against a 1 ps run,
through its numerical damping. Trapezoidal integration at 4 ps reads within 0.1 %, so the whole-circuit benches use it.
