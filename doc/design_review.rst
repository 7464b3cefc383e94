Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand calculation against the
kit's model cards. Each finding below was shown with a failing case, and the plan was changed
before design started. No limit was eased. The last column names the test or run that now covers
the case, or the pending row of the part that will bring it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - Drivers clocked on the same rising edge that launches the code from the register. At
       ff_cold the shortest data path (0.13 ns) beats the clock level shifter and buffer
       (up to 1.5 ns), so some lines are caught a cycle early and mixed codes appear.
     - blocks function, function_typ, settle
     - The drivers take data on the falling edge, which leaves about 4 ns of setup and of hold.
       Settling is timed from that edge.
     - codes bench at four corners, sine bench at tt
   * - 2
     - After a VDDA ramp with the clock stopped the driver latches power up in a random or
       metastable state, so the output never reaches code 255.
     - blocks startup
     - The startup bench clocks code 255 in for three cycles after the ramp. The datasheet
       says the output is undefined until the first falling clock edge after VDDA is up.
     - startup bench, case b, at four corners
   * - 3
     - A full-scale step dumps about 2 pC of switch gate charge into a 200 fF VLOW line, which
       lifts VLOW above the switch common node for several ns.
     - blocks settle
     - Each driver pulls down through a PMOS clamp to VSSA with VLOW on its gate only, and VLOW
       has 2 pF beside the drivers.
     - superseded by finding 15: VLOW is gone, and the step bench prints the VOFF sag
   * - 4
     - The output term of the settling budget used 100 ohm and 2.9 pF. At ss_hot it is
       111.5 ohm and 3.3 pF, so 6.23 tau is 2.3 ns.
     - margin on settle
     - Budget redone at ss_hot values, 4.7 ns of 6. Switch drains kept near 1 fF a unit.
     - step bench prints clock path, driver, switch and output times apart
   * - 5
     - The codes walk only turned MSB cells on, so their clocked turn-off was never shown at
       the cold corners.
     - CI coverage
     - Code 0 follows 255 at the end of the walk.
     - codes bench at four corners
   * - 6
     - With the op-amp inputs swapped the balanced point is still a DC solution, and the Tian
       probe's phase alone reads about 245 degrees of margin.
     - a real swap would pass loop_pm
     - The loop bench prints a margin only when the return ratio is positive at its lowest
       frequency and the op-amp output is inside its range.
     - loop bench, ``tests/cases/loop_swapped.sp`` in ``tests/test_loop_sign.py``, fault
       ``opamp_inputs_swapped`` on loop_pm
   * - 7
     - A unit source at minimum length gives INL 0.54 and DNL 0.38 LSB, but a unit designed at
       0.8% would leave INL under its limit, so the planted fault could escape.
     - CI risk
     - The unit-size fault puts the source at the kit's minimum width and length and is aimed
       at dnl alone.
     - pending: ``unit_size_fault`` and the linearity bench
   * - 8
     - Static full-scale benches with nodesets on the register and EN synchroniser can leave
       the synchroniser in reset, which clears the register and fails the latch check.
     - blocks fs_trimmed, model_fs
     - The static benches drive the analog part below the logic through kit buffers and set and
       check only the driver latches.
     - fs_trim checks every driver latch at every point; model_fs pending
   * - 9
     - Trim slices of 0.40% switched in or out gave -5.8% to +6.6% instead of 6.2% each way.
     - blocks fs_trimmed at the range ends
     - A fixed 0.9416 W_M plus slices of 0.4016% W_M switched in on a 0 bit give exactly
       6.2% each way, with code 16 as default.
     - ``tests/test_trim.py``, fs_trim prints codes 0 and 31 at tt
   * - 10
     - The linearity budget quoted the DNL of one transition, not the 3 sigma figure over dies.
     - margin
     - The unit holds sigma(I)/I at or under 1.0% at its worst corner.
     - pending: linearity bench (inl, dnl)
   * - 11
     - The CPU budget did not hold the codes walk or the startup bench's bounded time step.
     - CI time
     - Codes 9 min, startup 4 min, a clocked cycle at most 15 s of CPU.
     - CI wall time and the cost of a clocked cycle, recorded with each landing
   * - 12
     - A single-ended output reads its second harmonic near -58 dB.
     - blocks sfdr single-ended
     - SFDR is taken on the differential output.
     - pending: spectrum bench (sfdr)
   * - 13
     - Output impedance moves full scale by about 0.5%, half the model's allowance.
     - margin on model_fs
     - The model carries output impedance.
     - pending: model_fs
   * - 14
     - An SFDR record of one settled sample per clock has no transitions in it. MSB cells that
       switch 0.6 ns after the LSB cells put an error pulse on every update that can cost
       several dB of SFDR while settle and codes still pass.
     - sfdr could pass on a failing part
     - The spectrum bench must build an oversampled record from separate MSB and LSB driver
       and cell transitions, each with its own load and delay, and take SFDR from 0 to 50 MHz.
     - spectrum bench: an MSB cell and an LSB unit each switched by its own driver into the
       macro's output load, their normalised steps carried by every update of a record at 20
       points a period; ``test_unequal_rise_and_fall_make_distortion``

Review of the first whole-macro run
-----------------------------------

The first landing ran every transistor bench on the schematic. Reading its cells, its benches and
the step waveform at ss_hot turned up the cases below. Findings 15, 17, 19 and 21 changed the plan
itself, and the changed driver, VOFF buffer and bench procedures were reviewed again (22 to 25).

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 15
     - The on-gate level was set a PMOS threshold above VLOW by a clamp that turns itself off as
       it gets there. At ss_hot the MSB on-gate stalled at 1.19 V, bounced to 1.29 V and reached
       0.94 V only 3.7 ns after CKA fell, and the output overshot by 22 LSB.
     - blocks settle
     - The on level is VSSA through an NMOS. The reduced swing moved to the off level, a VOFF
       rail from its own buffer cell beside the drivers.
     - driver bench at four corners (``on_gate_1ns_mv``), step bench at ss_hot
   * - 16
     - The weakly held on-gate moved 5 to 10 mV at every later CKA edge, which moved Vdiff by
       0.45 to 0.8 LSB long after the step.
     - blocks settle
     - As 15. Settling is the last band exit over the two clock periods that follow with the
       code held.
     - step bench; ``test_step_glitch_one_period_later_sets_the_settling_time``
   * - 17
     - Two PMOS thresholds sat between VLOW and the switch common node, which put the common
       node at 2.31 V at ss, -40 C and 3.0 V against 1.9 V.
     - unit headroom
     - As 15. The common node now sits one switch VSG above VSSA.
     - codes bench prints ``common_node_v`` at four corners; crossings
   * - 18
     - The bias core held a pass device and a tie resistor that existed only to open the loop
       for its bench.
     - a verification device in the product
     - The op-amp output (DRIVE) and the follower gate (GATE) are core ports joined in the
       analog part, and the Tian probe sits between them in the loop bench.
     - loop bench, ``tests/cases/loop_swapped.sp``, fault ``opamp_inputs_swapped``
   * - 19
     - Every static full-scale solve fell back to gmin stepping, which drops nodesets, and the
       masters then landed at 0 whatever the code, so fs_trim printed nothing.
     - blocks fs_trimmed
     - The operating point is solved with the clock high, so every master follows its data
       line, and two falling edges write codes 255 and 0 into the slaves before Vdiff is read.
     - fs_trim at sixteen points, with every slave checked after each edge
   * - 20
     - Whole-macro decks started from zero state with the supplies up. At ss_hot the codes
       bench stopped at 0.125 ps with "timestep too small", and every deck waited 1 us for the
       bias.
     - blocks function at ss_hot; CI time
     - Whole-macro decks start from an operating point with the clock low, the EN synchroniser
       and the driver masters held by initial conditions, and nodesets on the bias and unit
       nodes. The first clock edge comes 10 ns in.
     - codes bench at four corners; CI wall time
   * - 21
     - Startup case b clocked code 255 in at 1.5 us, long after the bias had settled, and read
       1.53 us at every corner.
     - startup did not show the start-up
     - The clock runs as VDDA passes 90%, and the figure is timed from that crossing.
     - startup bench at four corners
   * - 22
     - Startup case a did not require code 255 to be in the drivers before EN fell; with EN low
       and the clock stopped nothing writes them afterwards.
     - blocks startup
     - Case a clocks 255 in with EN high, stops the clock low, and only then pulses EN.
     - startup bench, case a
   * - 23
     - Three clock cycles after the ramp exactly cover the worst logic wake-up, and a clock that
       idles high loses the last falling edge.
     - blocks startup
     - Five rise-then-fall cycles, idle low, ending on a falling edge.
     - startup bench, case b
   * - 24
     - VOFF reaches the output mainly through each off switch's gate-to-body capacitance, about
       0.4 pF at code 255. A rail recovering with 1 ns leaves 0.26 LSB 4 ns after a full-scale
       step at ss_hot.
     - a quarter of the settling band
     - The VOFF follower recovered with about 0.8 ns on its 4 pF rail, until the routed loads
       of finding 46 made a step draw 5 to 6 pC. The rail now holds 64 pF, so it sags little
       and recovers slowly.
     - step bench prints ``voff_sag_mv``, ``voff_slope_mv_ns`` and ``voff_recovery_lsb``
   * - 25
     - Solving each code as an operating point and a transient doubled fs_trim's cost.
     - CI time
     - Codes 255 and 0 come from one deck with two falling edges.
     - fs_trim CPU per point, recorded with each landing
   * - 26
     - At each start the array current overshot to two or three times full scale for 0.3 to
       0.4 us, and the outputs reached 0.88 to 1.22 V against their 0.40 V range.
     - output leaves its range at every start
     - See the note on the start-up excursion.
     - startup bench prints ``peak_output_v`` and ``lowest_output_v``

Review of the drawn bias core and the model benches
---------------------------------------------------

The bias core was drawn (layout/bias_core.py), and the linearity, model_fs, spectrum, logic and
flow benches were built. Running them on the extracted core turned up the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 27
     - The master's fixed part, drawn in eleven 9.245 um fingers, copied into the 12 um unit
       sources 0.9% low: fs_trim at tt read 0.7937 V at the default code on the extracted core
       against 0.8007 V on the schematic, and the trim moved from code 15 to 18.
     - a systematic gain error that the schematic did not show
     - The fixed part is drawn in 12 um fingers like the unit source, the schematic carries the
       drawn fingers, and the narrower rest finger was shortened to put the default code back on
       0.80 V.
     - fs_trim at sixteen points on the extracted core; note on the master's finger width
   * - 28
     - One MIM may hold at most 5625 um2 in the kit's deck, and VBC's 10 pF was one 81.6 um square.
     - DRC
     - Two 57.7 um halves in parallel, in the schematic and the drawing.
     - DRC of daptrim_bias
   * - 29
     - On the extracted core the whole-macro solve at ss_cold stopped on a singular matrix at the
       joints of RB and then of the op-amp's reference resistor, which the drawing splits into
       eight segments; the codes bench gave no value there.
     - blocks function at ss_cold
     - The joints are labelled in the drawing, so they keep names in the extraction, and the
       decks set them, and the op-amp's inner nodes, near their operating point.
     - codes bench at four corners
   * - 30
     - With the core drawn, the op-amp swap planted in the schematic alone no longer reached the
       simulated netlist, and the loop bench could not find the core's nodes.
     - a fault that no longer tests the product
     - The fault swaps the inputs in the schematic and in the drawing alike, so LVS matches and
       the extracted core has positive feedback.
     - fault ``opamp_inputs_swapped`` on loop_pm
   * - 31
     - One warm-up period before the record left the first two codes of the sine at code 0,
       because the logic wakes in reset and loads its first code on the third rising edge.
     - function_typ read 124 LSB
     - Two warm-up periods.
     - sine bench; note on the warm-up
   * - 32
     - With the drawn core, the planted op-amp swap's loop run at ss_cold falls through gmin
       and source stepping into a transient operating point and runs into signoff's 30-minute
       limit, which took CI to 47 minutes of wall time. Nodesets on the core's resistor joints
       and op-amp nodes in the loop deck did not end it within 2 minutes.
     - CI time
     - The loop deck runs on KLU, as the whole-macro decks do. The faulted run at ss_cold then
       finds the latched state in 45 s, and the unfaulted runs take 11 s instead of 100 s.
     - fault ``opamp_inputs_swapped`` on loop_pm at four corners; note on the loop bench's solver
   * - 33
     - Every full-scale write pulls the rising output below VSSA, -24 mV at ss_hot in the step
       bench and -30 mV at tt at the end of the supply ramp, because the on gates fall through
       the off part of their swing, about 0.8 V from VOFF, before their switches conduct, and
       pull charge from the output through the gate-drain overlap.
     - the plan's start-up floor (0 V) is missed
     - VOFF at 1.0 V instead of 1.3 V and the driver's output stage at half width: -14 mV at
       ss_hot in the step bench, settle 3.29 ns. Reaching 0 V would need an off level at the
       switch threshold or a standing current in the outputs, and both break a requirement, so
       the row stays open with its figure.
     - step bench and startup bench; note on the output floor

Review of the built specification
---------------------------------

Every row of the specification was built when this review began. It ran ``.ci/run`` on a clean
clone with an empty HOME on a second 8-core machine, read the cells, benches and documents
against that run, and reviewed the plan's new supervision. The cases below are those that the
power-on reset and CI's cost answer; the block benches, the routed loads and the drawn array
follow in later work, with their own findings.

.. list-table::
   :header-rows: 1
   :widths: 4 40 14 30 22

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 34
     - With VDDA up, EN high and VDDD removed, both input devices of every level shifter are
       off and each holds its last state: ENA stays high, the macro draws about 5 mA, and EN
       cannot turn it off. No deck ramped or removed VDDD.
     - the macro cannot be powered down
     - A power-on reset in the VDDA domain (``cells/power_on_reset.spice``) holds RSTA high and
       ENA low while VDDA is below its release level or VDDD is too low for the shifters, and
       for a delay after both are good. The VOFF buffer pulls VOFF to VSSA while ENA is low, so
       no switch gate is left at its off level with the bias down.
     - power_on_reset bench at four corners and over 30 mismatch samples; supply_loss bench
       (case d) at four corners, row vddd_loss_current
   * - 35
     - In the VDDA ramp the 30 identical driver latches wake balanced near VDDA = 1.2 V and flip
       together through a crowbar current; the ramp deck stopped with "timestep too small" at
       ss_cold and ff_cold, so the binding startup row had no value there.
     - blocks startup at two corners
     - RSTA holds every master and slave at code 0 until release, so no latch wakes balanced.
     - startup bench, case b, at four corners
   * - 36
     - In the same ramp the op-amp sat on its upper rail until the loop closed near VDDA = 2.5 V,
       and the outputs peaked at 0.474 V (tt) and 0.519 V (ss_hot) against 0.44 V.
     - startup_peak unmet
     - The reset keeps the bias powered down until VDDA is above its release level, so a ramp
       starts the bias as EN does. That gives 0.51 to 0.55 V, because VBC rides up to VDDA
       with VBP through the ramp. A pull-down on VBC while RSTA is high met the row, but with it
       the codes walk and the ramp case stopped in the simulator, so it was taken out and
       startup_peak stands in pending (note on the start-up excursion).
     - startup bench, cases a and b, row startup_peak at four corners
   * - 37
     - The start-up floor counted the dip of the full-scale write at the end of the ramp, which
       every full-scale write shows (finding 33), not a fault of the bias start.
     - a start-up row measured a switching glitch
     - With the reset and the clock running from the start of each case, code 255 is written
       at the first falling edge after release, before IB and VOFF are up. The step bench prints
       a full-scale write's lowest output as its own figure (``step.lowest_output_v``), and the
       datasheet gives it with its cause.
     - startup bench, row startup_floor; step bench
   * - 38
     - The driver bench fed VBP and VBC from an ideal 141 uA source into a bench mirror and a
       source held 0.7 V under VBP. VOFF then followed the rppd spread instead of a resistor
       ratio, the off-margin crossing closest to its budget came from the stand-in, no cascode
       kick could reach VBC, and the results table labelled its rows as if the core were drawn.
     - four budget rows measured the bench
     - The driver bench takes VBP and VBC from the bias core (drawn, so signoff gives its
       extraction) and VOFF from the VOFF buffer on that VBP, with the rest of the array as
       unit cells at their code. The results table names, for each row, whether it came from
       the model or the schematic and which blocks its bench held drawn.
     - driver bench at four corners; ``doc/results.py``
   * - 39
     - The level-shifter bench held its next stage's off level on an ideal 1.3 V source, a
       level the macro no longer has (VOFF sits near 0.99 V).
     - a row measured the bench
     - VOFF comes from the VOFF buffer on the bias core, and IN from the macro's own input
       buffer.
     - level-shifter bench at four corners, row level_shifter_flip
   * - 40
     - The spectrum's switching runs drove the driver from ideal CKA, D and DB sources and stood
       the rest of the array in with ideal 2 mA sources, and the model added isolated one-cell
       steps. The model's SFDR read 67.40 to 67.42 dB at every corner and seed, which is the
       SFDR of the ideal 8-bit staircase of the same record, so it showed no circuit margin.
     - sfdr showed the quantisation, not the circuit
     - One switching run holds the whole array on the bias core and the VOFF buffer, every
       pin through its kit buffer, input buffer and level shifter and the clock through the
       clock buffer, and moves 1, 8 and 15 MSB cells together. Their normalised steps differ by
       0.6 to 3.3%, so the model takes each update's step for its count of moving cells. The
       bench prints ``own_spur_db``, the largest spur of the output less the ideal staircase:
       70.0 to 78.4 dB below the tone in the CI run of 343200b (note on the spectrum's
       switching run).
     - spectrum bench at four corners and two seeds, figures ``sfdr_db`` and ``own_spur_db``
   * - 41
     - The switch pair's bodies are on the common node, so each unit has an n-well at that
       node whose junction to the substrate was in no deck.
     - costs margin on common_node_move and settle
     - The unit cell carries the junction as 12.7 fF from the common node, taken from the n-well
       to substrate junction of the kit's pnpMPA model at the node's 1.1 V, since the kit has no
       n-well diode of its own. common_node_move then reads 3.99 mV at ss_hot with the routed
       loads and the new driver.
     - driver bench at four corners; step bench at ss_hot
   * - 42
     - The level shifter's second input device is driven on its source, so whatever drives IN
       sinks the latch's fight current (79 uA at ss, -40 C, 3.6 V and 1.08 V) and 154 fC on a
       falling edge. The benches drove IN from a kit buffer, while the macro drove it from the
       logic's small cells and from the pins, and the flow loaded each line with 10 fF.
     - a line may flip late or not at 1.08 V against 3.6 V at ss, -40 C
     - Every shifter has its own VDDD input buffer (``cells/input_buffer.spice``, a 3u NMOS
       and a 4u PMOS at its output), and the flow loads each thermometer line with the
       buffer's 3.7 fF and 5 fF of wire (note on the level shifter's input drive).
     - level-shifter bench through the buffer at ss, -40 C, 3.6 V and 1.08 V; flow slack
   * - 43
     - The trim-yield report was stamped with the commit checked out when it was written, and
       a resumed run read back logs whatever cells had made them.
     - a yield figure whose cells are not known
     - Each sample's folder records a hash of the cells and deck sources that made it, a
       resumed or collected run refuses a sample of other cells, and the report names the
       hash, the commit and whether the cells differ from it.
     - ``make trim-yield``; ``tests/test_trim_yield.py``
   * - 44
     - The trim steps between neighbouring codes ran from 0.126% to 0.556% of 0.80 V at tt,
       worst where several slices change at once (code 15 to 16), because a narrow hv PMOS
       carries the current of one about 0.099 um wider than drawn.
     - costs trim resolution; the procedure's prediction leans on the ratio
     - Each slice is drawn 0.099 um narrower than its share, and the master's narrow finger
       wider to keep code 16 on 0.80 V. Every step now lies within 0.354% to 0.455% (note on
       the trim steps).
     - ``make trim-law``, recorded in ``doc/trim_law.md`` and the datasheet
   * - 45
     - The same commit took 119 CPU minutes on one 8-core machine and 301 on another. At 301
       a 2-core machine needs 150 minutes, past CI's 120.
     - CI may not finish on a later machine
     - fs_trim's operating points start from the known state of every latch (4 to 6 s instead of
       14 to 19 s), its corner deck runs once when the picked code is the default, and codes 0
       and 31 are measured at one typical point. The start-up decks are as short as their
       settling allows (note on CI's CPU; note on the startup bench's cost).
     - CI's CPU, in the pending row ci_cpu while it is over 80 minutes
   * - 46
     - Spreading every MSB cell over the whole array makes each MSB gate line about 1.3 mm
       long, about 0.3 pF of wire against the 10 fF estimate, and each output line about
       0.7 pF against 0.3 pF. A full-scale step then draws about 5 pC from VOFF.
     - the driver and VOFF budgets fail once the array is drawn
     - The analog part carries the routed loads now. The driver drives them through two
       skewed inverters a side into an 8u pull-down and a 6u pass device, and VOFF has 64 pF
       (a 4 pF MIM over 60 pF of fingered NMOS gate) on a 64u follower, so a step's sag stays
       small and its recovery slope 4 ns after the edge leaves 0.065 LSB (notes on the
       driver's routed loads and the VOFF buffer's recovery). The drawn array replaced the
       estimates: 151 to 272 fF on an MSB line and about 0.5 pF on each output line, with
       each row's SWP and SWN lines in separate halves of its tracks so that a full-scale step
       moves neighbours together (notes on the gate lines' coupling and on the bias kick).
     - driver bench at four corners; step bench at ss_hot on the drawn array
   * - 47
     - A gradient budget of a tenth of a row-by-row order can't be met along the rows, where a
       row-by-row order is already immune, and its bowl figure depends on where its LSB row sits.
     - a budget that can never be met
     - The drawn order (model/array_order.py) holds at most 0.1 LSB of INL for each 1% term, the
       linear one over twelve directions. The gradient bench prints the drawn order beside a
       row-by-row and a raster order of the places: 0.025, 0.449 and 0.127 LSB for the linear
       gradient, 0.010, 0.120 and 0.012 LSB for the bowl.
     - gradient bench, rows gradient_linear_inl and gradient_bowl_inl
   * - 48
     - A VDDD-good level of 0.7 V releases before the level shifters work at ss_cold (about
       0.78 V), so with a slow VDDD ramp ENA follows a stale or random EN shifter.
     - the macro can start with EN low, or with a random code
     - VDDD-good comes from a replica shifter with a half-width input device, and the delay
       counts from it.
     - power_on_reset bench at four corners with a VDDD ramp of 100 us, row reset_vddd_margin
   * - 49
     - Without VDDD the clock shifter holds CKA high, so every master's write stays open; a reset
       device that overpowers an open write stack takes a few hundred uA a driver.
     - case d's 50 uA fails; a fight every clock-high half period
     - RSTA gates the master's write clock (clock_late), so the reset devices only flip keepers,
       and they add at most 2 fF to a latch node.
     - supply_loss bench (case d, CLK stopped high) at four corners; driver bench at four corners
   * - 50
     - With the clock running, the start-up cases need 100 to 300 clocked periods each, and a
       clocked period costs 2.7 to 8 s of CPU, so the cases overrun CI's budget.
     - the startup cases overrun CI
     - Each case is budgeted as its simulated length times the measured CPU of a period. Cases a
       and b run in CI on the analog part below the logic, each deck in its own process and each
       ending once its output has settled; case d runs in CI as supply_loss; case c, on the whole
       macro, is ``make supply-order`` and its results are in the supply-order page. A corner of
       the startup bench still takes over 8 CPU minutes (pending row startup_cpu).
     - startup and supply_loss benches at four corners; ``make supply-order``
   * - 51
     - A unit takes its gate voltage from VBP, referred to the master's VDDA, so it moves by
       2 dV/Vov, about 0.44% a millivolt. A linear VDDA drop of 3.5 mV across a fixed MSB order
       gives about 0.5 LSB of INL, and no deck or model carried rail resistance.
     - INL can pass CI and fail on silicon
     - The drawn array takes VDDA on a Metal5 strap over every column and a TopMetal1 strap over
       every row, fed from both sides. The gradient bench solves that mesh with the kit's sheet
       resistances and the array current, refers it to the grid's centre, where the master's
       source ties, and moves each unit by its sensitivity from a block run (0.38 to 0.53% a
       millivolt): the drop is 0.04 to 0.05 mV and the drawn order's INL from it under 0.001 LSB.
     - gradient bench at four corners, row gradient_vdda_inl
   * - 52
     - The reset's levels, read in a 1 ms VDDA ramp, and case a, after 150 ns of EN low, were
       stated unconditionally.
     - misleads power-up and enable
     - Datasheet, README and pending list state both conditions.
     - documents only
