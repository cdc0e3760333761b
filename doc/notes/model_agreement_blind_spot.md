# Model agreement that did not see the model's output

## Symptom

The model bench printed its frequency from the integrated phase variable, and the agreement compared that with the channel at 0.1, 0.25 and 0.4 V, three of the seven points that the model's cubic is fitted to. A copy of the model whose FM ran at twice its rate counted 160 where the channel counts 80, and it still agreed within 0.02% of span. So did a copy without its XOR.

## Cause

The figure was read from a quantity that sits before every part of the model that can be wrong: the phase-to-FM mapping, the duty, the sample, the XOR and the counter. The fit points also agree by construction, so only a wrong fit could have failed the row.

## Fix

The model places FM's edges at the times within each clock period where its phase crosses them, since the frequency is held over the period. Its bench times the frequency from those edges over whole periods. The agreement compares it with the whole channel at 0.1, 0.175, 0.25, 0.325 and 0.4 V, two of them between the fit points, and `make channel-check` also compares the model's first-window count with the channel's COUNT at 0.1, 0.25 and 0.4 V, within one count. tests/test_agreement.py runs the model in Icarus against the recorded tt channel in tests/cases/agreement_tt.txt. The real model passes, a copy with tests/faults/model_fm_doubled.patch fails the frequency comparison, and a copy with tests/faults/model_no_xor.patch fails the count comparison at 0.1 and 0.25 V.

The copy without its XOR counts 128 at 0.4 V against the channel's 127, inside the tolerance, because at tt the ring runs near a quarter of the clock rate there and the clocks with FM high then equal the edges. Only the frequency check is blind to a missing XOR, so both checks are needed.

## Where the count comparison runs now

`make channel-check` ran its windows at every corner when it stood in for the channel rows, and then at ss_cold alone. Once signoff's own runs went through at every corner, the stand-in needed no windows of its own beyond the reset-pulse window's reference, so the count comparison moved into signoff's agreement bench. The agreement deck writes CLK, SD and RUN beside FM, and the bench compares the ones of SD over each run's clocks from the first clock edge after RUN rises (26 to 108 clocks) with the ones of the model's SD over its first clocks after RUN, within one, at every corner and all five inputs. A copy of the model without its XOR misses at all five inputs at ss_cold (54 against 13 ones at 0.1 V over 107 clocks, in tests/test_agreement.py). By hand, with the kit's PSP build, the agreement deck at 0.25 and 0.4 V gave the model's ones exactly at tt, ss_cold and ff_hot. `make channel-check` still compares whole first windows at the corners of any 'tool:' row of an agreement row.
