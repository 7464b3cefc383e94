# Spectrum bench: the switching run of the whole array

## Design

The spectrum bench takes its transitions from one switching run. It holds the whole array on the
drawn bias core and the VOFF buffer. Every MSB cell and one LSB unit (unit 7) has its own pin
buffer (sg13g2_buf_2), VDDD input buffer, level shifter, driver and routed gate line (0.3 pF on each
MSB line, 30 fF on the LSB line), and the clock comes through its own input buffer, level shifter
and the clock buffer. The other 14 LSB units are held at their code with their gates tied to VSSA
(on) or VOFF (off). The outputs carry the 2 pF cap_cmim, 0.7 pF of wire and 0.5 pF of next stage.

The run writes this sequence of codes on falling clock edges:

| code | move | held |
|---|---|---|
| 119 | operating point, written once more | 1 period |
| 120 | LSB unit on | 1 period |
| 119 | LSB unit off | 1 period |
| 135 | one MSB cell on | 2 periods |
| 119 | one MSB cell off | 1 period |
| 247 | 8 MSB cells on | 1 period |
| 7 | 15 MSB cells off | 1 period |
| 247 | 15 MSB cells on | 1 period |
| 119 | 8 MSB cells off | 1 period |

Each step is normalised to its own settled size, read over the last 1.8 ns of the period, so that
both ends of a step see the clock at the same phase. The model takes the MSB step for the number of
cells moving at each update, interpolated between 1, 8 and 15, and the LSB step for every LSB move.
The bench prints `msb_step_change_8_pct` and `msb_step_change_15_pct`, the largest difference over
the first period between the normalised step of 8 or 15 cells and that of one cell, and
`lsb_lead_ps`, how much earlier the LSB step crosses half its size than one MSB cell's.

`own_spur_db` is the largest spur of the model's record less the ideal staircase of its codes, read
through the same hold correction as `sfdr_db`, in dB below the tone. The staircase is first matched
to the record's tone in size and delay, because gain, offset and clock-path delay are no error of
the waveform. A record with no error of its own reads +inf, and the bench then fails, because such a
record means that no transition of the block run reached the model.

Two inputs are held at the levels their blocks give, because with those blocks in the solve failed
or fell back to gmin stepping. The power-on reset is left out, with RSTA at VSSA and ENA following
the EN shifter, as the reset holds them once released. The bias core's trim inputs are tied to VDDA
and ground for the default code.

## Failures met

Every figure below comes from the spectrum bench's switching run, with the drawn bias core and
every other block as schematic. Those with the drivers before their output buffers used the cells
of ca4e5e2, and the others the cells of 58cf8ae.

The first version held every code for two periods and also moved 3 and 4 cells (224 ns). At tt it
had spent 5.5 CPU minutes on each of the two seeds when it was stopped. On 40 ns of the same deck a
clock period cost 18 s of CPU at reltol 1e-4 and 10 s at 1e-3. Holding most codes for one period
and running at reltol 2e-3 with a 0.1 ns maximum step brought the transient to 103.5 ns. With the
driver before its output buffers, the same deck at reltol 1e-3 with a 0.025 ns maximum step moved
the model's SFDR by 0.07 dB, the 15-cell step change by 0.2 points and the LSB lead by 4 ps. With
today's driver, a 0.15 ns maximum step moved `own_spur_db` by 0.4 dB and trapezoidal integration by
0.9 dB, so that figure holds to about half a dB.

The operating point went to dynamic gmin stepping (545 iterations, about 30 s at tt) while the
driver slaves and the reset's delay capacitor were held by `.ic`. With the drivers' output buffers
and the VDDD input buffers in, it failed outright at tt whenever the power-on reset was in the deck,
with or without guesses on the reset's nodes, and with the slaves left free it failed for one of
the two seeds. With every driver node guessed (both latches, the output buffers and the gate lines)
and the input buffers' nodes guessed, Newton converges in about 30 iterations at tt, ss_hot and
ff_cold. At ss_cold it still falls back to dynamic gmin stepping (800 to 1500 iterations), which
completes but loses the slaves' states, so they sit at code 0 until the first falling edge writes
them from the masters. Five static trim chains (pin buffer, input buffer, shifter) sent the tt solve
back to gmin stepping, 800 iterations against 17 without them.

A point costs 105 to 144 s of CPU with the machine shared, over the plan's 2 minutes at three of
the four corners: 106 to 141 s at tt (three runs of the same deck), 105 to 114 s at ss_hot, 126 to
130 s at ff_cold and 143 to 144 s at ss_cold. About 19 s go
to the mismatch run (two operating points of the 255 units), 9 s to reading the switching deck, 5 s
to its operating point (20 s more at ss_cold) and 80 to 100 s to its transient, about 1750 time
points and 6000 Newton iterations over ten clock periods.

Before the drivers got their output buffers, the same run at tt gave an SFDR of 57.3 dB, under the
specification's 58 dB. Each driver then pulled its line down with a 2 um device, so the LSB lines
(30 fF and one gate) switched about 350 ps ahead of the MSB lines (0.3 pF and sixteen gates). The LSB
units carry the part of each code below 16, a signal with strong harmonics of its own, and the skew
leaves part of it uncancelled at every MSB carry. The largest spur sat at the aliased fifth harmonic,
next to half the sample rate. With the 8 um pull-down behind two buffer stages the lead falls to
76 ps at tt, 134 ps at ss_hot and 52 ps at ff_cold, and the SFDR returns to the quantisation's
67.4 dB.

What is left of the converter's own error comes from two parts of similar size. On the first seed
the model's `own_spur_db` reads 70.1 dB at ss_hot and 71.5 dB at tt. Taking the LSB steps equal to
the one-cell MSB step gives 70.1 and 75.3 dB, taking every falling step equal to the rising one
gives 70.8 and 71.6 dB, and both together give 84.9 and 84.6 dB, near the 85 to 87 dB that the die's
mismatch alone leaves with ideal steps. The count dependence of the MSB step moves the figure by
under 1 dB (70.8 dB at ss_hot and 71.1 dB at tt with the one-cell step for every count).
