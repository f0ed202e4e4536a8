# Bias: slow start of the current reference

In the first cut the PMOS mirror gate line (pg) carried 5 pF of compensation plus about 3 pF of mirror gates, and the 2.5 uA reference amplifier had to pull it 1.1 V down from VDDA after enable, so the output currents arrived only after 2 us. The mirror devices are now L=0.5 (a quarter of the gate area), the loop uses a 0.5 pF Miller capacitor from pg to the top of Rb with a nulling resistor, the amplifier tail is 5 uA, and an NMOS from pg to Rb (gate on vref) pulls pg down until Rb is near its final voltage. The currents now settle within 0.2 us and the loop keeps 65 to 75 degrees of margin.

A second effect showed up in the start-up bench itself: with the default trapezoidal integration, the current read through the 0 V sources in series with the consumer diodes rang and decayed over microseconds while the node voltages were flat. The benches use method=gear.
