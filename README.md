# WAKELOCK-CAPTRIM

WAKELOCK-CAPTRIM is a capacitance-sensing front end for a lab-on-chip dielectric-sensing die in IHP SG13G2,
built from 1.2 V sg13_lv MOS. Two NMOS cross-coupled LC oscillators near 8 GHz are injection-locked to one tone,
the detector at 0 deg and the reference at 90 deg. A sensing capacitor on the detector tank moves its locking
phase, and a Gilbert-cell multiplier turns that phase into a DC voltage, filtered and driven off chip. An on-chip
successive-approximation search (SystemVerilog) sets a 6-bit switched-cmim bank on the reference until a
StrongARM comparator sees zero, so the sensor starts at the centre of its linear Adler range.

```
INJ_P/N  (0 deg)  -> inj_net -+   +---------------- ilo_pair (core) ----------------+
INJQ_P/N (90 deg) -> inj_net -+-> | osc_core D + cap_bank dummy (code 32, half on)  |--> CS_P/N
                                  | osc_core R + cap_bank trim (CODE, HALF)         |--> reference tank
      ind_diff D, R (lumped) ---> +-------------------------------------------------+
both tanks -> gilbert_pd -> 2-pole RC -> sf_out x2 -> VPH_P/N
                                    +--> preamp -> strongarm + SR latch -> cmp
CLK, RST_N -> sar_trim (RTL) -> CODE[5:0], HALF, ACQ, STROBE, DONE      beta_ref -> every block
```

## Operation

After RST_N is released, the search switches both oscillators into acquisition mode, decides the four coarse
bits, returns to sense mode, runs three fine comparisons over an eight-code window and sets the half-LSB cell.
DONE then rises, about 44 clock cycles after the release at 100 MHz, and the code is held until RST_N falls
again. You set the injection tone at the detector's free-running frequency, or scan it after a search and centre
it where VPH is DC, then search again.

The injection level is 0.115 V EMF from each 50 ohm source (57.5 mV on each pad), in quadrature between
INJ and INJQ. Every bench uses that level (`benches/injection.inc`).

## Status

The whole circuit is a first cut on schematics, with every analog block as transistors and the search logic in
co-simulation. It is not signed off. Every row not met, and every part of the specification not built yet,
stands in `signoff/pending` with its reason.

RESULTS_TABLE

## Use

You need the IHP SG13G2 PDK under `PDK_ROOT` (default `/opt/pdk`), xschem, ngspice 45 with XSPICE and
d_cosim, Icarus Verilog 13, OpenROAD-flow-scripts in `FLOW_HOME`, Python 3 with NumPy and pytest, and `signoff`.

| Command | What it does |
|---|---|
| `make check` | The test command: builds everything from source, runs the project's tests, then `signoff run` on each configuration in `signoff/`, and prints the open items |
| `make sim` | Netlists the cells, compiles the RTL and runs the whole-circuit search at the typical corner |
| `make logic-bench` | The search logic's self-checking bench and reset test |
| `make flow` | The search logic through the stock OpenROAD flow at the slow and fast corners |
| `make step-compare` | The oscillator pair locked at tt at 1, 2 and 4 ps, gear and trapezoidal (`doc/run_times.md`) |

`signoff` is the sign-off tool this project needs. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

## Files

| Folder | Content |
|---|---|
| xschem/ | Leaf cells |
| netlist/ | Hand-written levels above them: `ind_diff`, `ilo_pair`, `captrim`, and the logic's co-simulation view |
| rtl/, tb/, flow/ | Search logic, its benches and its flow |
| benches/ | ngspice decks, one per figure group |
| scripts/ | Waveform measurement, the benches' post-processing and the trim bank's schematic generator |
| signoff/ | Configuration, the locked limits and the pending list |
| tests/ | Tests of the measurement module, with their cases |
| doc/ | Design review, design failures and run times |
