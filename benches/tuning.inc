* TUNING CURRENTS
* Datasheet values. I_min = I_nom/20 and I_max = 20 I_nom, so that the cutoff clears 10 kHz
* and 1 MHz by 20% at every corner and crossing, with the MIM capacitors high.
.param itune_nom=145n
.param min_scale=0.05
.param max_scale=20
.csparam min_scale={min_scale}
.csparam max_scale={max_scale}
