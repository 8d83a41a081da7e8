* Injection level shared by every bench
* EMF of each 50 ohm source; the pad sees half of it.
.param vinj=0.13
