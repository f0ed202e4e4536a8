# Standby bench: the operating point is not the power-down state

With en and test_en low, the DC operating point leaves the unbiased amplifier outputs near 1.1 V, and a transient from there shows the supply current falling from about 40 nA to 1 nA over roughly a millisecond as leakage recharges those nodes through the output PMOS devices. A 20 us transient therefore read 38 nA. The bench now runs 2 ms and averages over the last 0.5 ms.
