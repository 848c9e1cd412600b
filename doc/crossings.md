# Corner crossings

The locked corners pair slow devices with high passives and fast devices with low ones. Each block's shortest bench was also run once at the crossings that the supply and temperature ranges allow, outside CI, with `make crossings` (configurations `make/crossings.toml` and `make/crossings_core.toml`, which add eight corners to the locked ones). The stress bench runs there too, at every process corner at 1.98 V, because the locked stress row judges ff_cold alone. Every figure below comes from one run of that command on commit a95c50a, on the extracted core where the core is simulated and on the schematics of the other blocks.

| Corner | Process | Supply | Temperature | res, cap |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high, high |
| ff_hot_low | ff | 1.62 V | 85 C | low, low |
| ss_cold_lowcap | ss | 1.62 V | -40 C | low, low |
| ff_cold_highcap | ff | 1.98 V | -40 C | high, high |
| ss_cold_hv | ss | 1.98 V | -40 C | high, high |
| ss_hot_hv | ss | 1.98 V | 85 C | high, high |
| sf_cold_hv | sf | 1.98 V | -40 C | low, low |
| sf_hot_hv | sf | 1.98 V | 85 C | low, low |
| fs_cold_hv | fs | 1.98 V | -40 C | low, low |
| fs_hot_hv | fs | 1.98 V | 85 C | low, low |

## At the crossings of supply, temperature and passives

| Block | Bench | Figure | ss_cold | ff_hot_low | ss_cold_lowcap | ff_cold_highcap | Limit |
|---|---|---|---|---|---|---|---|
| Core | core | differential peak, code 31 | 1.071 V | 0.960 V | 1.187 V | 1.060 V | at least 0.8 V |
| Varactor | cv | inflection from vtune 0.9 V | 2.0 mV | 22.3 mV | 0.3 mV | 0.3 mV | at most 60 mV |
| Varactor | cv | C(V) climb back over the gate swing | 0.0001 fF | 0 fF | 0.0001 fF | 0.0002 fF | at most 0.5 fF |
| Bias | cv | replica current | 25.30 uA | 27.62 uA | 25.43 uA | 27.71 uA | 24.8 to 30.3 uA |
| Bias | cv | replica source headroom over its Vdsat | 0.027 V | 0.166 V | 0.027 V | 0.415 V | at least 0 V |
| Bias | cv | vdd minus vgb | 0.086 V | 0.246 V | 0.086 V | 0.475 V | at least 0.2 V, missed |
| Buffer | buffer | phase margin | 60.2 deg | 75.7 deg | 57.2 deg | 76.5 deg | at least 45 deg |
| Buffer | buffer | self-bias settling after its supply | 11.5 ns | 3.4 ns | 6.7 ns | 11.7 ns | at most 200 ns |
| Logic supplies | buffer | buffer's and divider's supply at 400 ns | 1.594, 1.602 V | 1.592, 1.606 V | 1.605, 1.609 V | 1.619, 1.626 V | |
| Logic supplies | buffer | loop phase margin, worse of the two | 180 deg, no crossing | 180 deg, no crossing | 180 deg, no crossing | 71.7 deg | at least 45 deg |
| Divider | divider | div16 at 2.9 GHz, 0.4 V a side | exact | exact | exact | exact | exact |

The core, varactor, logic supplies, buffer and divider hold every row at these crossings. The replica's supply headroom misses 0.2 V at both slow and cold corners, as it does at the locked ones, and stands in the pending list. At 1.62 V the logic supplies' pass devices are in dropout and their loop gain stays below unity, so the bench gives 180 degrees.

The band edges at the passives-against-transistors crossing are judged in CI at ss_cold_lowcap, a locked corner. ff with high passives was not run through the bands bench, because it shifts the band the mild way for both edges.

## At 1.98 V over process

| Block | Bench | Figure | ss_cold_hv | ss_hot_hv | sf_cold_hv | sf_hot_hv | fs_cold_hv | fs_hot_hv | Limit |
|---|---|---|---|---|---|---|---|---|---|
| Whole IP | stress | largest pair, any device | 2.173 V | 2.157 V | 2.137 V | 2.123 V | 2.180 V | 2.170 V | at most 1.98 V, missed |
| Whole IP | stress | tank-connected devices, steady oscillation | 1.933 V | 1.917 V | 1.943 V | 1.928 V | 1.977 V | 1.960 V | |
| Whole IP | stress | buffer and divider | 1.867 V | 1.852 V | 1.870 V | 1.878 V | 1.887 V | 1.884 V | |
| Logic supplies | buffer | buffer's and divider's supply at 400 ns | 1.623, 1.627 V | 1.627, 1.626 V | 1.626, 1.627 V | 1.630, 1.633 V | 1.623, 1.624 V | 1.627, 1.624 V | |
| Logic supplies | buffer | loop phase margin, worse of the two | 63.6 deg | 59.4 deg | 59.2 deg | 70.8 deg | 61.9 deg | 62.7 deg | at least 45 deg |
| Buffer | buffer | phase margin | 60.3 deg | 64.6 deg | 66.7 deg | 66.6 deg | 63.8 deg | 71.7 deg | at least 45 deg |
| Divider | divider | div16 at 2.9 GHz, 0.4 V a side | exact | exact | exact | exact | exact | exact | exact |
| Bias | cv | vdd minus vgb | 0.441 V | 0.571 V | 0.487 V | 0.616 V | 0.429 V | 0.559 V | at least 0.2 V |

The logic supplies now hold 1.62 to 1.63 V at every process corner at 1.98 V, so the buffer and divider stay 0.09 V or more inside the stress limit. What still crosses 1.98 V is the bank-code change in the core, 2.12 to 2.18 V, worst at fs and cold. That is the stress row's open cause (pending list and failure notes).
