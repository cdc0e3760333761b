# Loop start-up deck lost its open-mode operating point at ss_cold

## Symptom

At commit 15983ba, with XL1 and XL3 of kevco_loop at 60/10 um and 15/10 um (and XN1 and XN2 at 6/48 um, the DAC's XM1 and XM3 at 18/6 um), `signoff sim signoff/kevco_loop.toml loop_startup --corner ss_cold` gave no value for loop_startup_dac and loop_startup_copy. The reference .op went through, but the transient's operating point in the open mode failed gmin stepping, source stepping and the transient operating point, and ngspice stopped with "Transient op failed, timestep too small", with NaN on the bias block's nodes.

## Cause

This is the kit model's missing Newton step limiting, as in the design note on the kit-model stops on the drawn chain, not a fault of the circuit. With any one of the three pairs back at its earlier size the same run went through at ss_cold, with I_in / 4 within 0.17 to 0.20% of its reference, so the failure follows the netlist, not a device.

## Fix

At commit f548e6a XL1 and XL3 are 48/8 um and 12/8 um. That holds the 4:1 ratio's sigma at 0.42% at gm/ID 16.7 (0.4 V) instead of 0.33%, and the deck goes through at ss_cold (0.0001% and 0.1984%) and ff_hot (0.0007% and 0.19%). Any later change of the loop mode's netlist can move the failure again, so you must run loop_startup at both corners after every change of kevco_loop or kevco_dac.
