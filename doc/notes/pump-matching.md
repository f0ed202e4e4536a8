# Charge pump: UP/DN current matching

The first pump derived UP from DN through an NMOS copy feeding a PMOS reference diode, with every source built as a self-cascode (upper and lower device on one gate). The self-cascodes had little output resistance, and the copy and the PMOS reference sat at other drain voltages than the outputs (the reference gate near 0.45 to 0.65 V against vcp near 1 V). I_UP/I_DN came out 0.7 % low at tt and 1.5 % low at slow_cold, which moved the lock point by about 0.3 and 0.7 degree.

The sources are now wide-swing cascodes. On the NMOS side the bias current flows through a 20 kOhm resistor above the reference diode, so the cascode gates sit 0.2 V above the sink gates and every sink, the copy included, works at the same 0.24 V drain voltage. On the PMOS side the cascode gate comes from its own 10 uA branch, a replica of the cascode on a long device that sets the source-drain voltage of the reference and the UP source to 0.25 V at slow_cold. That branch takes its current from a PMOS copy of the reference, so the cascode gate only falls once the reference gate has formed. The systematic error is now below 0.1 % at every corner and moves less than 0.04 % over vcp 0.85 to 1.25 V.

We found that the capacitance on the two steering nodes matters as much as the DC match. The complementary switch drives (upb and dnb) reach the pump with a small lead and a glitch near the top of their swing, and at slow_cold the DN switches conduct only above about 1.4 V. Every transition then leaves the steering node a few tens of mV off, and it is refilled from vcp. With 120 um wide DN cascodes this cost about 0.25 degree more at slow_cold than with the 40 um, L = 1 devices used now, so the cascodes are kept small and the long devices sit below them.

Start-up is slower than the bias block because the sink gates and the PMOS reference gate are charged by the 10 uA bias current alone. The UP current is within 1 % about 0.95 us after enable. While they turn on, the long bottom devices push their still floating drains outside the rails in simulation (to about -1.5 V on the PMOS side and 4 V on the NMOS side, for less than 0.2 us each). This comes from the quasi-static charge partition of the models, and the first pump showed the same effect at about a third of the size.
