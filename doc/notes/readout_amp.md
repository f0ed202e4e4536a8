# Readout amplifier: input pairs ran out of range

The first readout amplifier used plain source-coupled pairs (W=1, L=2) for the difference amplifier. With vci and vcq 0.22 V apart, the signal pair switched fully while the feedback pair, at a common mode 0.1 V lower, could not match its current because its tail left saturation, so ATEST was 60 mV low at tt. Each pair now has one current source per side and a 60 kOhm degeneration resistor between the sources, which gives a linear range of about 0.3 V with no DC drop in the tail headroom. The error at 0.18 V difference is about 1 mV (0.6 %) at every corner.
