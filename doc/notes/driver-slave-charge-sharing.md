# Switch driver: glitch on the rising clock edge

In the step bench at ss_hot the switch gates moved by up to 0.8 V when CKA rose, half a period before the capture. The differential output moved by about 7 LSB at the sample time. The slave's clocked PMOS head and NMOS tail were shared by both sides, with the data devices next to slave_q and slave_qb. When the master took new data, the data devices connected the floating head and tail nodes to the held slave nodes, and their charge flipped the weak keepers part of the way.

The clocked devices now sit next to slave_q and slave_qb, one per side, and the data devices sit at the rails. After the change, codes read 0.040 LSB at tt and 0.017 LSB at ss_cold in the whole-signoff run, and the sine at tt read 0.026 LSB.
