* daptrim macro
.include dac_analog.spice
.include ../build/logic/dac_logic.spice

.subckt daptrim VDDA VSSA VDDD VSSD CLK EN D0 D1 D2 D3 D4 D5 D6 D7 TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF OUTP OUTN

* logic, VDDD domain
XLOGIC VDDD VSSD CLK EN D0 D1 D2 D3 D4 D5 D6 D7
+ THM0 THM1 THM2 THM3 THM4 THM5 THM6 THM7 THM8 THM9 THM10 THM11 THM12 THM13 THM14
+ THL0 THL1 THL2 THL3 THL4 THL5 THL6 THL7 THL8 THL9 THL10 THL11 THL12 THL13 THL14
+ dac_logic

* analog part, VDDA domain
* VSSA and VSSD both tap the substrate; the level shifters return to VSSA.
XANALOG VDDA VSSA VDDD VREF EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 CLK
+ THM0 THM1 THM2 THM3 THM4 THM5 THM6 THM7 THM8 THM9 THM10 THM11 THM12 THM13 THM14
+ THL0 THL1 THL2 THL3 THL4 THL5 THL6 THL7 THL8 THL9 THL10 THL11 THL12 THL13 THL14
+ OUTP OUTN
+ dac_analog

.ends daptrim
