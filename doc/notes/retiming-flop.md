# Retiming flop

## False pump pulses with pump low
The first retiming flop in detector_gates was a plain master-slave transmission-gate flop with weak keepers and no reset. With pump held low, its opaque slave latch now and then settled in the wrong state between two Ip edges, so pr went high until the next Ip falling edge and let one UP or DN pulse through (10 to 20 fC each, about 170 nA of false pump current over a 1.5 us idle run at tt). The flip came with no clock or data edge nearby and only with the coarse time steps of the idle testbenches (1 to 5 ns), never at 0.2 ns. We read it as the simulator landing the isolated bistable loop in its other state rather than clock overlap or a keeper fight, but a flop without a clear has the same open state at power-up, so the fix removes both.

## Fix
The flop now takes pump as an asynchronous active-low clear. The master's inverter is a NAND with pump and the slave's output inverter is a NOR with pumpb, so while pump is low every node of the flop has a single solution and pr is held low by a static gate, whatever the latches hold. The feedback transmission gates are off whenever the matching input gate is on, and the clock inverters and the loads on ip, qp and qn are unchanged.

| Corner | pr after the Ip falling edge | pr after pump falls | pr, UP, DN with pump low |
|---|---|---|---|
| tt | 0.18 ns | 0.11 ns | below 5 mV |
| slow_cold | 0.26 ns | 0.15 ns | below 4 mV |
| fast_hot | 0.14 ns | 0.09 ns | below 6 mV |

A pump edge that coincides with an Ip falling edge (within about 0.1 ns) is taken at that edge or at the next one, without a runt on pr. The first UP and DN pulses after pr rises are as wide as the later ones.
