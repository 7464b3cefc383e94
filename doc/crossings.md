# Crossings

The locked corners put slow transistors with slow passives at the low supply and fast ones with
fast passives at the high supply. Before they counted as closed, each block's shortest bench was
run once at the crossings that the specification's ranges also allow. Every figure here is on the
schematic, from `make crossings` on 2026-12-23 with the cells of commit 93ee253 (the supply and temperature
crossings through `signoff sim --at`, the passive crossings through `benches/crossing.py`, which
reruns a deck that `signoff sim` left with its resistor and capacitor sections moved). These runs
are outside CI. The driver rows were run again, by the target's driver commands, with the cells of
commit 393b762, which put VOFF at 1.0 V and halved the driver's output stage.

| crossing | what it is |
|---|---|
| ss, -40 C, 3.6 V | slow and cold at the high supply (VDDD 1.32 V) |
| ff, 125 C, 3.0 V | fast and hot at the low supply (VDDD 1.08 V) |
| ss_hot, passives bcs | slow transistors at 125 C and 3.0 V with fast resistors and capacitors |
| ff_cold, passives wcs | fast transistors at -40 C and 3.6 V with slow resistors and capacitors |

| block and bench | figure | limit | ss, -40 C, 3.6 V | ff, 125 C, 3.0 V | ss_hot, passives bcs | ff_cold, passives wcs |
|---|---|---|---|---|---|---|
| bias core and op-amp, loop | phase margin (deg) | at least 55 | 87.7 | 81.6 | 81.3 | 88.6 |
| whole analog part, fs_trim | trimmed full scale (V) | 0.784 to 0.816 | 0.8003 | 0.7991 | | |
| whole analog part, fs_trim | default-code full scale (V) | 0.776 to 0.824 | 0.8007 | 0.8009 | 0.8006 | 0.8012 |
| driver, VOFF buffer, clock buffer | on gate 1 ns after it falls (mV) | at most 10 | 0.08 | 0.31 | 0.68 | 0.09 |
| | on unit's common node movement (mV) | at most 5 | 3.37 | 4.16 | 3.37 | 4.04 |
| | off switch below its threshold (V) | at least 0.3 | 0.69 | 0.41 | 0.39 | 0.71 |
| | VOFF sag (mV) | at most 400 | 184 | 201 | 28 | 211 |
| level shifter | flips at VDDD 1.08 V against VDDA 3.6 V | 1 | as ss_cold | 1 | 1 | 1 |

Every block works at every crossing and meets its row or budget, so no crossing was added to the
project's configuration. The full-scale bench reruns its whole trim search at each supply or
temperature crossing, and the trim code it picks is 15 there too. At the passive crossings only
the default-code deck was rerun, so those cells give the untrimmed full scale alone. The level
shifter bench holds its own supplies at 1.08 V and 3.6 V, so at the slow and cold crossing it is
the ss_cold corner run. The closest to their budgets are the off-switch margin with fast passives at ss_hot (0.39 V)
and the common node movement at ff, 125 C and 3.0 V (4.16 mV).
