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
| Core | core | differential peak, code 31 | 1.071 V | 0.960 V | 1.187 V | 1.060 V | at least 0.8 V |
| Varactor | cv | inflection from vtune 0.9 V | 2.0 mV | 22.3 mV | 0.3 mV | 0.3 mV | at most 60 mV |
| Varactor | cv | C(V) climb back over the gate swing | 0.0001 fF | 0 fF | 0.0001 fF | 0.0002 fF | at most 0.5 fF |
| Bias | cv | replica current | 25.30 uA | 27.62 uA | 25.43 uA | 27.71 uA | 24.8 to 30.3 uA |
| Bias | cv | replica source headroom over its Vdsat | 0.027 V | 0.166 V | 0.027 V | 0.415 V | at least 0 V |
| Bias | cv | vdd minus vgb | 0.086 V | 0.246 V | 0.086 V | 0.475 V | at least 0.2 V, missed |
| Buffer | buffer | phase margin | 60.2 deg | 74.6 deg | 57.2 deg | 76.6 deg | at least 45 deg |
| Buffer | buffer | self-bias settling after its supply | 1.8 ns | 1.2 ns | 1.9 ns | 1.4 ns | at most 200 ns |
| Logic supplies | buffer | loop phase margin, worse of the two | 180 deg, no crossing | 134.2 deg | 180 deg, no crossing | 102.2 deg | at least 45 deg |
| Divider | divider | div16 at 2.9 GHz, 0.4 V a side | exact | exact | exact | exact | exact |

The core, varactor, logic supplies, buffer and divider hold every row at the crossings. The replica's supply headroom misses 0.2 V at both slow and cold corners, as it does at the locked ones, and stands in the pending list. At 1.62 V and slow, cold devices the logic supplies' pass devices are fully on and their loop gain stays below unity, so the bench gives 180 degrees. At ff_hot_low they regulate already at 1.62 V and hold the buffer's supply at 1.465 V, where the divider still divides exactly.

These figures come from `make crossings` in a clean clone of commit eee8232, with the make target's loop changed to run every bench before it reports a miss (committed after that run): before, the cv bench's pending row stopped the loop before the buffer and divider.

The band edges at the passives-against-transistors crossing are judged in CI at ss_cold_lowcap, a locked corner since this review. There the bottom of the band is 2.2909 GHz on the drawn core (bands bench in the clean-clone CI run of eee8232). ff with high passives was not run through the bands bench, because it shifts the band the mild way for both edges.
