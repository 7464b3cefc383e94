# Logic: subcircuit port order

## Failure

The first netlist written from the synthesised logic had its ports in the order CLK, D, EN, THM, THL, although the module declares CLK, EN, D, THM, THL. An instance written against the intended order (CLK, EN, then D0 to D7) would have put the enable on D0 and the data LSB on EN, and nothing in the netlist itself would have shown it.

## Cause

Yosys keeps the declaration order when the source is read with read_verilog, but read_slang (Yosys 0.69) hands the ports over in another order, and write_json follows it. The converter took its port order from the JSON.

## Fix

The Makefile now gives the converter the port order by name (`--ports CLK EN D THM THL`). The converter writes the subcircuit in that order, with each bus LSB first, and stops with an error when the names do not match the netlist's ports exactly. The order no longer depends on the Yosys front end.
