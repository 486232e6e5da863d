# Pump trim could not bring the loop gain down far enough

The first pump had a 2-bit trim of 4 µA units, 12 to 24 µA. The first transistor loop measured Kvco of 434, 325 and 502 MHz/V over the inner window at typical, slow and fast, and the charge bench gave 19.3 fC/ns near zero offset on 16 µA, 1.2 times the DC current. At the lowest code the loop bandwidth came out at 2.5 to 2.6 MHz at typical and 3.2 MHz at fast, against 2.0 ± 0.3 MHz, while 2.0 MHz needed 0.60, 0.80 and 0.50 of 16 µA at typical, slow and fast. The trim was sized for the planned 300 MHz/V, and its lowest code sat too high.

The pump now has a 3-bit trim of 1 µA units. ib_pump feeds sixteen units, and code k turns on 7 + k of them in each source, 7 to 14 µA at the nominal 16 µA, so adjacent codes are at most 8/7 apart. Each unit keeps the gate length and the gate area per microampere of the old one at a quarter of its width, so the overdrive, the channel charge per microampere and the turn-off balance stay as they were. The replica switches of the two references are split into a fixed part and three parts that the trim bits turn off, fitted so that the reference sees the output switch's drop within 0.5 mV at every code.

With ib_pump from bias_gen (`make pump-gain`), the slope near zero offset now runs from 9.31 µA at code 0 to 17.66 µA at code 7 at the typical corner, and adjacent codes are at most 1.137 apart at any corner. Note that the slope is up to 1.35 times the DC current at the low codes, against 1.2 before, so the trim rule must aim at the measured slope of each code and not at (7 + k)/16 of ib_pump.
