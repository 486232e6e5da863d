# Ring too slow and its DAC compressed at ss, 1.71 V and -40 °C

Run at the slow-cold crossing (`signoff sim signoff/sdo_clock.toml ring
--corner slow --at temp=-40`, schematic, 100 steps a ring cycle), band 7 at
tap_hi and mid-code reaches only 477.1 MHz against 620, and band 0 at tap_lo
starts at 122.5 MHz. This confirms the earlier 50-step figure of 499 MHz for
the top band of the unsteered cell. The bench stopped there without figures,
because the DAC's current against the code is no longer smooth (3.7e-3 off a
cubic through the six coarse codes), so the fine step could not be measured,
and because the conversion missed the code change 0 to 1 by 63 % of its step.

Cause: every DAC switch is an NMOS with its gate at vdd and its source on
fold or dump at 0.76 to 0.85 V. With slow devices, -40 °C and the body effect
it barely conducts, so the unit drains rise to 1.49 to 1.68 V (operating
points in band 7 at the middle tap) and the units leave saturation. Above
mid-code the DAC then adds little current: band 7 gains 2.5 µA from code 768
to 896, against 6.6 µA for each 128 codes from 256 to 512. The ring itself is
slow there too, with its PMOS master gates 1.3 V below vdd. The first cut had the same switches, so
the steered DAC neither causes nor cures this.

Not fixed here. Low-threshold or wider switches would keep the unit drains
down, and the band plan needs a faster top band at this crossing.
