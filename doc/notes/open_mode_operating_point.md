# The open mode's operating point failed at ss_cold

## Symptom

In the CI rehearsal at commit b03668e, `make channel-check` missed model_agreement_ss_cold with 3.5677% of span, against 0.0171% before the loop mode. The model and the transistors agreed within 0.03% at 0.1, 0.325 and 0.4 V, but the transistors ran 6.1% slow at 0.175 V (103.838 against 110.531 kHz) and 1.8% slow at 0.25 V (154.850 against 157.639 kHz). The ring's period in the 0.175 V run fell from 10.82 to 9.13 us over its seven periods, so the control current was still settling. The ss_cold channel window at 0.25 V counted 79, one count under the 80 of the line through its ends.

## Cause

With the loop mode's blocks in the channel, the operating point of the open mode at ss_cold did not converge at 0.175 and 0.25 V: the logs of both runs show dynamic gmin stepping, true gmin stepping and source stepping failing, and ngspice then took a transient operating point. That leaves the 20 pF of the sensor model only partly charged, so VIN relaxes through the sensor's 1 Mohm after the run starts, with the 20 us of the sensor pole, and the ring starts slow. The same two inputs at ss_cold also stopped signoff's own agreement runs with "Transient op failed", and the loop mode's start-up deck, whose open-mode operating point had no nodeset, failed the same way at ss_cold. The open mode leaves several nodes of the new blocks with no DC path (SUM, the DAC's steered node and its op-amp's supply behind the header, the input copy's cascode nodes), which is the likely reason why the solver lost its way. No run here has tested that reason.

A check at the end of the session ran only the operating point of the channel fixture at ss_cold and 0.175 V, with the step-limited build. Without nodesets the operating point failed as above, and the transient one left VIN at 0.0700 V instead of 0.175 V. With the nodesets below it converged by dynamic gmin stepping, with VIN at 0.1750 V and SRC at 0.1749 V, in 2.8 against 16.6 CPU-s.

## Fix

Not done in this session. The start-up deck was fixed with nodesets on the open chain's nodes (NBIAS, PBIAS, the bias block's SU, SRC, GATE, DRN and IIN), with which its operating point converged at ss_cold and ff_hot with the kit's model. The same nodesets belong in the channel fixture, or the floating nodes of the new blocks need a DC path in the open mode, and the channel and agreement posts should refuse a run whose log shows a transient operating point, so that such a run gives no figure instead of a wrong one. Any of these changes the netlist of every deck, so the kit-model stops must be read again before a rehearsal.
