# LO path: delay line spread over corners

With a plain inverter driving `dl`, the delay-line gain fell by a factor of three from slow_cold to fast_hot, because the charge the line stores is drawn through the input pfet and its drive roughly doubles from 1.62 V at -20 C to 1.98 V at 85 C. We put a res_high_po in series with a wide pfet so that the resistor sets most of the pull-up current, and lengthened the delay-line nfet to 0.3 um, which brought the spread to about 1.9. A resistor-dominated pull-up above about 500 ohm made `dl` rise too slowly at slow_cold, so the drivers dropped pulses at vc above 1.1 V and the baseband phase read falsely flat there; always check the driver output swing when a corner gives a suspiciously low K. The slow_cold K still sits above 160 deg/V.

The delay line now slows both edges of the LO, through a second tap on the complementary node of each driver, so the LO at the mixer gates stays near 50 % high time across the control window. The sizes and the figures per corner are in the note on the LO duty cycle.

Note that sky130 nfet_01v8 fingers of 3 um at L = 0.15 um stop the fast_hot run in the BSIM parameter check (negative u0 in one model bin), so such fingers are avoided.
