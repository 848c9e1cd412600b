# Corner crossings

The locked corners pair slow devices with high passives and fast devices with low ones. Each block's shortest bench was also run once at the crossings that the supply and temperature ranges allow, outside CI, with `make crossings` (configurations `make/crossings.toml` and `make/crossings_core.toml`, which add two corners to the locked ones). Every figure below comes from that command, on the extracted core where the core is simulated and on the schematics of the other blocks.

| Corner | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high, high |
| ff_hot_low | ff | 1.62 V | 85 C | low, low |
| ss_cold_lowcap | ss | 1.62 V | -40 C | low, low |
| ff_cold_highcap | ff | 1.98 V | -40 C | high, high |

| Block | Bench | Figure | ss_cold | ff_hot_low | ss_cold_lowcap | ff_cold_highcap | Limit |
|---|---|---|---|---|---|---|---|
| Core | core | differential peak, code 31 | 1.071 V | 0.960 V | 1.186 V | 1.060 V | at least 0.8 V |
| Varactor | cv | inflection from vtune 0.9 V | 3.9 to 26.0 mV over the four | | | | at most 60 mV |
| Bias | cv | replica current | 26.25 uA (least) | | | | 24.8 to 30.3 uA |
| Bias | cv | vdd minus vgb | 0.164 V | | 0.164 V | | at least 0.2 V, missed |
| Buffer | buffer | phase margin | 60.3 deg | 75.5 deg | 57.2 deg | 81.3 deg | at least 45 deg |
| Buffer | buffer | self-bias settling | 1.9 ns | 1.9 ns | 1.9 ns | 3.3 ns | at most 200 ns |
| Divider | divider | div16 at 2.9 GHz, 0.4 V a side | exact | exact | exact | exact | exact |

The core, buffer and divider hold every row at the crossings. The cv bench printed only the worst of its four corners for the inflection and the replica current, and those are in the table. The replica's supply headroom misses 0.2 V at both slow and cold corners, as it does at the locked ones, and stands in the pending list.

The band edges at the passives-against-transistors crossing are judged in CI at ss_cold_lowcap, a locked corner since this review. There the bottom of the band is 2.299 GHz on the drawn core (`signoff sim signoff/vco.toml bands --corner ss_cold_lowcap`, before the final bias change). ff with high passives was not run through the bands bench, because it shifts the band the mild way for both edges.
