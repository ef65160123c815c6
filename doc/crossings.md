# Range crossings

The five corners of the locked limits pair slow silicon with low supply and cold, and fast silicon with high supply and heat. The crossings below are the other ends of the specification's ranges, where a block can stop working although every corner passes:

| crossing | process | supply | temperature | what it stresses |
|---|---|---|---|---|
| ss_hot_low | ss | 1.0 V | 125 C | slow devices with the most leakage, bitline and idle droop |
| ff_hot_low | ff | 1.0 V | 125 C | least read margin; an access strike beside the stored 0 acts as a read (review finding P4) |
| ff_cold_high | ff | 1.32 V | -40 C | fastest control against the write timer and the replica |
| tt_low | tt | 1.0 V | 27 C | typical devices at the low supply |
| tt_high | tt | 1.32 V | 27 C | typical devices at the high supply |

## Runs

`make crossings` runs each crossing in three parts through `signoff sim signoff/sram256.toml`, each in its own folder under build/crossings/: the cell benches strike, qcrit, standby, write_time and node_cap, then the macro, then margins and sa_offset with 200 fixed-seed mismatch samples. Every bench holds the extracted cell or array, with the periphery as schematic. The crossings are run outside CI and gate nothing. A miss found here gets a fix or a row in signoff/pending.

