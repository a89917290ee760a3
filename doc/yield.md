# Yield at ss_low

## The run

`make yield` ran 200 mismatch samples of the channel's drive deck at ss_low, −40 C and 1.62 V, through the SPUD runner (run folder build/runs/yield_schematic). Sample k took seed k, so samples 1 to 40 are the yield row's 40. The channel has no layout yet, so the samples ran on the schematic, with the flip switches and the non-overlap cells as schematics too.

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

The 200 samples took 6,422 processor seconds, 26.2 to 47.4 s a sample and 32.1 s on average, and 18 min 5 s of wall time on six workers pinned to six of the machine's eight cores. Other runs used the remaining two cores for part of that time.

The run used the runner of this change before its last edits. Those added the handling of a stop by SIGTERM, the refusal of a figure printed twice, and the project files that a deck includes to the hash that `--resume` checks. None of them changes a composed deck or a figure, and `spud yield` of the committed code reads the run folder to the figures above. Because the hash changed, `make yield` would take that folder's jobs as changed decks and refuse to resume it.

## Open

The specification holds the yield row to the extracted channel. The pending list keeps planned:run:yield until `make yield` has run on the extracted channel.
