# Bias core: operating point lost at ss_hot

## Failure

The loop testbench solves an operating point before its two AC runs. Once the array switches were driven (SWN at VDDA), the solve at ss_hot stopped on its first Newton step with a singular matrix in the VLOW resistor string (an internal node of one rppd unit against the string node below it). ngspice then went into dynamic gmin stepping and source stepping, and neither finished within several minutes. The other three corners still converged, with gmin stepping.

## Fix

The loop testbench sets nodesets near the balanced point, with VBP and VBC taken from the supply:

| node | nodeset |
|---|---|
| xcore.drive, xcore.gate | 2.35 V |
| xcore.rbtop | 1.2 V |
| VBP | vdd - 1.1 V |
| VBC | vdd - 1.7 V |
| VLOW | 0.3 V |
| OUTP, OUTN | 0.4 V, 0 V |

With these the solve converges directly at tt, ss_hot and ss_cold (6 s, 6 s and 21 s of CPU for the whole testbench). At ff_cold it still passes through gmin stepping and takes about 70 s, over the 0.5 min that the plan allows. Partial sets were worse. A nodeset on VLOW alone did not finish at ss_hot within 12 minutes, and nodesets on the loop nodes alone (drive, gate, rbtop) hit the same singular step at ss_cold, where the solve took about 15 minutes. Any other testbench that solves an operating point of the bias core should start from the same values.
