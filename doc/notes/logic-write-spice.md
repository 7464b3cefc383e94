# Logic: why the SPICE netlist is not written by Yosys

The whole-macro decks need the synthesised logic as a SPICE subcircuit of the kit's standard
cells. Yosys's own write_spice was tried in place of logic/spice_netlist.py, on the mapped netlist
(read_liberty -lib with the typical Liberty, read_verilog build/logic/dac_logic.v, write_spice).
It cannot stand in as it is, for two reasons that the first lines of its output show:

| cell | pins as write_spice writes them | pins of the kit's subcircuit |
|---|---|---|
| sg13g2_dfrbpq_1 | CLK D Q RESET_B | Q CLK D RESET_B VDD VSS |
| sg13g2_tiehi | L_HI | L_HI VDD VSS |

It writes the pins in the order that read_liberty gives them (alphabetical here), which is not the order of the kit's SPICE
subcircuits, and it leaves out VDD and VSS, which the Liberty cells do not list as pins. Mending
both would take a table of every cell's subcircuit pins, which is what spice_netlist.py reads from
the kit's SPICE library, so the hand-written writer stays.
