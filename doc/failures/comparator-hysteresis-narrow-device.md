# Comparator hysteresis three times the estimate

The window comparator adds current from a small PMOS copy of its mirror to the output node while the output is high. A w=0.42 l=1 copy, a tenth of the w=4 l=1 mirror by drawn size, gave 17 to 21 mV of hysteresis over the three corners instead of the 4 to 7 mV estimated from the pair's gm/I, and w=1 l=1 gave 23 to 30 mV. We did not separate the causes, and the narrow device's extra width is the likely main one. We set the copy to w=0.42 l=2 from measurement, which gives 8.3 to 11.4 mV over the three corners. With the copy disabled the ramp bench reads about 1 mV, so the figure is not delay.
