# Flip-flop glitch in core_startup at ff_hot

## Symptom

make channel-check gave core_startup 29.32 us at ff_hot with the 10 us ramp and 0.1 V, where the runs before the power-down had settled within 2.05 us at every corner. The follower's current left its 5% band once, for about 0.3 ns at 239.317 us, 29.32 us after the ramp's end and 25 ns before a falling edge of FM, reaching 12.4% above its reference and 4.0% below it. Everywhere else after the ramp's end it stayed within 3.4%, and within 0.63% once the ring had started.

## Cause

The spike is not the chain's. A copy of the deck that saves the nodes of the sample flip-flop, which only loads FM, shows one accepted time point, after a step of 1.74 ns, at which the flip-flop's master latch sits in its other state (its node net6 at 0.03 V in place of 1.32 V, and the slave following), while CLK is held high, RESET_B is high and D has not moved. Within the next 0.5 ns the latch returns to the state that it held since the ramp. A held latch cannot change state and change back without an input, so the point is the simulator's, not the circuit's. Its return draws 180 uA from the supply through the bench's 5 ohm source resistance, so VDD dips by 0.85 mV. The mirror's PB follows VDD, IIN and DRN follow PB by 0.75 mV, and the follower's drain capacitance carries the spike.

The power-down's devices do not make the spike. You can see that in the runs of the table, each on the tree of commit 024e1fa with the step-limited build, as make channel-check runs it, on the merged extraction of the four blocks at ff_hot with the 10 us ramp and 0.1 V, unless the table says otherwise.

| Run | Figure | Glitch | CPU |
|---|---|---|---|
| `signoff sim signoff/kevco.toml startup_core --corner ff_hot`, kit's build | 0 us | none above the band | 7.8 CPU-s |
| the deck as it is | 29.3175 us | at 239.317 us, 12.44% | 10.6 CPU-s |
| the PD devices taken out of copies of the merged bias and op-amp, the on switches shorted | 29.3179 us | at 239.317 us, 12.44% | 7.5 CPU-s |
| bias and op-amp of commit 79286d9, drawn and extracted from that commit's layout scripts | 0 us | none | 8.4 CPU-s |
| the sample flip-flop left out | 0 us | no flip-flop | 5.2 CPU-s |
| the deck with a maximum step of 10 ns | 0 us | none | 36.0 CPU-s |

With the power-down's devices taken out the glitch comes at the same time with the same size, and with the blocks as they were drawn before the power-down it does not come at all. So it follows the redrawn netlists' time steps, whose wiring changed with the new layouts, and not the devices' currents. With the glitch's nanosecond taken out of the waveform, the run's figure is 0 us. The other three ff_hot runs of the step-limited build gave 0 us (13.3 to 31.9 CPU-s).

## Fix

Nothing in the circuit. At ff_hot, with the 10 us ramp and 0.1 V, the row's figure is the time of a non-physical point of the flip-flop that loads FM, and the chain itself is within its band from the ramp's end. The figure stays under the row's 50 us, but a glitch later in the run would fail the row on a fault that the chain does not have. Two guards would catch it, and neither is made yet. The post could refuse a run in which the sample flip-flop's master node moves while CLK is held high, as the channel's post holds SD to the FM edges. Or the bench could feed the flip-flop from a supply source of its own, so that its current cannot reach the chain's VDD, but that also removes the real current that the flip-flop's input stage draws at every FM edge.
