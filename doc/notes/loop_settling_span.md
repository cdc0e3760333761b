# Loop mode's settling span

## Symptom

In the loop mode the counter held RUN low for 64 clocks and then presented the whole first window without VALID, because that window held the loop's settling. LFS settles within about 35 us of RUN at every corner, so every loop-mode run spent a whole window on a settling of a few tens of clocks: the loop window deck ran to 578.5 us for one counted window, and at WINDOW = 3 a first count came 32.8 ms after RUN.

## Measure

By the loop's charge balance, a window of N clocks counts N d - (V_end - V_start) / step, where V is C1's voltage LF - SUM at the window's edges, d is the balance density and step = I_d T / C1 is C1's move for one of SD. The settling's share of a first count is therefore the deviation of C1's mean trajectory at the window's start from its settled level, over step. kevco/loop_settling.py takes it from a transistor record of the loop mode (benches/loop_settle.sp, RST_N through RUN and 193 clocks after it, saving CLK, SD, FM, RUN, LF, SUM and LFS).

V itself carries SD's quantization. At each clock edge it holds step times the residue of the ring's phase over the ones charged so far, a value between 0 and 1. The phase is exact at each FM edge, and between two edges it follows the integral of LFS less an offset, since one SD one moves LFS by about a tenth of a volt, which at 0.1 V nearly halts the ring for a clock. The offset is the slope of LFS's integral over each ring period against the period's length. The ring follows V with its residue, so the loop tracks the residue's slow part, and SD's pattern near a density of one half or one ninth beats by up to a count. The post therefore fits the loop's law from the record (the part of V without the residue moves by c0 + c1 V[n - 1] + c2 V[n] over clock n), and passes the residue through the same law to get the mean trajectory, which then has no quantization left. The residue's own start is not known, so the post starts it at its mean of one half and prints the bound that this leaves, half a count times the loop's decay from its first clock. The settled level is the mean trajectory's mean over the last 40 clocks, and each span's value its mean over the 9 clocks about the span's end.

The same balance gives the share of kevco_sinc3's first word, whose windows start on the edge on which RUN rises. The word weighs clock n of its first window by n + 1 of N^2, so the settling's share is the sum of (n + 1) times the deviation over N^2, in counts of a window.

tests/test_loop_settling.py runs the post on a closed first-order loop with one clock of latency whose mean trajectory is known in closed form (tests/cases/make_loop_settling.py): it starts 8 counts high and reads 0.108 counts at 64 clocks. A flat record, a record that ends early, a cut file and an SD that drops an FM edge are refused or read near zero.

## Figures

FIGURES

## Choice

CHOICE
