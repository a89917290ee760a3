# Yield at ss_low

## The run

`make yield` ran 200 mismatch samples of the channel's drive deck at ss_low, −40 C and 1.62 V, through the SPUD runner (run folder build/runs/yield_schematic, on a clean clone of commit f554082). Sample k took seed k, so samples 1 to 40 are the yield row's 40. The channel has no layout yet, so the samples ran on the schematic, with the flip switches and the non-overlap cells as schematics too.

A sample passes when it meets both vflip_ratio (at least 0.60) and charge_ratio (at most 0.45). Its margin is the smaller of the two relative margins, vflip_ratio over its limit less one and one less charge_ratio over its limit, the pass_margin that the drive bench's post script prints.

## Results

| figure | value |
|---|---|
| samples | 200 |
| passes | 200 |
| one-sided 95% Clopper-Pearson lower bound of the yield | 98.51% |
| mean of the margin | 3.393% |
| deviation of the margin | 0.068% |
| mean over deviation | 50.2 |
| yield from the margins | 1.000000, with a normal tail of 1.8e-550 |
| smallest margin | 3.246%, sample 80 |
| vflip_ratio over the samples | 0.6195 to 0.6215 |
| charge_ratio over the samples | 0.3771 to 0.3888 |

vflip_ratio gives the smaller margin in every one of the 200 samples. The pass count bounds the yield at 98.51% with 95% confidence, and more samples would raise the bound only slowly. The margins give a far higher figure, because the smallest margin sits 48 deviations above zero. A normal tail 50 deviations out says nothing about real silicon, so we read it only as a ranking between designs whose samples all pass, which is how the optimiser will use it. Mismatch moves the margin little next to the corners, where vflip_ratio spreads from 0.617 to 0.646 on the schematic.

The first 40 samples read 40 passes, a mean margin of 3.393% and a deviation of 0.085%, equal in every figure to the yield row's 40 samples in signoff's run, as the design notes "SPUD runner", section "Against a second simulation", give.

## Cost

We ran `make yield` on a clean clone of commit f554082, on all eight cores of an otherwise idle machine. The 200 samples took 5,638 processor seconds, 25.0 to 33.3 s a sample and 28.2 s on average, and `make yield` took 11 min 50 s of wall time with its eight workers.

An earlier run of the same 200 samples, with the runner as it stood before its last edits and on six cores beside other runs, gave the same figures in every sample and took 6,422 processor seconds.

## Open

The specification holds the yield row to the extracted channel. The pending list keeps planned:run:yield until `make yield` has run on the extracted channel.
