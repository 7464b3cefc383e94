# Bias core: VBC kicked by the unit cascodes

The first whole-macro sine at tt read 0.57 LSB of error, and the same code read up to 1 LSB apart on the rising and falling halves of the sine. A probe run showed VBC jumping 0.19 V on a full-scale step and taking about 40 ns to recover. The common nodes of the switching units move by up to 1 V, and the gate-drain capacitance of 255 cascodes couples that into VBC, which only a 2u/2u diode at 15.7 uA holds. The cascode sources followed VBC, so the sources lost drain voltage.

VBC now has 10 pF of cap_cmim to VDDA. With it the same sine read 0.33 LSB, and the loop bench still shows 81 degrees of phase margin at all four corners.
