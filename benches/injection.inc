* Injection level shared by every bench
* EMF of each 50 ohm source, so each pad sees half of it. Sets the sense lock range near 33 MHz at tt.
.param vinj=0.115
