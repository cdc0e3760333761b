# The open mode's operating point failed at ss_cold

## Symptom

In the CI rehearsal at commit b03668e, `make channel-check` missed model_agreement_ss_cold with 3.5677% of span, against 0.0171% before the loop mode. The model and the transistors agreed within 0.03% at 0.1, 0.325 and 0.4 V, but the transistors ran 6.1% slow at 0.175 V (103.838 against 110.531 kHz) and 1.8% slow at 0.25 V (154.850 against 157.639 kHz). The ring's period in the 0.175 V run fell from 10.82 to 9.13 us over its seven periods, so the control current was still settling. The ss_cold channel window at 0.25 V counted 79, one count under the 80 of the line through its ends.

## Cause

With the loop mode's blocks in the channel, the operating point of the open mode at ss_cold did not converge at 0.175 and 0.25 V: the logs of both runs show dynamic gmin stepping, true gmin stepping and source stepping failing, and ngspice then took a transient operating point. That leaves the 20 pF of the sensor model only partly charged, so VIN relaxes through the sensor's 1 Mohm after the run starts, with the 20 us of the sensor pole, and the ring starts slow. The same two inputs at ss_cold also stopped signoff's own agreement runs with "Transient op failed", and the loop mode's start-up deck, whose open-mode operating point had no nodeset, failed the same way at ss_cold. The open mode leaves several nodes of the new blocks with no DC path (SUM, the DAC's steered node and its op-amp's supply behind the header, the input copy's cascode nodes), which is the likely reason why the solver lost its way. No run here has tested that reason.

A check at the end of the session ran only the operating point of the channel fixture at ss_cold and 0.175 V, with the step-limited build. Without nodesets the operating point failed as above, and the transient one left VIN at 0.0700 V instead of 0.175 V. With the nodesets below it converged by dynamic gmin stepping, with VIN at 0.1750 V and SRC at 0.1749 V, in 2.8 against 16.6 CPU-s.

## Fix

The channel fixture now sets nodesets on the open chain's nodes (NBIAS, PBIAS, the bias block's SU, SRC, GATE, DRN and IIN), the same ones that had fixed the loop mode's start-up deck, so every deck that holds the channel starts its operating point near the running state. The operating point alone of the fixture then converged at tt, ss_cold and ff_hot, at 0.1, 0.175, 0.25, 0.325 and 0.4 V, with both the kit's psp103.osdi and the step-limited build: 30 runs of 1.0 to 4.2 CPU-s, none with a transient operating point, and VIN within 8 uV of its input in each. signoff's own agreement run at ss_cold with the kit's model then went through and met its row with 0.0185% of span, against 0.0171% before the loop mode (the design note on the kit-model stops on the drawn chain).

The channel, power and agreement posts, the loop window's post and every stand-in of `make channel-check` now refuse a run whose log shows "Transient op started", because such a run starts with the sensor's capacitor and the ring's supply unsettled and gives a wrong figure with no other sign. The floating nodes of the new blocks were left as they are. Tests cover the refusal in the channel, power and loop window posts and in the stand-in's channel and agreement runs.

## With the copies sized for matching

The loop mode's copies grew for matching (XL1 48 um by 8 um, XN1 and XN2 6 um by 48 um, the DAC's XM1 and XM3 18 um by 6 um), and C1 shrank to 9.1 pF. On that netlist the operating point failed again at ss_cold. `signoff sim signoff/kevco.toml channel --corner ss_cold` counted its 0.1 V window and then gave no value, because the operating point of the 0.25 V window failed and the transient one stopped with "Timestep too small". The recorded loop windows at ss_cold and 0.4 V and the step at ss_cold_bcs, with the step-limited build, fell back to transient operating points as well.

The operating point alone of the channel fixture, with the nodesets above, at ss_cold and 0.1, 0.175, 0.25, 0.325 and 0.4 V, failed with the kit's build at 0.175, 0.25 and 0.4 V. Nodesets on the off blocks' nodes, or on the core mirror's PB, PC and NB, moved the failures to other inputs and removed none. The nodes that the open mode holds only by leakage (the DAC's op-amp supply at 83 mV behind its header, the copy's cascode nodes X1 and X3 at 0.92 V, the cascode leg at 0.34 V, in the step-limited build's solution at 0.25 V) leave the Jacobian with conductances of femtosiemens, and Newton's path then depends on every device's size.

The channel fixture now sets `.option rshunt=1e12`, a 1 Tohm shunt from every node to ground, which gives those nodes a DC path and draws at most 1.3 pA a node, under 1e-5 of the least copy current. With it the operating point alone converged in all 50 runs at the five corners and five inputs with both builds, and in all 32 runs with MODE high at ss_cold, ss_cold_bcs, tt and ff_hot at 0.1, 0.25, 0.3 and 0.4 V, none with a transient operating point. VIN then lies within 7.7 uV of its input (ff_hot, 0.1 V), as before. These runs were made on commit 381e806 with kevco.spice and the merged extraction, 4.1 CPU-s each at most.
