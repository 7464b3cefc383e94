# Driver bench: stand-in drivers that held one code

## Failure

The driver bench fed all 28 stand-in drivers from one level shifter. Once the bench carried the
bias core and the routed line loads, its run at ss_hot showed VOFF sagging by only 27 mV, while
the step bench at the same corner read 276 mV. A probe run showed why. The shared shifter's
output rose from 0.97 V to 2.30 V over 5 ns and reached only 2.75 V after 25 ns, because its
0.5u/0.8u pull-up cannot charge 28 master write gates. The stand-in masters took the code once,
at 7 ns, and then held it, so only the two measured drivers flipped and the rail supplied two
lines instead of thirty. The earlier bench shared the shifter in the same way, and its VOFF sag
at ss_hot (24.6 mV) sat far below the other three corners (166 to 214 mV).

## Fix

Every stand-in driver now has its own kit buffer, input buffer and level shifter, as every driver
has in the analog part. With that, all 30 drivers flip on every capture and the bench draws the
whole array's gate charge from VOFF.
