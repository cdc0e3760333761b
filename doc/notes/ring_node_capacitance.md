# Ring node capacitance

The stage delay of the ring is about C (VDD/2) / I, so the node capacitance that the ring sees can be read from a timed run as C = I T / (5 VDD). The table uses I = VIN / 200 kohm and the frequencies of the tt run at 1.2 V and 27 C (`signoff sim signoff/kevco.toml osc_sweep --corner tt -j 1 --samples 0 --at vdd=1.2 --at temp=27`).

| VIN (V) | f (kHz) | C (pF) |
|---|---|---|
| 0.10 | 62.29 | 1.338 |
| 0.25 | 156.77 | 1.329 |
| 0.40 | 252.53 | 1.320 |

The cap_cmim of each stage is 27.4 um square, 1.126 pF at 1.5 fF/um2. Junctions, gates and the estimated wire loads add only tens of fF, so most of the difference is not capacitance. The source degeneration lowers the ring current a few percent below VIN / R, and each node swings somewhat more than VDD before the next stage responds. The effective C falls by 1.3% over the input range, which is the residue of the bow that the degeneration cancels.

You should read C again from the extracted core, because the drawn wiring adds to the 1.126 pF.

## Extracted core

The drawn core was read again at tt. In the extracted netlist (`make layout`, which runs `signoff extract signoff/kevco_core.toml kevco_osc_core`) each cap_cmim is 1130.5 fF, and the wiring adds 16.9 fF on n1, 20.2 fF on n2, 17.0 fF on n3, 25.0 fF on OUT and 32.3 fF on n5, so the stage nodes hold 1147 to 1163 fF before gate and junction capacitance. The timed run on the extracted core (`signoff sim signoff/kevco_core.toml osc_sweep --corner tt -j 1`) gives 250.31 kHz at 0.4 V.

| VIN (V) | C from the timed run, schematic (pF) | C from the timed run, extracted (pF) |
|---|---|---|
| 0.10 | 1.338 | 1.359 |
| 0.25 | 1.329 | 1.346 |
| 0.40 | 1.320 | 1.332 |

The extracted figures read 0.9 to 1.6% above the schematic ones. The schematic figures were taken with the earlier mirror, whose change alone raised the frequency at 0.4 V by 0.6% (252.5 to 254.1 kHz, in the design note on the mirror's dead state), so the drawn wiring adds roughly 1.5 to 2% to the effective node capacitance.
